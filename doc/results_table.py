"""Results table for the README, from the figures of a sign-off run."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_table import TableError, read_values  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# What each bench simulates: signoff/channel.toml gives tia its layout key
EXTRACTED = "extracted tia"
BLOCKS = "schematic blocks"
REPLICAS = "extracted tia, VDSsat of schematic replicas"
MODEL = "model, parameters from extracted tia and schematic blocks"
ROWS = [
    ("zt", "Transimpedance at 20 MHz", ">= 120 kOhm", EXTRACTED),
    ("bw", "-3 dB bandwidth from the 5 MHz level", ">= 30 MHz", EXTRACTED),
    ("bw_1mhz", "-3 dB bandwidth from the 1 MHz level", ">= 30 MHz", EXTRACTED),
    ("peaking", "Peaking", "<= 1 dB", EXTRACTED),
    ("noise", "Input noise at 20 MHz", "<= 350 fA/rtHz", EXTRACTED),
    ("stability", "Least loop phase margin", ">= 45 deg", BLOCKS),
    ("power", "Active power", "<= 2.3 mW", EXTRACTED),
    ("sleep", "Sleep current", "<= 2 uA", EXTRACTED),
    ("wake", "Wake to 5 mV", "<= 150 ns", EXTRACTED),
    ("function", "Echo transimpedance", ">= 120 kOhm", EXTRACTED),
    ("testread", "Test-mode read error", "+-1.5 dB", EXTRACTED),
    ("headroom_load", "M4 saturation margin", ">= 50 mV", REPLICAS),
    ("headroom_sink", "M1 sink saturation margin", ">= 50 mV", REPLICAS),
    ("headroom_buffer_sink", "Buffer sink margin at signal peak", ">= 60 mV", EXTRACTED),
    ("in_offset", "S minus IN, awake DC point", "+-20 mV", EXTRACTED),
    ("peaking_test", "Peaking in test mode", "<= 1 dB", EXTRACTED),
    ("psrr", "Supply sensitivity at 20 MHz", "<= 1 nA/mV", EXTRACTED),
    ("release_drift", "Drift of S after release", "+-3 mV", EXTRACTED),
    ("reset_offset", "S minus IN 0.2 us after release", "+-20 mV", EXTRACTED),
    ("bias_release_margin", "Wake boosts off before RST falls", ">= 10 ns", EXTRACTED),
    ("bias_driver_overshoot", "VBN overshoot at wake", "<= 20 %", EXTRACTED),
    ("bias_startup", "Worst bias line 1 us after wake", "<= 2 mV", EXTRACTED),
    ("headroom_echo", "Least saturation margin over a 50 nA echo", ">= 50 mV", REPLICAS),
    ("headroom_bias", "Least saturation margin of the bias mirrors", ">= 50 mV", EXTRACTED),
    ("wake_tail", "Largest excursion of OUT 150 ns to 1 us after EN", "<= 2.5 mV", EXTRACTED),
    ("wake_tail_channel", "The same, whole channel from RX_EN", "<= 2.5 mV", EXTRACTED),
    ("wake_short_sleep", "Wake after 200 ns of sleep", "<= 150 ns", EXTRACTED),
    ("wake_short_sleep_tail", "Its excursion 150 ns to 1 us after EN", "<= 2.5 mV", EXTRACTED),
    ("model_gain", "Model mid-band transimpedance against the transistors", "+-1 dB", MODEL),
    ("model_curve", "Model Zt against the transistors, worst over 2 to 100 MHz", "<= 0.5 dB", MODEL),
    ("model_noise", "Model input noise at 20 MHz against .noise", "+-0.5 dB", MODEL),
    ("model_zt", "Model transimpedance at 20 MHz", ">= 120 kOhm", MODEL),
    ("model_snr", "Model A-scan SNR against the noise equation (stretch)", "+-1 dB", MODEL),
    ("cinj_nominal", "Nominal Cinj against the extracted tia", "+-1 %", EXTRACTED),
]
LOGIC = [
    ("logic_bench", "Sequencer testbench, failed checks", "0"),
    ("logic_reset", "Sequencer outputs unknown after reset", "0"),
    ("flow_violations", "Routed sequencer, DRC, antenna and KLayout violations", "0"),
    ("setup_slow", "Setup slack, slow corner, 5% derate", ">= 0 ns"),
    ("hold_slow", "Hold slack, slow corner, 5% derate", ">= 0 ns"),
    ("setup_fast", "Setup slack, fast corner, 5% derate", ">= 0 ns"),
    ("hold_fast", "Hold slack, fast corner, 5% derate", ">= 0 ns"),
]
MISMATCH = [
    ("zt_mismatch", "Transimpedance at 20 MHz", ">= 120 kOhm"),
    ("testread_mismatch", "Test-mode read error", "+-1.5 dB"),
    ("bw_mismatch", "-3 dB bandwidth from the 1 MHz level", ">= 30 MHz"),
    ("noise_mismatch", "Input noise at 20 MHz", "<= 350 fA/rtHz"),
    ("reset_offset_mismatch", "S minus IN 0.2 us after release", "+-20 mV"),
    ("wake_mismatch", "Wake to 5 mV, reset bench", "<= 150 ns"),
    ("wake_tail_mismatch", "Largest excursion of OUT 150 ns to 1 us after EN", "<= 2.5 mV"),
    ("testread_mismatch_ss_cold", "Test-mode read error", "+-1.5 dB"),
]


def main(path):
    try:
        values = read_values([path])
    except TableError as error:
        raise SystemExit(f"results_table: {error}") from None

    # corner table
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Netlist |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for row, label, limit, netlist in ROWS:
        found = values.get(row, {})
        if not found:
            raise SystemExit(f"no figures of {row} in {path}")
        cells = [f"{found[corner][0]:.4g}" if corner in found else "" for corner in CORNERS]
        print(f"| {label} | {limit} | " + " | ".join(cells) + f" | {netlist} |")

    # echo transimpedance of the woken channel against the AC figure
    print()
    print("| Corner | Echo, channel bench (kOhm) | AC at 20 MHz (kOhm) | Difference (dB) |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        echo = values["function"][corner][0]
        reference = values["zt"][corner][0]
        print(f"| {corner} | {echo:.4g} | {reference:.4g} | {20 * math.log10(echo / reference):+.2f} |")

    # mismatch ranges, 16 samples at each corner that a row samples
    print()
    print("| Row | Limit | Corner | Samples | Least | Greatest |")
    print("|---|---|---|---|---|---|")
    for row, label, limit in MISMATCH:
        by_corner = {}
        for where, (value, _) in values.get(row, {}).items():
            if "sample" in where:
                by_corner.setdefault(where.split()[0], []).append(value)
        if not by_corner:
            raise SystemExit(f"no mismatch samples of {row} in {path}")
        for corner in [name for name in CORNERS if name in by_corner]:
            samples = by_corner[corner]
            print(f"| {label} | {limit} | {corner} | {len(samples)} | {min(samples):.4g} | {max(samples):.4g} |")

    # sequencer, judged once
    print()
    print("| Row | Limit | Value |")
    print("|---|---|---|")
    for row, label, limit in LOGIC:
        found = values.get(row, {})
        if "tt" not in found:
            raise SystemExit(f"no figure of {row} in {path}")
        print(f"| {label} | {limit} | {found['tt'][0]:.4g} |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/channel/spec/values.csv")
