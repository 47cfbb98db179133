pins: IBIAS current and pin levels, sleep and awake
.include ../cells/channel.spice
.include ../benches/fixture.inc
.include ../benches/sequencer_io.inc

XSEQ CLK RST_N RX_EN TEST_EN EN RST INJ TM VDD 0 sequencer_io

* clock
* 100 MHz, 100 ps edges, 50 ohm source, 20 fF of pin
VCLK CLKS 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
RCLK CLKS CLK 50
CCLK CLK 0 20f

* reset and enables
* RX_EN rises at 400 ns, between clock edges; TEST_EN stays low
VRSTN RSTNS 0 pwl(0 0 20n 0 20.1n {vdd})
RRSTN RSTNS RST_N 1k
VRX RXS 0 pwl(0 0 400n 0 400.1n {vdd})
RRX RXS RX_EN 1k
VTE TES 0 0
RTE TES TEST_EN 1k

* transducer element
CEL IN 0 90f

* sleep operating point
* IN, S and the dummy plate hang on gigaohms in sleep
.nodeset v(IN)=0 v(XTIA.XFB.S)=0 v(XTIA.XFB.MID)=0 v(XTIA.XINJ.DPLATE)=0

.options method=gear reltol=1e-4

.control
save v(vdd) v(rx_en) v(ibias) i(vbench) v(in) v(out)
tran 0.1n 1.45u
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let rx_enable = v(rx_en)
let ibias_voltage = v(ibias)
* VBENCH feeds both the bench current and its 10 Mohm source resistance
let ibias_current = -i(vbench)
let input = v(in)
let output = v(out)
wrdata pins.dat supply rx_enable ibias_voltage ibias_current input output
.endc
.end
