"""Pin levels and IBIAS current of the pins bench."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

# the windows of the channel bench's sleep and active figures
WINDOWS = {"sleep": (-300e-9, -50e-9), "awake": (0.8e-6, 1.0e-6)}
# waveform, figure name and scale to the printed unit
SIGNALS = [
    ("ibias_current", "ibias_{}_ua", 1e6),
    ("ibias_voltage", "ibias_{}_mv", 1e3),
    ("input", "in_{}_mv", 1e3),
    ("output", "out_{}_mv", 1e3),
]


def pin_figures(path):
    columns = ["time", "supply", "rx_enable"] + [signal for signal, _, _ in SIGNALS]
    data = measure.read_table(path, columns)
    time = data["time"]
    supply = float(data["supply"].max())
    enable = measure.edge(time, data["rx_enable"], supply / 2, rising=True)

    # means over the sleep and awake windows
    figures = {}
    for state, (start, stop) in WINDOWS.items():
        for signal, name, scale in SIGNALS:
            figures[name.format(state)] = scale * measure.window_mean(time, data[signal], enable + start, enable + stop)
    figures["ibias_shift_mv"] = figures["ibias_awake_mv"] - figures["ibias_sleep_mv"]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = pin_figures(os.path.join(folder, "pins.dat"))
    except measure.MeasureError as error:
        print(f"pin_levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
