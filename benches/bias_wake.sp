bias_wake: bias lines from sleep, wake window and wake driver step
.include ../cells/channel.spice
.include fixture.inc
.include ../build/rtl/sequencer_timing.inc


* transducer element
CEL IN 0 90f

* enable and reset as the sequencer drives them
* the transient starts from the sleep operating point; EN rises at 200 ns,
* RST falls RESET_CYCLES clocks later, and TM is high through the reset
* window but for its last clock
.param clock = 10n
.param release = {200n + seq_reset_cycles*clock}
VEN ENS 0 dc 0 pwl(0 0 200n 0 200.1n {vdd})
REN ENS EN 100
VRST RSTS 0 dc {vdd} pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
RRST RSTS RST 100
VTM TMS 0 dc 0 pwl(0 0 200n 0 200.1n {vdd} {release - clock} {vdd} {release - clock + 0.1n} 0)
RTM TMS TM 100
VINJ INJS 0 0
RINJ INJS INJ 100

* sleep operating point
* IN, S and the dummy plate hang on gigaohms in sleep
.nodeset v(IN)=0 v(XTIA.XFB.S)=0 v(XTIA.XFB.MID)=0 v(XTIA.XINJ.DPLATE)=0

.options method=gear reltol=1e-4

.control
save v(en) v(rst) v(vbn) v(vbnf) v(vbpf) v(vcas) v(xbias.wake)

* wake from sleep
tran 0.1n 1.25u

* awake operating point
let high = @VDD[dc]
alter VEN dc = $&high
alter VRST dc = 0
alter VTM dc = 0
op
let vbn_dc = v(vbn)
let vbnf_dc = v(vbnf)
let vbpf_dc = v(vbpf)
let vcas_dc = v(vcas)

* record with the awake levels as columns
setplot tran1
set wr_singlescale
set wr_vecnames
let enable = v(en)
let reset = v(rst)
let wake = v(xbias.wake)
let vbn = v(vbn)
let vbnf = v(vbnf)
let vbpf = v(vbpf)
let vcas = v(vcas)
let vbn_awake = 0 * time + op1.vbn_dc
let vbnf_awake = 0 * time + op1.vbnf_dc
let vbpf_awake = 0 * time + op1.vbpf_dc
let vcas_awake = 0 * time + op1.vcas_dc
wrdata bias_wake.dat enable reset wake vbn vbn_awake vbnf vbnf_awake vbpf vbpf_awake vcas vcas_awake
.endc
.end
