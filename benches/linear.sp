linear: saturation margins and gain over echoes of rising amplitude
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

* echoes
* 20 MHz, 43% fractional bandwidth (sigma 43.6 ns), peak current rising from
* 25 nA to 1.6 uA, 400 ns apart so that each has settled before the next
.func echo(peak, centre) {peak*exp(-0.5*((time-centre)/43.6n)^2)*sin(2*pi*20e6*(time-centre))}
VEM 0 EM 0
BEL EM IN i = echo(25n, 1.0u) + echo(50n, 1.4u) + echo(100n, 1.8u) + echo(200n, 2.2u)
+ + echo(300n, 2.6u) + echo(400n, 3.0u) + echo(500n, 3.4u) + echo(600n, 3.8u)
+ + echo(800n, 4.2u) + echo(1000n, 4.6u) + echo(1300n, 5.0u) + echo(1600n, 5.4u)

* saturation voltages from replicas
* schematic copies of fbnet and core_amp follow the core's port and gate
* voltages through the echo; an extracted core has no device parameters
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
save v(vdd) v(out) v(rdn) v(xtia.g) v(xtia.xfb.s) v(xtia.xamp.d2) v(xtia.xamp.src4) i(vem)
save @n.xrepa.xm2.nsg13_lv_nmos[vdss] @n.xrepa.xm3.nsg13_lv_nmos[vdss]
save @n.xrepa.xm4.nsg13_lv_pmos[vdss] @n.xrepf.xm1.nsg13_lv_nmos[vdss]
save @n.xrepf.xmk.nsg13_lv_nmos[vdss] @n.xbuf.xsink.nsg13_lv_nmos[vdss]
tran 0.2n 5.6u 0 0.2n
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let output = v(out)
let drain_rd = v(rdn)
let gate_m1 = v(xtia.g)
let source_m1 = v(xtia.xfb.s)
let drain_m2 = v(xtia.xamp.d2)
let source_m4 = v(xtia.xamp.src4)
let element_current = i(vem)
let vdsat_m2 = @n.xrepa.xm2.nsg13_lv_nmos[vdss]
let vdsat_m3 = @n.xrepa.xm3.nsg13_lv_nmos[vdss]
let vdsat_m4 = @n.xrepa.xm4.nsg13_lv_pmos[vdss]
let vdsat_m1 = @n.xrepf.xm1.nsg13_lv_nmos[vdss]
let vdsat_sink = @n.xrepf.xmk.nsg13_lv_nmos[vdss]
let vdsat_buffer_sink = @n.xbuf.xsink.nsg13_lv_nmos[vdss]
wrdata linear.dat supply output drain_rd gate_m1 source_m1 drain_m2 source_m4 element_current vdsat_m2 vdsat_m3 vdsat_m4 vdsat_m1 vdsat_sink vdsat_buffer_sink
.endc
.end
