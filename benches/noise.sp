noise: input-referred current noise
.include ../cells/channel.spice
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
op
noise v(out) IEL dec 20 1e6 2e8
setplot noise1
set wr_singlescale
set wr_vecnames
let input_density = inoise_spectrum
let output_density = onoise_spectrum
wrdata noise.dat input_density output_density
.endc
.end
