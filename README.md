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
it) at commit efaa0ba, which took 17 minutes on 8 cores. Every bench of `signoff/channel.toml`
simulates tia as extracted from its layout (capacitance only), with the schematic bias and buffer.
The loop bench alone joins the schematic blocks with tia's extracted wire loads, because the loop
can't be opened inside the extracted cell. The channel bench runs the sequencer as the flow's
synthesised netlist on the kit's transistor cells, so the power and sleep figures count the logic.
The tables are written by `python3 doc/results_table.py` from
`build/signoff/channel/spec/values.csv`. Power is judged at typical and sleep current at ff_hot
only, as the specification gives them.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|
| Transimpedance at 20 MHz | >= 120 kOhm | 185.6 | 190 | 157.4 | 171.8 | 202.5 | extracted tia |
| -3 dB bandwidth from the 5 MHz level | >= 30 MHz | 59.85 | 44.27 | 40.49 | 76.36 | 53.98 | extracted tia |
| -3 dB bandwidth from the 1 MHz level | >= 30 MHz | 50.9 | 36.72 | 34.54 | 65.63 | 43.1 | extracted tia |
| Peaking | <= 1 dB | 0 | 0 | 0 | 0 | 0 | extracted tia |
| Input noise at 20 MHz | <= 350 fA/rtHz | 255.3 | 257.1 | 317.5 | 228.8 | 287.2 | extracted tia |
| Least loop phase margin | >= 45 deg | 66.41 | 72.66 | 71.92 | 62.77 | 67.23 | schematic blocks |
| Active power | <= 2.3 mW | 0.6817 |  |  |  |  | extracted tia |
| Sleep current | <= 2 uA |  |  |  |  | 1.229 | extracted tia |
| Wake to 5 mV | <= 150 ns | 77.68 | 83.82 | 67.62 | 69.75 | 71.86 | extracted tia |
| Echo transimpedance | >= 120 kOhm | 185.6 | 191.7 | 157.3 | 171.7 | 202.3 | extracted tia |
| Test-mode read error | +-1.5 dB | 0.4573 | 1.295 | 1.175 | -0.345 | -0.3259 | extracted tia |
| M4 saturation margin | >= 50 mV | 326.1 | 100.3 | 174.9 | 506.2 | 580.4 | extracted tia, VDSsat of schematic replicas |
| M1 sink saturation margin | >= 50 mV | 204.5 | 273 | 179.6 | 193.3 | 100.3 | extracted tia, VDSsat of schematic replicas |
| Buffer sink margin at signal peak | >= 60 mV | 290.8 | 145.7 | 112.5 | 464.2 | 402.3 | extracted tia |
| S minus IN, awake DC point | +-20 mV | 1.502 | 8.376 | 0.1687 | 4.568 | 0.1691 | extracted tia |
| Peaking in test mode | <= 1 dB | 0 | 0 | 0 | 0 | 0 | extracted tia |
| Supply sensitivity at 20 MHz | <= 1 nA/mV | 2.567 | 3.085 | 3.097 | 2.731 | 2.261 | extracted tia |
| Drift of S after release | +-3 mV | -0.2319 | -0.828 | -0.7262 | -0.3365 | -0.8226 | extracted tia |
| S minus IN 0.2 us after release | +-20 mV | -1.688 | -4.201 | -3.927 | 0.9632 | 0.6434 | extracted tia |
| Wake boosts off before RST falls | >= 10 ns | 31.26 | 23.4 | 29.33 | 37.32 | 31.98 | extracted tia |
| VBN overshoot at wake | <= 20 % | 7.712 | 3.177 | 4.161 | 10.39 | 10.61 | extracted tia |
| Worst bias line 1 us after wake | <= 2 mV | 0.1025 | 1.537 | 0.318 | 0.1191 | 0.2114 | extracted tia |
| Least saturation margin over a 50 nA echo | >= 50 mV | 92.63 | 92.61 | 124.9 | 70.44 | 85.09 | extracted tia, VDSsat of schematic replicas |
| Least saturation margin of the bias mirrors | >= 50 mV | 190.9 | 174.4 | 121.1 | 170.8 | 97.49 | extracted tia |
| Model mid-band transimpedance against the transistors | +-1 dB | -0.02561 | -0.01038 | -0.004762 | -0.04502 | -0.03178 | model, parameters from extracted tia and schematic blocks |
| Model A-scan SNR against the noise equation (stretch) | +-1 dB | 0.2323 | 0.1461 | -0.001956 | 0.2988 | 0.1878 | model, parameters from extracted tia and schematic blocks |

The bandwidth is given from two references. The specification's row takes the 5 MHz level, which
sits on the shelf that RD's rail filter adds between 1 and 5 MHz, so the project's own row takes the
1 MHz level as well. The reset row gives S minus IN 0.2 us after the reset switch opens, on a short
bench that drives EN, TM and RST as the sequencer does from the sleep operating point.

Mismatch runs use 16 fixed-seed samples at the corner that each row names:

| Row | Limit | Corner | Samples | Least | Greatest |
|---|---|---|---|---|---|
| Transimpedance at 20 MHz | >= 120 kOhm | tt | 16 | 183.3 | 188 |
| Test-mode read error | +-1.5 dB | tt | 16 | 0.3491 | 0.5633 |
| -3 dB bandwidth from the 1 MHz level | >= 30 MHz | ss_hot | 16 | 33 | 35.29 |
| Input noise at 20 MHz | <= 350 fA/rtHz | ss_hot | 16 | 313.2 | 323.2 |
| S minus IN 0.2 us after release | +-20 mV | ss_cold | 16 | -4.524 | -3.962 |
| S minus IN 0.2 us after release | +-20 mV | ss_hot | 16 | -4.216 | -3.672 |

The sequencer, judged once (its testbench and reset test in Icarus, its routed netlist at the
flow's slow and fast corners with a 5% derate):

| Row | Limit | Value |
|---|---|---|
| Sequencer testbench, failed checks | 0 | 0 |
| Sequencer outputs unknown after reset | 0 | 0 |
| Routed sequencer, DRC, antenna and KLayout violations | 0 | 0 |
| Setup slack, slow corner, 5% derate | >= 0 ns | 1.009 |
| Hold slack, slow corner, 5% derate | >= 0 ns | 0.269 |
| Setup slack, fast corner, 5% derate | >= 0 ns | 1.599 |
| Hold slack, fast corner, 5% derate | >= 0 ns | 0.114 |

Every locked row is met at every corner and under mismatch, the model rows included, and so is
every row of the project's own but one. The supply sensitivity misses its 1 nA/mV by about three
times at every corner, because the core amplifier's load conducts the supply into G and the rail
filter of RD is held small by the wake time (`doc/failures.md`). It is the only failing row on the
pending list, so the verdict is SIGNOFF OPEN. The stretch goal of 250 fA/rtHz of input noise, which
gates nothing, is missed at tt (255.3), ss_cold (257.1), ss_hot (317.5) and ff_hot (287.2) and
stands on the pending list. Every planted fault is caught: a bias clamp on the wrong enable, the M1
sink on the wrong bias line (which moves the model's gain), TEST_MODE dropped too early in the
sequencer, and in the layout a missing via, a C2 unit moved off the common centroid and RD drawn
2% long. `signoff/tia.toml`, the drawn core alone, ends SIGNOFF PASS: no DRC error, an LVS match
of 48 devices and 12 ports, and its ac row met at every corner. The kit's antenna deck finds no
violation on tia (`make antenna`, part of `make check`), and `tests/test_layout.py` checks the
capacitor array, the resistor bodies and the no-fill markers in the built GDS (`doc/layout.md`).
The datasheet (`doc/datasheet.md`) gives the same run's figures with the linear range, the pin
levels, the RX_EN window and the tester procedure.

After a wake the bias filters hold the levels of their own lines, so the woken channel has the
gain that the AC bench finds on the DC operating point. The echo of the whole-channel transient
against the AC figure at 20 MHz, in the same run:

| Corner | Echo, channel bench (kOhm) | AC at 20 MHz (kOhm) | Difference (dB) |
|---|---|---|---|
| tt | 185.6 | 185.6 | -0.00 |
| ss_cold | 191.7 | 190 | +0.08 |
| ss_hot | 157.3 | 157.4 | -0.01 |
| ff_cold | 171.7 | 171.8 | -0.00 |
| ff_hot | 202.3 | 202.5 | -0.01 |

The test-mode read is about 0.39 dB higher on the extracted core than on the schematic, because
the extraction adds 0.23 fF between IN and the injector's plate to the 5.15 fF of Cinj, and the read
equation keeps the drawn Cinj. With the slow corners' larger MIM capacitance this puts the read at
+1.30 dB at ss_cold against 1.5 dB.

No operating point of any bench at any corner in that run needed ngspice's transient fallback
(the loop bench at ff_cold and ff_hot needed source stepping). The sleep points rest on nodesets
of the nodes that hang on gigaohms in sleep.

The element's capacitance (70 and 110 fF) and the bias current (9 and 11 uA) are checked outside
CI at ss_hot and ff_cold by `make tolerances`, and the crossings of the ranges by `make crossings`
(`doc/crossings.md`, both at efaa0ba). Every case meets its rows. The slowest, 110 fF and 9 uA at
ss_hot under mismatch, keeps 30.6 MHz from the 1 MHz level and 346.1 fA/rtHz.

![Whole channel from sleep at typical](doc/channel_tt.png)

`doc/channel_tt.png` is drawn by `doc/plot_channel.py` (as `make channel` does) from the channel
bench at tt of the clean-clone CI run at commit efaa0ba (extracted tia, the sequencer on the kit's
transistor cells): supply current and OUT from sleep through the wake at 402 ns to the 20 MHz echo
at 1.6 us.
