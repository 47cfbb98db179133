testread, second run: element removed, test mode through the sequencer
.include header.spice
.include cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* the channel comes first, so that its mismatch draws equal the first run's
.include $ROOT/cells/channel.spice
.include $ROOT/benches/fixture.inc
.include sequencer_io.inc

XSEQ CLK RST_N RX_EN TEST_EN EN RST INJ TM VDD 0 sequencer_io

* probe at OUT
* the largest load that the read allows: 5 pF with the next stage's 2 pF, and an
* active probe's 1 Mohm
CPROBE OUT 0 3p
RPROBE OUT 0 1meg

* clock
* 100 MHz, 100 ps edges, 50 ohm source, 20 fF of pin
VCLK CLKS 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
RCLK CLKS CLK 50
CCLK CLK 0 20f

* reset and enables
* RX_EN at 102 ns, while CLK is low; TEST_EN raised at 500 ns, in IDLE
VRSTN RSTNS 0 pwl(0 0 20n 0 20.1n {vdd})
RRSTN RSTNS RST_N 1k
VRX RXS 0 pwl(0 0 102n 0 102.1n {vdd})
RRX RXS RX_EN 1k
VTE TES 0 pwl(0 0 500n 0 500.1n {vdd})
RTE TES TEST_EN 1k

.options method=gear reltol=1e-4

.control
save v(vdd) v(out) v(inj) v(clk) v(test_en)
tran 0.1n 1.35u
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let output = v(out)
let inject = v(inj)
let clock = v(clk)
let test_enable = v(test_en)
wrdata testread.dat supply output inject clock test_enable
.endc
.end
