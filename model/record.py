"""Pulse-echo record of the channel through its sleep-wake cycles."""
import dataclasses
import math
import os

import numpy as np

from model import ascan
from model.simulate import measure

# sleep level before EN, and the settled tail at the end of the transient
LEAST_SLEEP = 20e-9
TAIL_SPAN = 500e-9

# The record holds the transient's last level to the end of each firing. The
# echo-band filter takes out a slow drift, so the tail only has to stand still
# on the scale of the wake rows (a tenth of the 2.5 mV tail limit).
TAIL_DRIFT = 0.25e-3


@dataclasses.dataclass(frozen=True)
class Wake:
    """OUT of the transistors in sleep and from the rise of EN on."""

    sleep_level: float
    time: np.ndarray           # after EN rises
    output: np.ndarray

    def at(self, time):
        """OUT on a time axis from EN: the sleep level before, the final level after the transient."""
        time = np.asarray(time, float)
        awake = np.interp(time, self.time, self.output)
        return np.where(time < 0, self.sleep_level, awake)


def read_wake(path):
    """The wake transient that wake.sp writes: time, output and enable."""
    data = measure.read_table(path, ["time", "output", "enable"])
    time, output, enable = data["time"], data["output"], data["enable"]
    high = float(enable.max())
    if high <= 0.5:
        raise ascan.RecordError(f"{path}: EN never rises")
    start = measure.edge(time, enable, high / 2)

    # the level that the operating point gives before EN
    before = time < start - 1e-9
    if time[before].size == 0 or time[before][-1] - time[0] < LEAST_SLEEP:
        raise ascan.RecordError(f"{path}: less than {LEAST_SLEEP * 1e9:g} ns of sleep before EN")
    sleep = output[before]
    if np.ptp(sleep) > 1e-3:
        raise ascan.RecordError(f"{path}: OUT moves by {np.ptp(sleep) * 1e3:.2f} mV before EN")

    # the tail must have settled, because the record holds its last level
    after = time >= start
    tail = time > time[-1] - TAIL_SPAN
    if time[-1] - start < 2 * TAIL_SPAN:
        raise ascan.RecordError(f"{path}: the transient ends {(time[-1] - start) * 1e9:.0f} ns after EN")
    drift = float(np.ptp(output[tail]))
    if drift > TAIL_DRIFT:
        raise ascan.RecordError(f"{path}: OUT still moves {drift * 1e6:.1f} uV in the last "
                                f"{TAIL_SPAN * 1e9:g} ns of the transient")
    return Wake(float(np.mean(sleep)), time[after] - start, output[after])


def wake_from_folder(folder):
    return read_wake(os.path.join(folder, "wake.dat"))


@dataclasses.dataclass(frozen=True)
class Plan:
    """Timing of the firings. Echo and blank firings alternate, and the echo firings carry
    trains of echoes spaced echo_spacing apart whose first depth steps by depth_step from one
    echo firing to the next, so that every depth of the grid is sampled."""

    sample_rate: float
    sleep: float               # EN low, at the start of each firing
    awake: float               # EN high, to the end of the firing
    first_depth: float         # after EN rises
    last_depth: float
    depth_step: float
    echo_spacing: float
    firings: int

    def __post_init__(self):
        if self.firings < 2 or self.firings % 2:
            raise ascan.RecordError("the firings must be an even number, echo and blank")
        if not 0 < self.first_depth < self.last_depth < self.awake:
            raise ascan.RecordError("echo depths must lie inside the awake span")
        ratio = self.echo_spacing / self.depth_step
        if ratio < 1 or abs(ratio - round(ratio)) > 1e-6:
            raise ascan.RecordError("the echo spacing must be a whole number of depth steps")
        for name in ("sleep", "depth_step", "first_depth"):
            count = getattr(self, name) * self.sample_rate
            if abs(count - round(count)) > 1e-6:
                raise ascan.RecordError(f"{name} must be a whole number of samples")

    @property
    def samples(self):
        return int(round((self.sleep + self.awake) * self.sample_rate))

    @property
    def time(self):
        """Time of each sample of a firing from the rise of EN."""
        return np.arange(self.samples) / self.sample_rate - self.sleep

    @property
    def depths(self):
        count = int(math.floor((self.last_depth - self.first_depth) / self.depth_step + 1e-9)) + 1
        return self.first_depth + self.depth_step * np.arange(count)

    @property
    def trains(self):
        """Offsets of the echo trains, one for each echo firing in turn."""
        return int(round(self.echo_spacing / self.depth_step))

    def train(self, number):
        """Depths of the echoes of one echo firing."""
        depths = self.depths
        return depths[number % self.trains::self.trains]


@dataclasses.dataclass(frozen=True)
class Record:
    """The records of every firing, cut in their sleep intervals, one row each."""

    plan: Plan
    records: np.ndarray
    echo_rows: np.ndarray      # row of every echo firing
    blank_rows: np.ndarray


def build(plan, wake, echo_at_output, density, band, rng):
    """Records of plan.firings sleep-wake cycles.

    echo_at_output(time, depths) gives the noiseless OUT of a train of echoes, density the
    one-sided noise density at OUT (V/rtHz). Noise is present only while EN is high."""
    time = plan.time
    baseline = wake.at(time)
    awake = time >= 0
    rows = np.arange(plan.firings)
    echo_rows, blank_rows = rows[0::2], rows[1::2]

    # echo trains, one for each offset of the depth grid
    trains = np.array([echo_at_output(time, plan.train(number)) for number in range(plan.trains)])

    # noise of the transistors, fresh for every firing, while awake
    records = np.tile(baseline, (plan.firings, 1))
    records[echo_rows] += trains[np.arange(echo_rows.size) % plan.trains]
    records[:, awake] += ascan.shaped_noise(density, int(awake.sum()), plan.sample_rate, band, rng,
                                            records=plan.firings)
    return Record(plan, records, echo_rows, blank_rows)


@dataclasses.dataclass(frozen=True)
class Result:
    """SNR of a record by echo depth, its late value and its dead zone."""

    depths: np.ndarray
    peaks: np.ndarray          # mean envelope peak at each depth
    noise: np.ndarray          # mean square of the filtered blank firings at each depth
    snr: np.ndarray            # dB
    late: float                # dB, over the depths from late_depth on
    dead_zone: float


def measure_snr(record, centre, fractional_bandwidth, late_depth, tolerance=1.0):
    """Envelope peak over rms noise in the echo band at every depth of the record's grid."""
    plan = record.plan
    time = plan.time
    width = ascan.envelope_half_width(centre, fractional_bandwidth)
    signal = ascan.analytic(record.records, plan.sample_rate, centre, fractional_bandwidth)
    envelope = np.abs(signal[record.echo_rows])
    filtered = signal[record.blank_rows].real

    # echoes at each depth, from the firings whose train holds it
    depths = plan.depths
    peaks, noise = np.zeros(depths.size), np.zeros(depths.size)
    for index, depth in enumerate(depths):
        holding = np.arange(index % plan.trains, record.echo_rows.size, plan.trains)
        if holding.size == 0:
            raise ascan.RecordError(f"no echo firing holds the depth {depth * 1e9:.0f} ns")
        peaks[index] = float(np.mean(ascan.echo_peaks(envelope[holding], time, depth, width)))
        noise[index] = ascan.noise_power(filtered, time, depth, width)
    snr = np.array([ascan.ratio_db(peak, power) for peak, power in zip(peaks, noise)])

    # late value over the depths after the wake
    late = depths >= late_depth
    if not late.any():
        raise ascan.RecordError(f"no echo lies deeper than {late_depth * 1e9:.0f} ns")
    late_snr = ascan.ratio_db(float(np.mean(peaks[late])), float(np.mean(noise[late])))
    zone = ascan.dead_zone(depths, snr, late_snr, late_depth, tolerance)
    return Result(depths, peaks, noise, snr, late_snr, zone)
