release: input level after the reset switch opens
.include ../cells/channel.spice
.include fixture.inc
.include sequencer_io.inc

XSEQ CLK RST_N RX_EN TEST_EN EN RST INJ TM VDD 0 sequencer_io

* clock
* 100 MHz, 100 ps edges, 50 ohm source, 20 fF of pin
VCLK CLKS 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
RCLK CLKS CLK 50
CCLK CLK 0 20f

* reset and enables
* RX_EN rises at 102 ns, while CLK is low; TEST_EN stays low, so test mode ends inside the wake
VRSTN RSTNS 0 pwl(0 0 20n 0 20.1n {vdd})
RRSTN RSTNS RST_N 1k
VRX RXS 0 pwl(0 0 102n 0 102.1n {vdd})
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
save v(vdd) v(rst) v(tm) v(xtia.xfb.s)
tran 0.1n 5.5u
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let reset = v(rst)
let test_mode = v(tm)
let source_m1 = v(xtia.xfb.s)
wrdata release.dat supply reset test_mode source_m1
.endc
.end
