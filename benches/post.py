"""Bench figures from the data a deck wrote in its run folder."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import tester  # noqa: E402

ECHO_FREQUENCY = 20e6
SIGNAL_PEAK = 0.02
# drift of S is read from 0.2 us after the reset switch opens, over 5 us
RELEASE_SETTLED = 0.2e-6
RELEASE_WINDOW = 5e-6
# the reset switch's residual is read 1 ns before RST falls, ahead of its edge
RESET_BEFORE = 1e-9
# bias lines judged 1 us after EN rises; the wake driver's step over its first 100 ns
BIAS_LINES = ("vbn", "vbnf", "vbpf", "vcas")
BIAS_RUN = 1e-6
DRIVER_WINDOW = 100e-9
# pin levels: the windows of the sleep and active figures, relative to RX_EN;
# waveform, figure name and scale to the printed unit
PIN_WINDOWS = {"sleep": (-300e-9, -50e-9), "awake": (0.8e-6, 1.0e-6)}
PIN_SIGNALS = [
    ("ibias_current", "ibias_{}_ua", 1e6),
    ("ibias_voltage", "ibias_{}_mv", 1e3),
    ("input", "in_{}_mv", 1e3),
    ("output", "out_{}_mv", 1e3),
]
# echoes of the linear bench: 43% fractional bandwidth at 20 MHz, the design
# echo of the channel bench, and the margin every device keeps
ECHO_SIGMA = 43.6e-9
DESIGN_ECHO = 50e-9
LINEAR_MARGIN = 0.05


def report(name, value):
    print(f"{name} = {value:.6g}")


def injected_current():
    """Fundamental of the injected current: the burst's plate swing through the nominal Cinj."""
    timing = tester.burst_timing()
    capacitance, _ = tester.nominal()
    return tester.injected_current(capacitance, tester.TEST_LEVEL, timing["duty"], timing["frequency"])


def rising_edge(time, values, level):
    above = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    if len(above) == 0:
        raise measure.MeasureError("no rising edge")
    k = above[0]
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


def ac_transimpedance(folder, name="ac.dat"):
    data = measure.read_table(os.path.join(folder, name), ["frequency", "zre", "zim"])
    return data["frequency"], np.hypot(data["zre"], data["zim"])


def post_ac(folder):
    freq, zmag = ac_transimpedance(folder)
    for name, value in measure.ac_figures(freq, zmag).items():
        report(name, value)

    # test mode: element removed, dummy element on IN
    freq, zmag = ac_transimpedance(folder, "ac_test.dat")
    figures = measure.ac_figures(freq, zmag)
    report("peaking_test_db", figures["peaking_db"])
    report("bw_test_mhz", figures["bw_mhz"])


def post_noise(folder):
    data = measure.read_table(os.path.join(folder, "noise.dat"), ["frequency", "input_density"])
    density = measure.value_at(data["frequency"], data["input_density"], ECHO_FREQUENCY)
    report("in_20mhz_fa", density * 1e15)


def post_loop(folder):
    margins = {}
    for mode in ("attached", "absent", "reset"):
        voltage = measure.read_table(os.path.join(folder, f"loop_{mode}_voltage.dat"), ["frequency", "tvre", "tvim"])
        current = measure.read_table(os.path.join(folder, f"loop_{mode}_current.dat"), ["frequency", "tire", "tiim"])
        gain = measure.loop_gain(voltage["tvre"] + 1j * voltage["tvim"], current["tire"] + 1j * current["tiim"])
        margins[mode] = measure.phase_margin(voltage["frequency"], gain)
        report(f"pm_{mode}_deg", margins[mode])
        report(f"loop_gain_{mode}_db", 20 * math.log10(abs(gain[0])))
    report("pm_deg", measure.least(margins)[1])


HEADROOM_COLUMNS = ["supply", "output", "drain_rd", "gate_m1", "source_m1", "drain_m2", "source_m4",
                    "vdsat_m2", "vdsat_m3", "vdsat_m4", "vdsat_m1", "vdsat_sink", "vdsat_buffer_sink"]


def saturation_margins(data):
    """Each device's drain-source voltage above its VDSsat, sample by sample."""
    return {
        "input_mv": data["drain_m2"] - data["vdsat_m2"],
        "cascode_mv": data["gate_m1"] - data["drain_m2"] - data["vdsat_m3"],
        "load_mv": data["source_m4"] - data["gate_m1"] - data["vdsat_m4"],
        "follower_mv": data["drain_rd"] - data["source_m1"] - data["vdsat_m1"],
        "sink_mv": data["source_m1"] - data["vdsat_sink"],
        "buffer_sink_mv": data["output"] - data["vdsat_buffer_sink"],
    }


BIAS_COLUMNS = ["reference_drain", "leg_drain", "pdiode", "pdiode_source", "vbnf_leg_drain", "vbnf_gate",
                "vbnf_diode", "cascode_source", "cascode", "vdsat_reference", "vdsat_leg", "vdsat_pdiode",
                "vdsat_vbnf_leg", "vdsat_vbnf_source", "vdsat_vbnf_copy", "vdsat_vbnf_diode",
                "vdsat_cascode_source", "vdsat_cascode_diode"]


def bias_margins(data):
    """Each bias mirror device's drain-source voltage above its VDSsat, sample by sample."""
    return {
        "bias_reference_mv": data["reference_drain"] - data["vdsat_reference"],
        "bias_leg_mv": data["leg_drain"] - data["vdsat_leg"],
        "bias_pdiode_mv": data["pdiode_source"] - data["pdiode"] - data["vdsat_pdiode"],
        "bias_vbnf_leg_mv": data["vbnf_leg_drain"] - data["vdsat_vbnf_leg"],
        "bias_vbnf_source_mv": data["supply"] - data["vbnf_gate"] - data["vdsat_vbnf_source"],
        "bias_vbnf_copy_mv": data["supply"] - data["vbnf_diode"] - data["vdsat_vbnf_copy"],
        "bias_vbnf_diode_mv": data["vbnf_diode"] - data["vdsat_vbnf_diode"],
        "bias_cascode_source_mv": data["cascode_source"] - data["cascode"] - data["vdsat_cascode_source"],
        "bias_cascode_diode_mv": data["cascode"] - data["vdsat_cascode_diode"],
    }


def post_headroom(folder):
    data = measure.read_table(os.path.join(folder, "headroom.dat"), HEADROOM_COLUMNS + BIAS_COLUMNS)
    margins = {name: float(values[-1]) for name, values in saturation_margins(data).items()}

    # the DC point must leave room for a signal peak at the follower and the buffer
    margins["follower_mv"] -= SIGNAL_PEAK
    margins["buffer_sink_mv"] -= SIGNAL_PEAK
    for name, value in margins.items():
        report(name, value * 1e3)
    report("headroom_mv", measure.least(margins)[1] * 1e3)

    # bias block mirrors, awake
    mirrors = {name: float(values[-1]) for name, values in bias_margins(data).items()}
    for name, value in mirrors.items():
        report(name, value * 1e3)
    report("bias_mirror_mv", measure.least(mirrors)[1] * 1e3)


def echo_schedule(deck):
    """Peak current and centre of each echo(peak, centre) term of the deck's element source."""
    with open(deck) as handle:
        text = handle.read()
    found = re.findall(r"echo\(\s*([0-9.eE+-]+[a-zA-Z]*)\s*,\s*([0-9.eE+-]+[a-zA-Z]*)\s*\)", text)
    if not found:
        raise measure.MeasureError(f"no echo terms in {deck}")
    return [(measure.spice_number(peak), measure.spice_number(centre)) for peak, centre in found]


def post_linear(folder):
    data = measure.read_table(os.path.join(folder, "linear.dat"), ["time"] + HEADROOM_COLUMNS + ["element_current"])
    time = data["time"]
    margins = saturation_margins(data)
    schedule = echo_schedule(os.path.join(folder, "run.sp"))
    peaks = [peak for peak, _ in schedule]
    if peaks != sorted(peaks):
        raise measure.MeasureError("echo peaks must rise through the record")

    # per echo: gain at 20 MHz and the least margin over +-3 sigma
    gains, least_margins = [], []
    for peak, centre in schedule:
        start, stop = centre - 3 * ECHO_SIGMA, centre + 3 * ECHO_SIGMA
        out = measure.tone(time, data["output"], ECHO_FREQUENCY, start, stop)
        current = measure.tone(time, data["element_current"], ECHO_FREQUENCY, start, stop)
        gains.append(abs(out) / abs(current))
        window = {name: measure.window_min(time, values, start, stop) for name, values in margins.items()}
        least_margins.append(measure.least(window)[1])
        if math.isclose(peak, DESIGN_ECHO, rel_tol=1e-6):
            for name, value in window.items():
                report(f"echo_{name}", value * 1e3)
            report("echo_margin_mv", measure.least(window)[1] * 1e3)

    if not any(math.isclose(peak, DESIGN_ECHO, rel_tol=1e-6) for peak in peaks):
        raise measure.MeasureError(f"no echo of {DESIGN_ECHO:g} A in the record")
    report("compression_na", measure.gain_change_point(peaks, gains, 1.0) * 1e9)
    report("largest_echo_na", measure.amplitude_at_floor(peaks, least_margins, LINEAR_MARGIN) * 1e9)


# the wake's tail: OUT against its level 1 us after enable, from 150 ns to 1 us
TAIL_WINDOW = (150e-9, 1e-6)
WAKE_REFERENCE = 1e-6


def wake_tail(time, output, enable):
    """Largest excursion of OUT over the tail window from its level 1 us after enable, in magnitude."""
    start, stop = TAIL_WINDOW
    return abs(measure.excursion(time, output, enable + start, enable + stop, enable + WAKE_REFERENCE))


def post_channel(folder):
    data = measure.read_table(os.path.join(folder, "channel.dat"),
                              ["time", "supply", "supply_current", "logic_current", "output", "rx_enable",
                               "element_current"])
    time = data["time"]
    supply = float(np.median(data["supply"]))
    enable = rising_edge(time, data["rx_enable"], supply / 2)

    # sleep: mean current before enable
    sleep = measure.window_mean(time, data["supply_current"], enable - 300e-9, enable - 50e-9)
    report("idd_sleep_ua", sleep * 1e6)
    logic = measure.window_mean(time, data["logic_current"], enable - 300e-9, enable - 50e-9)
    report("idd_sleep_logic_ua", logic * 1e6)

    # wake: settling to the level 1 us after enable
    report("settle_ns", measure.settle_time(time, data["output"], enable) * 1e9)
    report("tail_mv", wake_tail(time, data["output"], enable) * 1e3)

    # active power, awake, before the echo
    active = measure.window_mean(time, data["supply_current"], enable + 0.8e-6, enable + 1.0e-6)
    report("power_mw", active * supply * 1e3)
    logic = measure.window_mean(time, data["logic_current"], enable + 0.8e-6, enable + 1.0e-6)
    report("power_logic_mw", logic * supply * 1e3)

    # IBIAS and the pin levels, asleep and awake
    for name, value in pin_figures(os.path.join(folder, "channel.dat")).items():
        report(name, value)

    # echo transimpedance at 20 MHz
    current = data["element_current"]
    strong = np.nonzero(np.abs(current) > 0.01 * np.abs(current).max())[0]
    start, stop = time[strong[0]], time[strong[-1]] + 100e-9
    out = measure.tone(time, data["output"], ECHO_FREQUENCY, start, stop)
    inp = measure.tone(time, current, ECHO_FREQUENCY, start, stop)
    report("zt_echo_kohm", abs(out) / abs(inp) / 1e3)


def pin_figures(path):
    """Mean IBIAS current and pin levels over the sleep and awake windows of a channel record."""
    columns = ["time", "supply", "rx_enable"] + [signal for signal, _, _ in PIN_SIGNALS]
    data = measure.read_table(path, columns)
    time = data["time"]
    enable = measure.edge(time, data["rx_enable"], float(data["supply"].max()) / 2, rising=True)
    figures = {}
    for state, (start, stop) in PIN_WINDOWS.items():
        for signal, name, scale in PIN_SIGNALS:
            figures[name.format(state)] = scale * measure.window_mean(time, data[signal], enable + start, enable + stop)
    figures["ibias_shift_mv"] = figures["ibias_awake_mv"] - figures["ibias_sleep_mv"]
    return figures


def post_psrr(folder):
    data = measure.read_table(os.path.join(folder, "psrr.dat"), ["frequency", "zre", "zim", "sre", "sim"])
    transimpedance = measure.value_at(data["frequency"], np.hypot(data["zre"], data["zim"]), ECHO_FREQUENCY)
    supply = measure.value_at(data["frequency"], np.hypot(data["sre"], data["sim"]), ECHO_FREQUENCY)
    report("supply_out_db", 20 * math.log10(supply))
    # input-referred: amperes per volt of supply, printed in nA/mV
    report("supply_na_per_mv", supply / transimpedance * 1e6)


def post_release(folder):
    data = measure.read_table(os.path.join(folder, "release.dat"), ["time", "supply", "reset", "test_mode", "source_m1"])
    time = data["time"]
    half = float(np.median(data["supply"])) / 2
    wake = measure.edge(time, data["test_mode"], half, rising=True)
    release = measure.edge(time, data["reset"], half, rising=False, after=wake)
    mode_end = measure.edge(time, data["test_mode"], half, rising=False, after=wake)
    report("mode_lead_ns", (release - mode_end) * 1e9)
    start = release + RELEASE_SETTLED
    report("s_drift_mv", measure.drift(time, data["source_m1"], start, start + RELEASE_WINDOW) * 1e3)


def post_reset(folder):
    data = measure.read_table(os.path.join(folder, "reset.dat"),
                              ["time", "supply", "enable", "reset", "input", "source_m1", "output"])
    time = data["time"]
    offset = data["source_m1"] - data["input"]
    half = float(np.median(data["supply"])) / 2
    enable = measure.edge(time, data["enable"], half, rising=True)
    release = measure.edge(time, data["reset"], half, rising=False, after=enable)

    # S - IN with the switch still closed, 0.2 us after it opens, and the step between
    closed = measure.at_time(time, offset, release - RESET_BEFORE)
    settled = measure.at_time(time, offset, release + RELEASE_SETTLED)
    report("residual_mv", closed * 1e3)
    report("offset_mv", settled * 1e3)
    report("injection_mv", (settled - closed) * 1e3)

    # wake of OUT from EN rising, and its tail
    report("settle_ns", measure.settle_time(time, data["output"], enable) * 1e9)
    report("tail_mv", wake_tail(time, data["output"], enable) * 1e3)


def post_resleep(folder):
    data = measure.read_table(os.path.join(folder, "resleep.dat"), ["time", "supply", "enable", "output"])
    time = data["time"]
    half = float(np.median(data["supply"])) / 2
    first = measure.edge(time, data["enable"], half, rising=True)
    asleep = measure.edge(time, data["enable"], half, rising=False, after=first)
    second = measure.edge(time, data["enable"], half, rising=True, after=asleep)

    # the first wake from the sleep operating point, the second after a short sleep
    report("first_settle_ns", measure.settle_time(time, data["output"], first) * 1e9)
    report("sleep_ns", (second - asleep) * 1e9)
    report("settle_ns", measure.settle_time(time, data["output"], second) * 1e9)
    report("tail_mv", wake_tail(time, data["output"], second) * 1e3)


def post_bias_wake(folder):
    columns = ["time", "enable", "reset", "wake"] + [name for line in BIAS_LINES for name in (line, line + "_awake")]
    data = measure.read_table(os.path.join(folder, "bias_wake.dat"), columns)
    time = data["time"]
    half = float(data["enable"].max()) / 2
    enable = measure.edge(time, data["enable"], half, rising=True)
    reset = measure.edge(time, data["reset"], half, rising=False, after=enable)
    wake_end = measure.edge(time, data["wake"], half, rising=False, after=enable)
    report("wake_window_ns", (wake_end - enable) * 1e9)
    report("release_margin_ns", (reset - wake_end) * 1e9)

    # each line against its awake DC level, when the filters close and 1 us after EN
    settled = {}
    for line in BIAS_LINES:
        awake = float(np.median(data[line + "_awake"]))
        report(f"{line}_release_mv", (measure.at_time(time, data[line], reset) - awake) * 1e3)
        settled[line] = (measure.at_time(time, data[line], enable + BIAS_RUN) - awake) * 1e3
        report(f"{line}_run_mv", settled[line])
    report("lines_settled_mv", measure.largest_magnitude(settled)[1])

    # overshoot of VBN while the wake driver pulls it up
    awake = float(np.median(data["vbn_awake"]))
    peak = measure.window_max(time, data["vbn"], enable, enable + DRIVER_WINDOW)
    report("vbn_overshoot_pct", 100 * (peak - awake) / awake)


def post_testread(folder):
    freq, zmag = ac_transimpedance(folder)
    reference = measure.value_at(freq, zmag, ECHO_FREQUENCY)

    # the read as the procedure takes it: the anti-alias filter, samples locked to CLK and
    # the window counted from TEST_EN; the filter's gain at 20 MHz is calibrated out
    columns = ["time", "supply", "output", "inject", "clock", "test_enable"]
    data = measure.read_table(os.path.join(folder, "testread.dat"), columns)
    supply = float(np.median(data["supply"]))
    timing = tester.burst_timing()
    instants = tester.read_window(data["time"], data["clock"], data["test_enable"], data["inject"], supply, timing)
    grid, filtered = tester.anti_alias(data["time"], data["output"])
    samples = tester.sample(grid, filtered, instants)
    gain = math.sqrt(tester.filter_power(timing["frequency"]))
    amplitude = tester.bin_amplitude(instants, samples, timing["frequency"]) / gain
    read = amplitude / injected_current()

    # noise of one read, from .noise: ngspice's devices are silent in the transient
    noise = measure.read_table(os.path.join(folder, "testread_noise.dat"), ["frequency", "output_density"])
    window = len(instants) / (tester.SAMPLES_PER_CLOCK * tester.CLOCK_FREQUENCY)
    rate = tester.SAMPLES_PER_CLOCK * tester.CLOCK_FREQUENCY
    rms = tester.bin_noise(noise["frequency"], noise["output_density"], timing["frequency"], rate, window)

    report("zt_ac_kohm", reference / 1e3)
    report("zt_read_kohm", read / 1e3)
    report("error_db", 20 * math.log10(read / reference))
    report("read_amplitude_mv", amplitude * 1e3)
    report("read_noise_db", tester.noise_db(amplitude, rms))
    report("averaged_noise_db", tester.noise_db(amplitude, rms / math.sqrt(tester.AVERAGED_READS)))


BENCHES = {
    "ac": post_ac,
    "noise": post_noise,
    "loop": post_loop,
    "headroom": post_headroom,
    "channel": post_channel,
    "testread": post_testread,
    "psrr": post_psrr,
    "release": post_release,
    "reset": post_reset,
    "resleep": post_resleep,
    "bias_wake": post_bias_wake,
    "linear": post_linear,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
