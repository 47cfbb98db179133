* transimpedance amplifier core
.include fbnet.spice
.include core_amp.spice
.include injector.spice

.subckt tia IN RDN VBNF VBPF VCAS RST EN INJ TM TEST VDD VSS
XFB IN G RDN VBNF RST EN VDD VSS fbnet
XAMP IN G VBPF VCAS EN VDD VSS core_amp
XINJ INJ TM TEST IN VDD VSS injector
.ends tia
