cinj: charge from the injector's plate into IN, drawn tia in test mode
.include header.spice
.include cells.spice
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.inc


* awake in test mode, element removed, plate on TEST
VEN ENS 0 {vdd}
REN ENS EN 100
VRST RSTS 0 0
RRST RSTS RST 100
VINJ INJS 0 {vdd}
RINJ INJS INJ 100
VTM TMS 0 {vdd}
RTM TMS TM 100

* probe current at IN, off while TEST moves
IPROBE 0 IN dc 0 ac 1


.control
let vhigh = @VDD[dc]
op

* transimpedance from a current at IN
* three points, so that 20 MHz is the middle one
ac lin 3 10e6 30e6
let zre = real(v(out))
let zim = imag(v(out))

* transfer from the TEST pin, probe current off
alter @IPROBE[acmag] = 0
alter @VTESTER[acmag] = 1
ac lin 3 10e6 30e6
let tre = real(v(out) / v(test))
let tim = imag(v(out) / v(test))
set wr_singlescale
set wr_vecnames
wrdata cinj.dat ac1.zre ac1.zim tre tim
.endc
.end
