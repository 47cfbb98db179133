headroom: saturation margins awake
.include ../cells/channel.spice
.include fixture.inc
.include ../build/rtl/sequencer_timing.inc
.include ../cells/fbnet.spice
.include ../cells/core_amp.spice


* transducer element
CEL IN 0 90f

* wake with reset, then run
* EN from the start, RST released after RESET_CYCLES clocks as the sequencer does
VEN ENS 0 {vdd}
REN ENS EN 100
.param release = {seq_reset_cycles*10n}
VRST RSTS 0 pwl(0 {vdd} {release} {vdd} {release + 0.2n} 0)
RRST RSTS RST 100
VINJ INJS 0 0
RINJ INJS INJ 100
VTM TMS 0 0
RTM TMS TM 100

* saturation voltages from replicas
* schematic copies of fbnet and core_amp, biased at the core's own port and gate
* voltages, give each device's VDSsat; an extracted core has no device parameters
ESUPPLY rep_vdd 0 VDD 0 1
EIN rep_in 0 IN 0 1
EG rep_g 0 XTIA.G 0 1
ERDN rep_rdn 0 RDN 0 1
EVBNF rep_vbnf 0 VBNF 0 1
EVBPF rep_vbpf 0 VBPF 0 1
EVCAS rep_vcas 0 VCAS 0 1
ERST rep_rst 0 RST 0 1
EEN rep_en 0 EN 0 1
XREPF rep_in rep_g rep_rdn rep_vbnf rep_rst rep_en rep_vdd 0 fbnet
XREPA rep_in rep_g rep_vbpf rep_vcas rep_en rep_vdd 0 core_amp

.options method=gear reltol=1e-4

.control
save v(vdd) v(out) v(rdn) v(xtia.g) v(xtia.xfb.s) v(xtia.xamp.d2) v(xtia.xamp.src4)
save @n.xrepa.xm2.nsg13_lv_nmos[vdss] @n.xrepa.xm3.nsg13_lv_nmos[vdss]
save @n.xrepa.xm4.nsg13_lv_pmos[vdss] @n.xrepf.xm1.nsg13_lv_nmos[vdss]
save @n.xrepf.xmk.nsg13_lv_nmos[vdss] @n.xbuf.xsink.nsg13_lv_nmos[vdss]

* bias mirrors, schematic
save v(ibias) v(xbias.leg) v(xbias.pdiode) v(xbias.pdiode_source) v(xbias.vbnf_leg) v(xbias.vbnf_gate)
save v(xbias.vbnf_diode) v(xbias.cascode_source) v(xbias.cascode)
save @n.xbias.xreference.nsg13_lv_nmos[vdss] @n.xbias.xleg.nsg13_lv_nmos[vdss] @n.xbias.xpdiode.nsg13_lv_pmos[vdss]
save @n.xbias.xvbnfleg.nsg13_lv_nmos[vdss] @n.xbias.xvbnfsource.nsg13_lv_pmos[vdss]
save @n.xbias.xvbnfcopy.nsg13_lv_pmos[vdss] @n.xbias.xvbnfdiode.nsg13_lv_nmos[vdss]
save @n.xbias.xcascodesource.nsg13_lv_pmos[vdss] @n.xbias.xcascodediode.nsg13_lv_nmos[vdss]
tran 0.5n 1u
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let output = v(out)
let drain_rd = v(rdn)
let gate_m1 = v(xtia.g)
let source_m1 = v(xtia.xfb.s)
let drain_m2 = v(xtia.xamp.d2)
let source_m4 = v(xtia.xamp.src4)
let vdsat_m2 = @n.xrepa.xm2.nsg13_lv_nmos[vdss]
let vdsat_m3 = @n.xrepa.xm3.nsg13_lv_nmos[vdss]
let vdsat_m4 = @n.xrepa.xm4.nsg13_lv_pmos[vdss]
let vdsat_m1 = @n.xrepf.xm1.nsg13_lv_nmos[vdss]
let vdsat_sink = @n.xrepf.xmk.nsg13_lv_nmos[vdss]
let vdsat_buffer_sink = @n.xbuf.xsink.nsg13_lv_nmos[vdss]
let reference_drain = v(ibias)
let leg_drain = v(xbias.leg)
let pdiode = v(xbias.pdiode)
let pdiode_source = v(xbias.pdiode_source)
let vbnf_leg_drain = v(xbias.vbnf_leg)
let vbnf_gate = v(xbias.vbnf_gate)
let vbnf_diode = v(xbias.vbnf_diode)
let cascode_source = v(xbias.cascode_source)
let cascode = v(xbias.cascode)
let vdsat_reference = @n.xbias.xreference.nsg13_lv_nmos[vdss]
let vdsat_leg = @n.xbias.xleg.nsg13_lv_nmos[vdss]
let vdsat_pdiode = @n.xbias.xpdiode.nsg13_lv_pmos[vdss]
let vdsat_vbnf_leg = @n.xbias.xvbnfleg.nsg13_lv_nmos[vdss]
let vdsat_vbnf_source = @n.xbias.xvbnfsource.nsg13_lv_pmos[vdss]
let vdsat_vbnf_copy = @n.xbias.xvbnfcopy.nsg13_lv_pmos[vdss]
let vdsat_vbnf_diode = @n.xbias.xvbnfdiode.nsg13_lv_nmos[vdss]
let vdsat_cascode_source = @n.xbias.xcascodesource.nsg13_lv_pmos[vdss]
let vdsat_cascode_diode = @n.xbias.xcascodediode.nsg13_lv_nmos[vdss]
wrdata headroom.dat supply output drain_rd gate_m1 source_m1 drain_m2 source_m4 vdsat_m2 vdsat_m3 vdsat_m4 vdsat_m1 vdsat_sink vdsat_buffer_sink reference_drain leg_drain pdiode pdiode_source vbnf_leg_drain vbnf_gate vbnf_diode cascode_source cascode vdsat_reference vdsat_leg vdsat_pdiode vdsat_vbnf_leg vdsat_vbnf_source vdsat_vbnf_copy vdsat_vbnf_diode vdsat_cascode_source vdsat_cascode_diode
.endc
.end
