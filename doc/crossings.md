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

The figures below come from `make crossings` at commit 7d9eb12 (extracted tia, schematic bias
and buffer), after the bias block's wake boost was changed to a sampled and held gate. Every block works at every crossing and every figure meets the row that the same
figure has at the five corners, so no crossing was added as a row.

## ac

| Crossing | S minus IN (mV) | Zt at 20 MHz (kOhm) | Bandwidth from 5 MHz (MHz) | Bandwidth from 1 MHz (MHz) | Peaking (dB) | Peaking in test mode (dB) |
|---|---|---|---|---|---|---|
| ss_cold_high | 10.85 | 206.7 | 63.4 | 53.7 | 0 | 0 |
| ff_hot_low | 0.14 | 162.4 | 49.4 | 40.0 | 0 | 0 |
| ss_passives_bcs | 0.17 | 157.3 | 42.4 | 36.4 | 0 | 0 |
| ff_passives_wcs | 4.67 | 209.5 | 70.8 | 59.9 | 0 | 0 |

The least bandwidth, 36.4 MHz from the 1 MHz level (42.4 MHz from 5 MHz) against 30 MHz, comes with slow transistors and low-resistance
passives at 85 C, where the core amplifier's gain and RD are both at their lowest. The largest
offset of IN from S, 10.9 mV against 20 mV, comes with slow transistors at 0 C and high supply,
where M5 is slowest.

## headroom

Saturation margins in mV (limits 50 mV, buffer sink 60 mV, bias mirrors 50 mV).

| Crossing | M2 | M3 | M4 | M1 | M1 sink | Buffer sink | Least bias mirror |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 113.0 | 457.2 | 328.9 | 656.4 | 281.8 | 358.1 | 259.8 |
| ff_hot_low | 90.9 | 97.7 | 351.9 | 549.0 | 92.7 | 204.8 | 95.8 |
| ss_passives_bcs | 139.2 | 260.8 | 171.7 | 464.7 | 182.1 | 112.4 | 121.1 |
| ff_passives_wcs | 66.2 | 295.2 | 507.4 | 740.1 | 191.3 | 448.0 | 170.8 |

## bias_wake

| Crossing | Wake window (ns) | Boosts off before RST (ns) | Worst line 1 us after wake (mV) | VBN overshoot |
|---|---|---|---|---|
| ss_cold_high | 33.9 | 26.1 | 0.92 | 6.7% |
| ff_hot_low | 24.2 | 35.8 | 0.56 | 7.3% |
| ss_passives_bcs | 25.7 | 34.3 | 1.11 | 4.5% |
| ff_passives_wcs | 33.0 | 27.0 | 0.36 | 7.5% |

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

The figures below come from `make tolerances` at commit efaa0ba (extracted tia, schematic bias and
buffer). Every case meets the rows that its figures have at the five corners, so no case stands
on the pending list.

| Case | Zt at 20 MHz (kOhm) | Bandwidth from 5 MHz (MHz) | Bandwidth from 1 MHz (MHz) | Peaking (dB) | Noise at 20 MHz (fA/rtHz) |
|---|---|---|---|---|---|
| ss_hot, 70 fF, 9 uA | 159.7 | 41.5 | 35.6 | 0 | 307.3 |
| ss_hot, 70 fF, 11 uA | 159.3 | 43.5 | 37.0 | 0 | 297.4 |
| ss_hot, 110 fF, 9 uA | 155.0 | 37.5 | 32.0 | 0 | 339.6 |
| ss_hot, 110 fF, 11 uA | 154.9 | 39.4 | 33.4 | 0 | 327.9 |
| ff_cold, 70 fF, 9 uA | 172.9 | 77.2 | 67.1 | 0 | 220.8 |
| ff_cold, 70 fF, 11 uA | 173.2 | 83.0 | 71.2 | 0 | 216.0 |
| ff_cold, 110 fF, 9 uA | 170.2 | 69.8 | 60.2 | 0 | 242.9 |
| ff_cold, 110 fF, 11 uA | 170.6 | 75.4 | 64.1 | 0 | 236.8 |
| ss_hot, 110 fF, 9 uA, 16 mismatch samples | 152.3 to 157.4 | 35.7 to 38.3 | 30.6 to 32.7 | 0 | 334.8 to 346.1 |

The larger element loads IN, which lowers the loop gain and raises the core amplifier's noise
term, so 110 fF sets both the least bandwidth and the greatest noise. Less bias current lowers the
M1 sink's current in proportion, and with it M1's gm and the follower pole. The slowest case under
mismatch keeps the least margin of all: 30.6 MHz from the 1 MHz level against 30 MHz, and 346.1
fA/rtHz against 350 fA/rtHz.

The element does not enter the DC point, so the headroom bench gives the same margins for 70 and
110 fF. Saturation margins in mV (limits 50 mV, buffer sink 60 mV, bias mirrors 50 mV):

| Case | Least of the signal path | Buffer sink | Least bias mirror |
|---|---|---|---|
| ss_hot, 9 uA | 130.8 (M2) | 141.4 | 143.4 (VCAS copy) |
| ss_hot, 11 uA | 84.9 (buffer sink) | 84.9 | 100.2 (VCAS copy) |
| ff_cold, 9 uA | 64.7 (M2) | 488.8 | 167.5 (VBNF diode) |
| ff_cold, 11 uA | 77.3 (M2) | 440.6 | 173.8 (VBNF diode) |

The bias leg Xleg keeps 117.5 mV above VDSsat at ss_hot with 11 uA, the case that left it
closest to triode before its enable switch was widened.
