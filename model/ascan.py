"""Pulse-echo records of the channel and their signal-to-noise ratio."""
import math

import numpy as np


class RecordError(Exception):
    pass


def echo_current(time, delay, peak, frequency, fractional_bandwidth):
    """Gaussian-windowed tone burst; fractional_bandwidth is the -6 dB width over the centre frequency."""
    sigma = math.sqrt(2 * math.log(2)) / (math.pi * fractional_bandwidth * frequency)
    offset = np.asarray(time, float) - delay
    return peak * np.exp(-0.5 * (offset / sigma) ** 2) * np.sin(2 * math.pi * frequency * offset)


def frequencies(samples, sample_rate):
    return np.fft.rfftfreq(samples, 1 / sample_rate)


def in_band(samples, sample_rate, band):
    """Bins of a record's spectrum inside [low, high), the Nyquist bin excluded."""
    grid = frequencies(samples, sample_rate)
    inside = (grid >= band[0]) & (grid < band[1])
    inside[0] = False
    if samples % 2 == 0:
        inside[-1] = False
    if not inside.any():
        raise RecordError(f"no bin of the record lies in {band[0]:g}..{band[1]:g} Hz")
    return grid, inside


def through(signal, sample_rate, transfer):
    """A record passed through a transfer function of frequency (complex)."""
    signal = np.asarray(signal, float)
    spectrum = np.fft.rfft(signal)
    response = np.asarray(transfer(frequencies(len(signal), sample_rate)), complex)
    return np.fft.irfft(spectrum * response, len(signal))


def shaped_noise(density, samples, sample_rate, band, rng, records=1):
    """Gaussian noise records whose one-sided density (units/rtHz, a function of f) holds inside band."""
    grid, inside = in_band(samples, sample_rate, band)
    level = np.zeros(grid.shape)
    level[inside] = np.asarray(density(grid[inside]), float)
    if not np.all(np.isfinite(level)) or np.any(level < 0):
        raise RecordError("noise density is negative or not finite")

    # each bin carries S(f) * df of power, split over its real and imaginary parts
    scale = level * math.sqrt(samples * sample_rate / 4)
    spectrum = scale * (rng.standard_normal((records, grid.size)) + 1j * rng.standard_normal((records, grid.size)))
    return np.fft.irfft(spectrum, samples, axis=-1)


def band_power(density, samples, sample_rate, band):
    """Variance of shaped_noise: the density squared summed over the record's bins in band."""
    grid, inside = in_band(samples, sample_rate, band)
    step = sample_rate / samples
    return float(np.sum(np.asarray(density(grid[inside]), float) ** 2) * step)


def window_rms(records, time, window):
    """RMS over one time window of every record."""
    time = np.asarray(time, float)
    start, stop = window
    inside = (time >= start) & (time < stop)
    if stop <= start or not inside.any():
        raise RecordError(f"window {start:g}..{stop:g} s holds no sample")
    return float(np.sqrt(np.mean(np.asarray(records)[..., inside] ** 2)))


def snr_db(records, time, echo_window, empty_window):
    """Ratio of the RMS in the echo window to the RMS in an empty window, in dB."""
    noise = window_rms(records, time, empty_window)
    if noise <= 0:
        raise RecordError("the empty window holds no noise")
    return 20 * math.log10(window_rms(records, time, echo_window) / noise)


def predicted_snr_db(echo, time, echo_window, noise_power):
    """SNR of a noiseless echo record against a noise variance, windows as in snr_db."""
    if noise_power <= 0:
        raise RecordError("predicted noise power is not positive")
    signal = window_rms(echo, time, echo_window) ** 2
    return 10 * math.log10((signal + noise_power) / noise_power)
