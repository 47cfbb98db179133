"""A-scan record and its SNR against signals with known answers."""
import math

import numpy as np
import pytest

import measure
from model import ascan, record

RATE = 400e6
CENTRE = 20e6
BANDWIDTH = 0.43
AMPLITUDE = 5e-3
DENSITY = 50e-9
BAND = (5e6, 40e6)


def plan(firings=200):
    return record.Plan(sample_rate=RATE, sleep=1e-6, awake=4e-6, first_depth=100e-9, last_depth=3.7e-6,
                       depth_step=20e-9, echo_spacing=400e-9, firings=firings)


def flat_wake(level=0.6, step=0.0, tail=None):
    time = np.linspace(0, 3e-6, 30001)
    output = np.full(time.shape, level) if tail is None else level + tail(time)
    return record.Wake(level + step, time, output)


def burst(time, depths):
    return sum(ascan.echo_current(time, depth, AMPLITUDE, CENTRE, BANDWIDTH) for depth in depths)


def white(level):
    return lambda f: np.full(np.shape(f), level)


def analytic_snr_db(amplitude, level):
    """Filtered burst envelope A/sqrt(2) over white noise through the Gaussian filter squared."""
    spread = 1 / (2 * math.pi * ascan.echo_sigma(CENTRE, BANDWIDTH))
    return 20 * math.log10(amplitude / math.sqrt(2) / (level * math.sqrt(spread * math.sqrt(math.pi))))


def measured(level, wake=None, seed=3, firings=200):
    rng = np.random.default_rng(seed)
    records = record.build(plan(firings), wake or flat_wake(), burst, white(level), BAND, rng)
    return record.measure_snr(records, CENTRE, BANDWIDTH, late_depth=2e-6)


def write_wake(folder, before=50e-9, stop=3.05e-6, tail=lambda t: 0.0 * t, rise=True, sleep_ripple=0.0):
    time = np.arange(0, stop, 0.2e-9)
    enable = 1.2 * np.clip((time - before) / 0.1e-9, 0, 1) * rise
    after = np.clip(time - before, 0, None)
    output = np.where(time < before, 1.05 + sleep_ripple * np.sin(2 * math.pi * 50e6 * time),
                      0.6 + 0.1 * np.exp(-after / 20e-9) + tail(after))
    print(f"writing wake.dat, EN at {before * 1e9:g} ns, {len(time)} points")
    np.savetxt(folder / "wake.dat", np.column_stack([time, output, enable]), header="time output enable",
               comments=" ")
    return folder / "wake.dat"


# SNR of known signals

def test_tone_burst_in_band_limited_noise():
    expected = analytic_snr_db(AMPLITUDE, DENSITY)
    result = measured(DENSITY)
    print(f"late SNR {result.late:.3f} dB against {expected:.3f} dB")
    assert result.late == pytest.approx(expected, abs=0.2)
    assert np.all(result.snr > expected - 1.0)
    assert result.dead_zone == pytest.approx(100e-9)


def test_twice_the_noise_reads_six_db_lower():
    quiet, loud = measured(DENSITY), measured(2 * DENSITY)
    print(f"late SNR {quiet.late:.3f} and {loud.late:.3f} dB")
    assert loud.late == pytest.approx(analytic_snr_db(AMPLITUDE, 2 * DENSITY), abs=0.2)
    assert quiet.late - loud.late == pytest.approx(20 * math.log10(2), abs=0.2)


def test_prediction_of_a_burst():
    time = plan().time
    template = burst(time, [2e-6])
    predicted = ascan.predicted_snr_db(template, RATE, CENTRE, BANDWIDTH, white(DENSITY), BAND)
    assert predicted == pytest.approx(analytic_snr_db(AMPLITUDE, DENSITY), abs=0.02)

    # a record quieter than the prediction reads above it, a louder one below
    doubled = ascan.predicted_snr_db(template, RATE, CENTRE, BANDWIDTH, white(2 * DENSITY), BAND)
    assert measured(DENSITY).late - doubled == pytest.approx(6.02, abs=0.2)
    assert measured(2 * DENSITY).late - predicted == pytest.approx(-6.02, abs=0.2)


def test_an_inverted_echo_has_the_same_snr():
    rng = np.random.default_rng(3)
    records = record.build(plan(), flat_wake(), lambda t, d: -burst(t, d), white(DENSITY), BAND, rng)
    result = record.measure_snr(records, CENTRE, BANDWIDTH, late_depth=2e-6)
    assert result.late == pytest.approx(measured(DENSITY).late, abs=0.05)


def test_matched_filter_width():
    edges = CENTRE * np.array([1 - BANDWIDTH / 2, 1, 1 + BANDWIDTH / 2])
    assert ascan.matched_filter(edges, CENTRE, BANDWIDTH) == pytest.approx([0.5, 1.0, 0.5], rel=1e-6)
    assert ascan.envelope_half_width(CENTRE, BANDWIDTH) == pytest.approx(72.6e-9, rel=0.01)


# wake in the record

def ringing(amplitude):
    return lambda t: amplitude * np.exp(-t / 100e-9) * np.sin(2 * math.pi * CENTRE * t)


def test_wake_tail_over_the_first_echoes_lowers_their_snr():
    clean = measured(DENSITY)
    tailed = measured(DENSITY, wake=flat_wake(tail=ringing(20e-3)))
    print(f"first echo {clean.snr[0]:.2f} dB clean, {tailed.snr[0]:.2f} dB with the tail; "
          f"dead zone {tailed.dead_zone * 1e9:.0f} ns")
    assert tailed.snr[0] < clean.snr[0] - 10
    assert tailed.late == pytest.approx(clean.late, abs=0.1)

    # 20 mV falling by e every 100 ns sinks to within 1 dB of 127 uV of filtered noise near 600 ns
    assert 400e-9 < tailed.dead_zone < 800e-9

    # a tail of the other sign spoils the same echoes
    inverted = measured(DENSITY, wake=flat_wake(tail=ringing(-20e-3)))
    assert inverted.dead_zone == pytest.approx(tailed.dead_zone, abs=40e-9)


def test_a_step_from_the_sleep_level_spoils_the_first_echoes():
    stepped = measured(DENSITY, wake=flat_wake(step=0.4))
    print(f"first echo {stepped.snr[0]:.2f} dB, dead zone {stepped.dead_zone * 1e9:.0f} ns")
    assert stepped.snr[0] < stepped.late - 10
    assert 150e-9 < stepped.dead_zone < 300e-9


def test_noise_only_while_awake():
    layout = plan(firings=20)
    rng = np.random.default_rng(5)
    wake = flat_wake(step=0.4)
    records = record.build(layout, wake, burst, white(DENSITY), BAND, rng)
    asleep = layout.time < 0
    blank = records.records[records.blank_rows]
    assert np.all(blank[:, asleep] == wake.sleep_level)
    awake = blank[:, ~asleep] - wake.output[-1]
    assert np.var(awake) == pytest.approx(DENSITY ** 2 * (BAND[1] - BAND[0]), rel=0.1)


def test_every_depth_has_its_echoes():
    layout = plan()
    assert layout.trains == 20
    union = np.sort(np.concatenate([layout.train(number) for number in range(layout.trains)]))
    assert union == pytest.approx(layout.depths)
    assert np.diff(layout.train(3)) == pytest.approx(400e-9)
    assert layout.train(23) == pytest.approx(layout.train(3))


# dead zone

def test_dead_zone_follows_the_deepest_miss_in_either_order():
    depths = 100e-9 + 20e-9 * np.arange(10)
    late = 34.0
    early_miss = np.array([20, 34, 31, 34, 34, 34, 34, 34, 34, 34], float)
    later_miss = np.array([31, 20, 34, 34, 33.5, 34, 34, 34, 34, 34], float)
    assert ascan.dead_zone(depths, early_miss, late, before=260e-9) == pytest.approx(160e-9)
    assert ascan.dead_zone(depths, later_miss, late, before=260e-9) == pytest.approx(140e-9)
    assert ascan.dead_zone(depths, np.full(10, late), late, before=260e-9) == pytest.approx(100e-9)

    # an SNR above the late value does not miss
    above = np.r_[36, 20, np.full(8, late)]
    assert ascan.dead_zone(depths, above, late, before=260e-9) == pytest.approx(140e-9)
    assert ascan.dead_zone(depths, np.r_[20, np.full(8, late), 36], late, before=400e-9) == pytest.approx(120e-9)


def test_dead_zone_refuses_an_snr_that_never_settles():
    depths = 100e-9 + 20e-9 * np.arange(10)
    snr = np.r_[np.full(8, 20.0), 34, 34]
    with pytest.raises(ascan.RecordError):
        ascan.dead_zone(depths, snr, 34.0, before=260e-9)
    with pytest.raises(ascan.RecordError):
        ascan.dead_zone(depths, np.full(10, 34.0), 34.0, before=50e-9)
    with pytest.raises(ascan.RecordError):
        ascan.dead_zone(depths[::-1], np.full(10, 34.0), 34.0, before=260e-9)
    with pytest.raises(ascan.RecordError):
        ascan.dead_zone(depths, np.r_[np.nan, np.full(9, 34.0)], 34.0, before=260e-9)


# wake transient from the deck

def test_wake_starts_at_the_enable_edge(tmp_path):
    wake = record.read_wake(write_wake(tmp_path))
    assert wake.sleep_level == pytest.approx(1.05)
    assert wake.at(np.array([-1e-6]))[0] == pytest.approx(1.05)
    assert wake.at(np.array([0.0]))[0] == pytest.approx(0.7, abs=0.01)
    assert wake.at(np.array([20e-9]))[0] == pytest.approx(0.6 + 0.1 * math.exp(-1), abs=0.002)
    assert wake.at(np.array([10e-6]))[0] == pytest.approx(0.6, abs=1e-6)

    # a later edge moves the whole transient
    later = record.read_wake(write_wake(tmp_path, before=150e-9))
    assert later.at(np.array([20e-9]))[0] == pytest.approx(0.6 + 0.1 * math.exp(-1), abs=0.002)


def test_wake_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        record.read_wake(tmp_path / "wake.dat")
    path = write_wake(tmp_path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        record.read_wake(path)
    path.write_text(" time output\n0 1\n1 2\n2 3\n")
    with pytest.raises(measure.MeasureError):
        record.read_wake(path)


def test_wake_refuses_a_transient_it_cannot_use(tmp_path):
    cases = {
        "EN never rises": dict(rise=False),
        "no sleep before EN": dict(before=5e-9),
        "OUT moves in sleep": dict(sleep_ripple=5e-3),
        "a tail that has not settled": dict(tail=lambda t: 20e-3 * np.exp(-t / 1e-6)),
        "a transient too short": dict(stop=600e-9),
    }
    for name, change in cases.items():
        print(f"checking {name}")
        with pytest.raises(ascan.RecordError):
            record.read_wake(write_wake(tmp_path, **change))


# refused inputs

def test_record_refuses_bad_inputs():
    with pytest.raises(ascan.RecordError):
        plan(firings=201)
    with pytest.raises(ascan.RecordError):
        record.Plan(RATE, 1e-6, 4e-6, 100e-9, 3.7e-6, 20e-9, 410e-9, 200)
    with pytest.raises(ascan.RecordError):
        record.Plan(RATE, 1e-6, 4e-6, 100e-9, 4.5e-6, 20e-9, 400e-9, 200)
    with pytest.raises(ascan.RecordError):
        ascan.shaped_noise(lambda f: np.full(np.shape(f), np.nan), 1000, RATE, BAND, np.random.default_rng(1))
    with pytest.raises(ascan.RecordError):
        ascan.analytic(np.r_[np.zeros(99), np.nan], RATE, CENTRE, BANDWIDTH)
    with pytest.raises(ascan.RecordError):
        ascan.ratio_db(1e-3, 0.0)
    with pytest.raises(ascan.RecordError):
        ascan.predicted_snr_db(np.zeros(1000), RATE, CENTRE, BANDWIDTH, white(DENSITY), BAND)
    records = record.build(plan(), flat_wake(), burst, white(DENSITY), BAND, np.random.default_rng(1))
    with pytest.raises(ascan.RecordError):
        record.measure_snr(records, CENTRE, BANDWIDTH, late_depth=5e-6)
