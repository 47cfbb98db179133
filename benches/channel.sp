channel: whole channel from sleep, wake, echo
.include ../cells/channel.spice
.include fixture.inc
.include ../build/rtl/sequencer_cells.spice

* sequencer
* The synthesised netlist on the kit's transistor cells, so that its own
* supply current counts in sleep; kit buffers drive the channel as placed
* logic would.
XSEQ CLK RST_N RX_EN TEST_EN EN_Q RST_Q INJ_Q TM_Q VDDL 0 sequencer_cells
XDEN EN EN_Q VDDL 0 sg13g2_buf_2
XDRST RST RST_Q VDDL 0 sg13g2_buf_2
XDINJ INJ INJ_Q VDDL 0 sg13g2_buf_2
XDTM TM TM_Q VDDL 0 sg13g2_buf_2

* logic supply current
VLOGIC VDD VDDL 0

* clock
* 100 MHz, 100 ps edges, 50 ohm source, 20 fF of pin
VCLK CLKS 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
RCLK CLKS CLK 50
CCLK CLK 0 20f

* reset and enables
* RX_EN rises at 402 ns, while CLK is low as the clock gate requires;
* TEST_EN stays low
VRSTN RSTNS 0 pwl(0 0 20n 0 20.1n {vdd})
RRSTN RSTNS RST_N 1k
VRX RXS 0 pwl(0 0 402n 0 402.1n {vdd})
RRX RXS RX_EN 1k
VTE TES 0 0
RTE TES TEST_EN 1k

* transducer element
* 90 fF with a 20 MHz echo of 43% fractional bandwidth (sigma 43.6 ns), 50 nA peak,
* centred at 1.6 us, 1.2 us after enable
CEL IN 0 90f
VEM 0 EM 0
BEL EM IN i = 50n*exp(-0.5*((time-1.6u)/43.6n)^2)*sin(2*pi*20e6*(time-1.6u))

* sleep operating point
* IN, S and the dummy plate hang on gigaohms in sleep
.nodeset v(IN)=0 v(XTIA.XFB.S)=0 v(XTIA.XFB.MID)=0 v(XTIA.XINJ.DPLATE)=0

.options method=gear reltol=1e-4

.control
save v(vdd) i(vdd) i(vlogic) v(out) v(rx_en) i(vem) v(ibias) i(vbench) v(in)
* Relax reltol to 1e-3 and the largest step to 1 ns for the sequencer's
* 1,400 transistors: against 1e-4 and 0.1 ns over the first 700 ns at
* ff_hot, the sleep current moved by 0.4%, OUT by 0.1 mV and the wake by
* 0.5 ns, at a third of the run time.
option reltol=1e-3
tran 1n 1.85u
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let supply_current = -i(vdd)
let logic_current = i(vlogic)
let output = v(out)
let rx_enable = v(rx_en)
let element_current = i(vem)
let ibias_voltage = v(ibias)
* VBENCH feeds both the bench current and its 10 Mohm source resistance
let ibias_current = -i(vbench)
let input = v(in)
wrdata channel.dat supply supply_current logic_current output rx_enable element_current ibias_voltage ibias_current input
.endc
.end
