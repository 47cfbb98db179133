"""The wake of OUT, its tail and a wake after a short sleep, against records with known answers."""
import math

import numpy as np
import pytest

import measure
from test_measure import channel_record, run_post
from test_reset import reset_record


def bumped(time, height, peak, width=200e-9):
    return height * np.clip(1 - np.abs(time - peak) / width, 0, None)


def test_excursion_keeps_sign_in_both_orders():
    time = np.linspace(0, 2e-6, 20001)
    up, down = bumped(time, 3e-3, 0.5e-6), bumped(time, -2e-3, 0.9e-6)
    print("positive bump of 3 mV before a negative one of 2 mV, then swapped")
    assert measure.excursion(time, up + down, 0.2e-6, 1.5e-6, 1.8e-6) == pytest.approx(3e-3, rel=1e-3)
    assert measure.excursion(time, -up - down, 0.2e-6, 1.5e-6, 1.8e-6) == pytest.approx(-3e-3, rel=1e-3)
    assert measure.excursion(time, 2 * down + up, 0.2e-6, 1.5e-6, 1.8e-6) == pytest.approx(-4e-3, rel=1e-3)


def test_excursion_against_the_reference_and_inside_the_window():
    time = np.linspace(0, 2e-6, 20001)
    values = 0.5 + bumped(time, 6e-3, 0.25e-6, 100e-9) + bumped(time, 1e-3, 1.0e-6)
    # the larger bump ends before the window opens
    assert measure.excursion(time, values, 0.4e-6, 1.5e-6, 1.8e-6) == pytest.approx(1e-3, rel=1e-3)
    assert measure.excursion(time, values + 0.2, 0.4e-6, 1.5e-6, 1.8e-6) == pytest.approx(1e-3, rel=1e-3)
    # a reference on the bump moves every departure
    assert measure.excursion(time, values, 0.4e-6, 1.5e-6, 1.0e-6) == pytest.approx(-1e-3, rel=1e-3)


def test_excursion_refuses_a_window_outside_the_record():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, np.zeros_like(time), 0.1e-6, 1.2e-6, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.excursion(time, np.zeros_like(time), 0.1e-6, 0.5e-6, 1.1e-6)


def test_post_reset_wake_and_tail(tmp_path):
    reset_record(tmp_path)
    lines = run_post("reset", tmp_path)
    print(f"no bump: {lines}")
    # 0.4 V decaying with 20 ns is inside 5 mV after 20 ns x ln(80), and 0.22 mV off at 150 ns
    assert lines["settle_ns"] == pytest.approx(20 * math.log(80), abs=0.2)
    assert lines["tail_mv"] == pytest.approx(400 * math.exp(-7.5), abs=0.005)

    # a 3 mV bump after 150 ns: inside the band, all of it in the tail
    reset_record(tmp_path, bump=3e-3)
    lines = run_post("reset", tmp_path)
    assert lines["settle_ns"] == pytest.approx(20 * math.log(80), abs=0.2)
    assert lines["tail_mv"] == pytest.approx(3.0, abs=0.005)

    # a 6 mV bump leaves the band until 5 mV on its way down, at 333 ns
    reset_record(tmp_path, bump=-6e-3)
    lines = run_post("reset", tmp_path)
    assert lines["settle_ns"] == pytest.approx(300 + 200 / 6, abs=0.2)
    assert lines["tail_mv"] == pytest.approx(6.0, abs=0.01)


def test_post_reset_tail_ignores_the_wake_itself(tmp_path):
    # a bump that peaks 80 ns after EN and ends by 130 ns is the wake, not its tail
    reset_record(tmp_path, bump=4e-3, peak=80e-9, width=50e-9)
    lines = run_post("reset", tmp_path)
    assert lines["tail_mv"] == pytest.approx(400 * math.exp(-7.5), abs=0.005)


def test_post_channel_tail(tmp_path):
    channel_record(tmp_path)
    path = tmp_path / "channel.dat"
    header = path.read_text().splitlines()[0]
    table = np.loadtxt(path, skiprows=1)
    # a 2 mV dip 300 ns after RX_EN, which rises at 400 ns
    table[:, 4] += bumped(table[:, 0], -2e-3, 700e-9)
    np.savetxt(path, table, header=header.strip(), comments=" ")
    lines = run_post("channel", tmp_path)
    print(f"channel figures {lines}")
    assert lines["tail_mv"] == pytest.approx(2.0, abs=0.02)
    assert lines["settle_ns"] == pytest.approx(20 * math.log(80), abs=0.2)


def test_post_reset_refuses_a_record_without_output_or_settled_level(tmp_path):
    reset_record(tmp_path, columns=["time", "supply", "enable", "reset", "input", "source_m1"])
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)
    # the record must reach 1 us after EN, the level the tail is read against
    reset_record(tmp_path, stop=1.0e-6)
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)


def resleep_record(folder, first_tau=20e-9, second_tau=30e-9, bump=0.0, columns=("time", "supply", "enable", "output")):
    """Two wakes: EN high at 50 ns, low at 1.25 us, high again at 1.45 us; OUT settles from 0.4 V below."""
    time = np.linspace(0, 2.55e-6, 51001)
    first, asleep, second = 50e-9, 1.25e-6, 1.45e-6
    enable = 1.08 * (np.clip((time - first) / 0.1e-9, 0, 1) - np.clip((time - asleep) / 0.1e-9, 0, 1)
                     + np.clip((time - second) / 0.1e-9, 0, 1))
    output = np.where(time < asleep, 0.45 - 0.4 * np.exp(-np.clip(time - first, 0, None) / first_tau), 0.85)
    awake = np.clip(time - second, 0, None)
    later = 0.45 - 0.4 * np.exp(-awake / second_tau) + bump * np.clip(1 - np.abs(awake - 400e-9) / 200e-9, 0, None)
    output = np.where(time >= second, later, output)
    data = {"time": time, "supply": np.full_like(time, 1.08), "enable": enable, "output": output}
    print(f"writing resleep.dat, wakes with {first_tau * 1e9:g} and {second_tau * 1e9:g} ns, bump {bump * 1e3:g} mV")
    np.savetxt(folder / "resleep.dat", np.column_stack([data[name] for name in columns]),
               header=" ".join(columns), comments=" ")


def test_post_resleep_takes_the_second_wake(tmp_path):
    resleep_record(tmp_path)
    lines = run_post("resleep", tmp_path)
    print(f"figures {lines}")
    assert lines["first_settle_ns"] == pytest.approx(20 * math.log(80), abs=0.2)
    assert lines["settle_ns"] == pytest.approx(30 * math.log(80), abs=0.2)
    assert lines["sleep_ns"] == pytest.approx(200, abs=0.1)

    # the wakes swapped, and a 3 mV bump in the second one's tail
    resleep_record(tmp_path, first_tau=30e-9, second_tau=20e-9, bump=3e-3)
    lines = run_post("resleep", tmp_path)
    assert lines["first_settle_ns"] == pytest.approx(30 * math.log(80), abs=0.2)
    assert lines["settle_ns"] == pytest.approx(20 * math.log(80), abs=0.2)
    assert lines["tail_mv"] == pytest.approx(3.0, abs=0.01)


def test_post_resleep_refuses_a_single_wake_or_a_missing_column(tmp_path):
    time = np.linspace(0, 2.55e-6, 5001)
    enable = 1.08 * np.clip((time - 50e-9) / 0.1e-9, 0, 1)
    np.savetxt(tmp_path / "resleep.dat", np.column_stack([time, np.full_like(time, 1.08), enable, 0.45 + 0 * time]),
               header="time supply enable output", comments=" ")
    with pytest.raises(SystemExit):
        run_post("resleep", tmp_path)
    resleep_record(tmp_path, columns=("time", "supply", "enable"))
    with pytest.raises(SystemExit):
        run_post("resleep", tmp_path)
