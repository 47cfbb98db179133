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
     - A 90 fF on-chip dummy element switched onto IN while TEST_MODE = 1; NMOS plate switches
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
     - The sequencer asserts TEST_MODE through the whole WAKE state, while M5_RST holds IN at
       S, so the dummy's plate starts every record at VSS and a later TEST_MODE rise moves no
       charge.
     - testread bench raises TEST_EN 400 ns after RX_EN, in RUN; testread rows.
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
     - TEST_MODE fell on the edge that released M5_RST, so the dummy's turn-off charge moved S
       by 13 mV and its leak drifted S by -10 mV at ff_hot.
     - moderate
     - The sequencer drops TEST_MODE one clock before M5_RST; the dummy switch at 0.5u moves
       the floating plate a quarter as far; M5 at 5u/8u, slow enough hot that the release step
       of S does not relax within the record.
     - release bench: drift of S over 5 us after release, and the lead of TEST_MODE, at every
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
     - TEST_MODE dropped while INJ still pulsed when TEST_EN fell mid-burst.
     - minor
     - TEST_MODE held to the end of the ending period.
     - logic_bench row (cycle model checks every output at every clock); the planted fault
       test_mode_drop is caught. Met.
   * - L10
     - TEST_EN from the tester is asynchronous to CLK.
     - moderate
     - A two-flop synchroniser; RX_EN changes only while CLK is low, with its window from the
       routed sequencer's timing.
     - logic_bench row with TEST_EN edges at every phase of the clock; flow rows; the window
       (0.99 ns setup before the rising edge) in the datasheet. Met.

