bias_wake: bias lines from sleep, wake window and wake driver step
.include ../cells/channel.spice
.include fixture.inc


* transducer element
CEL IN 0 90f

* enable and reset as the sequencer drives them
* the transient starts from the sleep operating point; EN rises at 200 ns,
* RST falls 60 ns later, and TM is high through the reset window
VEN ENS 0 dc 0 pwl(0 0 200n 0 200.1n {vdd})
REN ENS EN 100
VRST RSTS 0 dc {vdd} pwl(0 {vdd} 260n {vdd} 260.1n 0)
RRST RSTS RST 100
VTM TMS 0 dc 0 pwl(0 0 200n 0 200.1n {vdd} 260n {vdd} 260.1n 0)
RTM TMS TM 100
VINJ INJS 0 0
RINJ INJS INJ 100

* sleep operating point
* IN, S and the dummy plate hang on gigaohms in sleep
.nodeset v(IN)=0 v(XTIA.XFB.S)=0 v(XTIA.XFB.MID)=0 v(XTIA.XINJ.DPLATE)=0

.options method=gear reltol=1e-4

.control
save v(en) v(rst) v(ibias) v(vbn) v(vbnf) v(vbpf) v(vcas) v(xbias.wake) v(out) v(xbias.cascode) v(xbias.pdiode) v(xbias.vbnf_diode)

* wake from sleep
tran 0.1n 1.25u

* awake operating point
let high = @VDD[dc]
alter VEN dc = $&high
alter VRST dc = 0
op
let vbn_dc = v(vbn)
let vbnf_dc = v(vbnf)
let vbpf_dc = v(vbpf)
let vcas_dc = v(vcas)
let ibias_dc = v(ibias)
setplot tran1
let half = @VDD[dc]/2
meas tran t_enable when v(en)=half rise=1
meas tran t_reset when v(rst)=half fall=1
meas tran t_wake_end when v(xbias.wake)=half fall=1
let wake_window_ns = (t_wake_end - t_enable)*1e9
let release_margin_ns = (t_reset - t_wake_end)*1e9
print wake_window_ns release_margin_ns

* lines when the filters close
meas tran vbn_release find v(vbn) at=t_reset
meas tran vbnf_release find v(vbnf) at=t_reset
meas tran vbpf_release find v(vbpf) at=t_reset
meas tran vcas_release find v(vcas) at=t_reset
let vbn_release_mv = (vbn_release - op1.vbn_dc)*1e3
let vbnf_release_mv = (vbnf_release - op1.vbnf_dc)*1e3
let vbpf_release_mv = (vbpf_release - op1.vbpf_dc)*1e3
let vcas_release_mv = (vcas_release - op1.vcas_dc)*1e3
print vbn_release_mv vbnf_release_mv vbpf_release_mv vcas_release_mv

* lines 1 us after wake
let t_run = t_enable + 1u
meas tran vbn_run find v(vbn) at=t_run
meas tran vbnf_run find v(vbnf) at=t_run
meas tran vbpf_run find v(vbpf) at=t_run
meas tran vcas_run find v(vcas) at=t_run
let vbn_run_mv = (vbn_run - op1.vbn_dc)*1e3
let vbnf_run_mv = (vbnf_run - op1.vbnf_dc)*1e3
let vbpf_run_mv = (vbpf_run - op1.vbpf_dc)*1e3
let vcas_run_mv = (vcas_run - op1.vcas_dc)*1e3
print vbn_run_mv vbnf_run_mv vbpf_run_mv vcas_run_mv

* worst line 1 us after wake
let lines_settled_mv = abs(vbn_run_mv)
if abs(vbnf_run_mv) > lines_settled_mv
  let lines_settled_mv = abs(vbnf_run_mv)
end
if abs(vbpf_run_mv) > lines_settled_mv
  let lines_settled_mv = abs(vbpf_run_mv)
end
if abs(vcas_run_mv) > lines_settled_mv
  let lines_settled_mv = abs(vcas_run_mv)
end
print lines_settled_mv

* wake driver step
let t_window = t_enable + 100n
meas tran vbn_peak max v(vbn) from=t_enable to=t_window
let vbn_overshoot_mv = (vbn_peak - op1.vbn_dc)*1e3
let vbn_overshoot_pct = 100 * (vbn_peak - op1.vbn_dc) / op1.vbn_dc
print vbn_overshoot_mv vbn_overshoot_pct

set wr_singlescale
set wr_vecnames
let enable = v(en)
let reset = v(rst)
let bias_pin = v(ibias)
let vbn = v(vbn)
let vbnf = v(vbnf)
let vbpf = v(vbpf)
let vcas = v(vcas)
let wake = v(xbias.wake)
let output = v(out)
let cascode = v(xbias.cascode)
let pdiode = v(xbias.pdiode)
let vbnf_diode = v(xbias.vbnf_diode)
wrdata bias_wake.dat enable reset bias_pin vbn vbnf vbpf vcas wake output cascode pdiode vbnf_diode
.endc
.end
