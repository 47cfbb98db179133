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
schematic blocks (`cells/fbnet.spice`, `core_amp.spice` and `injector.spice`) joined as in the
channel, with the extracted wiring of IN, G and RDN lumped to ground, as the loop bench does.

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

Each firing is a record of 25 us from the rise of EN. It holds the wake transient of `wake.sp`
(OUT against its level 950 ns after EN), the echo of the element passed through the model's
Zt(s), and Gaussian noise whose density follows the output noise that `.noise` gives the
transistors at the corner. Every firing has its own noise from one seeded generator, so the record
set is the same at every run. The SNR is the RMS over the echo window of all records against the
RMS over the empty window, and the prediction uses the same windows with the noiseless firing and
the noise power that the model's equation gives at OUT over the same band.

| Setting | Value |
|---|---|
| sample rate | 400 MHz |
| echo | 20 MHz, 43% fractional bandwidth at -6 dB (Gaussian, sigma 43.6 ns), 50 nA peak, 8 us after EN |
| echo window | 7.9 to 8.1 us |
| empty window | 20 to 24 us |
| noise band | 1 to 200 MHz, the span of the noise simulation |
| firings | 200, seed 20140225 |

![A-scan at typical](../doc/ascan_tt.png)

`doc/ascan_tt.png` comes from the model at tt, run by `make ascan` at commit b34da92 (the `model`
bench of `signoff/channel.toml` on the extracted tia, then `model/plot_ascan.py` on its run folder). The top
panel is the wake transient of the transistors, the middle one a whole record with the echo window
(orange) and the empty window (grey), and the bottom one the echo of one firing with the mean of
all 200.

## Results

Figures of `signoff sim signoff/channel.toml model --corner CORNER` at commit b34da92, one run
for each corner, on the extracted tia. The gain error is the model's transimpedance at 5 MHz
against the transistors' AC, and the SNR error is the record's SNR against the prediction of the
noise equation. Both rows are met at every corner with wide margin. The clean-clone CI run at
commit 327506d gave the same gain and SNR errors to the digits shown.

Note that the SNR row tells little about the noise equation's form. Equation 6 as published reads
12% low at 20 MHz, yet it would still predict the record's SNR within 0.6 dB, because most of the
record's noise lies between 30 and 150 MHz.

| Corner | Zt model (kOhm) | Zt transistors (kOhm) | Gain error (dB) | In model, 20 MHz (fA/rtHz) | In transistors (fA/rtHz) | SNR (dB) | SNR error (dB) |
|---|---|---|---|---|---|---|---|
| tt | 204.6 | 204.6 | +0.002 | 254 | 250 | 12.19 | +0.14 |
| ss_cold | 216.3 | 216.0 | +0.015 | 251 | 251 | 13.75 | +0.04 |
| ss_hot | 181.6 | 181.2 | +0.022 | 312 | 311 | 12.50 | -0.10 |
| ff_cold | 187.8 | 188.1 | -0.015 | 230 | 224 | 11.43 | +0.22 |
| ff_hot | 224.8 | 224.8 | -0.002 | 281 | 282 | 11.88 | +0.11 |

The planted fault `tests/faults/sink_line_vbn.patch` joins tia's VBNF port to VBN in
`cells/channel.spice`, so the M1 sink runs at about ten times its current. The model's blocks stay joined
as designed, and in the fault check of `signoff run` the gain error became +4.4 dB at tt, +41.5 dB at
ss_cold and +12.4 dB at ss_hot (+0.3 and +0.4 dB at ff_cold and ff_hot), so the model_gain row
fails.

## Running it

You need the extracted tia, so build the layout first. The bench prints every parameter it used
and the figures below, and leaves each deck, its log and its data in the run folder.

    make layout
    signoff sim signoff/channel.toml model --corner tt

| Figure | Meaning |
|---|---|
| gain_error_db | model Zt against the transistors at 5 MHz, row model_gain (+-1 dB) |
| snr_db | SNR of the records |
| snr_model_db | SNR that the noise equation predicts |
| snr_error_db | snr_db - snr_model_db, row model_snr (+-1 dB, stretch) |
| zt_model_kohm, zt_transistors_kohm | the two transimpedances at 5 MHz |
| in_model_20mhz_fa, in_transistors_20mhz_fa | input noise at 20 MHz of the equation and of `.noise` |
| a0, f0_mhz, gm1_us, follower_mhz, loop_gain, cin_ff, c1_ff, c2_ff, rd_kohm, buffer_gain, buffer_mhz, vn_nv, sink_fa | parameters |

`make ascan` runs the bench at tt and writes the A-scan plot. The tests of the equations, the
fits and the record are in `tests/test_model.py`. The bench reads the extracted net names of tia
(`xfb_s`, `xfb_vddf`, `g`), so it does not run with `--schematic`.
