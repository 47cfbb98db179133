"""A-scan plot from a run of the model bench."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import bench, extract, netlist  # noqa: E402
from model.simulate import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_ascan.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]

    # the run's parameters and one firing
    cell = netlist.read_cell(os.path.join(folder, "cells.spice"), "tia")
    p = extract.parameters(folder, cell)
    noise = measure.read_table(os.path.join(folder, "channel_noise.dat"), ["frequency", "output_density"])
    density = extract.log_interpolator(noise["frequency"], noise["output_density"])
    time, records, measured, predicted = bench.pulse_echo(p, folder, density)
    print(f"plot_ascan: SNR {measured:.2f} dB over {len(records)} records, {predicted:.2f} dB predicted")

    # wake, whole record and the echo
    figure, (wake, whole, echo) = plt.subplots(3, 1, figsize=(6.4, 6.0))
    microseconds = time * 1e6
    start = time < 0.3e-6
    wake.plot(microseconds[start] * 1e3, records[0][start] * 1e3, linewidth=0.8, color="tab:blue")
    wake.set_xlabel("time after EN rises (ns)")
    wake.set_ylabel("OUT (mV)")
    whole.plot(microseconds, records[0] * 1e3, linewidth=0.4, color="tab:blue")
    whole.set_xlim(0, microseconds[-1])
    whole.set_ylim(-20, 20)
    whole.set_xlabel("time after EN rises (us)")
    whole.set_ylabel("OUT (mV)")
    whole.axvspan(*[edge * 1e6 for edge in bench.ECHO_WINDOW], color="tab:orange", alpha=0.3)
    whole.axvspan(*[edge * 1e6 for edge in bench.EMPTY_WINDOW], color="tab:gray", alpha=0.3)

    around = (time > bench.ECHO_DELAY - 0.4e-6) & (time < bench.ECHO_DELAY + 0.4e-6)
    echo.plot(microseconds[around], records[0][around] * 1e3, linewidth=0.6, color="tab:blue", label="one firing")
    echo.plot(microseconds[around], np.mean(records, axis=0)[around] * 1e3, linewidth=0.8, color="black",
              label=f"mean of {len(records)} firings")
    echo.axvspan(*[edge * 1e6 for edge in bench.ECHO_WINDOW], color="tab:orange", alpha=0.3)
    echo.set_xlabel("time after EN rises (us)")
    echo.set_ylabel("OUT (mV)")
    echo.legend(loc="upper right", fontsize=7)

    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot_ascan: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
