"""Datasheet curves from sign-off runs."""
import os
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:green", "ff_hot": "tab:red"}
ECHO_FREQUENCY = 20e6
ZT_LIMIT = 120e3
ZT_START = 10e3
NOISE_LIMIT = 350e-15
WAKE_LIMIT = 150e-9
WAKE_BAND = 5e-3
SOURCE = "extracted tia, schematic bias and buffer"


def run_file(folder, bench, corner, name):
    """A run's data file, in a whole sign-off run (FOLDER/spec) or in per-bench runs."""
    if os.path.isdir(os.path.join(folder, "spec")):
        return os.path.join(folder, "spec", bench, corner, name)
    return os.path.join(folder, bench, corner, "spec", bench, corner, name)


def transimpedance(folder, corner):
    data = measure.read_table(run_file(folder, "ac", corner, "ac.dat"), ["frequency", "zre", "zim"])
    return data["frequency"], np.hypot(data["zre"], data["zim"])


def input_noise(folder, corner):
    data = measure.read_table(run_file(folder, "noise", corner, "noise.dat"), ["frequency", "input_density"])
    return data["frequency"], data["input_density"]


def wake_record(folder, corner="tt"):
    """OUT from sleep through RX_EN, with the settling time and the level it settles to."""
    columns = ["time", "supply", "supply_current", "output", "rx_enable"]
    data = measure.read_table(run_file(folder, "channel", corner, "channel.dat"), columns)
    time = data["time"]
    supply = float(np.median(data["supply"]))
    enable = measure.edge(time, data["rx_enable"], supply / 2, rising=True)
    settle = measure.settle_time(time, data["output"], enable)
    level = measure.at_time(time, data["output"], enable + 1e-6)
    return data, enable, settle, level


def plot_transimpedance(folder, target, run):
    # log scale: the sink's rise below 1 MHz reaches megohms
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    for corner in CORNERS:
        freq, zmag = transimpedance(folder, corner)
        if freq[0] > 1.01 * ZT_START:
            raise measure.MeasureError(f"the ac run at {corner} starts at {freq[0]:g} Hz, the plot at {ZT_START:g} Hz")
        axis.loglog(freq / 1e6, zmag / 1e3, color=COLOURS[corner], linewidth=1.0, label=corner)
    axis.axhline(ZT_LIMIT / 1e3, color="gray", linestyle=":", linewidth=0.8)
    axis.axvline(ECHO_FREQUENCY / 1e6, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlim(ZT_START / 1e6, 1000)
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([20, 50, 120, 200, 500, 1000, 2000, 5000])
    axis.set_ylim(20, 5000)
    axis.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|Zt| at OUT (kOhm)")
    axis.set_title(f"Transimpedance into 2 pF, 90 fF element ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, target, run)


def plot_noise(folder, target, run):
    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=90)
    for corner in CORNERS:
        freq, density = input_noise(folder, corner)
        axis.loglog(freq / 1e6, density * 1e15, color=COLOURS[corner], linewidth=1.0, label=corner)
    axis.axhline(NOISE_LIMIT * 1e15, color="gray", linestyle=":", linewidth=0.8)
    axis.axvline(ECHO_FREQUENCY / 1e6, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("input noise (fA/rtHz)")
    axis.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_yticks([100, 200, 350, 500, 1000, 2000])
    axis.set_title(f"Input noise, 90 fF element ({SOURCE})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, target, run)


def plot_wake(folder, target, run):
    data, enable, settle, level = wake_record(folder)
    time = (data["time"] - enable) * 1e9
    shown = (time >= -100) & (time <= 400)
    output = data["output"][shown] * 1e3

    # whole swing above, the settling band enlarged below
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2), dpi=90)
    for axis in (top, bottom):
        axis.plot(time[shown], output, linewidth=0.9)
        axis.axvline(0, color="gray", linewidth=0.8)
        axis.axvline(settle * 1e9, color="tab:green", linestyle="--", linewidth=0.8)
        axis.axvline(WAKE_LIMIT * 1e9, color="gray", linestyle=":", linewidth=0.8)
        axis.grid(alpha=0.3)
    bottom.axhspan((level - WAKE_BAND) * 1e3, (level + WAKE_BAND) * 1e3, color="tab:green", alpha=0.2)
    bottom.set_ylim((level - 5 * WAKE_BAND) * 1e3, (level + 5 * WAKE_BAND) * 1e3)
    bottom.annotate(f"within 5 mV after {settle * 1e9:.0f} ns", (settle * 1e9, (level + 3 * WAKE_BAND) * 1e3),
                    xytext=(6, 0), textcoords="offset points", fontsize=8)
    top.set_ylabel("OUT (mV)")
    bottom.set_ylabel("OUT (mV)")
    bottom.set_xlabel("time from RX_EN (ns)")
    top.set_title(f"Wake from sleep, tt 1.2 V 27 C ({SOURCE})", fontsize=9)
    save(figure, target, run)


def run_name(folder):
    """The run that made the data, as make datasheet recorded it."""
    path = os.path.join(folder, "commit")
    if not os.path.isfile(path):
        raise measure.MeasureError(f"missing {path}")
    with open(path) as handle:
        return f"make datasheet at commit {handle.read().strip()}"


def save(figure, target, run):
    figure.text(0.99, 0.01, run, fontsize=7, color="gray", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target)
    plt.close(figure)
    print(f"plot_datasheet: wrote {target} ({os.path.getsize(target) // 1024} kB)")


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: plot_datasheet.py RUN_FOLDER TARGET_FOLDER [RUN_NAME]", file=sys.stderr)
        return 2
    folder, target = argv[1], argv[2]
    try:
        run = argv[3] if len(argv) == 4 else run_name(folder)
        plot_transimpedance(folder, os.path.join(target, "datasheet_zt.png"), run)
        plot_noise(folder, os.path.join(target, "datasheet_noise.png"), run)
        plot_wake(folder, os.path.join(target, "datasheet_wake.png"), run)
    except measure.MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
