* Sequencer mixed-signal harness

.subckt sequencer_io CLK RST_N RX_EN TEST_EN EN RST INJ TM VDD VSS

* Input thresholds
* One threshold at half supply: a band between two thresholds passes X, and
* Icarus takes 0-X-1 on CLK as two rising edges.
ain [%vd(CLK VSS) %vd(RST_N VSS) %vd(RX_EN VSS) %vd(TEST_EN VSS)]
+ [clk_d rst_n_d rx_en_d test_en_d] sequencer_in
* Bridge and logic delays 10 ps; the kit buffers set the real edges.
.model sequencer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p)

* Logic in Icarus
* Vector order is the port order of module sequencer.
alogic [clk_d rst_n_d rx_en_d test_en_d]
+ [en_d rst_d inj_d tm_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["sequencer.vvp"] delay=10p

* Flop outputs
aout [en_d rst_d inj_d tm_d]
+ [%vd(en_q VSS) %vd(rst_q VSS) %vd(inj_q VSS) %vd(tm_q VSS)]
+ sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=10p t_fall=10p)

* Output buffers
* Kit buffers drive the ports as placed logic would.
xen   EN  en_q  VDD VSS sg13g2_buf_2
xrst  RST rst_q VDD VSS sg13g2_buf_2
xinj  INJ inj_q VDD VSS sg13g2_buf_2
xtm   TM  tm_q  VDD VSS sg13g2_buf_2

.ends sequencer_io

* Logic image
* ngspice lowercases the strings of a .model line, which breaks an absolute
* sim_args path in a checkout whose path holds capitals. The image is linked
* into the run folder instead, by a shell line, which keeps its case.
.control
shell ln -sf $ROOT/build/rtl/sequencer.vvp sequencer.vvp
.endc
