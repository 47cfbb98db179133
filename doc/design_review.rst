Design review
=============

The plan was reviewed before design by readers who had no part in it and who got only the
requirements and the plan. They worked concrete cases by hand and reported the faults below
(R1 to R5). A second reading of the plan and the requirements found two more cases (C1, C2).
Each row gives the failing case, its severity, the fix, the run that covers it and its result
at the time of writing. Results come from ``signoff run signoff/channel.toml`` on the extracted
tia; the README's table has the figures at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - R1
     - Diode noise of the VBP and VBN branches, multiplied by mirror ratios of 4 to 10, raised
       the input noise to 335 fA/rtHz at typical and about 400 fA/rtHz at ss_hot.
     - serious
     - RC filters of 1 MHz or less on VBPF and VBNF at the devices, bypassed while RST = 1; the
       noise bench simulates the real bias block, with no ideal source on a bias line.
     - noise row at every corner, whole channel netlist. See the README table.
   * - R2
     - At ss, 1.08 V, 0 C, VGS2 + VGS1 left M4 at or below VSDsat; A0 collapsed and the
       bandwidth fell to about 30 MHz.
     - serious
     - M1 3u/1u in deep weak inversion, M2 30u/0.3u at gm/ID 17, M4 at L = 0.15u, buffer
       follower at L = 0.3u; the headroom bench prints six saturation margins.
     - headroom rows, bw and zt rows at ss_cold. See the README table.
   * - R3
     - In sleep G floated up, M1 lifted S and IN, and the 7 uA sink then needed about 200 ns to
       pull them back at wake.
     - serious
     - Short-channel clamps hold G and S at VSS in sleep (IN follows through the reset switch),
       so wake only pulls S upward through M1; a short-channel switch sits in the M4 stack.
     - wake row at every corner, whole channel with the sequencer, from the sleep operating
       point.
   * - R4
     - Slow injector edges and the element's absence moved the test-mode read by up to 2.2 dB.
     - serious
     - A 90 fF on-chip dummy element switched onto IN while TM = 1; NMOS plate switches
       with a plate time constant of about 20 ps; TEST level 0.1 V.
     - testread row at every corner and 16 mismatch samples.
   * - R5
     - The core amplifier pole sat too low for the element-removed loop, worst at ff_cold,
       with up to 1.8 dB of peaking.
     - serious
     - A0 held near 20 by M4's short channel; the loop bench reports the least phase margin of
       three modes (element attached, removed, reset closed).
     - stability and peaking rows at every corner.
   * - C1
     - TEST_EN raised while awake: the floating plate of the dummy had followed IN to about
       0.4 V, and closing its switch took 36 fC from IN, which threw the loop out of range
       for tens of microseconds, long after the burst had started.
     - serious
     - The sequencer asserts TM through the whole WAKE state, while RST holds IN at
       S, so the dummy's plate starts every record at VSS and a later TM rise moves no
       charge.
     - testread bench raises TEST_EN 400 ns after RX_EN, in IDLE; testread rows.
   * - C2
     - Sleep pulled the IBIAS pin to VSS, so each wake had to recharge 2 pF of pad and trace
       with the 10 uA bench current (about 70 ns), and no bench carried that capacitance.
     - serious
     - IBIAS flows in its reference diode in sleep too, so the pin stays at its working
       voltage; the VBN line is gated after the reference node. Every bench drives IBIAS
       through 10 Mohm with 2 pF of pin capacitance.
     - wake row at every corner, whole channel from the sleep operating point.

The minor findings are also covered. The reset-closed loop is one of the three loop modes of
the stability row. The CI time estimate includes the mismatch runs. The injected fundamental
is named I_inj throughout.

Review of the first cut
-----------------------

The first cut was read block by block with its results at five corners, and its channel was run
on its own DC operating point without the bench's hold element, at the corners and at the
crossings of the ranges. The findings are L1 to L10. Results now are those of the CI run named
in the README (clean-clone CI at commit 327506d).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - L1
     - Awake at ss_cold without the 1 MH hold element of the benches, the PMOS pseudo-resistor
       left IN 0.21 V below S against M2's gate current: Zt at 20 MHz 71 kOhm, bandwidth 12 MHz.
     - serious
     - M5 is a back-to-back NMOS pair, 5u/8u (4.7 Gohm at ss_cold, 19 Mohm at ff_hot), with a
       switch that ties its midpoint to S during reset. No bench holds IN by an element of its
       own.
     - in_offset row (ac bench, DC point awake) at every corner; every AC-type figure on the
       channel's own operating point. Met.
   * - L2
     - Sleep points at ss_cold and an awake point without the hold converged only through
       ngspice's transient fallback, once with VBPF left 0.3 V off.
     - serious
     - Nodesets on the nodes that hang on gigaohms in sleep (IN, S, MID, the dummy plate).
     - every bench at every corner: signoff prints a note for any fallback. None in the CI run.
   * - L3
     - The sleep figure counts no current of the sequencer, whose ungated flops draw 38 uA at
       ff_hot.
     - serious
     - The clock gated in sleep by one kit AND gate whose enable moves only while CLK is low;
       16 flops; the channel bench runs the flow's synthesised netlist on the kit's transistor
       cells.
     - sleep row at ff_hot: 1.20 uA with the logic, 0.73 uA of it in the sequencer and its
       drivers. Met.
   * - L4
     - RD and M4 hung from VDD: 1 mV of ripple at 20 MHz read as a 5.2 nA echo.
     - moderate
     - RD on a rail filtered inside fbnet (3 kOhm, 10 pF); the VBPF filter made to follow VDD
       at 20 MHz; a psrr bench with EN driven from VDD.
     - psrr row at every corner. Not met (2.8 nA/mV at tt): M4's output conductance sets a floor
       near 1.35 nA/mV under the A0 bound, and the wake time limits RF. Pending with its
       attempts in ``doc/failures.md``.
   * - L5
     - The wake boosts ended 1.3 to 2.2 ns after RST, so the filters captured boosted lines;
       VCAS relaxed through the record.
     - moderate
     - The boosts end on an RC delay from EN, 23 to 37 ns after it and at least 23 ns before RST
       falls; every boost leg runs at its main leg's density; VBNF has no boost and four times
       its sink's current.
     - bias_wake bench (release margin, lines 1 us after wake) and the echo transimpedance
       against the AC figure per corner (README table).
   * - L6
     - TM fell on the edge that released RST, so the dummy's turn-off charge moved S
       by 13 mV and its leak drifted S by -10 mV at ff_hot.
     - moderate
     - The sequencer drops TM one clock before RST; the dummy switch at 0.5u moves
       the floating plate a quarter as far; M5 at 5u/8u, slow enough hot that the release step
       of S does not relax within the record.
     - release bench: drift of S over 5 us after release, and the lead of TM, at every
       corner.
   * - L7
     - Saturation was judged at DC only; 1 dB compression near 0.5 uA of echo.
     - moderate
     - A linear bench with twelve echoes of rising peak; margins taken at every step of each
       echo; the 1 dB point and the largest echo in the datasheet.
     - headroom_echo row (least margin over a 50 nA echo, 69 mV or more). The largest echo with
       50 mV margins is 164 nA at ff_hot (the cascode M3), 446 to 570 nA elsewhere; the 1 dB
       point 480 to 617 nA.
   * - L8
     - Bandwidth and phase margin were taken at the last crossing.
     - minor
     - Both now take the first crossing.
     - pytest cases with a response that dips and recovers and a loop gain that crosses unity
       twice.
   * - L9
     - TM dropped while INJ still pulsed when TEST_EN fell mid-burst.
     - minor
     - TM held to the end of the ending period.
     - logic_bench row (cycle model checks every output at every clock); the planted fault
       test_mode_drop is caught. Met.
   * - L10
     - TEST_EN from the tester is asynchronous to CLK.
     - moderate
     - A two-flop synchroniser; RX_EN changes only while CLK is low, with its window from the
       routed sequencer's timing.
     - logic_bench row with TEST_EN edges at every phase of the clock; flow rows; the window
       (0.99 ns setup before the rising edge) in the datasheet. Met.


Review of the drawn core and of the revised plan
------------------------------------------------

The channel with its drawn core, every locked row met on the extracted tia at five corners, was
read block by block: the circuits with simulations of their own, the layout with the GDS, the
kit's own decks and the extracted netlist, the model, the datasheet and the tester procedure.
Its findings are D1 to D17. The plan was then revised (a core for supply rejection, and a
four-channel group), and that revision was read by hand calculation alone; its findings are P1 to
P9. Results now are those of the CI run named in the README (clean-clone CI at commit 7d9eb12).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result now
   * - D1
     - Supply sensitivity 2.4 to 3.2 nA/mV at 20 MHz against 1 nA/mV at every corner: M4's
       output conductance sets A0 and passes supply ripple into G, VBPF misses 2% of VDD, and
       RD's 3 kOhm rail filter passes the rest.
     - serious
     - None that fits: the core revision planned for it was withdrawn after P1 to P4. The row
       stays on the pending list with its analysis, and the datasheet asks for a supply that is
       quiet in the echo band.
     - psrr row at every corner. Not met: 2.26 to 3.09 nA/mV. On the pending list with its analysis.
   * - D2
     - The 0.3u complementary reset switch is about 40 kOhm at ss_cold, so the reset did not
       finish in 60 ns: S - IN after release +17.9 mV at ss_cold and up to 31 mV under
       mismatch, held for the whole record by M5.
     - serious
     - The reset and midpoint switches are single NMOS of 4.5u/0.13u (about 2 kOhm at ss_cold),
       driven through three local inverters; a 2.2 fF MIM from RST_B onto IN and onto MID, with
       the drawn core's RST_B wiring, returns their channel charge. A short reset bench
       drives EN, TM and RST as the sequencer does.
     - reset_offset row (reset bench) at every corner: -4.4 to +1.0 mV; reset_offset_mismatch, 16
       samples each, -4.7 to -4.1 mV at ss_cold and -4.1 to -3.5 mV at ss_hot; release_drift -0.8
       to -1.4 mV; wake 75 to 117 ns. Met.
   * - D3
     - 110 fF element, IBIAS 9 uA and one mismatch sample gave 29.3 MHz at ss_hot; from a 1 MHz
       reference the nominal ss_hot bandwidth was 29.6 MHz, because VBNF came through a
       short-channel PMOS copy of the M4 diode and Zt has a shelf below 5 MHz.
     - serious
     - VBNF from its own leg of the reference's unit and an 8u/1u PMOS pair (copy within 4%),
       eight units so that the M1 sink carries 3.7 uA at ss_hot; the bandwidth is also taken
       from the 1 MHz level.
     - bw_1mhz row at every corner, least 34.5 MHz at ss_hot; bw_mismatch 33.0 to 35.3 MHz and
       noise_mismatch 313 to 323 fA/rtHz in 16 samples at ss_hot. ``make tolerances``
       (``doc/crossings.md``): 30.6 MHz and 346.1 fA/rtHz in the slowest case under mismatch. Met.
   * - D4
     - The kit's antenna deck reported Ant.b on RST (ratio 249.6 against 200); signoff runs no
       antenna rules on a drawn analog block.
     - serious
     - RST now reaches one inverter at the top edge and never runs beside IN; TM runs on 0.2 um
       Metal4. ``make antenna`` runs the kit's antenna deck on tia in CI (make check) and fails
       on any violation, a crash or a missing report; a 'tool:' row on the pending list says why.
     - ``make antenna`` in CI: no violation.
   * - D5
     - Metal5 density 63.2% against the kit's 60% maximum, and no no-fill shapes, so chip fill
       would land in the array's gaps and beside IN, unextracted.
     - serious
     - Metal5 bridges and ring narrowed to 1 um. No-fill markers of the kit (datatype 23) over the
       array, its ring, the core between the S and IN spines and the IN route, in
       ``build/gds/tia_nofill.gds``, because Magic reads them as obstructions inside tia
       ('tool:' row on the pending list).
     - ``make density``: Metal5 59.75%. ``tests/test_layout.py`` checks that the markers cover the
       array, its ring, the dummy element, Cinj and the IN pin. The markers stay outside
       tia.gds (pending list, tia_nofill).
   * - D6
     - IN, M2's gate and S hung on single via cuts.
     - serious
     - Two cuts at every via level of IN, S, G, RDN, VDD and VSS, and at the dummy-plate ties and
       C1's tabs. G lands on the 0.3 um clamp MCG with one contact, which its diffusion allows.
     - Drawn by ``layout/tia.py``; DRC and LVS pass. No test counts the cuts.
   * - D7
     - A C2 unit moved off the common centroid, M2 at another finger count or C1 drawn as a long
       plate passed DRC and LVS.
     - moderate
     - ``tests/test_layout.py`` reads the built GDS: eleven C2 units, their centroid on C1 within
       0.01 um, every active unit's eight neighbours, equal unit cells, and each rppd body against
       the schematic within 0.1%. The layout script takes every size from ``cells/``.
     - ``tests/test_layout.py`` (6 passed); planted cases c2_unit_moved (caught by the test) and
       rd_long (caught by the test and LVS) in ``signoff/tia.toml``.
   * - D8
     - Test-mode read off-centre, +1.24 dB at ss_cold and up to 1.31 dB under mismatch, partly
       from an extraction fringe that the MIM model already holds.
     - moderate
     - The read equation's nominal Cinj is the drawn core's value at typical (5.296 fF), the
       cinj bench's 5.383 fF on the extracted tia less the 0.087 fF of plate fringe that Magic
       adds to a lone cap_cmim. It lives in benches/injector.toml, which the bench writes, and
       the cinj_nominal row checks it against the layout at every run.
     - testread rows at every corner, 16 samples at tt and 16 at ss_cold; cinj_nominal. +1.05 dB at ss_cold and 0.95 to 1.18 dB in its 16 samples, 0.12 to 0.34 dB in 16 at tt (the clean-clone CI run at 7d9eb12). Met.
   * - D9
     - The tester procedure states no load at OUT, no sampling, averaging, window, guard band or
       error budget, and the simulated read is noiseless.
     - serious
     - The datasheet's procedure: an active probe at OUT (5 pF in all), 400 MS/s locked to CLK
       behind a second-order 100 MHz filter, the window in clocks from TEST_EN, 16 reads
       averaged, the read's noise from .noise, and an error budget from which the test limit
       is drawn. The testread bench takes the read that way.
     - testread rows. Test limit 140.1 kOhm from a budget of -0.96/+1.35 dB; one read's noise 0.072 to 0.093 dB rms (the clean-clone CI run at 7d9eb12). Met.
   * - D10
     - The model's gain row passes a wrong model (equation 1, infinite loop gain, G = C2/C1, the
       rail left out, A0 halved all within 1 dB at 5 MHz); model/blocks.sp is a hand copy.
     - moderate
     - The blocks deck's joins are written from cells/channel.spice and cells/tia.spice with
       the probes inserted; the model is judged over 2 to 100 MHz (0.5 dB) and on its input
       noise at 20 MHz (0.5 dB). The circuit fault of the M1 sink on VBN now fails the model's
       own transimpedance row, since it moves both sides of the gain row alike.
     - model_curve, model_noise and model_zt at every corner; pytest cases for the element left
       out of CIN (+2.34 dB), the rail left out (-1.02 dB) and the buffer pole halved
       (-0.55 dB). Curve 0.17 to 0.35 dB, noise 0.003 to 0.22 dB (the clean-clone CI run at 7d9eb12). Met.
   * - D11
     - The A-scan SNR is a window's mean square over mostly out-of-band noise, and no sleep
       interval is simulated.
     - serious
     - Records of 1,000 firings, each 2 us asleep at OUT's sleep level and 6 us awake with the
       transistors' wake transient, echo and blank firings in turn, echoes from 100 ns after EN
       on, noise only while awake. SNR is the envelope's peak over the rms noise after a
       band-pass filter matched to the 43% echo; the prediction takes the noise equation through
       the same filter; the dead zone is the depth from which the SNR stays within 1 dB of its
       late value.
     - model_snr stretch row; tests/test_ascan.py. SNR 32.9 to 35.6 dB, 0.06 to 0.22 dB above the prediction; dead zone 260 ns at every corner (the clean-clone CI run at 7d9eb12). Met.
   * - D12
     - One signal under several names (BIAS_EN, EN, EN_Q), state names that differ between the
       RTL and the documents, Cinj in three files.
     - moderate
     - EN, RST, INJ and TM from the RTL's ports through the cells, benches and documents; the
       documents use the RTL's states (SLEEP, WAKE, IDLE, SETTLE, BURST, ENDING, DONE); Cinj's
       drawn size lives in cells/injector.spice and its nominal in benches/injector.toml; the
       layout reads every size from cells/.
     - Read across the files. Met.
   * - D13
     - Size comments that simulation contradicts (A0, the VBNF copy, the VBPF filter), and a
       0.15u/15u device outside the model's validated length.
     - minor
     - Comments rewritten from operating-point runs at the five corners; the VBNF filter is two
       0.15u/7.5u devices in series.
     - The comments of bias.spice and core_amp.spice were read against operating-point runs of
       the ac netlist at the five corners, fbnet.spice's against the sizing tables, the model bench's gm1 and the reset
       bench; buffer.spice's were not read again.
   * - D14
     - A capital letter in the checkout's path breaks d_cosim, since ngspice lowercases sim_args.
     - minor
     - The harness names its image sequencer.vvp, relative to the run folder, and links it there
       by a shell line, which keeps its case.
     - tests/test_cosim_path.py runs the harness from a checkout under capitals and shows the
       absolute path failing there. Met.
   * - D15
     - Xleg kept 47 mV above VDSsat at ss_hot (26 mV with IBIAS +10%), behind a 1u/0.13u enable
       switch.
     - minor
     - The enable at 4u/0.13u; the bias block's mirrors in the headroom bench.
     - headroom_bias row at every corner, least 97.5 mV at ff_hot; Xleg keeps 117.5 mV at ss_hot
       with 11 uA (``make tolerances``). Met.
   * - D16
     - Zt rises 1.5 to 1.9 times below 1 MHz, megohms at DC, with no explanation.
     - minor
     - The ac bench sweeps from 10 kHz, and the datasheet shows Zt to 1 GHz and explains the
       rise (the M1 sink's output conductance, and RD's rail filter between 1 and 5 MHz).
     - ac bench. Zt at 100 kHz is 1.66 to 2.09 times its 5 MHz value and 0.56 to 3.7 MOhm at 10 kHz (ac bench of the clean-clone CI run at 7d9eb12). Met.
   * - D17
     - RST ran 4 um beside IN without RST_B, the D2 bar crossed M2's gates, and ports sat inside
       the cell on small pads with no pin shapes.
     - minor
     - RST_D and RST_B run as a pair from the local driver to the switches, away from IN; the D2
       bar runs above M2's gates; every port reaches the cell's edge with a pin shape and label.
     - Extracted: IN couples 0.04 fF to RST_D, 0.6 fF to RST_B (counted in the reset balance) and
       nothing to RST. Ports in ``doc/layout.md``.
   * - P1
     - A long M4 for A0 against VSS adds 80 to 120 fF at G: the core pole falls to about
       150 MHz against the 280 MHz that the element-absent loop needs.
     - serious
     - The core revision was withdrawn.
     - ``doc/failures.md``; psrr stays pending.
   * - P2
     - A matched PMOS source for RD's current sits in triode across RF and must be about 300 ohm
       to carry 97% of I1, which moves the rail corner to 53 MHz.
     - serious
     - Withdrawn with the core revision.
     - ``doc/failures.md``.
   * - P3
     - At wake C2's charge comes out of CF: a 76 mV dip of the rail, 28 mV after 150 ns.
     - serious
     - Withdrawn with the core revision; the 3 kOhm rail stays.
     - wake row at every corner. Met.
   * - P4
     - A larger rail filter raises the Zt shelf, 2.9 dB at 1 MHz for 10 kOhm and 10 pF.
     - serious
     - The rail stays at 3 kOhm and 10 pF, and the bandwidth is also judged from 1 MHz.
     - bw_1mhz row at every corner. 34.5 to 65.6 MHz. Met.
   * - E9
     - The wake's tail stood 0.56 mV from the band at ss_cold (+4.44 mV at 180 ns after RX_EN),
       and one of six mismatch samples of another draw left the band.
     - serious
     - The boost legs' gate, on IBIAS, pulled the pin 4.9 mV low at wake, and the VBNF copy and
       its 0.5u bypass captured VBNF 5.3 mV low. The boost gate is now sampled from IBIAS in
       sleep and held, and the bypass is 1u with a dummy on RST_B.
     - wake_tail and wake_tail_channel at every corner, wake_mismatch and wake_tail_mismatch
       in 16 samples at ss_cold and ss_hot, wake_short_sleep at ss_cold. Tail at most 1.87 mV
       (2.21 mV under mismatch), wake 117 ns at ss_cold and 105 to 119 ns in its samples
       (the clean-clone CI run at 7d9eb12). Met.
   * - P5
     - A gated fan-out line for the four-channel group cannot both draw nothing in sleep and
       settle in 20 ns.
     - serious
     - Open: the group is not built yet (pending list, outmux).
     - Open.
   * - P6
     - A 5 kOhm reset NMOS alone injects about 5 fC at ff_cold, 35 mV on S.
     - minor
     - Charge compensation by a minimum MIM from RST_B rather than a half-size NMOS, whose gate
       leaked tens of pA into IN at ff; the switch width sets the balance on the drawn core.
     - reset_offset +1.0 mV at ff_cold and +0.8 mV at ff_hot; release_drift -1.4 mV at ff_hot.
       Met.
   * - P7
     - 400 ohm of multiplexer gate into 2.3 pF with the buffer's output resistance puts a pole
       near 96 MHz.
     - minor
     - Open: the group is not built yet; the gate is budgeted at 300 ohm or less.
     - Open.
   * - P8
     - Four channel sequencers would take about 34 flops and 1.2 uA in sleep.
     - minor
     - Open: the group sequencer decodes four channels from shared registers.
     - Open.
   * - P9
     - Sixty four-channel wake runs take 11 to 19 minutes.
     - minor
     - Open: CI is to run one chained sequence a corner, all pairs as a make target.
     - Open.
