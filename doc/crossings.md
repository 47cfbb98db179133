# Crossings of the ranges

The five corners of `signoff/channel.toml` pair slow transistors with low supply and fast ones
with high supply. The crossings below pair them the other way, and set the passives against the
transistors. You run them with `make crossings`, outside CI. It runs the shortest bench of each
block (ac for tia, bias_wake for bias, headroom for the buffer sink and the core's stack) once at
each crossing, with no mismatch, on the extracted tia, and writes `build/crossings/crossings.log`.

| Crossing | Process | VDD | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 0 C | wcs, wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs, bcs |
| ss_passives_bcs | ss | 1.08 V | 85 C | bcs, bcs |
| ff_passives_wcs | ff | 1.32 V | 0 C | wcs, wcs |

The figures below come from `make crossings` at commit b8d10d3 (extracted tia, schematic bias
and buffer). Every block works at every crossing and every figure meets the row that the same
figure has at the five corners, so no crossing was added as a row.

## ac

| Crossing | S minus IN (mV) | Zt at 20 MHz (kOhm) | Bandwidth (MHz) | Peaking (dB) | Peaking in test mode (dB) |
|---|---|---|---|---|---|
| ss_cold_high | 10.48 | 205.0 | 57.4 | 0 | 0 |
| ff_hot_low | 0.10 | 159.9 | 43.9 | 0 | 0 |
| ss_passives_bcs | -0.02 | 153.7 | 36.3 | 0 | 0 |
| ff_passives_wcs | 4.30 | 208.6 | 67.2 | 0 | 0 |

The least bandwidth, 36.3 MHz against 30 MHz, comes with slow transistors and low-resistance
passives at 85 C, where the core amplifier's gain and RD are both at their lowest. The largest
offset of IN from S, 10.5 mV against 20 mV, comes with slow transistors at 0 C and high supply,
where M5 is slowest.

## headroom

Saturation margins in mV (limits 50 mV, buffer sink 60 mV).

| Crossing | M2 | M3 | M4 | M1 | M1 sink | Buffer sink |
|---|---|---|---|---|---|---|
| ss_cold_high | 111.6 | 451.9 | 336.4 | 676.1 | 295.2 | 376.3 |
| ff_hot_low | 88.4 | 86.3 | 366.3 | 568.6 | 102.4 | 218.2 |
| ss_passives_bcs | 135.9 | 246.3 | 190.1 | 488.9 | 197.1 | 129.8 |
| ff_passives_wcs | 65.1 | 292.4 | 512.2 | 754.5 | 201.0 | 461.6 |

## bias_wake

| Crossing | Wake window (ns) | Boosts off before RST (ns) | Worst line 1 us after wake (mV) | VBN overshoot |
|---|---|---|---|---|
| ss_cold_high | 33.9 | 26.1 | 1.23 | 5.3% |
| ff_hot_low | 24.2 | 35.8 | 0.11 | 8.1% |
| ss_passives_bcs | 25.8 | 34.2 | 0.78 | 4.3% |
| ff_passives_wcs | 33.0 | 27.0 | 0.34 | 8.2% |

The wake window is an RC delay of an rppd and a cap_cmim, so it follows the passives' corner and
not the transistors'. No run needed ngspice's transient fallback.

## Tolerances

The element's capacitance and the bias current at the IBIAS pin have their own tolerances, which the
five corners hold at 90 fF and 10 uA. `crossings/tolerances.toml` pairs 70 and 110 fF with 9 and
11 uA at ss_hot, where the bandwidth is least and the noise greatest, and at ff_cold, where the
loop's phase margin is least. You run them with `make tolerances`, outside CI. It runs the ac,
noise and headroom benches at each of the eight cases with no mismatch, then ac and noise at the
slowest case (ss_hot, 110 fF, 9 uA) under 16 mismatch samples, and writes
`build/tolerances/tolerances.log`.

The benches take the two values as the parameters `element_capacitance` (ac and noise) and
`bias_current` (every bench that includes `benches/fixture.inc`), with defaults of 90 fF and
10 uA. A corner's `params` reach the deck as `.param` lines that signoff writes after the deck's
own, and ngspice keeps the last definition of a parameter, so the corner's value replaces the
default. The corners of `signoff/channel.toml` set neither parameter and run with the defaults.

The figures below come from `make tolerances` at commit daf9af7 (extracted tia, schematic bias and
buffer). Every case meets the rows that its figures have at the five corners, so no case stands
on the pending list.

| Case | Zt at 20 MHz (kOhm) | Bandwidth from 5 MHz (MHz) | Bandwidth from 1 MHz (MHz) | Peaking (dB) | Noise at 20 MHz (fA/rtHz) |
|---|---|---|---|---|---|
| ss_hot, 70 fF, 9 uA | 160.4 | 43.0 | 37.0 | 0 | 300.6 |
| ss_hot, 70 fF, 11 uA | 160.0 | 45.1 | 38.5 | 0 | 291.1 |
| ss_hot, 110 fF, 9 uA | 155.8 | 38.7 | 33.1 | 0 | 332.8 |
| ss_hot, 110 fF, 11 uA | 155.7 | 40.6 | 34.6 | 0 | 321.5 |
| ff_cold, 70 fF, 9 uA | 173.1 | 81.0 | 70.9 | 0 | 216.6 |
| ff_cold, 70 fF, 11 uA | 173.3 | 87.2 | 75.4 | 0 | 212.2 |
| ff_cold, 110 fF, 9 uA | 170.3 | 73.0 | 63.3 | 0 | 238.6 |
| ff_cold, 110 fF, 11 uA | 170.7 | 78.9 | 67.6 | 0 | 232.9 |
| ss_hot, 110 fF, 9 uA, 16 mismatch samples | 153.9 to 157.9 | 36.7 to 40.1 | 31.4 to 34.3 | 0 | 329.8 to 344.1 |

The larger element loads IN, which lowers the loop gain and raises the core amplifier's noise
term, so 110 fF sets both the least bandwidth and the greatest noise. Less bias current lowers the
M1 sink's current in proportion, and with it M1's gm and the follower pole.

The element does not enter the DC point, so the headroom bench gives the same margins for 70 and
110 fF. Saturation margins in mV (limits 50 mV, buffer sink 60 mV, bias mirrors 50 mV):

| Case | Least of the signal path | Buffer sink | Least bias mirror |
|---|---|---|---|
| ss_hot, 9 uA | 131.5 (M2) | 141.3 | 143.5 (VCAS copy) |
| ss_hot, 11 uA | 84.7 (buffer sink) | 84.7 | 100.2 (VCAS copy) |
| ff_cold, 9 uA | 64.9 (M2) | 488.8 | 167.5 (VBNF diode) |
| ff_cold, 11 uA | 77.5 (M2) | 440.5 | 173.8 (VBNF diode) |

The bias leg Xleg keeps 117.5 mV above VDSsat at ss_hot with 11 uA, the case that left it
closest to triode before its enable switch was widened.
