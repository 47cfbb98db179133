"""IBIAS pin figures of the ibias bench: current and voltage, sleep and awake."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

# the windows of the channel bench's sleep and active figures
SLEEP_WINDOW = (-300e-9, -50e-9)
AWAKE_WINDOW = (0.8e-6, 1.0e-6)


def pin_figures(path):
    data = measure.read_table(path, ["time", "supply", "rx_enable", "pin_voltage", "pin_current"])
    time = data["time"]
    supply = float(data["supply"].max())
    enable = measure.edge(time, data["rx_enable"], supply / 2, rising=True)

    # means over the sleep and awake windows
    figures = {}
    for state, (start, stop) in (("sleep", SLEEP_WINDOW), ("awake", AWAKE_WINDOW)):
        current = measure.window_mean(time, data["pin_current"], enable + start, enable + stop)
        voltage = measure.window_mean(time, data["pin_voltage"], enable + start, enable + stop)
        figures[f"pin_{state}_ua"] = current * 1e6
        figures[f"pin_{state}_mv"] = voltage * 1e3
    figures["pin_shift_mv"] = figures["pin_awake_mv"] - figures["pin_sleep_mv"]
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = pin_figures(os.path.join(folder, "ibias.dat"))
    except measure.MeasureError as error:
        print(f"pin_current: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
