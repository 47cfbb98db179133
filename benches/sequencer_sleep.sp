sequencer_sleep: synthesised sequencer on the kit's transistors, sleep current and wake
* The sequencer alone, as `make netlist` writes it; run at ff_hot (mos_ff,
* 1.32 V, 85 C) for the sleep figure. Prints idd_sleep_ua, the mean VDD current
* with RST_N high, RX_EN low and CLK running, and the wake's edges.
.include $ROOT/build/rtl/sequencer_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

XSEQ CLK RST_N RX_EN TEST_EN BIAS_EN M5_RST INJ TEST_MODE VDD 0 sequencer_cells

* supply of the logic alone
VDD VDD 0 {vdd}

* clock
* 100 MHz, 100 ps edges, from its own source: the gate charge of the clock
* input is the driver's, not the logic's supply current
VCLK CLK 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)

* reset and enables
* RST_N low in the operating point, so that every flop starts reset; released
* at 20 ns. RX_EN rises at 402 ns, 2 ns into the low phase of CLK (the gate
* needs RX_EN to move only while CLK is low); TEST_EN stays low.
VRSTN RST_N 0 pwl(0 0 20n 0 20.1n {vdd})
VRX RX_EN 0 pwl(0 0 402n 0 402.1n {vdd})
VTE TEST_EN 0 0

* loads
* input of the channel's sg13g2_buf_2 and some wire on each output
CBIAS BIAS_EN 0 5f
CRST M5_RST 0 5f
CINJ INJ 0 5f
CTM TEST_MODE 0 5f

.options method=gear reltol=1e-4

.control
save i(vdd) v(vdd) v(clk) v(bias_en) v(m5_rst) v(test_mode) v(inj)
tran 0.5n 500n
* sleep: 25 clocks of the gated clock after the release of reset, from 150 ns
* to 400 ns, as the mean of the supply current over the window
meas tran idd_sleep avg i(vdd) from=150n to=400n
let idd_sleep_ua = -idd_sleep*1e6
print idd_sleep_ua
* wake: BIAS_EN at the edge of 405 ns; TEST_MODE falls at 455 ns and M5_RST at 465 ns
let half = v(vdd)[0]/2
meas tran t_bias when v(bias_en)=$&half rise=1
meas tran t_mode when v(test_mode)=$&half fall=1
meas tran t_release when v(m5_rst)=$&half fall=1
let bias_en_delay_ns = (t_bias - 405n)*1e9
let mode_fall_ns = (t_mode - 405n)*1e9
let release_ns = (t_release - 405n)*1e9
print bias_en_delay_ns mode_fall_ns release_ns
.endc
.end
