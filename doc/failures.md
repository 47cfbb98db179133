# Design failures

Each entry is a failure met while designing, with its cause and the fix that was kept. The figures come from single-bench runs (`signoff sim` at one corner, or the whole `signoff run`) of the intermediate design that each entry names, not of the committed one; they are schematic runs unless the entry says that tia was extracted. The README has the committed figures.

## Pseudo-resistor wired as two off devices
The first M5 had source and gate of both PMOS on the middle node, so neither device was diode-connected. The operating point put S 0.47 V above IN, G ran into the rail and the transimpedance fell to a third. Cause: a wrong terminal order (d g s b). Fix: each PMOS is diode-connected towards the middle node with its well on its outer terminal, as in a MOS-bipolar pseudo-resistor.

## Input level set by M2's gate current
With M5 at 0.3u/1u, about 4 pA of gate current of M2 dropped 0.29 V across M5 at typical, and 0.12 to 0.18 V at ss 0 C even with M5 at 20u/0.13u, because the pseudo-resistor's current at zero bias falls by orders of magnitude at the slow, cold corner. In the DC operating point G then sat near VDD and the gain collapsed at ss_cold (17 kOhm at 20 MHz). A first fix held IN at S in the AC benches through a 1 MH element, which hid the fault (ss_cold without it: offset 206 mV, 71 kOhm at 20 MHz, bandwidth 12 MHz) and was removed. The leakage that M5 must carry awake, with IN shorted to S, is 1.3 pA at ss_cold (M2's gate tunnelling), 3.5 pA at tt and 9 to 10 pA at ff. A PMOS pair changes its resistance 1600 to 8100 times between ss_cold and ff_hot, so no PMOS size holds 20 mV cold and stays above about 10 Mohm (40 fA/rtHz) hot. A back-to-back NMOS pair changes about 200 to 300 times (pseudo-resistor tables at 0.35 V): at 10u/8u it is 1.3 Gohm at ss_cold and 6.3 Mohm at ff_hot, at 5u/8u 4.7 Gohm and 19 Mohm. Fix: M5 is that NMOS pair, at 5u/8u (see the drift of S below). The plan calls M5 a MOS-bipolar pseudo-resistor; the NMOS pair is a plain diode-connected MOS pseudo-resistor, chosen for its narrower spread over the corners.

## M5 midpoint left behind at wake
With the NMOS pair, S drifted 51 mV in the 5 us after the reset switch opened at tt (release bench, limit 3 mV). Cause: MID, the joined gates and drains of the pair, carries about 200 fF of gate capacitance and reaches IN and S only through picoamps; it stayed near VSS from sleep and charged from IN for microseconds, and the loop answered by moving S. Fix: a minimum complementary switch ties MID to S while RST = 1, so MID starts every record at its own level (S then moves by less than 1 mV over 1.8 us).

## S drifting after release at the hot corners
With TM falling one clock before RST, S still drifted 3.1 mV at ss_hot and -3.2 mV at ff_hot in the 5 us after release (release bench on the extracted tia, limit 3 mV). Two causes showed in the node voltages. At release, IN settles a few mV away from its reset-held level (the lines are still settling), and the capacitance on IN outside C1 takes its charge through C1, so S steps by 2.5 times that, -11.7 mV at ss_hot; the 10u/8u M5 (33 Mohm at ss 85 C) then relaxed that step within the window. At ff_hot the 2u dummy switch left the floating dummy plate 18 mV below VSS when TM fell, and the plate leaked back by 15 mV in 5 us, pushing its charge into IN. Fix: M5 at 5u/8u, about three times the resistance hot (8 mV of offset at ss_cold, within 20 mV), and the dummy switch at 0.5u, which moves the plate a quarter as far (schematic at ff_hot: -4.6 mV with 2u, -1.6 mV with 0.5u; a half-size dummy device on the plate driven by TM's complement gave -1.5 mV and was left out).

## Filtered rail inside the band, and its settling at wake
RD first hung from a 21 kOhm rppd with 2.4 pF to VSS, a corner near 3 MHz. Because RD carries the signal current, the rail's own impedance adds to RD below a few MHz: the mid-band transimpedance rose to 256 kOhm at 5 MHz while 20 MHz gave 184 kOhm, and the bandwidth against the 5 MHz level fell to 21.6 MHz at typical. With 11 kOhm into 10 pF the response was flat, but the rail only starts to drop by I1 times RF once EN rises, and it settled with its 110 ns time constant through the wake: 146 ns at typical against 150 ns. With 5.5 kOhm it took 158 ns at ss_cold. Fix: 3 kOhm into 10 pF (0.5u x 5u rppd), which wakes in 85 ns at ss_cold, at the cost of supply rejection (next entry). The two MIM units of CF each stay under the kit's largest plate (5625 um^2), which a single 82 um unit would exceed; a first drawing with two abutting units also broke the TopMetal1 spacing at their seam, because the kit draws the top plate almost to the unit's edge.

## Bias lines captured low at the slow corners
With the enlarged VBPF capacitor, the PMOS diode needed longer to come down at wake, so its copies started late: at ss_hot VBNF was 28 mV and VCAS 25 mV below their awake levels when RST fell and the filters closed, and OUT then crept 16 mV over the next microsecond (settling 486 ns against 150 ns). A longer wake window made ss_cold worse and a shorter one did not help, because the boost diodes' own gate area slowed the last millivolts once the boost dropped out. Fix: the PMOS diode boost doubled (six legs), and the VBNF diode at four times the sink's current with no boost at all; VBNF is then captured within 1 to 4 mV at every corner and ss_hot wakes in 128 ns.

## Supply rejection limited by the core amplifier's load
With RD on its filtered rail, OUT still followed VDD at +0.6 dB at 20 MHz (5.9 nA/mV input-referred at typical). Cause: M4 turns any difference between VDD and VBPF into current at G. VBPF followed VDD at only 0.85, because the 0.15u/120u filter device has about 270 fF of gate area to VSS against 0.6 pF to VDD. Fix: a 0.15u/5u filter device (still about 1.6 Mohm, a 70 kHz corner) and 1.35 pF to VDD, so VBPF follows at 0.98; with RF at 11 kOhm this gave 1.9 nA/mV at typical and 2.3 nA/mV at ss_hot, and with the 3 kOhm that the wake needs, 2.7 and 3.2 nA/mV. M4 at 40u/0.3u, which halves its output conductance, gave 1.4 nA/mV but raised A0 so far that the reset-closed loop kept only 36 degrees at ff_cold; it was rejected. The limit follows from the plan's own bound on A0: M4's output conductance is at least gm2/28, so the supply moves the amplifier's input by VDD/28 and the input-referred current by 2 pi f (CIN + C1) VDD/28, about 1.35 nA/mV at 20 MHz. The supply row therefore stays open (see signoff/pending) until a core amplifier with a supply-independent load is designed.

## Core revision for supply rejection, withdrawn on paper
A second core was planned to meet the supply row: A0 set against VSS by a long PMOS current source for M4, and RD's DC current taken from a matched PMOS source so that the rail filter could grow. It was broken by hand calculation before any netlist was written, so these figures are estimates, not simulations. At ss_cold M4 has 0.23 V, and a gds4 of gm2/100 needs L of 1 um or more and W near 230 um; their 80 to 120 fF at G drop the core amplifier's pole to about 150 MHz, against the 280 MHz that the element-absent loop needs at ff_cold, and a cascode does not fit in 0.23 V. A matched PMOS source for RD's current sees only a few millivolts across RF, so it runs in triode and must be about 300 ohm to carry 97% of I1, which moves the rail corner to 53 MHz (4.5 nA/mV). At wake, S rises 0.42 V through M1 and RD and takes 0.76 pC out of CF, a 76 mV dip of the rail that a 100 ns RF CF still leaves at 28 mV after 150 ns. A larger rail filter (10 kOhm, 10 pF) raises Zt 2.9 dB above its 20 MHz level at 1 MHz, because RD's signal current returns through RF below the rail corner. Outcome: the revision was withdrawn, the 3 kOhm rail and the committed core stay, and the supply row stays open with this analysis (signoff/pending). The bandwidth is now also judged from a 1 MHz reference, because of that shelf.

## Probes lost on the extracted core
With tia drawn and the benches instantiating the channel as a subcircuit, the ac bench's probe of S (`v(xch.xtia.xfb.s)`) named no node of the flat extracted netlist, where the net is `xfb_s`; ngspice stopped on it and signoff voided the transimpedance row at every corner. signoff maps probes onto the extracted netlist only below an instance of the drawn cell in the deck itself. Fix: `cells/channel.spice` is a top-level netlist that the benches include, so tia sits at the top level of every deck and `v(xtia.xfb.s)` reaches `xtia.xfb_s`.

## Dummy switch narrowed without its wiring
Drawing the dummy switch at 0.5 um instead of 2 um left the via to the dummy plate 1 um above the narrower device's drain: LVS found the plate and the switch's drain on separate nets, DRC a Metal1 piece under the minimum area, and the open plate made the ac operating point fail. Fix: the plate's via and its Metal2 drop now land at the middle of the drain stripe, wherever the device's width puts it.

## Loop peaking of 1.7 dB at typical
The first cut (M1 2u/0.3u at 4 uA, gm1 76 uS, M4 L = 0.2u) peaked 1.7 dB with the element attached, and the reset-closed loop had 41 degrees of margin. Cause: the crossover of the loop, near A0 times gm1/C2, sat close to the core amplifier's pole. Fix: M4 at L = 0.15u, which lowers A0 to about 20; since A0 enters the stability condition squared, this bought more margin than a smaller C_G could. A 14 kOhm degeneration resistor under M1 was tried too. Once the bias block replaced the ideal-current bias of the first sizing runs, the loop gain at typical fell from 20 to 18 dB and the degeneration cost bandwidth (29.5 MHz at typical); without it the least phase margin stays above 56 degrees at every corner, so it was removed.

## Headroom of G at ss 0 C
With M2 at 20u/0.3u and M1 at 0.6u/0.3u, VGS2 + VGS1 reached 1.0 V at ss, 1.08 V, 0 C, and M4 left saturation by 40 mV. Fix: M1 at 3u/1u in deep weak inversion (long device, low Vth), and M2 at 30u/0.3u and 80 uA (gm/ID 17). The headroom bench prints the margins at every corner.

## Sequencer input bridge passed X between two thresholds
With adc_bridge thresholds at 0.4 and 0.6 of the supply, a slow edge passed X to Icarus, which counted 0-X-1 on CLK as two rising edges: RST fell after 30 ns instead of 60 ns. Fix: one threshold at half supply.

## Icarus 13 $isunknown on a concatenation
`$isunknown({a, b})` returned 1 for known scalars. Fix: test a packed vector, or `(^{...}) === 1'bx`.

## Sequencer reset at time 0 not seen through d_cosim
The ivlng link applies the inputs at time 0 before the always blocks start, so a reset held from time 0 acts only at the first clock edge. Fix: the benches start the clock at 5 ns and hold RST_N low across two rising edges; the outputs sit at 0 V for the first 5 ns.

## One d_cosim analysis per ngspice process
An `op` or `ac` before a `tran` in the same process ran the Icarus image once, and the transient then ran with the logic dead ("This VVP simulation has already run"). Fix: the test-mode read is a command bench that runs the AC reference and the test-mode transient as two ngspice processes of the same mismatch sample, with the channel instantiated first in both so that its mismatch draws are equal.

## Sizing tables: gm/ID peak and gate capacitance
The lookup refused curves whose gm/ID peak was two equal rounded samples (fixed by starting at the last sample of the peak), and PSP's operating-point cgg is intrinsic only, which made fT 1.6 times too high (fixed by adding both overlap capacitances, checked against an AC gate-current run).

## Buffer sink out of saturation at ss 85 C
With the follower at 40u/0.13u, OUT sat 0.55 V below RDN, and the buffer sink kept only 33 mV above VDSsat at the negative signal peak at ss_hot. Cause: the 0.42 V threshold of a 0.13u NMOS. Fix: the follower at 40u/0.3u (threshold 0.30 V), which gives 91 mV at ss_hot with no loss of bandwidth.

## PMOS diode not a copy of M4
The bias block's PMOS diode at L = 0.2u with a 1.5 kOhm source resistor fed an M4 at L = 0.15u behind a 5 mV switch, so M4 ran at 95 uA instead of 80 uA. Fix: the diode at M4's length, and a 0.5 kOhm resistor that copies the switch's drop.

## Bias filter capacitors behind a switch
Isolating the filter capacitors in sleep with a series switch, as first planned, put the switch's thermal noise (4 nV/rtHz or more) on the filtered line with no filtering at 20 MHz, where the line may carry about 0.26 nV/rtHz. Fix: the capacitors sit directly on the lines; the bypass switches pull them to their off rails in sleep and recharge them at wake. A long MOS filter resistor also acts as a distributed RC, with two to three times the lumped noise estimate at 20 MHz, so its length and the capacitors were sized from simulation.

## Wake driver offset and kicks on IBIAS
A five-transistor wake amplifier on VBN had 7 to 30 mV of offset at ss and ff, because its mirror node and output sat at different voltages at low supply; a large input pair kicked the IBIAS pin by 20 to 48 mV when it switched. Fix: a symmetric amplifier whose output devices sit at their mirrors' drain voltage, and an 8u/0.3u input pair.

## Bias variant with a staged wake release
A 100-device bias variant, with a symmetric wake driver, wake boosts switched at the gate and a staged release of RST, woke the channel in 69 to 76 ns but set VCAS at 0.75 V at ff_hot, where G sits at 0.52 V: the cascode M3 fell 17 mV below VDSsat (limit 50 mV above) and the test-mode read error grew to -0.96 dB. Cause: its VCAS diode tracks the threshold of a long strong-inversion device, while G follows two weak-inversion VGS that fall faster at the fast, hot corner. Fix: the simpler block, whose VCAS keeps 59 mV of cascode margin at ff_hot, stays in; a VCAS that tracks G is a task for the next bias revision.

## Sequencer sleep current of the first gated netlist
The first clock-gated sequencer kept the old state machine (three state flops, a five-bit down-counter, a three-bit phase counter and four output flops) and added the awake flag and the two synchronisers. The flow's synthesis recoded the states one-hot and mapped for speed: 24 flops and about 140 other cells, two buf_16 and a buf_8 among them on state bits. With the recoding off and the flow's area script (20 flops, 160 other cells) it drew 1.07 uA at ff_hot with its clock gated (mean VDD current of the kit's transistor netlists, 150 to 400 ns after the gate closed), against a target well under 1 uA. Holding the state in the output flops, a three-flop ring whose first flop is INJ, and one counter whose mark (all ones) stands for the ending period and for DONE brought it to 16 flops and 111 other cells, and 0.84 uA. A supply source on each cell of that netlist showed where it went: about 22 nA in each dfrbpq_1, 350 nA in all, and 485 nA in the gates, 207 nA of it in 48 nand2_1. Fix: the next state is written as a decode and one control line for each counter action, and synthesis keeps the RTL's state code (-nofsm) and maps with the speed script and no drive above 2, which gave 73 gates beside the 16 flops and 0.647 uA.

## Clock gate's clock on the foot of the NAND stack
With CLK on input B of the gating and2_1 (the NMOS next to VSS), the closed gate drew 19.4 nA at ff_hot with the clock running, against 5.3 to 6.2 nA standing still; on input A (the NMOS at the stage's output) it drew 8.8 nA. Fix: CLK on A.

## A clock gating check hidden by a generated clock
A combinational generated clock on the gate's output made OpenSTA infer no clock gating check on the enable input, so RX_EN and the awake flag were timed against no clock edge at the gate, and the figures looked clean. Fix: no generated clock on the gate (clk is traced through its clock input), and the flow's timing turns the inferred checks on (sta_gated_clock_checks_enabled); RX_EN's hold and setup at the gate are then its tightest checks after the synchronisers'.

## Transistor transient of the sequencer at a 10 ps step
The sleep deck of the synthesised sequencer, 2,000 PSP devices, ran a 500 ns transient with a 10 ps print step for more than 19 minutes (ngspice takes the print step as its largest step). Fix: a 0.5 ns step, which the time-step control refines at the clock edges: 2 min 48 s, and the mean current of the window moves by less than 0.1% between 100 to 200 ns, 300 to 400 ns and 0.5 to 1 us.

## Reference model counted an edge from before a reset
The sequencer bench resolves each rising edge of CLK at the following falling edge, where it may read the first synchroniser stage. An edge taken just before RST_N fell and rose again within one high phase was then counted into the new reset release, and the model woke one clock early (ten false failures in the random part). Fix: asserting RST_N drops the edge that the model has not yet taken, as the design's reset does.

## Delay cells as port buffers
With the drives above 2 on the flow's don't-use list, the flow's port buffering took sg13g2_dlygate4sd3_1 for all seven ports: 0.6 ns on RX_EN at the slow corner, 0.64 ns of setup slack left in RX_EN's window, and seven cells more to leak in sleep. Fix: the port buffers named as sg13g2_buf_1 (BUFFER_PORTS_ARGS); the slow corner's setup slack rose to 1.0 ns.

## Model values printed under their plot's name
The model's passives deck prints the resistances of its first AC run after a second run, and ngspice then names each value after its plot (`ac1.ac1.rd = 2.0452500000e+04`), so a reader that matches whole names found no `rd`. Fix: the model's reader takes the last part of a dotted name, and its test reads such a line.

## Whole-channel transient with the sequencer's transistors
With the synthesised sequencer on the kit's transistor cells (about 1,400 PSP devices beside the analog blocks), the channel bench at its 0.1 ns step and reltol 1e-4 ran 24 minutes at ff_hot (schematic bias and buffer, extracted tia), against about 1.5 minutes with the sequencer in d_cosim. Each time step costs about 50 ms of device evaluation, and every clock edge forces short steps. Fix: the bench relaxes reltol to 1e-3 in its control section and takes a 1 ns step. Over the first 700 ns at ff_hot the sleep current moved by 0.4%, OUT by 0.1 mV and the wake by 0.5 ns against the strict settings, and the run takes about 8 minutes at tt. An .options line in the deck did not shorten the run, because the sign-off header sets reltol as well, so the setting goes in the control section.

## Reset unfinished at the slow corners
The minimum complementary reset switch (0.3u/0.13u) is about 31 kOhm from its NMOS alone at IN's 0.42 V at ss_cold, and its PMOS is off there. On the reset bench (schematic) S - IN was 28.6 mV just before release and +13.1 mV 0.2 us after it, and -7.1 to +46.7 mV over 16 mismatch samples at ss_cold, which M5 then holds for the whole record. Fix: an NMOS switch alone, now 4.5u/0.13u (about 2 kOhm at ss_cold), for IN and for MID.

## Channel charge of a wide reset switch
A 2.5u/0.13u NMOS without compensation left S +9.9 mV (ss_cold) to +20.4 mV (ff_hot) above IN after release (reset bench, schematic), and at ff_hot M5 (about 20 Mohm) relaxed that into a drift of S of -16.1 mV over 5 us. Half-size NMOS dummies on RST_B cancelled the charge within 0.5 mV, but once on, each leaked gate current into IN (37 pA at ff 0 C, 58 pA at ff 85 C for 1.25u/0.13u), so the awake offset at ff_cold fell to -18.5 mV. A minimum MIM from RST_B has no DC path and served instead, but its charge follows VDD rather than the channel charge, so it nulls one corner and leaves a few mV at the other. With the switch gates on the RST pin, a 1 ns fall of RST moved S - IN at ff_hot from -0.4 to -4.1 mV, because the split of the channel charge follows the edge. Fix: the switches and the MIMs are driven through three local inverters, RST_B one stage after the switches' gate line.

## Compensating MIMs under the kit's minimum
The first compensating capacitors were drawn at 1.14 um x 1.14 um, 1.2996 um^2 against the 1.30 um^2 that rule MIM.f allows for one MIM device, and DRC of the drawn tia reported two errors. Fix: 1.15 um x 1.15 um (2.2 fF).

## Reset balance moved by the drawn wiring
On the extracted tia, the 2.5u switches that left S within 0.4 mV of IN at ff_hot on the schematic left it 10.4 mV below IN, and the release bench's drift of S at ff_hot reached 8.8 mV against 3 mV. Cause: the drawn core adds 0.59 fF from RST_B to IN and 0.29 fF to MID, about 27% more compensating charge than the MIMs alone, besides the wiring on IN. Fix: both switches widened to 4.5u/0.13u, whose larger channel charge balances the MIM and the wiring at ff (extracted: S - IN +0.6 mV at ff_hot, -4.2 mV at ss_cold; drift -0.8 mV at ff_hot).

## VBNF copied through the M4 diode
The M1 sink's reference came through a 3u/0.15u PMOS copy of the 3u/0.15u M4 diode, at another VSD and behind an extra source drop, so the copy ran -11% to +12% over the corners (-7.3% at ss_hot in an operating point of the ac netlist). With a 110 fF element, IBIAS at 9 uA and one mismatch sample the bandwidth at ss_hot fell to 29.3 MHz. Fix: VBNF from its own leg of the reference's unit (within 4.1% of it) and an 8u/1u PMOS pair (copy within 3.4%), into eight 1u/2u units, so the sink carries 3.7 uA at ss_hot and 4.1 uA at ff_cold (schematic bias, extracted tia).

## Bandwidth measured on the rail filter's shelf
From a 1 MHz reference the ss_hot bandwidth was 29.65 MHz nominal and 27.1 MHz in the worst of 16 mismatch samples (ac bench, extracted tia), although the 5 MHz figure read 34.7 MHz, because RD's rail filter raises Zt by 0.55 to 0.78 dB between 1 and 5 MHz. Fix: the larger M1 sink current above, which gave 35.8 MHz nominal and 34.0 MHz in the worst sample, and the bandwidth judged from 1 MHz as well.

## Bias leg near triode
The 1u/0.13u enable switch under Xleg dropped 125 to 170 mV, which left the leg 47 mV above VDSsat at ss_hot (schematic). Fix: a 4u/0.13u enable, 138 mV at ss_hot and 117 mV with 11 uA into IBIAS; the headroom bench now judges every mirror of the bias block.

## VBNF filter device outside the model's range
The VBNF filter was one 0.15u/15u NMOS, longer than the 10 um that the model is validated for. Fix: two 0.15u/7.5u devices in series, with the same channel charge (0.30 to 0.86 Mohm over the corners, schematic).

## No-fill markers inside tia.gds
With the kit's no-fill markers (datatype 23) drawn inside tia, Magic read them as obstructions. The Activ and GatPoly markers split every multi-finger gate, so LVS saw 27 NMOS against 17; with the metal markers alone the extraction dropped IN from 20.8 to 2.6 fF and S from 42.8 to 5.5 fF, and the sign-off still passed on that netlist. Fix: the markers are written to build/gds/tia_nofill.gds, placed over tia at assembly, and a layout test checks that they cover the array, its ring, the injector's capacitors and the IN pin's column.

## Antenna ratio on TM and Metal5 density
After the RST fix the kit's antenna deck reported Ant.b on TM (36 um of 0.4 um Metal4 on one 0.5u/0.13u gate), and the density deck put Metal5 at 63.2% against 60%. Fix: TM routed on 0.2 um Metal4, and the array's Metal5 bridges and ring narrowed to 1 um with no bridges between outer plates (59.75%).

## A planted layout fault that escaped
One sign-off run let the long-RD fault pass. signoff builds faults in parallel, and the kit's cell generator writes fixed file names in /tmp, so one KLayout run failed to load it but still exited 0; the layout script then reused the previous build's device cells and drew RD at 40 um. Fix: each build generates its device cells in a folder of its own, deletes old ones first, and stops when one is missing.

## Planted sink fault voided by a failed operating point
With the new VBNF branch, the planted fault that puts the M1 sink on VBN no longer let the model's channel deck find its operating point at ss_cold: gmin and source stepping failed, the model refused ngspice's transient fallback, and sign-off counted the fault as not caught, although the model's gain error reached 4.4 dB at tt and 12.8 dB at ss_hot (clean-clone CI run at d62c8bb). The fallback put IN 124 mV below S, a state that IN's gigaohms of M5 allow in DC but no wake through the reset switch reaches. Fix: the deck starts IN near its awake level with a nodeset (model gain error at ss_cold -0.010 dB against -0.011 dB before on the design; 41.7 dB under the fault).

## Wake tail from the boost legs' charge on IBIAS
At ss_cold OUT entered the 5 mV band 80 ns after EN and rose again to +4.4 mV above its level 180 ns after RX_EN, then decayed over a microsecond (channel bench, extracted tia). The boost legs of the PMOS diode branch, 14.4 um^2 of gate on IBIAS, took their channel charge when WAKE rose, and their source switches kicked the pin when WAKE fell. IBIAS sat 4.9 mV low when RST fell and the VBNF diode copied the dip, while the 0.5u VBNF bypass left VBNF another 2.1 mV behind its diode. VBNF was captured 5.3 mV low, settled through its filter over about 400 ns, and the M1 sink's lost current lifted OUT. VDDF, S, IN and G were ruled out on the same waveforms. Fix: the boost legs' gate is its own node, sampled from IBIAS in sleep and held awake by a PMOS in accumulation, and the VBNF bypass is 1u with a half-size dummy on RST_B. The tail is now 0.10 to 1.65 mV at the five corners (reset bench).

## Boost gate on VBN, and other boost variants
Three variants of the boost were dropped before the sampled gate. On VBN, IBIAS stayed flat, but VBN starts from VSS, so the PMOS diode came down late, VCAS was captured 11 mV low and the wake slowed. Boost legs at L = 0.5u carried a quarter of the gate charge, but the boost current rose and VCAS was captured 34 mV high. A dummy on IBIAS driven from EN did not track the corners (IBIAS -2.3 mV at ss_cold, +3.6 mV at ff_hot when RST fell). A dummy that returned part of the legs' charge to the held gate let VBPF overshoot (bias_startup 2.16 mV at ss_cold and 2.44 mV at ss_hot against 2 mV).

## VBNF bypass at 2u
A 2u bypass pair closed VBNF on its diode, but its own channel charge pulled VBNF 2.4 mV low at ff_hot when RST fell, for a tail of 1.97 mV. Fix: 1u, with a half-size NMOS dummy on RST_B.

## Held boost gate floating awake
With the held gate free while awake, the model's blocks deck found no DC path for it, and its operating point at ss_cold fell back to a transient. A clear on READY held it at VSS but still moved while the legs' switches opened and kicked VBPF 1.6 mV lower at ss_hot. Fix: the clear is driven by PASS, once RST has fallen.

## Wake slower once the tail was gone
With the tail mended, the wake at ss_cold moved from 83.8 ns to 117 ns (channel bench, extracted tia). The VBNF error had masked the recovery of VDDF, RD's rail filter (RF CF, about 36 ns at wcs), whose settling now sets the last millivolts. The row is met with 33 ns to spare at ss_cold and 105 to 119 ns in 16 mismatch samples there (reset bench).

## Sink fault moving both sides of the model
Once the model's blocks took their joins from the channel's own netlist, the planted fault that puts the M1 sink on VBN moved the model and the transistors alike, so the model's gain row no longer failed under it. The fault now fails the row of the model's own transimpedance at 20 MHz (3.05 kOhm at ss_cold, 47.2 kOhm at ss_hot). Under the fault the model's channel deck also needed RDN and OUT in its nodeset at ss_cold, and the wake transient still moved 29 to 110 uV in its last 500 ns at tt and ff_hot, which the A-scan first refused. The A-scan now accepts a drift up to a tenth of the 2.5 mV tail limit, because its echo-band filter removes a slow drift.

## A-scan wake transient not settled at ss_cold
A 2 us wake transient still moved 91 uV in its last 500 ns at ss_cold as the bias lines settled, and the record holds the last level. Fix: the model's wake deck runs 3 us past EN.

## A record with no wake read a dead zone
A record with no wake transient gave a 120 ns dead zone, because the noise switches on at EN and the zero-phase filter spreads that step, so the first echoes read up to 1.1 dB above the late SNR. Fix: only an SNR more than 1 dB below the late value counts.

## Read equation on the drawn Cinj
The read sat at +1.30 dB at ss_cold (limit 1.5 dB), because the extraction adds 0.23 fF between IN and the injector's plate, and 0.087 fF of that is Magic's plate fringe, which the kit's perimeter term already holds. Fix: the nominal Cinj is the cinj bench's 5.383 fF less that fringe, 5.296 fF, in benches/injector.toml. ss_cold reads about +1.0 dB. The netlist still counts the fringe twice, so every simulated read sits about 0.14 dB high.

## Read sampled without an anti-alias filter, or at the clock rate
The injected current is a train of charge pulses at the plate's edges, so OUT carries strong harmonics, and samples locked to CLK land on the same points of every pulse. At 100 MS/s the read gave a fifth of the tone, and at 400 MS/s without a filter it read 0.09 dB high. Fix: 400 MS/s locked to CLK behind a filter of at least second order at 100 MHz, calibrated at 20 MHz.

## Probe-card load at OUT
20 to 30 pF of probe card and tester channel lowered Zt at 20 MHz by 0.46 to 1.30 dB at tt. Fix: the read takes OUT through an active probe, at most 5 pF in all.

## Read noise deck without a noise input
`.noise` with VTESTER as its input source warned that the source had no AC value, stopped with "Too many iterations without convergence" and wrote no noise plot. Fix: a 0 A current source at IN with ac 1 serves as the noise input.

## Logic image path lowercased by ngspice
A checkout under a path with capitals could not run the d_cosim benches, because ngspice lowercases the strings of a .model line and the sequencer's image was named by its absolute path. ngspice then printed "Unable to open input file" and hung rather than failing (tests/test_cosim_path.py shows both). Fix: the harness names the image sequencer.vvp, relative to the run folder, and links it there with a shell line in its own .control block, whose case ngspice keeps.
