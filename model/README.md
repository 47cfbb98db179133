# Channel model

The model describes the receive channel by the transfer function and noise equation of the
capacitive-feedback transimpedance amplifier in "Single-Chip CMUT-on-CMOS Front-End System for
Real-Time Volumetric IVUS and ICE Imaging", section III.A (equations 1, 2 and 6), extended by the
finite loop gain, the body effect of the follower M1, the filtered rail of RD and the output buffer.
Its parameters are simulated at each corner from the blocks, and the model bench then compares the
model with the transistors of the extracted channel in the same run. You use it to predict the gain
and the signal-to-noise ratio of a pulse-echo record, and the `model` rows of
`signoff/channel.toml` tell you how far that prediction can be trusted.

## Transfer function

The element current enters IN, which carries CIN (the element, M2's gate, the switches and the
wiring) and reaches S through C1. The core amplifier holds IN near ground by driving M1's gate,
and M1 passes the current of C1 and C2 into its drain load. With the symbols of the table below,

    G     = 1 + C2/C1
    beta  = C1 / (C1 + CIN)
    CS    = C2 + C1 CIN / (C1 + CIN)
    A(s)  = A0 / (1 + s/w0)
    wf    = gs1 / CS,   gs1 = gm1 + gmb1 + gds1
    L(s)  = A(s) beta (gm1/gs1) / (1 + s/wf)
    H(s)  = [G L(s) + beta / (1 + s/wf)] / (1 + L(s))
    ZD(s) = (RD + RF / (1 + s RF CF)) in parallel with 1/(s CD)
    Zt(s) = ZD(s) H(s) Abuf / (1 + s/wbuf)

H is the current gain from the element to M1's drain. CS is the capacitance that M1 drives at S
while IN floats on C1, so wf is the follower pole and the loop's dominant pole. The second term of H
is the current that reaches S through the divider without the loop's help. For a large loop gain
L0 = L(0), the mid-band transimpedance is G RD L0/(1 + L0) Abuf, and with A0 w0 in place of the
core amplifier the denominator of H becomes the second-order section of equation 1, with
wN^2 = (1 + L0) w0 wf and a zero at about G A0 w0. The model keeps L0 finite because it is only
7 to 9 at the corners, and it keeps gm1/gs1 because the body effect lowers the follower gain to
about 0.88.

## Noise equation

Each noise source is referred to the input through its own path to M1's drain:

    in^2 = 4kT Re(ZR)/|ZR|^2 / |H|^2
         + (Ssink + gmk^2 vVBNF^2) |HS/H|^2
         + (vn^2 + (gm4/gm2)^2 vVBPF^2) |HV/H|^2

    ZR    = RD + RF / (1 + s RF CF)
    HS(s) = [1/(1 + s/wf) + L(s)] / (1 + L(s))
    HV(s) = s (CS/beta) L(s) / (1 + L(s))
    vn^2  = (Sid,M2 + Sid,M4) / gm2^2

The first line is the thermal noise of RD and its rail. The second is the drain noise of the M1
sink and the noise of the VBNF line at its gate (gmk is the sink's transconductance), injected at
S. The third is the core amplifier's input noise and the noise of the VBPF line through M4. When
L grows without bound, H tends to G, HS to 1 and HV to s G (CIN + C1 C2/(C1 + C2)), and the
expression reduces to equation 6,

    in^2 = (4kT/RD + Ssink)/G^2 + w^2 (CIN + C1 C2/(C1 + C2))^2 vn^2

where the paper writes CIN + C1, since it takes C2 much larger than C1. Note that at 20 MHz the
loop gain has fallen to about 2.5, so the limit reads 12% low (221 fA/rtHz at typical against 250
from `.noise`), while the full form reads 2% high (254). The noise of M5, M1, the switches, the
cascode, the VCAS line and the buffer is left out.

## Where the parameters come from

The bench runs four decks at the corner, each through the sign-off header (models, corner,
temperature) and the sign-off netlist (the extracted tia, the schematic bias and buffer). The
extracted tia can't be opened or probed at its devices, so the active parameters come from the
schematic blocks (`cells/fbnet.spice`, `core_amp.spice` and `injector.spice`), with the extracted
wiring of IN, G and RDN lumped to ground, as the loop bench does. The blocks are not joined by hand:
`model/netlist.py` writes `joins.inc` in the run folder from `cells/channel.spice` and
`cells/tia.spice` as they stand, with tia opened into its blocks and two probes inserted (VPROBE
between the core amplifier's output and M1's gate, VSENSE between RDN and whatever hangs on it
outside tia), so a change of the channel's joins reaches the model too.

| Parameter | Symbol | Simulation | How |
|---|---|---|---|
| feedback capacitors | C1, C2 | `passives.sp`, extracted netlist | the drawn cap_cmim units between IN and S and between S and VSS, simulated at 5 MHz, plus the extracted wiring of S (its coupling to IN goes to C1, the rest to C2) |
| drain load and rail | RD, RF, CF | `passives.sp`, extracted netlist | the drawn rppd and cap_cmim of the load and the rail filter, at 1 kHz and 5 MHz |
| input capacitance | CIN | `blocks.sp`, loop driven at G | CIN = C1 (V(S)/V(IN) - 1) with the drawn C1, at 5 MHz and no input current |
| core amplifier | A0, w0 | `blocks.sp`, element current | single-pole fit of -V(G)/V(IN) from 1 to 50 MHz, loaded by M1's gate as in the channel |
| follower | gm1, gs1 | `blocks.sp`, operating point | gm, gm + gmb + gds of M1 |
| capacitance on RDN | CD | extracted netlist, `blocks.sp` | wiring of RDN plus the buffer's input capacitance at 20 MHz (VSENSE) |
| buffer | Abuf, wbuf | `blocks.sp`, element current | single-pole fit of V(OUT)/V(RDN) from 1 to 100 MHz |
| amplifier noise | vn | `blocks.sp`, operating point | sid and sfl of M2 and M4 over gm2 squared |
| sink noise | Ssink | `blocks.sp`, operating point | sid and sfl of the M1 sink |
| bias-line noise | vVBNF, vVBPF | `blocks.sp`, `.noise` | output noise of the VBNF and VBPF lines, 1 to 200 MHz |
| temperature | T | sign-off header | the corner's `.temp` |

The transistors' side of each comparison comes from `channel.sp`, which includes
`cells/channel.spice` with the extracted tia and runs an AC sweep and `.noise` with the element
attached, and from `wake.sp`, a transient of the same channel from its sleep operating point. In the
wake transient EN rises at 50 ns, RST falls `RESET_CYCLES` clocks of 10 ns later (the parameter is
read from `rtl/sequencer.sv`), and TM is high through the reset window but for its last clock.

## Pulse-echo record

The record is a long train of firings, as the channel sees them when it is woken for each
transmit and put to sleep in between. Each firing lasts 8 us. For the first 2 us the channel
sleeps and OUT sits at the sleep level that `wake.sp` gives before EN rises. EN then rises, and
the awake 6 us begin with the wake transient of the transistors at the corner. `wake.sp` runs 3 us
past EN, and the record holds OUT's last level for the rest of the firing, so the bench refuses a
transient whose last 500 ns still move by more than 0.25 mV, a tenth of the wake's tail limit. A
slower drift than that is taken out by the echo-band filter. The return to sleep is not simulated
and enters the record as a step at the end of the firing, 300 ns after the deepest echo. Note that
every wake starts from the DC sleep operating point, as the wake row does, and not from the level
that a 2 us sleep would leave.

Gaussian noise is added only while EN is high. Its density is the output noise that `.noise`
gives the transistors at the corner, and every firing draws its own noise from one seeded
generator, so the record is the same at every run. Echo firings and blank firings alternate, and a
blank firing is a receive with the transmitter off. An echo firing carries a train of echoes 400 ns
apart, each a Gaussian burst of element current passed through the model's Zt(s). The first echo
of the train moves on by 20 ns from one echo firing to the next, so that over 20 echo firings every
depth of a 20 ns grid from 100 ns to 5.7 us after EN carries an echo. The echo is added through
the awake Zt(s) during the wake as well, so the record holds the wake's own output but not a gain
that is still settling.

| Setting | Value |
|---|---|
| sample rate | 400 MHz |
| firings | 1000 (500 echo, 500 blank), 2 us asleep and 6 us awake, seed 20140225 |
| echo | 20 MHz, 43% fractional bandwidth at -6 dB (Gaussian, sigma 43.6 ns), 50 nA peak |
| echo depths | 100 ns to 5.7 us after EN, every 20 ns, 25 echoes at each |
| matched filter | Gaussian band-pass of unit peak at 20 MHz, 8.6 MHz wide at -6 dB |
| noise band | 1 to 200 MHz, the span of the noise simulation |
| late span | echo depths from 3 us |

### Signal-to-noise ratio

Every firing passes through a zero-phase band-pass filter whose response is the spectrum of the
echo burst, and the envelope is the magnitude of the filtered record's analytic signal. At each
depth the signal is the mean, over the 25 echo firings that hold it, of the envelope's peak within
72.6 ns of the depth (the half width of a filtered echo's envelope at -6 dB). The noise is the rms
of the 500 filtered blank firings over the same span. The wake's output is the same in every
firing and appears in the blank firings too, so it counts as noise, as it would on a display. The
SNR at a depth is 20 log10 of the peak over the rms, and `snr_db` is the same ratio over every depth
in the late span. The prediction `snr_model_db` is the envelope peak of one noiseless echo over the
rms of the noise that the noise equation gives at OUT, in(f) |Zt(f)|, through the same filter.
`snr_error_db` is `snr_db` minus `snr_model_db`, so a positive error means that the transistors
are quieter in the echo band than the equation.

The dead zone `dead_zone_ns` is the depth after EN from which no echo before the late span falls
more than 1 dB below `snr_db`. An echo close to EN can read slightly above `snr_db`, because the
noise only fades in over the filter's length after EN, and that does not count.

![A-scan at typical](../doc/ascan_tt.png)

`doc/ascan_tt.png` comes from the model at tt, from `signoff sim signoff/channel.toml model
--corner tt` and then `model/plot_ascan.py` on its run folder (what `make ascan` runs). The top
panel is OUT in the first echo firing, whose echoes lie at 100, 500, 900 ns and on. The middle one
is the envelope of that firing after the filter and the rms of the blank firings at each depth,
near the wake. The bottom one is the SNR at each depth against its late value and the prediction.

The table gives the A-scan figures of the model bench in the clean-clone CI run at commit 7d9eb12,
one run at each corner. They come from
the model, with its parameters from the extracted tia and the schematic blocks, and the wake and the
noise density from the extracted channel.

| Corner | OUT asleep (V) | OUT awake (V) | SNR (dB) | Predicted (dB) | SNR error (dB) | SNR at 100 ns (dB) | Dead zone (ns) |
|---|---|---|---|---|---|---|---|
| tt | 1.049 | 0.609 | 34.73 | 34.53 | +0.20 | 10.4 | 260 |
| ss_cold | 0.928 | 0.443 | 34.74 | 34.62 | +0.12 | 8.8 | 260 |
| ss_hot | 0.927 | 0.486 | 32.94 | 32.77 | +0.17 | 10.1 | 260 |
| ff_cold | 1.167 | 0.757 | 35.64 | 35.42 | +0.22 | 10.4 | 260 |
| ff_hot | 1.164 | 0.769 | 33.73 | 33.66 | +0.06 | 10.2 | 260 |

The echo is the same on both sides, so the SNR error is the gap between the equation's output
noise and that of `.noise` through the matched filter. Integrated through the filter, the two
densities differ by 0.07 (ff_hot) to 0.23 dB (ff_cold), which accounts for each error within 0.01
dB, so the record's statistics and the peak taken in noise add less than that. The dead zone is 260 ns at every corner,
about 180 ns after OUT comes within 5 mV of its awake level. OUT falls by 0.4 to 0.5 V from its
sleep level and dips towards ground within 30 ns of EN, and the matched filter, whose impulse
response has a sigma of 44 ns, spreads that excursion over about 150 ns on either side.

## Results

Figures of the model bench in the clean-clone CI run at commit 7d9eb12, one run for each corner,
on the extracted tia (model, parameters from the extracted tia and the schematic blocks). The gain
error is the model's transimpedance at 5 MHz against the transistors' AC. The curve error is the
largest difference of the two curves from 2 to 100 MHz, at the frequency given, and the noise
error the model's input noise at 20 MHz against `.noise`. All three are met at every corner.

| Corner | Zt model (kOhm) | Zt transistors (kOhm) | Gain error (dB) | Curve error (dB) | In model, 20 MHz (fA/rtHz) | In transistors (fA/rtHz) | Noise error (dB) | Zt model, 20 MHz (kOhm) |
|---|---|---|---|---|---|---|---|---|
| tt | 204.2 | 204.8 | -0.026 | 0.27 (63 MHz) | 260 | 255 | +0.16 | 186.6 |
| ss_cold | 214.6 | 214.9 | -0.011 | 0.34 (56 MHz) | 258 | 257 | +0.02 | 192.3 |
| ss_hot | 180.9 | 181.0 | -0.005 | 0.35 (50 MHz) | 319 | 318 | +0.04 | 159.8 |
| ff_cold | 187.4 | 188.4 | -0.045 | 0.17 (79 MHz) | 235 | 229 | +0.22 | 171.8 |
| ff_hot | 224.5 | 225.3 | -0.032 | 0.27 (63 MHz) | 287 | 287 | +0.00 | 203.9 |

The curve row tells a wrong model from the right one where the gain row at 5 MHz did not. On the
transistor curve of the model run at tt (`tests/cases/model_tt.txt`), the right model stays within
0.27 dB, while the element left out of CIN misses by +2.34 dB, the rail left out by -1.02 dB and a
buffer pole halved by -0.55 dB (`tests/test_model.py`).

The planted fault `tests/faults/sink_line_vbn.patch` joins tia's VBNF port to VBN in
`cells/channel.spice`, so the M1 sink runs at about ten times its current. Because the model's
blocks take their joins from the same netlist, the fault moves the model and the transistors
alike, and it is the model's own transimpedance at 20 MHz that fails: 3.05 kOhm at ss_cold in the
fault check of that CI run (row model_zt, at least 120 kOhm).

## Running it

You need the extracted tia, so build the layout first. The bench prints every parameter it used
and the figures below, and leaves each deck, its log and its data in the run folder.

    make layout
    signoff sim signoff/channel.toml model --corner tt

| Figure | Meaning |
|---|---|
| gain_error_db | model Zt against the transistors at 5 MHz, row model_gain (+-1 dB) |
| curve_error_db, curve_signed_db, curve_worst_mhz | largest model Zt error from 2 to 100 MHz, its sign and frequency, row model_curve (0.5 dB) |
| noise_error_db | model input noise at 20 MHz against `.noise`, row model_noise (+-0.5 dB) |
| zt_model_20mhz_kohm | the model's transimpedance at 20 MHz, row model_zt (at least 120 kOhm) |
| snr_db | late SNR of the record, envelope peak over rms noise after the matched filter |
| snr_model_db | SNR that the noise equation predicts through the same filter |
| snr_error_db | snr_db - snr_model_db, row model_snr (+-1 dB, stretch) |
| snr_first_db, dead_zone_ns | SNR of the echo 100 ns after EN, and the depth from which the SNR stays within 1 dB of snr_db |
| out_sleep_v, out_awake_v | OUT asleep before EN and at the end of the wake transient |
| zt_model_kohm, zt_transistors_kohm | the two transimpedances at 5 MHz |
| in_model_20mhz_fa, in_transistors_20mhz_fa | input noise at 20 MHz of the equation and of `.noise` |
| a0, f0_mhz, gm1_us, follower_mhz, loop_gain, cin_ff, c1_ff, c2_ff, rd_kohm, buffer_gain, buffer_mhz, vn_nv, sink_fa | parameters |

`make ascan` runs the bench at tt and writes the A-scan plot. The tests of the equations, the
fits and the curve are in `tests/test_model.py`, those of the record and its SNR in
`tests/test_ascan.py`. The bench reads the extracted net names of tia
(`xfb_s`, `xfb_vddf`, `g`), so it does not run with `--schematic`.
