"""Plot of the whole-channel transient: supply current and output."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    with open(source) as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle)
    column = {name: data[:, header.index(name)] for name in header}
    time = column["time"] * 1e6

    # draw current, output and enable
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)
    top.plot(time, column["supply_current"] * 1e6, color="tab:red", linewidth=0.8)
    top.set_ylabel("IDD (uA)")
    top.grid(alpha=0.3)
    bottom.plot(time, column["output"] * 1e3, linewidth=0.8, label="OUT")
    bottom.set_ylabel("OUT (mV)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    enable = time[np.argmax(column["rx_enable"] > column["supply"] / 2)]
    for axis in (top, bottom):
        axis.axvline(enable, color="gray", linestyle="--", linewidth=0.8)
    top.set_title("Whole channel from sleep, tt 1.2 V 27 C (extracted tia)", fontsize=10)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
