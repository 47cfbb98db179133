"""Figure extraction from bench data."""
import math
import os
import re

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read a whitespace table written by ngspice wrdata with vector names."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")

    # map header names to column indices
    header = lines[0]
    index = {}
    for position, name in enumerate(header):
        index.setdefault(name, position)
    missing = [name for name in columns if name not in index]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    # parse every row, refusing a short or garbled one
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, index[name]] for name in columns}


def _log_interp(freq, values, f0):
    if f0 < freq[0] or f0 > freq[-1]:
        raise MeasureError(f"{f0:g} Hz outside the swept range")
    return float(np.interp(math.log10(f0), np.log10(freq), values))


def bandwidth(freq, zdb, f_ref):
    """Frequency of the first fall through 3 dB below the level at f_ref, above f_ref."""
    ref_db = _log_interp(freq, zdb, f_ref)
    above = freq >= f_ref
    f_up, z_up = freq[above], zdb[above]
    limit = ref_db - 3.0
    crossings = np.nonzero((z_up[:-1] >= limit) & (z_up[1:] < limit))[0]
    if len(crossings) == 0:
        raise MeasureError(f"response never falls 3 dB below its level at {f_ref:g} Hz")
    k = crossings[0]
    fraction = (z_up[k] - limit) / (z_up[k] - z_up[k + 1])
    return 10 ** (math.log10(f_up[k]) + fraction * (math.log10(f_up[k + 1]) - math.log10(f_up[k])))


def ac_figures(freq, zmag, f_mid=5e6, f_read=20e6, f_low=1e6):
    """Transimpedance at f_read and f_mid, -3 dB bandwidth from f_mid and from f_low, peaking above mid-band."""
    freq = np.asarray(freq, float)
    zdb = 20 * np.log10(np.asarray(zmag, float))
    mid_db = _log_interp(freq, zdb, f_mid)
    read_db = _log_interp(freq, zdb, f_read)
    above = freq >= f_mid

    return {
        "zt_20mhz_kohm": 10 ** (read_db / 20) / 1e3,
        "zt_mid_kohm": 10 ** (mid_db / 20) / 1e3,
        "bw_mhz": bandwidth(freq, zdb, f_mid) / 1e6,
        "bw_1mhz_mhz": bandwidth(freq, zdb, f_low) / 1e6,
        "peaking_db": max(0.0, float(zdb[above].max()) - mid_db),
    }


def value_at(freq, values, f0):
    """Log-frequency interpolation of a positive spectrum."""
    values = np.asarray(values, float)
    if np.any(values <= 0):
        raise MeasureError("spectrum has a non-positive value")
    return 10 ** _log_interp(np.asarray(freq, float), np.log10(values), f0)


def loop_gain(tv, ti):
    """Middlebrook's double injection: loop gain from voltage and current loop gains."""
    tv = np.asarray(tv, complex)
    ti = np.asarray(ti, complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees at the first unity crossing of a negative-feedback loop gain."""
    freq = np.asarray(freq, float)
    gain = np.asarray(gain, complex)
    magnitude = np.abs(gain)
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise MeasureError("loop gain never crosses unity")
    k = crossings[0]
    phase = np.unwrap(np.angle(gain))
    fraction = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    phase_at = phase[k] + fraction * (phase[k + 1] - phase[k])
    if phase[0] < -math.pi / 2 or phase[0] > math.pi / 2:
        raise MeasureError("loop gain is not negative feedback at the lowest frequency")
    return 180.0 + math.degrees(phase_at - round(phase[0] / (2 * math.pi)) * 2 * math.pi)


def least(named):
    """Least value of a dict of figures, with its name."""
    if not named:
        raise MeasureError("nothing to compare")
    name = min(named, key=lambda key: named[key])
    return name, named[name]


def largest_magnitude(named):
    """Largest absolute value of a dict of figures, with its name."""
    if not named:
        raise MeasureError("nothing to compare")
    name = max(named, key=lambda key: abs(named[key]))
    return name, abs(named[name])


def at_time(time, values, instant):
    """Waveform value at one instant inside the record."""
    time = np.asarray(time, float)
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"{instant:g} s outside the record")
    return float(np.interp(instant, time, np.asarray(values, float)))


def window_max(time, values, start, stop):
    """Largest value of a waveform over [start, stop]."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g}..{stop:g} s outside the record")
    inside = (time >= start) & (time <= stop)
    return float(max(values[inside].max(), at_time(time, values, start), at_time(time, values, stop)))


def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop]."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g}..{stop:g} s outside the record")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def settle_time(time, values, start, reference_delay=1e-6, tolerance=5e-3):
    """Time from start until the waveform stays within tolerance of its value at start + reference_delay."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    reference_time = start + reference_delay
    if start < time[0] or reference_time > time[-1]:
        raise MeasureError("record does not cover the settling window")
    final = float(np.interp(reference_time, time, values))
    inside = (time >= start) & (time <= reference_time)
    t_in, v_in = time[inside], values[inside]
    outside = np.nonzero(np.abs(v_in - final) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k + 1 >= len(t_in):
        return float(reference_delay)
    # interpolate the last exit from the band
    v0, v1 = v_in[k] - final, v_in[k + 1] - final
    edge = tolerance if v0 > 0 else -tolerance
    fraction = (v0 - edge) / (v0 - v1) if v0 != v1 else 0.0
    return float(t_in[k] + fraction * (t_in[k + 1] - t_in[k]) - start)


def tone(time, values, frequency, start, stop, points=4096):
    """Complex amplitude of one frequency over [start, stop], resampled uniformly."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g}..{stop:g} s outside the record")
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, values)
    samples = samples - samples.mean()
    return complex(2.0 / points * np.sum(samples * np.exp(-2j * math.pi * frequency * grid)))


def edge(time, values, level, rising=True, after=None):
    """Time of the first crossing of level in the given direction, after an optional time."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if rising:
        found = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        found = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if after is not None:
        found = found[time[found + 1] > after]
    if len(found) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge through {level:g}")
    k = found[0]
    return float(time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k]))


def drift(time, values, start, stop):
    """Largest departure of a waveform over [start, stop] from its value at start, with its sign."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g}..{stop:g} s outside the record")
    reference = float(np.interp(start, time, values))
    inside = (time >= start) & (time <= stop)
    departure = np.append(values[inside], np.interp(stop, time, values)) - reference
    return float(departure[np.argmax(np.abs(departure))])


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A number with an optional SPICE scale suffix (25n, 1.4u, 2meg)."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def window_min(time, values, start, stop):
    """Least value of a waveform over [start, stop]."""
    return -window_max(time, -np.asarray(values, float), start, stop)


def gain_change_point(amplitudes, gains, limit_db):
    """Amplitude at which the gain first departs limit_db from the gain at the smallest amplitude.

    Interpolated in dB against log amplitude between the last point inside and the first outside.
    """
    amplitudes = np.asarray(amplitudes, float)
    change = 20 * np.log10(np.asarray(gains, float) / gains[0])
    if len(amplitudes) < 2 or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must rise")
    outside = np.nonzero(np.abs(change) >= limit_db)[0]
    if len(outside) == 0:
        raise MeasureError(f"gain stays within {limit_db:g} dB up to the largest amplitude")
    k = outside[0]
    low, high = abs(change[k - 1]), abs(change[k])
    fraction = (limit_db - low) / (high - low)
    return float(math.exp(math.log(amplitudes[k - 1]) + fraction * (math.log(amplitudes[k]) - math.log(amplitudes[k - 1]))))


def amplitude_at_floor(amplitudes, margins, floor):
    """Largest amplitude at which the margin still holds the floor, interpolated linearly."""
    amplitudes = np.asarray(amplitudes, float)
    margins = np.asarray(margins, float)
    if len(amplitudes) < 2 or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must rise")
    below = np.nonzero(margins < floor)[0]
    if len(below) == 0:
        raise MeasureError(f"margin stays above {floor:g} up to the largest amplitude")
    k = below[0]
    if k == 0:
        raise MeasureError(f"margin below {floor:g} already at the smallest amplitude")
    fraction = (margins[k - 1] - floor) / (margins[k - 1] - margins[k])
    return float(amplitudes[k - 1] + fraction * (amplitudes[k] - amplitudes[k - 1]))


def excursion(time, values, start, stop, reference_time):
    """Largest departure of a waveform over [start, stop] from its value at reference_time, with its sign."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if start < time[0] or stop > time[-1] or reference_time > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g}..{stop:g} s or reference {reference_time:g} s outside the record")
    reference = float(np.interp(reference_time, time, values))
    inside = (time >= start) & (time <= stop)
    departure = np.concatenate([np.interp([start, stop], time, values), values[inside]]) - reference
    return float(departure[np.argmax(np.abs(departure))])
