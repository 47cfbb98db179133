"""Channel model against the extracted channel: mid-band gain and A-scan SNR."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import ascan, equations, extract, netlist, simulate  # noqa: E402
from model.simulate import measure  # noqa: E402

DECKS = ("passives.sp", "blocks.sp", "channel.sp", "wake.sp")

# pulse-echo record of one firing, from the wake onwards
SAMPLE_RATE = 400e6
RECORD_LENGTH = 25e-6
ECHO_FREQUENCY = 20e6
FRACTIONAL_BANDWIDTH = 0.43
ECHO_PEAK = 50e-9
ECHO_DELAY = 8e-6
ECHO_WINDOW = (ECHO_DELAY - 100e-9, ECHO_DELAY + 100e-9)
EMPTY_WINDOW = (20e-6, 24e-6)
NOISE_BAND = (1e6, 200e6)
CYCLES = 200
SEED = 20140225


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


def pulse_echo(p, folder, output_density, cycles=CYCLES):
    """Records of many sleep-wake cycles: time, records, measured and predicted SNR in dB."""
    samples = int(round(RECORD_LENGTH * SAMPLE_RATE))
    time = np.arange(samples) / SAMPLE_RATE

    # one firing: the wake transient and the echo through the model
    current = ascan.echo_current(time, ECHO_DELAY, ECHO_PEAK, ECHO_FREQUENCY, FRACTIONAL_BANDWIDTH)
    echo = ascan.through(current, SAMPLE_RATE, lambda f: equations.transimpedance(p, f))
    firing = extract.wake_record(folder, time) + echo

    # noise of the transistors, fresh for every firing
    rng = np.random.default_rng(SEED)
    records = firing + ascan.shaped_noise(output_density, samples, SAMPLE_RATE, NOISE_BAND, rng, records=cycles)

    # noise of the equation at OUT
    def predicted_density(f):
        return equations.input_noise(p, f) * np.abs(equations.transimpedance(p, f))
    noise_power = ascan.band_power(predicted_density, samples, SAMPLE_RATE, NOISE_BAND)

    measured = ascan.snr_db(records, time, ECHO_WINDOW, EMPTY_WINDOW)
    predicted = ascan.predicted_snr_db(firing, time, ECHO_WINDOW, noise_power)
    return time, records, measured, predicted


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

        # input noise of the equation and of the transistors at 20 MHz
        noise = measure.read_table(os.path.join(folder, "channel_noise.dat"),
                                   ["frequency", "output_density", "input_density"])
        report("in_model_20mhz_fa", float(equations.input_noise(p, ECHO_FREQUENCY)) * 1e15)
        report("in_transistors_20mhz_fa",
               measure.value_at(noise["frequency"], noise["input_density"], ECHO_FREQUENCY) * 1e15)
        if noise["frequency"][0] > NOISE_BAND[0] or noise["frequency"][-1] < NOISE_BAND[1]:
            raise measure.MeasureError("the noise sweep does not cover the record's band")

        # pulse-echo records
        simulate.log(f"building {CYCLES} records of {RECORD_LENGTH * 1e6:g} us")
        output_density = extract.log_interpolator(noise["frequency"], noise["output_density"])
        _, _, measured, predicted = pulse_echo(p, folder, output_density)
        report("snr_db", measured)
        report("snr_model_db", predicted)
        report("snr_error_db", measured - predicted)
    except (OSError, simulate.SimulationError, netlist.NetlistError, measure.MeasureError,
            equations.ParameterError, ascan.RecordError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
