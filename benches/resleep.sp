resleep: a wake after a short sleep that follows a firing
.include ../cells/channel.spice
.include fixture.inc
.include ../build/rtl/sequencer_timing.inc


* transducer element
CEL IN 0 90f

* two wakes as the sequencer drives them
* The first wake starts from the sleep operating point at 50 ns. EN falls
* 1.2 us later, when RST rises again at once and TM stays low, and rises
* again after 200 ns (20 clocks) of sleep. The boost legs' held gate and
* IBIAS must have recovered by then.
.param clock = 10n
.param wake = 50n
.param awake = 1.2u
.param sleep = 200n
.param release = {wake + seq_reset_cycles*clock}
.param asleep = {wake + awake}
.param rewake = {asleep + sleep}
.param rerelease = {rewake + seq_reset_cycles*clock}
VEN ENS 0 dc 0 pwl(0 0 {wake} 0 {wake + 0.1n} {vdd} {asleep} {vdd} {asleep + 0.1n} 0
+ {rewake} 0 {rewake + 0.1n} {vdd})
REN ENS EN 100
VRST RSTS 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0 {asleep} 0 {asleep + 0.1n} {vdd}
+ {rerelease} {vdd} {rerelease + 0.1n} 0)
RRST RSTS RST 100
VTM TMS 0 dc 0 pwl(0 0 {wake} 0 {wake + 0.1n} {vdd} {release - clock} {vdd} {release - clock + 0.1n} 0
+ {rewake} 0 {rewake + 0.1n} {vdd} {rerelease - clock} {vdd} {rerelease - clock + 0.1n} 0)
RTM TMS TM 100
VINJ INJS 0 0
RINJ INJS INJ 100

* sleep operating point
* IN, S and the dummy plate hang on gigaohms in sleep
.nodeset v(IN)=0 v(XTIA.XFB.S)=0 v(XTIA.XFB.MID)=0 v(XTIA.XINJ.DPLATE)=0

.options method=gear reltol=1e-4

.control
save v(vdd) v(en) v(out)
* past 1 us after the second rise of EN
tran 0.05n 2.55u
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let enable = v(en)
let output = v(out)
wrdata resleep.dat supply enable output
.endc
.end
