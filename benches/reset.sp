reset: input level when the reset switch opens after a wake, and the wake of OUT
.include ../cells/channel.spice
.include fixture.inc
.include ../build/rtl/sequencer_timing.inc


* transducer element
CEL IN 0 90f

* enable and reset as the sequencer drives them
* the transient starts from the sleep operating point; EN rises at 50 ns,
* RST falls RESET_CYCLES clocks later, and TM is high through the reset
* window but for its last clock
.param clock = 10n
.param wake = 50n
.param release = {wake + seq_reset_cycles*clock}
VEN ENS 0 dc 0 pwl(0 0 {wake} 0 {wake + 0.1n} {vdd})
REN ENS EN 100
VRST RSTS 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
RRST RSTS RST 100
VTM TMS 0 dc 0 pwl(0 0 {wake} 0 {wake + 0.1n} {vdd} {release - clock} {vdd} {release - clock + 0.1n} 0)
RTM TMS TM 100
VINJ INJS 0 0
RINJ INJS INJ 100

* sleep operating point
* IN, S and the dummy plate hang on gigaohms in sleep
.nodeset v(IN)=0 v(XTIA.XFB.S)=0 v(XTIA.XFB.MID)=0 v(XTIA.XINJ.DPLATE)=0

.options method=gear reltol=1e-4

.control
save v(vdd) v(en) v(rst) v(in) v(xtia.xfb.s) v(out)
* past 1 us after EN, the level that the wake settles to
tran 0.05n 1.1u
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let enable = v(en)
let reset = v(rst)
let input = v(in)
let source_m1 = v(xtia.xfb.s)
let output = v(out)
wrdata reset.dat supply enable reset input source_m1 output
.endc
.end
