testread, first run: AC transimpedance with the element
.include header.spice
.include cells.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.inc


* transducer element
CEL IN 0 90f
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
ac dec 40 1e5 1e9
set wr_singlescale
set wr_vecnames
let zre = real(v(out))
let zim = imag(v(out))
wrdata ac.dat zre zim
.endc
.end
