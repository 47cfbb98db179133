"""Production read of the transimpedance in test mode."""
import math
import os
import re
import tomllib

import numpy as np

import measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEQUENCER = os.path.join(ROOT, "rtl", "sequencer.sv")
INJECTOR = os.path.join(ROOT, "cells", "injector.spice")
NOMINAL = os.path.join(ROOT, "benches", "injector.toml")

# procedure
CLOCK_FREQUENCY = 100e6
SAMPLES_PER_CLOCK = 4
LEAD_PERIODS = 2
WINDOW_PERIODS = 10
AVERAGED_READS = 16
TEST_LEVEL = 0.1

# tester
# Second-order Butterworth anti-alias filter: the least that the procedure asks for.
FILTER_CORNER = 100e6
FILTER_ORDER = 2
TEST_LEVEL_TOLERANCE = 0.5e-3
TESTER_GAIN_TOLERANCE_DB = 0.05
NOISE_SIGMAS = 3

# kit: cap_cmim area capacitance at the bcs and wcs corners, perimeter term fixed
MIM_AREA_DENSITY = 1.5e-15 / 1e-12
MIM_PERIMETER_DENSITY = 40e-18 / 1e-6
MIM_AREA_TOLERANCE = 0.10
CAP_CORNER_SIGN = {"typ": 0, "bcs": -1, "wcs": 1}

# TEST_EN's synchroniser and TM's register: TM rises on the third rising edge of CLK
TEST_ENABLE_EDGES = 3

ZT_LIMIT = 120e3


class ReadError(measure.MeasureError):
    pass


def integer_parameters(path=SEQUENCER):
    """Integer parameters and localparams of the sequencer's RTL."""
    if not os.path.isfile(path):
        raise ReadError(f"missing {path}")
    with open(path) as handle:
        text = handle.read()
    found = re.findall(r"\b(?:local)?param(?:eter)?\s+int\s+(\w+)\s*=\s*(\d+)\s*[,;)\n]", text)
    return {name: int(value) for name, value in found}


def burst_timing(parameters=None):
    """The burst and the read window in clocks, counted from the first rising edge of CLK after TEST_EN."""
    parameters = integer_parameters() if parameters is None else parameters
    needed = ["SETTLE_CYCLES", "BURST_PERIODS", "PERIOD_CYCLES", "HIGH_CYCLES", "TEST_STAGES"]
    missing = [name for name in needed if name not in parameters]
    if missing:
        raise ReadError(f"sequencer parameters missing: {', '.join(missing)}")
    if parameters["TEST_STAGES"] + 1 != TEST_ENABLE_EDGES:
        raise ReadError(f"TEST_EN passes {parameters['TEST_STAGES']} synchroniser stages, the read assumes 2")
    period = parameters["PERIOD_CYCLES"]
    if LEAD_PERIODS + WINDOW_PERIODS > parameters["BURST_PERIODS"]:
        raise ReadError("the read window runs past the end of the burst")
    first_pulse = TEST_ENABLE_EDGES + parameters["SETTLE_CYCLES"]
    return {
        "period_clocks": period,
        "duty": parameters["HIGH_CYCLES"] / period,
        "frequency": CLOCK_FREQUENCY / period,
        "first_pulse_edge": first_pulse,
        "window_edge": first_pulse + LEAD_PERIODS * period,
        "window_clocks": WINDOW_PERIODS * period,
        "burst_clocks": parameters["BURST_PERIODS"] * period,
    }


def drawn_injector(path=INJECTOR):
    """Width and length of the injection capacitor, the cap_cmim from IN to PLATE in cells/injector.spice."""
    if not os.path.isfile(path):
        raise ReadError(f"missing {path}")
    found = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[3] == "cap_cmim" and [w.upper() for w in words[1:3]] == ["IN", "PLATE"]:
                sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
                found.append((measure.spice_number(sizes["w"]), measure.spice_number(sizes["l"])))
    if len(found) != 1:
        raise ReadError(f"{path}: expected one cap_cmim from IN to PLATE, found {len(found)}")
    return found[0]


def nominal(path=NOMINAL):
    """The injector's effective capacitance as benches/cinj.py wrote it, in farad, with its record."""
    if not os.path.isfile(path):
        raise ReadError(f"missing {path}")
    with open(path, "rb") as handle:
        try:
            record = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ReadError(f"{path}: {error}") from None
    for key in ("simulated_ff", "fringe_ff", "effective_ff"):
        if not isinstance(record.get(key), (int, float)) or record[key] < 0:
            raise ReadError(f"{path}: no valid {key}")
    if not 0 < record["effective_ff"] < record["simulated_ff"]:
        raise ReadError(f"{path}: effective_ff must lie below simulated_ff")
    return record["effective_ff"] * 1e-15, record


def injected_current(capacitance, level, duty, frequency):
    """Fundamental of the current that a square plate swing drives through the capacitance."""
    swing = 2 / math.pi * level * math.sin(math.pi * duty)
    return 2 * math.pi * frequency * capacitance * swing


def rising_edges(time, values, level):
    """Every rising crossing of level, interpolated."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    k = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


def read_window(time, clock, test_enable, inject, supply, timing):
    """Sample instants of the read, locked to CLK and counted in clocks from TEST_EN.

    The window starts on the rising edge of CLK that the procedure counts from TEST_EN
    and holds SAMPLES_PER_CLOCK samples of every clock. INJ, which the tester cannot see,
    must rise in the clock that the count assumes, or the read fails.
    """
    level = supply / 2
    enable = rising_edges(time, test_enable, level)
    if len(enable) == 0:
        raise ReadError("TEST_EN never rises")
    edges = rising_edges(time, clock, level)
    edges = edges[edges > enable[0]]
    last = timing["window_edge"] + timing["window_clocks"]
    if len(edges) < last:
        raise ReadError(f"{len(edges)} clocks after TEST_EN, the read needs {last}")
    period = float(np.mean(np.diff(edges[:last])))
    if abs(period * CLOCK_FREQUENCY - 1) > 0.01:
        raise ReadError(f"CLK period {period * 1e9:.3g} ns, the read assumes {1e9 / CLOCK_FREQUENCY:.3g} ns")

    pulses = rising_edges(time, inject, level)
    pulses = pulses[pulses > enable[0]]
    first = timing["first_pulse_edge"]
    if len(pulses) == 0 or not edges[first - 1] < pulses[0] < edges[first]:
        raise ReadError(f"INJ does not rise in clock {first} after TEST_EN")

    start = edges[timing["window_edge"] - 1]
    count = timing["window_clocks"] * SAMPLES_PER_CLOCK
    return start + np.arange(count) * period / SAMPLES_PER_CLOCK


def bin_amplitude(times, samples, frequency):
    """Amplitude of one DFT bin of uniform samples, mean removed."""
    samples = np.asarray(samples, float)
    if len(samples) < 4:
        raise ReadError("too few samples")
    samples = samples - samples.mean()
    return float(2 / len(samples) * abs(np.sum(samples * np.exp(-2j * math.pi * frequency * np.asarray(times)))))


def sample(time, values, instants):
    """Values at the sample instants, which must lie inside the record."""
    time = np.asarray(time, float)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ReadError("the read window runs past the record")
    return np.interp(instants, time, np.asarray(values, float))


def filter_power(frequency, corner=FILTER_CORNER, order=FILTER_ORDER):
    """Power gain of a Butterworth low-pass."""
    return 1 / (1 + (np.asarray(frequency, float) / corner) ** (2 * order))


def anti_alias(time, values, step=25e-12, corner=FILTER_CORNER, order=FILTER_ORDER):
    """The waveform through a Butterworth low-pass, on a uniform grid of the given step.

    Biquad sections from the bilinear transform, prewarped at the corner, started at
    rest on the first value.
    """
    if order < 2 or order % 2:
        raise ReadError("the filter's order must be even")
    time = np.asarray(time, float)
    grid = np.arange(time[0], time[-1], step)
    signal = np.interp(grid, time, np.asarray(values, float))
    warped = 2 / step * math.tan(math.pi * corner * step)
    for section in range(order // 2):
        quality = 1 / (2 * math.sin((2 * section + 1) * math.pi / (2 * order)))
        k = warped * step / 2
        norm = 1 + k / quality + k * k
        b = np.array([k * k, 2 * k * k, k * k]) / norm
        a = np.array([2 * (k * k - 1), 1 - k / quality + k * k]) / norm
        output = np.empty_like(signal)
        x1 = x2 = y1 = y2 = signal[0]
        for n, x in enumerate(signal):
            y = b[0] * x + b[1] * x1 + b[2] * x2 - a[0] * y1 - a[1] * y2
            output[n] = y
            x2, x1, y2, y1 = x1, x, y1, y
        signal = output
    return grid, signal


def aliases(frequency, rate, highest):
    """Frequencies up to highest that sampling at rate folds onto frequency."""
    found = [frequency]
    k = 1
    while k * rate - frequency <= highest:
        found.append(k * rate - frequency)
        if k * rate + frequency <= highest:
            found.append(k * rate + frequency)
        k += 1
    return np.array(found)


def bin_noise(freq, density, frequency, rate, window, filtered=True):
    """Rms error of one bin's amplitude from output noise density (V/rtHz), aliases folded in.

    An in-phase error of sqrt(S / T) for one-sided density S over a window T, summed
    over every band that the sampling folds onto the bin.
    """
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or np.any(density < 0):
        raise ReadError("noise spectrum is not a rising sweep of densities")
    if freq[0] > frequency or freq[-1] < 2 * rate:
        raise ReadError(f"noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the aliases of {rate:g} S/s")
    folded = aliases(frequency, rate, freq[-1])
    power = np.exp(np.interp(np.log(folded), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    if filtered:
        power = power * filter_power(folded)
    return math.sqrt(float(np.sum(power)) / window)


def noise_db(amplitude, rms):
    """Rms read error in dB for an amplitude error of rms."""
    if amplitude <= 0:
        raise ReadError("read amplitude is not positive")
    return 20 * math.log10(1 + rms / amplitude)


def db(ratio):
    return 20 * math.log10(ratio)


def budget(nominal_errors, sample_errors, noise, cap_corners, record):
    """Error budget of the read and the test limit drawn from it.

    nominal_errors: simulated read error (dB) by corner; sample_errors: corner to the
    errors of its mismatch samples; noise: rms noise of one read (dB) by corner;
    cap_corners: corner to the kit's cap corner (typ, bcs, wcs); record: the nominal.
    Returns the terms as (name, low, high, basis) and the test limit in ohm.
    """
    if not nominal_errors or not noise:
        raise ReadError("no read errors or noise to budget")
    effective = record["effective_ff"] * 1e-15
    width, length = drawn_injector()
    area = MIM_AREA_DENSITY * width * length * MIM_AREA_TOLERANCE
    cinj = (db(1 - area / effective), db(1 + area / effective))

    # read offset of the channel itself, Cinj's corner taken out
    own = []
    for corner, error in nominal_errors.items():
        if corner not in cap_corners:
            raise ReadError(f"no cap corner for {corner}")
        sign = CAP_CORNER_SIGN[cap_corners[corner]]
        own.append(error - db(1 + sign * area / effective))

    # mismatch about each sampled corner's nominal read
    spread = [error - nominal_errors[corner] for corner, errors in sample_errors.items() for error in errors
              if corner in nominal_errors]
    if not spread:
        raise ReadError("no mismatch samples at a corner with a nominal read")

    averaged = NOISE_SIGMAS * max(noise.values()) / math.sqrt(AVERAGED_READS)
    level = (db(1 - TEST_LEVEL_TOLERANCE / TEST_LEVEL), db(1 + TEST_LEVEL_TOLERANCE / TEST_LEVEL))
    terms = [
        ("Cinj at the kit's MIM corners", cinj[0], cinj[1], "area capacitance +-10%"),
        ("Read offset of the channel", min(own), max(own), "testread at every corner, Cinj's corner taken out"),
        ("Mismatch", min(min(spread), 0.0), max(max(spread), 0.0), "testread mismatch samples about their corner"),
        ("Noise, averaged", -averaged, averaged,
         f"{NOISE_SIGMAS} sigma of {AVERAGED_READS} reads averaged, from .noise"),
        ("TEST level", level[0], level[1], f"+-{TEST_LEVEL_TOLERANCE * 1e3:g} mV at the pin"),
        ("Tester gain", -TESTER_GAIN_TOLERANCE_DB, TESTER_GAIN_TOLERANCE_DB, "calibrated at 20 MHz"),
    ]
    high = sum(term[2] for term in terms)
    return terms, ZT_LIMIT * 10 ** (high / 20)
