"""A-scan signals and their signal-to-noise ratio."""
import math

import numpy as np


class RecordError(Exception):
    pass


def echo_sigma(frequency, fractional_bandwidth):
    """Time sigma of a Gaussian burst whose spectrum is fractional_bandwidth wide at -6 dB."""
    if frequency <= 0 or fractional_bandwidth <= 0:
        raise RecordError("echo frequency and bandwidth must be positive")
    return math.sqrt(2 * math.log(2)) / (math.pi * fractional_bandwidth * frequency)


def echo_current(time, delay, peak, frequency, fractional_bandwidth):
    """Gaussian-windowed tone burst; fractional_bandwidth is the -6 dB width over the centre frequency."""
    sigma = echo_sigma(frequency, fractional_bandwidth)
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
    """Records (last axis time) passed through a transfer function of frequency (complex)."""
    signal = np.asarray(signal, float)
    spectrum = np.fft.rfft(signal, axis=-1)
    response = np.asarray(transfer(frequencies(signal.shape[-1], sample_rate)), complex)
    return np.fft.irfft(spectrum * response, signal.shape[-1], axis=-1)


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
    level = np.asarray(density(grid[inside]), float)
    if not np.all(np.isfinite(level)):
        raise RecordError("noise density is not finite")
    return float(np.sum(level ** 2) * step)


def matched_filter(frequency, centre, fractional_bandwidth):
    """Gaussian band-pass of unit peak, the magnitude spectrum of the echo burst."""
    spread = 1 / (2 * math.pi * echo_sigma(centre, fractional_bandwidth))
    return np.exp(-0.5 * ((np.asarray(frequency, float) - centre) / spread) ** 2)


def envelope_half_width(centre, fractional_bandwidth):
    """Half width at -6 dB of a filtered echo's envelope, whose sigma is sqrt(2) times the burst's."""
    return math.sqrt(2) * echo_sigma(centre, fractional_bandwidth) * math.sqrt(2 * math.log(2))


def analytic(records, sample_rate, centre, fractional_bandwidth):
    """Analytic signal of the records after the matched band-pass: the real part is the filtered
    record and the magnitude its envelope. Each record is filtered as a loop, so it must begin and
    end at the same level, as a record cut in the sleep interval does."""
    records = np.atleast_2d(np.asarray(records, float))
    if records.shape[-1] < 2 or not np.all(np.isfinite(records)):
        raise RecordError("record is empty or not finite")
    samples = records.shape[-1]
    grid = np.fft.fftfreq(samples, 1 / sample_rate)

    # positive frequencies doubled, negative ones dropped, DC and Nyquist removed
    response = np.where(grid > 0, 2 * matched_filter(grid, centre, fractional_bandwidth), 0.0)
    if samples % 2 == 0:
        response[samples // 2] = 0.0
    return np.fft.ifft(np.fft.fft(records, axis=-1) * response, axis=-1)


def gate(time, depth, half_width):
    """Samples of a record's time axis within half_width of depth."""
    inside = np.abs(np.asarray(time, float) - depth) <= half_width
    if not inside.any():
        raise RecordError(f"no sample within {half_width:g} s of {depth:g} s")
    return inside


def echo_peaks(envelope, time, depth, half_width):
    """Envelope peak of each record around one depth."""
    return np.max(np.atleast_2d(envelope)[:, gate(time, depth, half_width)], axis=-1)


def noise_power(filtered, time, depth, half_width):
    """Mean square of the filtered blank records around one depth, over every record."""
    return float(np.mean(np.atleast_2d(filtered)[:, gate(time, depth, half_width)] ** 2))


def ratio_db(peak, power):
    """Peak amplitude over the root of a noise power, in dB."""
    if not np.isfinite(power) or power <= 0:
        raise RecordError("noise power is not positive")
    if not np.isfinite(peak) or peak <= 0:
        raise RecordError("echo peak is not positive")
    return 20 * math.log10(peak / math.sqrt(power))


def predicted_snr_db(template, sample_rate, centre, fractional_bandwidth, density, band):
    """Envelope peak of a noiseless echo over the filtered noise of an output density (V/rtHz)."""
    template = np.asarray(template, float)
    peak = float(np.max(np.abs(analytic(template, sample_rate, centre, fractional_bandwidth))))

    def filtered(f):
        return np.asarray(density(f), float) * matched_filter(f, centre, fractional_bandwidth)
    return ratio_db(peak, band_power(filtered, template.size, sample_rate, band))


def dead_zone(depths, snr, late, before, tolerance=1.0):
    """First depth from which no SNR up to the depth before falls more than tolerance below late.
    An SNR above late does not count, since the noise fades in over the filter's length after EN."""
    depths = np.asarray(depths, float)
    snr = np.asarray(snr, float)
    if depths.shape != snr.shape or depths.size == 0 or np.any(np.diff(depths) <= 0):
        raise RecordError("depths must rise and match the SNR values")
    if not np.all(np.isfinite(snr)) or not math.isfinite(late):
        raise RecordError("SNR is not finite")
    early = depths < before
    if not early.any():
        raise RecordError("no depth lies before the late span")

    # the deepest early depth that misses sets the dead zone
    missed = np.nonzero(early & (snr < late - tolerance))[0]
    if missed.size == 0:
        return float(depths[0])
    following = missed[-1] + 1
    if following >= depths.size or not early[following]:
        raise RecordError(f"SNR is not within {tolerance:g} dB of its late value before {before:g} s")
    return float(depths[following])
