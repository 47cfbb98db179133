psrr: input-referred supply sensitivity
.include ../cells/channel.spice
.include ../cells/bias.spice
.include ../cells/buffer.spice
.include fixture.inc


* transducer element
CEL IN 0 90f
IEL 0 IN dc 0 ac 1

* awake, loop closed
* EN is driven from VDD itself, as a CMOS driver on this supply would drive it
REN VDD EN 100
VRST RSTS 0 0
RRST RSTS RST 100
VINJ INJS 0 0
RINJ INJS INJ 100
VTM TMS 0 0
RTM TMS TM 100


.control
op

* transimpedance
ac dec 40 1e5 1e9
let zre = real(v(out))
let zim = imag(v(out))

* supply to output, element current off
alter IEL acmag=0
alter VDD acmag=1
ac dec 40 1e5 1e9
let sre = real(v(out))
let sim = imag(v(out))
let zre = ac1.zre
let zim = ac1.zim

set wr_singlescale
set wr_vecnames
wrdata psrr.dat zre zim sre sim
.endc
.end
