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
