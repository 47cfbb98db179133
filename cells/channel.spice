* receive channel
* Testbenches include this top level and drive its pins. It is written
* without a subcircuit so that the drawn tia sits at the deck's top level,
* where probes of its inner nets reach the extracted netlist.
XTIA IN RDN VBNF VBPF VCAS RST EN INJ TM TEST VDD 0 tia
XBIAS IBIAS EN RST VBN VBNF VBPF VCAS VDD 0 bias
XBUF RDN OUT VBN VDD 0 buffer

* wire loads
* estimated: bias lines 8 fF each over about 60 um, RDN to buffer 4 fF, output 10 fF
XWBN VBN 0 cparasitic c=8f
XWBNF VBNF 0 cparasitic c=8f
XWBPF VBPF 0 cparasitic c=8f
XWCAS VCAS 0 cparasitic c=8f
XWRDN RDN 0 cparasitic c=4f
XWOUT OUT 0 cparasitic c=10f
