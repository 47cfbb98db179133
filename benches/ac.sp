ac: transimpedance, bandwidth and peaking
.include ../cells/channel.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.include fixture.inc


* transducer element
.param element_capacitance = 90f
CEL IN 0 {element_capacitance}
IEL 0 IN dc 0 ac 1

* awake, loop closed
VEN ENS 0 {vdd}
REN ENS EN 100
VRST RSTS 0 0
RRST RSTS RST 100
VINJ INJS 0 0
RINJ INJS INJ 100
VTM TMS 0 0
RTM TMS TM 100


.control
let vhigh = @VDD[dc]

* input level held by M5, awake
op
let in_offset_mv = 1e3 * (v(xtia.xfb.s) - v(in))
print in_offset_mv

* element attached
ac dec 40 1e4 1e9
set wr_singlescale
set wr_vecnames
let zre = real(v(out))
let zim = imag(v(out))
wrdata ac.dat zre zim

* element removed, dummy element switched in
alter CEL 1e-18
alter @VTM[dc] = vhigh
ac dec 40 1e4 1e9
let zre = real(v(out))
let zim = imag(v(out))
wrdata ac_test.dat zre zim
.endc
.end
