"""Channel model against the extracted channel: mid-band gain and A-scan SNR."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import ascan, equations, extract, netlist, record, simulate  # noqa: E402
from model.simulate import measure  # noqa: E402

DECKS = ("passives.sp", "blocks.sp", "channel.sp", "wake.sp")

# pulse-echo record, echo and blank firings in turn
SAMPLE_RATE = 400e6
SLEEP = 2e-6
AWAKE = 6e-6
FIRINGS = 1000
SEED = 20140225
NOISE_BAND = (1e6, 200e6)

# echoes, on a 20 ns grid of depths from the rise of EN
ECHO_FREQUENCY = 20e6
FRACTIONAL_BANDWIDTH = 0.43
ECHO_PEAK = 50e-9
FIRST_DEPTH = 100e-9
LAST_DEPTH = 5.7e-6
DEPTH_STEP = 20e-9
ECHO_SPACING = 400e-9
LATE_DEPTH = 3e-6


def report(name, value):
    print(f"{name} = {value:.6g}")


def report_parameters(p):
    report("a0", p.a0)
    report("f0_mhz", p.w0 / (2 * math.pi * 1e6))
    report("gm1_us", p.gm1 * 1e6)
    report("follower_mhz", p.follower_pole / (2 * math.pi * 1e6))
    report("loop_gain", p.loop_gain_dc)
    report("cin_ff", p.cin * 1e15)
    report("c1_ff", p.c1 * 1e15)
    report("c2_ff", p.c2 * 1e15)
    report("rd_kohm", p.rd * 1e-3)
    report("buffer_gain", p.buffer_gain)
    report("buffer_mhz", p.buffer_pole / (2 * math.pi * 1e6))
    report("vn_nv", math.sqrt(p.vn_white) * 1e9)
    report("sink_fa", math.sqrt(p.sink_white) * 1e15)


def pulse_echo(p, folder, output_density, firings=FIRINGS):
    """Records of many sleep-wake cycles, their SNR by depth, and the SNR that the equation predicts."""
    plan = record.Plan(SAMPLE_RATE, SLEEP, AWAKE, FIRST_DEPTH, LAST_DEPTH, DEPTH_STEP, ECHO_SPACING, firings)
    wake = record.wake_from_folder(folder)

    # echoes of the element through the model's Zt(s)
    def echo_at_output(time, depths):
        current = sum(ascan.echo_current(time, depth, ECHO_PEAK, ECHO_FREQUENCY, FRACTIONAL_BANDWIDTH)
                      for depth in depths)
        return ascan.through(current, SAMPLE_RATE, lambda f: equations.transimpedance(p, f))

    # records with the noise of the transistors, and their SNR
    rng = np.random.default_rng(SEED)
    records = record.build(plan, wake, echo_at_output, output_density, NOISE_BAND, rng)
    result = record.measure_snr(records, ECHO_FREQUENCY, FRACTIONAL_BANDWIDTH, LATE_DEPTH)

    # one echo against the noise of the equation at OUT
    def predicted_density(f):
        return equations.input_noise(p, f) * np.abs(equations.transimpedance(p, f))
    template = echo_at_output(plan.time, [AWAKE / 2])
    predicted = ascan.predicted_snr_db(template, SAMPLE_RATE, ECHO_FREQUENCY, FRACTIONAL_BANDWIDTH,
                                       predicted_density, NOISE_BAND)
    return wake, records, result, predicted


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model: SIGNOFF_DIR is not set; run the bench through signoff", file=sys.stderr)
        return 1
    try:
        # block simulations at this corner
        cells = simulate.copy_signoff_files(folder)
        cell = netlist.read_cell(cells, "tia")
        simulate.write_includes(folder, cell)
        for deck in DECKS:
            simulate.run(deck, folder)
        p = extract.parameters(folder, cell)
        report_parameters(p)

        # mid-band transimpedance against the transistors
        channel = measure.read_table(os.path.join(folder, "channel_ac.dat"), ["frequency", "zre", "zim"])
        transistors = abs(extract.at(channel["frequency"], channel["zre"] + 1j * channel["zim"], extract.MID_BAND))
        modelled = abs(complex(equations.transimpedance(p, extract.MID_BAND)))
        report("zt_model_kohm", modelled * 1e-3)
        report("zt_transistors_kohm", transistors * 1e-3)
        report("gain_error_db", 20 * math.log10(modelled / transistors))

        # the model's own transimpedance at 20 MHz, and its curve against the transistors
        report("zt_model_20mhz_kohm", abs(complex(equations.transimpedance(p, ECHO_FREQUENCY))) * 1e-3)
        error, where = extract.curve_error(p, channel["frequency"], channel["zre"] + 1j * channel["zim"])
        report("curve_error_db", abs(error))
        report("curve_signed_db", error)
        report("curve_worst_mhz", where * 1e-6)

        # input noise of the equation and of the transistors at 20 MHz
        noise = measure.read_table(os.path.join(folder, "channel_noise.dat"),
                                   ["frequency", "output_density", "input_density"])
        modelled_noise = float(equations.input_noise(p, ECHO_FREQUENCY))
        simulated_noise = measure.value_at(noise["frequency"], noise["input_density"], ECHO_FREQUENCY)
        report("in_model_20mhz_fa", modelled_noise * 1e15)
        report("in_transistors_20mhz_fa", simulated_noise * 1e15)
        report("noise_error_db", 20 * math.log10(modelled_noise / simulated_noise))
        if noise["frequency"][0] > NOISE_BAND[0] or noise["frequency"][-1] < NOISE_BAND[1]:
            raise measure.MeasureError("the noise sweep does not cover the record's band")

        # pulse-echo records
        simulate.log(f"building {FIRINGS} firings of {SLEEP * 1e6:g} us asleep and {AWAKE * 1e6:g} us awake")
        output_density = extract.log_interpolator(noise["frequency"], noise["output_density"])
        wake, _, result, predicted = pulse_echo(p, folder, output_density)
        report("out_sleep_v", wake.sleep_level)
        report("out_awake_v", float(wake.output[-1]))
        report("snr_db", result.late)
        report("snr_model_db", predicted)
        report("snr_error_db", result.late - predicted)
        report("snr_first_db", float(result.snr[0]))
        report("dead_zone_ns", result.dead_zone * 1e9)
    except (OSError, simulate.SimulationError, netlist.NetlistError, measure.MeasureError,
            equations.ParameterError, ascan.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
