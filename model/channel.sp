model channel: transimpedance and output noise of the extracted channel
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

* input level
* IN hangs on the gigaohms of M5, so the operating point starts it near its
* awake level. RDN and OUT start low as well: with the M1 sink on VBN (the
* planted sink fault) the operating point at ss_cold converged only from there.
.nodeset v(IN)=0.45 v(RDN)=0.5 v(OUT)=0.1


.control
set wr_singlescale
set wr_vecnames
op

* transimpedance
ac dec 20 1e5 1e9
let zre = real(v(out))
let zim = imag(v(out))
wrdata channel_ac.dat zre zim

* noise at OUT and referred to the element current
noise v(out) IEL dec 40 1e6 2.5e8
setplot noise1
let output_density = onoise_spectrum
let input_density = inoise_spectrum
wrdata channel_noise.dat output_density input_density
.endc
.end
