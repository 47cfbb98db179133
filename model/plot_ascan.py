"""A-scan plot from a run of the model bench."""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import ascan, bench, extract, netlist  # noqa: E402
from model.simulate import measure  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print("usage: plot_ascan.py RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = argv[1], argv[2]

    # the run's parameters and its records
    try:
        cell = netlist.read_cell(os.path.join(folder, "cells.spice"), "tia")
        p = extract.parameters(folder, cell)
        noise = measure.read_table(os.path.join(folder, "channel_noise.dat"), ["frequency", "output_density"])
        density = extract.log_interpolator(noise["frequency"], noise["output_density"])
        print(f"plot_ascan: building {bench.FIRINGS} firings from {folder}")
        _, records, result, predicted = bench.pulse_echo(p, folder, density)
    except (OSError, netlist.NetlistError, measure.MeasureError, ascan.RecordError) as error:
        print(f"plot_ascan: {error}", file=sys.stderr)
        return 1
    print(f"plot_ascan: SNR {result.late:.2f} dB late in the record, {predicted:.2f} dB predicted, "
          f"dead zone {result.dead_zone * 1e9:.0f} ns")

    # first echo firing, raw and through the matched filter
    time = records.plan.time
    firing = records.records[records.echo_rows[0]]
    signal = ascan.analytic(firing, bench.SAMPLE_RATE, bench.ECHO_FREQUENCY, bench.FRACTIONAL_BANDWIDTH)[0]
    figure, (whole, early, depth) = plt.subplots(3, 1, figsize=(6.4, 7.2))

    whole.plot(time * 1e6, firing, linewidth=0.5, color="tab:blue")
    whole.set_xlim(time[0] * 1e6, time[-1] * 1e6)
    whole.set_xlabel("time after EN rises (us)")
    whole.set_ylabel("OUT (V)")
    whole.set_title("one firing: sleep, wake and a train of echoes", fontsize=9)

    # envelope against the noise near the wake
    near = (time > -0.1e-6) & (time < 1.2e-6)
    early.semilogy(time[near] * 1e9, np.abs(signal[near]) * 1e3, linewidth=0.8, color="tab:blue",
                   label="envelope, one echo firing")
    early.semilogy(result.depths * 1e9, np.sqrt(result.noise) * 1e3, color="black", linewidth=1.0,
                   label=f"rms of {records.blank_rows.size} blank firings")
    early.axvline(result.dead_zone * 1e9, color="tab:red", linewidth=0.8, linestyle="--", label="dead zone")
    early.set_xlim(-100, 1200)
    early.set_xlabel("time after EN rises (ns)")
    early.set_ylabel("after the filter (mV)")
    early.legend(loc="upper right", fontsize=7)

    # SNR over the record
    depth.plot(result.depths * 1e6, result.snr, linewidth=0.8, color="tab:blue", label="record")
    depth.axhline(result.late, color="black", linewidth=0.8, label=f"late value {result.late:.1f} dB")
    depth.axhline(result.late - 1, color="black", linewidth=0.6, linestyle=":", label="1 dB below")
    depth.axhline(predicted, color="tab:orange", linewidth=0.8, linestyle="--",
                  label=f"noise equation {predicted:.1f} dB")
    depth.axvline(result.dead_zone * 1e6, color="tab:red", linewidth=0.8, linestyle="--")
    depth.set_ylim(min(float(result.snr.min()), result.late - 12) - 2, result.late + 3)
    depth.set_xlabel("echo depth after EN rises (us)")
    depth.set_ylabel("SNR (dB)")
    depth.legend(loc="lower right", fontsize=7)

    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot_ascan: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
