model wake: extracted channel from sleep, enable and reset as the sequencer drives them
.include header.spice
.include cells.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.inc
.include wake.inc


* transducer element
CEL IN 0 90f

* enable, reset and test mode
* EN rises at wake_time; RST falls release_time later, and TM is high
* through the reset window but for its last clock
VEN ENS 0 dc 0 pwl(0 0 {wake_time} 0 {wake_time + 0.1n} {vdd})
REN ENS EN 100
VRST RSTS 0 dc {vdd} pwl(0 {vdd} {wake_time + release_time} {vdd} {wake_time + release_time + 0.1n} 0)
RRST RSTS RST 100
VTM TMS 0 dc 0 pwl(0 0 {wake_time} 0 {wake_time + 0.1n} {vdd} {wake_time + mode_time} {vdd} {wake_time + mode_time + 0.1n} 0)
RTM TMS TM 100
VINJ INJS 0 0
RINJ INJS INJ 100

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(out) v(en)
* run 3 us past EN, because the A-scan holds OUT's last level for the rest of each firing
tran 0.2n 3.05u
let output = v(out)
let enable = v(en)
wrdata wake.dat output enable
.endc
.end
