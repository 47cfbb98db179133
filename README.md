# soprano-echo

A power-gated receive channel for a forward-looking intravascular ultrasound chip, on IHP SG13G2
(1.08 to 1.32 V, 0 to 85 C). It converts the current of a 90 fF CMUT element into a voltage with
a capacitive-feedback transimpedance amplifier that has current gain, after "Single-Chip
CMUT-on-CMOS Front-End System for Real-Time Volumetric IVUS and ICE Imaging" (Gurun et al.,
IEEE Transactions on Ultrasonics, Ferroelectrics, and Frequency Control, 2014), section III.A.
The channel sleeps between firings, must wake within 150 ns, and carries an on-chip test-charge
injector so that a production tester can read its gain with no transducer attached.

## Block diagram

```
  TEST  INJ  TM                                  VDD --RF 3k--+-- VDDF
    |    |    |                                               |   CF 10 pF
  [injector: Cinj 5 fF, 90 fF dummy element]                 RD 21 kOhm
    |                                                         |
 IN -+---- C1 150 fF ----+---- S ---- M1 source     RDN ------+---[buffer]--- OUT (2 pF)
     |   M5, reset       |            M1 drain = RDN                NMOS follower
     |   switch          C2 1.65 pF
     +--[core amplifier: M2, M3 cascode, M4 load]--- G ---> M1 gate
 IBIAS --[bias: gated mirror, filtered lines]-- VBN VBNF VBPF VCAS
 CLK RX_EN TEST_EN --[sequencer]-- EN RST INJ TM
```

The element current flows through C1 into S while the loop holds IN at virtual ground, so M1
carries (1 + C2/C1) = 12 times the input current into RD. The reset switch, an NMOS whose
channel charge a minimum MIM from RST_B returns, ties IN to S at every wake. The pseudo-resistor M5, two diode-connected NMOS back to back, then holds IN within a few
millivolts of S for as long as the channel stays awake, against M2's gate current. RD hangs from a
local rail that a 3 kOhm rppd and 10 pF filter from VDD.

| Block | File | Ports |
|---|---|---|
| core amplifier | `cells/core_amp.spice` | IN G VBPF VCAS EN VDD VSS |
| feedback network | `cells/fbnet.spice` | IN G RDN VBNF RST EN VDD VSS |
| test-charge injector | `cells/injector.spice` | INJ TM TEST IN VDD VSS |
| transimpedance core | `cells/tia.spice` | IN RDN VBNF VBPF VCAS RST EN INJ TM TEST VDD VSS |
| gated bias mirror | `cells/bias.spice` | IBIAS EN RST VBN VBNF VBPF VCAS VDD VSS |
| source-follower buffer | `cells/buffer.spice` | RDN OUT VBN VDD VSS |
| channel, top level for the testbenches | `cells/channel.spice` | IN OUT IBIAS TEST EN RST INJ TM VDD, VSS on node 0 |
| sequencer | `rtl/sequencer.sv` | CLK RST_N RX_EN TEST_EN, EN RST INJ TM |

## Commands

You need the sign-off tool `signoff` (installed on the design machines; `signoff help`), ngspice 45
with the kit's OSDI models, Icarus Verilog 13, OpenROAD-flow-scripts under `FLOW_HOME` (with
OpenROAD, Yosys and KLayout), the ihp-sg13g2 kit under `PDK_ROOT`, and Python 3 with numpy,
matplotlib, gdstk and pytest (`.ci/run` installs them). The last
line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every failure is on the pending list `signoff/pending`.

Run the whole channel from sleep at typical, print its figures and write `doc/channel_tt.png`
(it builds the sequencer, its synthesised netlist and the layout of tia first):

    make channel

Build everything from source, the layout of tia included, run `signoff run` on every
configuration in `signoff/` (`channel.toml` for the channel, `tia.toml` for the drawn core), and
run the kit's antenna deck on the drawn core and pass the tests (this is what CI runs, with
`make channel` beside it):

    make check

The crossings of the ranges and the tolerances of the element and the bias current run outside
CI, with `make crossings` and `make tolerances` (`doc/crossings.md`). `make density` prints the
kit's density figures of the drawn core (`doc/layout.md`).

Write the datasheet's tables and curves (`doc/datasheet.md`) from a whole sign-off run, such as the
one `make check` leaves in `build/signoff/channel`:

    make datasheet-from-run RUN=build/signoff/channel RUN_NAME="the run's name"

`make datasheet` runs the benches it quotes itself, one ngspice at a time. The channel bench
alone took about 8 minutes at tt on this machine, so expect hours.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | hand-written SPICE subcircuits, one block a file |
| `benches/` | ngspice decks (ac, noise, loop, headroom, linear, psrr, bias_wake, channel, release, reset, testread), the command benches of the sequencer and the test-mode read, and the figure extraction |
| `layout/` | the gdstk script that draws tia from the kit's PCells at the sizes of `cells/`, and its no-fill markers |
| `crossings/` | the configurations of the crossing corners and of the tolerance cases |
| `rtl/` | the sequencer, its build for ngspice's d_cosim, its testbench and reset test (`rtl/tb/`) |
| `flow/` | the stock OpenROAD flow of the sequencer, and its synthesised netlist on the kit's transistor cells |
| `model/` | the Python model of the transfer function, the noise equation and the A-scan (`model/README.md`) |
| `sizing/` | gm/ID, switch and cell-delay sweeps of the kit |
| `signoff/` | the configurations, the locked limits and the pending list |
| `doc/` | datasheet with the tester procedure, design review, design failures, layout, crossings, plots |
| `tests/` | pytest tests of the measurements and the tables; planted faults in `tests/faults/` |

## Operation

The sequencer runs on a 100 MHz clock and drives the channel through kit buffers
(sg13g2_buf_2). Its outputs are registered. Its 16 flip-flops run on CLK through one AND gate,
which is open while RX_EN is high or the channel is awake, so RX_EN must change only while CLK is
low. TEST_EN may come asynchronously from a tester and passes a two-flop synchroniser, and RST_N
is asserted at once and released through two more flip-flops.

| State | EN | RST | TM | INJ | Leaves when |
|---|---|---|---|---|---|
| SLEEP | 0 | 1 | 0 | 0 | RX_EN is high at a clock edge |
| WAKE | 1 | 1 | 1, 0 in the last clock | 0 | RESET_CYCLES (6) clocks have passed |
| IDLE | 1 | 0 | 0 | 0 | TEST_EN rises (to SETTLE) |
| SETTLE | 1 | 0 | 1 | 0 | SETTLE_CYCLES (20) clocks have passed (to BURST) |
| BURST | 1 | 0 | 1 | 3 clocks high, 2 low | BURST_PERIODS (16) periods have passed (to DONE), or TEST_EN falls (to ENDING) |
| ENDING | 1 | 0 | 1 | to the end of the period | the period ends (to IDLE) |
| DONE | 1 | 0 | 1 | 0 | TEST_EN falls (to IDLE) |

RX_EN low returns every state to SLEEP at the next edge. TEST_EN low ends a burst at the end of
its current period, with TM held to that end. TM follows TEST_EN on the third rising
edge of CLK, after the synchroniser. In sleep, G and S are clamped to VSS, the bias lines are pulled to their off
rails, and IBIAS keeps flowing in its reference diode. TM is high through WAKE but for its
last clock, so that the 90 fF dummy element's plate starts every record at VSS and the dummy
switch's turn-off charge lands while the reset switch still ties IN to S; a later rise of TEST_EN
then moves no charge into IN.

For the production read you leave the element off, apply 0.1 V to TEST, raise RX_EN and then
TEST_EN, and take the 20 MHz bin of OUT over ten burst periods, 50 clocks from the 33rd rising
edge of CLK after TEST_EN, sampled at 400 MS/s behind a 100 MHz anti-alias filter through an
active probe. The injected fundamental is 2 pi f Cinj V_TEST (2/pi) sin(0.6 pi), 40.3 nA for the
nominal Cinj of 5.296 fF, the drawn core's value at typical (`benches/injector.toml`). The
datasheet gives the whole procedure, its error budget and the test limit.

Device sizes come from the gm/ID, switch and delay tables that `python3 -m sizing` sweeps from
the kit's models into `build/sizing/`; each device carries its reason beside it. The schematics
leave as, ad, ps and pd to the kit's own formula of w and ng, which counts the diffusion that
fingers share; the drawn tia takes them from its extraction. Every schematic block carries
estimated wire loads (`cparasitic`), and tia, once drawn, its extracted wiring.

## Results

Figures of the clean-clone CI run (`.ci/run`, which runs `make check` with `make channel` beside
it) at commit 7d9eb12, which took 25 minutes on 8 cores. Every bench of `signoff/channel.toml`
simulates tia as extracted from its layout (capacitance only), with the schematic bias and buffer.
The loop bench alone joins the schematic blocks with tia's extracted wire loads, because the loop
can't be opened inside the extracted cell. The channel bench runs the sequencer as the flow's
synthesised netlist on the kit's transistor cells, so the power and sleep figures count the logic.
The tables are written by `python3 doc/results_table.py` from
`build/signoff/channel/spec/values.csv`. Power is judged at typical and sleep current at ff_hot
only, as the specification gives them, and the wake after a short sleep at ss_cold.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| Transimpedance at 20 MHz | >= 120 kOhm | 185.6 | 190 | 157.4 | 171.8 | 202.5 | extracted tia |
| -3 dB bandwidth from the 5 MHz level | >= 30 MHz | 59.85 | 44.27 | 40.49 | 76.36 | 53.97 | extracted tia |
| -3 dB bandwidth from the 1 MHz level | >= 30 MHz | 50.91 | 36.72 | 34.55 | 65.64 | 43.1 | extracted tia |
| Peaking | <= 1 dB | 0 | 0 | 0 | 0 | 0 | extracted tia |
| Input noise at 20 MHz | <= 350 fA/rtHz | 255.3 | 257.1 | 317.5 | 228.8 | 287.2 | extracted tia |
| Least loop phase margin | >= 45 deg | 66.41 | 72.66 | 71.92 | 62.77 | 67.23 | schematic blocks |
| Active power | <= 2.3 mW | 0.6826 |  |  |  |  | extracted tia |
| Sleep current | <= 2 uA |  |  |  |  | 1.23 | extracted tia |
| Wake to 5 mV | <= 150 ns | 90 | 117 | 82.15 | 78.83 | 74.99 | extracted tia |
| Echo transimpedance | >= 120 kOhm | 185.6 | 192.3 | 157.3 | 171.7 | 202.4 | extracted tia |
| Test-mode read error | +-1.5 dB | 0.2274 | 1.05 | 0.9139 | -0.5734 | -0.5402 | extracted tia |
| M4 saturation margin | >= 50 mV | 326.1 | 100.2 | 174.8 | 506.2 | 580.4 | extracted tia, VDSsat of schematic replicas |
| M1 sink saturation margin | >= 50 mV | 204.5 | 273 | 179.5 | 193.3 | 100.3 | extracted tia, VDSsat of schematic replicas |
| Buffer sink margin at signal peak | >= 60 mV | 290.8 | 145.6 | 112.4 | 464.2 | 402.4 | extracted tia |
| S minus IN, awake DC point | +-20 mV | 1.503 | 8.372 | 0.1684 | 4.567 | 0.1692 | extracted tia |
| Peaking in test mode | <= 1 dB | 0 | 0 | 0 | 0 | 0 | extracted tia |
| Supply sensitivity at 20 MHz | <= 1 nA/mV | 2.563 | 3.083 | 3.093 | 2.726 | 2.257 | extracted tia |
| Drift of S after release | +-3 mV | -1.159 | -1.226 | -0.8381 | -0.8739 | -1.387 | extracted tia |
| S minus IN 0.2 us after release | +-20 mV | -1.591 | -4.415 | -3.766 | 1.005 | 0.7832 | extracted tia |
| Wake boosts off before RST falls | >= 10 ns | 31.23 | 23.37 | 29.29 | 37.29 | 31.95 | extracted tia |
| VBN overshoot at wake | <= 20 % | 6.937 | 5.504 | 3.962 | 9.42 | 9.182 | extracted tia |
| Worst bias line 1 us after wake | <= 2 mV | 0.7432 | 1.276 | 1.559 | 0.3082 | 0.2378 | extracted tia |
| Least saturation margin over a 50 nA echo | >= 50 mV | 92.63 | 92.59 | 124.8 | 70.43 | 85.11 | extracted tia, VDSsat of schematic replicas |
| Least saturation margin of the bias mirrors | >= 50 mV | 190.9 | 174.4 | 121.1 | 170.8 | 97.47 | extracted tia |
| Largest excursion of OUT 150 ns to 1 us after EN | <= 2.5 mV | 1.03 | 1.648 | 0.09797 | 0.9677 | 0.3014 | extracted tia |
| The same, whole channel from RX_EN | <= 2.5 mV | 1.101 | 1.872 | 0.1435 | 1.031 | 0.3655 | extracted tia |
| Wake after 200 ns of sleep | <= 150 ns |  | 110.3 |  |  |  | extracted tia |
| Its excursion 150 ns to 1 us after EN | <= 2.5 mV |  | 1.462 |  |  |  | extracted tia |
| Model mid-band transimpedance against the transistors | +-1 dB | -0.02559 | -0.01056 | -0.004722 | -0.04493 | -0.03173 | model, parameters from extracted tia and schematic blocks |
| Model Zt against the transistors, worst over 2 to 100 MHz | <= 0.5 dB | 0.272 | 0.342 | 0.3544 | 0.1731 | 0.2749 | model, parameters from extracted tia and schematic blocks |
| Model input noise at 20 MHz against .noise | +-0.5 dB | 0.1584 | 0.01683 | 0.03744 | 0.2229 | 0.002662 | model, parameters from extracted tia and schematic blocks |
| Model transimpedance at 20 MHz | >= 120 kOhm | 186.6 | 192.3 | 159.8 | 171.8 | 203.9 | model, parameters from extracted tia and schematic blocks |
| Model A-scan SNR against the noise equation (stretch) | +-1 dB | 0.2035 | 0.1195 | 0.1733 | 0.2225 | 0.06337 | model, parameters from extracted tia and schematic blocks |
| Nominal Cinj against the extracted tia | +-1 % | -2.364e-05 |  |  |  |  | extracted tia |

The wake rows count from RX_EN on the channel bench and from EN on the reset and resleep benches,
which drive EN, TM and RST as the sequencer does. The bandwidth is given from two references. The
specification's row takes the 5 MHz level, which sits on the shelf that RD's rail filter adds
between 1 and 5 MHz, so the project's own row takes the 1 MHz level as well. The reset row gives S
minus IN 0.2 us after the reset switch opens. The model rows hold the model to the transistors in
the same run over the whole curve from 2 to 100 MHz and on its input noise at 20 MHz, besides the
mid-band gain; the A-scan SNR is the echo envelope's peak over the rms noise after a filter
matched to the echo, in a record of 1,000 sleep-wake cycles (`model/README.md`).

Mismatch runs use 16 fixed-seed samples at the corner that each row names:

| Row | Limit | Corner | Samples | Least | Greatest |
|---|---|---|---|---|---|
| Transimpedance at 20 MHz | >= 120 kOhm | tt | 16 | 183.5 | 188.2 |
| Test-mode read error | +-1.5 dB | tt | 16 | 0.1161 | 0.336 |
| -3 dB bandwidth from the 1 MHz level | >= 30 MHz | ss_hot | 16 | 32.86 | 35.71 |
| Input noise at 20 MHz | <= 350 fA/rtHz | ss_hot | 16 | 313.4 | 323 |
| S minus IN 0.2 us after release | +-20 mV | ss_cold | 16 | -4.69 | -4.065 |
| S minus IN 0.2 us after release | +-20 mV | ss_hot | 16 | -4.052 | -3.498 |
| Wake to 5 mV, reset bench | <= 150 ns | ss_cold | 16 | 105.3 | 118.7 |
| Wake to 5 mV, reset bench | <= 150 ns | ss_hot | 16 | 63.14 | 84 |
| Largest excursion of OUT 150 ns to 1 us after EN | <= 2.5 mV | ss_cold | 16 | 0.866 | 2.21 |
| Largest excursion of OUT 150 ns to 1 us after EN | <= 2.5 mV | ss_hot | 16 | 0.1288 | 0.6073 |
| Test-mode read error | +-1.5 dB | ss_cold | 16 | 0.9478 | 1.175 |

The sequencer, judged once (its testbench and reset test in Icarus, its routed netlist at the
flow's slow and fast corners with a 5% derate):

| Row | Limit | Value |
|---|---|---|
| Sequencer testbench, failed checks | 0 | 0 |
| Sequencer outputs unknown after reset | 0 | 0 |
| Routed sequencer, DRC, antenna and KLayout violations | 0 | 0 |
| Setup slack, slow corner, 5% derate | >= 0 ns | 0.968 |
| Hold slack, slow corner, 5% derate | >= 0 ns | 0.288 |
| Setup slack, fast corner, 5% derate | >= 0 ns | 1.583 |
| Hold slack, fast corner, 5% derate | >= 0 ns | 0.122 |

Every locked row is met at every corner and under mismatch, the model rows included, and so is
every row of the project's own but one. The supply sensitivity misses its 1 nA/mV by about three
times at every corner, because the core amplifier's load conducts the supply into G and the rail
filter of RD is held small by the wake time (`doc/failures.md`). It is the only failing row on the
pending list, so the verdict is SIGNOFF OPEN. The stretch goal of 250 fA/rtHz of input noise, which
gates nothing, is missed at tt (255.3), ss_cold (257.1), ss_hot (317.5) and ff_hot (287.2) and
stands on the pending list. Every planted fault is caught: a bias clamp on the wrong enable (zt),
the M1 sink on the wrong bias line (the model's own transimpedance at 20 MHz, 3.05 kOhm at
ss_cold), TM dropped too early in the sequencer (323 failed checks), and in the layout a missing
via, a C2 unit moved off the common centroid and RD drawn 2% long. `signoff/tia.toml`, the drawn
core alone, ends SIGNOFF PASS: no DRC error, an LVS match, and its ac row met at every corner. The
kit's antenna deck finds no violation on tia (`make antenna`, part of `make check`), and
`tests/test_layout.py` checks the capacitor array, the resistor bodies and the no-fill markers in
the built GDS (`doc/layout.md`). 188 pytest cases pass. The datasheet (`doc/datasheet.md`) gives the
same run's figures with the linear range, the pin levels, the RX_EN window and the tester
procedure with its error budget.

The wake's tail came from the bias block. The boost legs of its PMOS diode branch took their
channel charge from the IBIAS pin at wake and kicked it when they dropped out, so the VBNF line
was captured about 5 mV low at ss_cold and settled through its filter over 400 ns, and OUT rose
4.4 mV above its level 180 ns after RX_EN. The boost legs' gate is now sampled from IBIAS in sleep
and held, so the tail is at most 1.87 mV at every corner. With the tail gone, VDDF's own recovery
sets the last millivolts of the wake, which at ss_cold now takes 117 ns (`doc/failures.md`). The
held gate must be recharged between firings, so RX_EN must stay low for at least 200 ns, and the
resleep row checks a wake after exactly that.

After a wake the bias filters hold the levels of their own lines, so the woken channel has the
gain that the AC bench finds on the DC operating point. The echo of the whole-channel transient
against the AC figure at 20 MHz, in the same run:

| Corner | Echo, channel bench (kOhm) | AC at 20 MHz (kOhm) | Difference (dB) |
|---|---|---|---|
| tt | 185.6 | 185.6 | -0.00 |
| ss_cold | 192.3 | 190 | +0.11 |
| ss_hot | 157.3 | 157.4 | -0.01 |
| ff_cold | 171.7 | 171.8 | -0.00 |
| ff_hot | 202.4 | 202.5 | -0.00 |

The test-mode read takes the drawn core's injection capacitance at typical as its nominal Cinj
(5.296 fF, the cinj bench on the extracted tia less the plate fringe that Magic adds and the MIM
model already holds), so the read sits at +1.05 dB at ss_cold, where it was +1.30 dB with the
drawn value. The read follows the MIM corner, high at the slow corners and low at the fast ones.

No operating point of any bench at any corner in that run needed ngspice's transient fallback
(two testread samples at ss_cold needed source stepping). The sleep points rest on nodesets of the
nodes that hang on gigaohms in sleep.

The element's capacitance (70 and 110 fF) and the bias current (9 and 11 uA) are checked outside
CI at ss_hot and ff_cold by `make tolerances` (at efaa0ba, before the bias block's wake boost was
changed; the CI run at 7d9eb12 gives the same ac, noise and headroom figures at every corner as
the one at efaa0ba), and the crossings of the ranges by
`make crossings` (`doc/crossings.md`). Every case meets its rows. The slowest, 110 fF and 9 uA at
ss_hot under mismatch, keeps 30.6 MHz from the 1 MHz level and 346.1 fA/rtHz.

![Whole channel from sleep at typical](doc/channel_tt.png)

`doc/channel_tt.png` is drawn by `doc/plot_channel.py` (as `make channel` does) from the channel
bench at tt of the clean-clone CI run at commit 7d9eb12 (extracted tia, the sequencer on the kit's
transistor cells): supply current and OUT from sleep through the wake at 402 ns to the 20 MHz echo
at 1.6 us.
