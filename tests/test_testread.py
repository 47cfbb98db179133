"""Production read, its noise and budget, and the effective Cinj against known answers."""
import math
import os

import numpy as np
import pytest

import cinj
import measure
import post
import tester

RTL_PARAMETERS = {"SETTLE_CYCLES": 20, "BURST_PERIODS": 16, "PERIOD_CYCLES": 5, "HIGH_CYCLES": 3, "TEST_STAGES": 2}
CAP_CORNERS = {"tt": "typ", "ss_cold": "wcs", "ss_hot": "wcs", "ff_cold": "bcs", "ff_hot": "bcs"}


def record(pulse_edge=23, enable=500e-9, stop=1.35e-6, clock_period=10e-9, amplitude=7e-3, supply=1.2):
    """A test-mode transient: CLK rising at 5 ns + k periods, INJ from the given edge after TEST_EN."""
    time = np.arange(0, stop, 0.05e-9)
    phase = np.mod(time - 5e-9, clock_period)
    clock = np.where(phase < clock_period / 2, supply, 0.0)
    test_enable = np.where(time >= enable, supply, 0.0)
    edges = 5e-9 + clock_period * np.arange(1000)
    first = edges[edges > enable][pulse_edge - 1] + 0.15e-9
    burst = (time >= first) & (time < first + 80 * clock_period)
    inject = np.where(burst & (np.mod(time - first, 5 * clock_period) < 3 * clock_period), supply, 0.0)
    output = 0.6 + np.where(time >= first, amplitude * np.sin(2 * math.pi * 20e6 * (time - first)), 0.0)
    return {"time": time, "supply": np.full_like(time, supply), "output": output, "inject": inject,
            "clock": clock, "test_enable": test_enable}


def write_table(path, columns, data):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*(data[name] for name in columns)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def test_burst_timing_from_the_rtl():
    timing = tester.burst_timing()
    assert timing["first_pulse_edge"] == 23
    assert timing["window_edge"] == 33
    assert timing["window_clocks"] == 50
    assert timing["duty"] == pytest.approx(0.6)
    assert timing["frequency"] == pytest.approx(20e6)


def test_burst_timing_follows_the_parameters_and_refuses_a_short_burst():
    longer = dict(RTL_PARAMETERS, SETTLE_CYCLES=40)
    assert tester.burst_timing(longer)["window_edge"] == 53
    with pytest.raises(tester.ReadError):
        tester.burst_timing(dict(RTL_PARAMETERS, BURST_PERIODS=11))
    with pytest.raises(tester.ReadError):
        tester.burst_timing({key: value for key, value in RTL_PARAMETERS.items() if key != "HIGH_CYCLES"})
    with pytest.raises(tester.ReadError):
        tester.burst_timing(dict(RTL_PARAMETERS, TEST_STAGES=3))


def test_integer_parameters_and_a_missing_file(tmp_path):
    path = tmp_path / "seq.sv"
    path.write_text("module m #(\n    parameter int SETTLE_CYCLES = 20,\n    parameter int BURST_PERIODS = 16\n);\n"
                    "    localparam int PERIOD_CYCLES = 5;\nendmodule\n")
    assert tester.integer_parameters(str(path)) == {"SETTLE_CYCLES": 20, "BURST_PERIODS": 16, "PERIOD_CYCLES": 5}
    with pytest.raises(tester.ReadError):
        tester.integer_parameters(str(tmp_path / "absent.sv"))


def test_drawn_injector_takes_the_plate_capacitor_alone(tmp_path):
    path = tmp_path / "injector.spice"
    path.write_text(".subckt injector INJ TM TEST IN VDD VSS\nXCI IN PLATE cap_cmim w=1.8u l=2.2u\n"
                    "XCD IN DPLATE cap_cmim w=7.7u l=7.7u\n.ends\n")
    assert tester.drawn_injector(str(path)) == pytest.approx((1.8e-6, 2.2e-6))
    path.write_text(".subckt injector\nXCD IN DPLATE cap_cmim w=7.7u l=7.7u\n.ends\n")
    with pytest.raises(tester.ReadError):
        tester.drawn_injector(str(path))
    path.write_text("XA IN PLATE cap_cmim w=1u l=1u\nXB IN PLATE cap_cmim w=1u l=1u\n")
    with pytest.raises(tester.ReadError):
        tester.drawn_injector(str(path))
    with pytest.raises(tester.ReadError):
        tester.drawn_injector(str(tmp_path / "absent.spice"))


def test_nominal_reads_the_record_and_refuses_a_bad_one(tmp_path):
    path = tmp_path / "injector.toml"
    path.write_text("simulated_ff = 5.38\nfringe_ff = 0.09\neffective_ff = 5.29\n")
    value, record_ = tester.nominal(str(path))
    assert value == pytest.approx(5.29e-15)
    assert record_["fringe_ff"] == pytest.approx(0.09)
    path.write_text("simulated_ff = 5.38\nfringe_ff = 0.09\neffective_ff = 5.50\n")
    with pytest.raises(tester.ReadError):
        tester.nominal(str(path))
    path.write_text("simulated_ff = 5.38\neffective_ff = 5.29\n")
    with pytest.raises(tester.ReadError):
        tester.nominal(str(path))
    path.write_text("simulated_ff = 5.38 fF\n")
    with pytest.raises(tester.ReadError):
        tester.nominal(str(path))
    with pytest.raises(tester.ReadError):
        tester.nominal(str(tmp_path / "absent.toml"))


def test_committed_nominal_near_5_3_ff_and_its_current():
    value, record_ = tester.nominal()
    assert value == pytest.approx(5.30e-15, abs=0.05e-15)
    assert record_["simulated_ff"] - record_["fringe_ff"] == pytest.approx(record_["effective_ff"], abs=2e-4)
    # 2 pi 20 MHz x Cinj x 0.1 V x (2/pi) sin(0.6 pi)
    expected = 2 * math.pi * 20e6 * value * 0.1 * 2 / math.pi * math.sin(0.6 * math.pi)
    assert post.injected_current() == pytest.approx(expected, rel=1e-9)
    assert post.injected_current() == pytest.approx(40.3e-9, rel=0.01)


def test_injected_current_known_answers():
    assert tester.injected_current(5e-15, 0.1, 0.6, 20e6) == pytest.approx(38.04e-9, rel=1e-3)
    assert tester.injected_current(5e-15, 0.1, 0.5, 20e6) == pytest.approx(40.0e-9, rel=1e-3)
    assert tester.injected_current(5e-15, 0.2, 0.6, 20e6) == pytest.approx(76.08e-9, rel=1e-3)


def test_read_window_counts_clocks_from_test_enable():
    data = record()
    timing = tester.burst_timing(RTL_PARAMETERS)
    instants = tester.read_window(data["time"], data["clock"], data["test_enable"], data["inject"], 1.2, timing)
    # first rising edge after 500 ns is 505 ns; edge 33 is 825 ns
    assert instants[0] == pytest.approx(825e-9, abs=0.05e-9)
    assert len(instants) == 200
    assert np.diff(instants) == pytest.approx(np.full(199, 2.5e-9), abs=1e-12)


def test_read_window_refuses_a_pulse_in_the_wrong_clock_and_a_short_record():
    timing = tester.burst_timing(RTL_PARAMETERS)
    for data in (record(pulse_edge=24), record(pulse_edge=22)):
        with pytest.raises(tester.ReadError, match="INJ"):
            tester.read_window(data["time"], data["clock"], data["test_enable"], data["inject"], 1.2, timing)
    data = record(stop=1.1e-6)
    with pytest.raises(tester.ReadError):
        tester.read_window(data["time"], data["clock"], data["test_enable"], data["inject"], 1.2, timing)
    data = record(enable=2e-6)
    with pytest.raises(tester.ReadError):
        tester.read_window(data["time"], data["clock"], data["test_enable"], data["inject"], 1.2, timing)
    data = record(clock_period=5e-9)
    with pytest.raises(tester.ReadError):
        tester.read_window(data["time"], data["clock"], data["test_enable"], data["inject"], 1.2, timing)


def test_bin_amplitude_coherent_with_harmonics_and_offset():
    times = 825e-9 + np.arange(200) * 2.5e-9
    for phase in (0.0, 1.0, 2.5):
        samples = 0.6 + 7e-3 * np.sin(2 * math.pi * 20e6 * times + phase) + 3e-3 * np.cos(2 * math.pi * 40e6 * times)
        assert tester.bin_amplitude(times, samples, 20e6) == pytest.approx(7e-3, rel=1e-9)
    with pytest.raises(tester.ReadError):
        tester.bin_amplitude(times[:3], np.zeros(3), 20e6)


def test_anti_alias_gain_at_the_tone_and_above_the_corner():
    time = np.arange(0, 2e-6, 0.1e-9)
    for frequency, gain in ((20e6, 1 / math.sqrt(1 + 0.2 ** 4)), (300e6, 1 / math.sqrt(1 + 3.0 ** 4))):
        grid, filtered = tester.anti_alias(time, np.sin(2 * math.pi * frequency * time))
        settled = grid > 1e-6
        assert np.max(np.abs(filtered[settled])) == pytest.approx(gain, rel=0.01)
    with pytest.raises(tester.ReadError):
        tester.anti_alias(time, np.sin(time), order=3)


def test_aliases_fold_onto_the_bin():
    assert list(tester.aliases(20e6, 400e6, 1e9)) == pytest.approx([20e6, 380e6, 420e6, 780e6, 820e6])
    assert list(tester.aliases(20e6, 100e6, 200e6)) == pytest.approx([20e6, 80e6, 120e6, 180e6])


def test_bin_noise_white_density_and_filter():
    freq = np.logspace(6, math.log10(4e9), 200)
    density = np.full_like(freq, 50e-9)
    # 20 bands fold onto 20 MHz up to 4 GHz at 400 MS/s
    unfiltered = tester.bin_noise(freq, density, 20e6, 400e6, 500e-9, filtered=False)
    assert unfiltered == pytest.approx(50e-9 * math.sqrt(20 / 500e-9), rel=1e-6)
    filtered = tester.bin_noise(freq, density, 20e6, 400e6, 500e-9)
    assert filtered < 0.3 * unfiltered
    assert filtered > 50e-9 * math.sqrt(1 / 500e-9)
    with pytest.raises(tester.ReadError):
        tester.bin_noise(freq[freq < 5e8], density[freq < 5e8], 20e6, 400e6, 500e-9)
    with pytest.raises(tester.ReadError):
        tester.bin_noise(freq[::-1], density, 20e6, 400e6, 500e-9)


def test_noise_db_known_answer():
    assert tester.noise_db(7.7e-3, 77e-6) == pytest.approx(20 * math.log10(1.01), rel=1e-9)
    with pytest.raises(tester.ReadError):
        tester.noise_db(0.0, 1e-6)


def budget_inputs(order):
    nominal = {"tt": 0.2, "ss_cold": 1.0, "ff_cold": -0.6}
    samples = {"ss_cold": [0.9, 1.1, 1.0], "tt": [0.15, 0.25]}
    noise = {"tt": 0.08, "ss_cold": 0.10}
    if order:
        nominal = dict(reversed(list(nominal.items())))
        samples = {corner: list(reversed(errors)) for corner, errors in reversed(list(samples.items()))}
        noise = dict(reversed(list(noise.items())))
    return nominal, samples, noise


def test_budget_terms_and_limit_in_both_orders():
    record_ = {"simulated_ff": 5.38, "fringe_ff": 0.09, "effective_ff": 5.29}
    width, length = tester.drawn_injector()
    area = 1.5 * width * 1e6 * length * 1e6 * 0.1
    results = [tester.budget(*budget_inputs(order), CAP_CORNERS, record_) for order in (False, True)]
    assert results[0] == results[1]
    terms, limit = results[0]
    named = {name: (low, high) for name, low, high, _ in terms}
    cinj_low, cinj_high = 20 * math.log10(1 - area / 5.29), 20 * math.log10(1 + area / 5.29)
    assert named["Cinj at the kit's MIM corners"] == pytest.approx((cinj_low, cinj_high))
    # ss_cold at wcs and ff_cold at bcs, their Cinj corner taken out
    assert named["Read offset of the channel"] == pytest.approx((min(0.2, 1.0 - cinj_high, -0.6 - cinj_low),
                                                                  max(0.2, 1.0 - cinj_high, -0.6 - cinj_low)))
    assert named["Mismatch"] == pytest.approx((-0.1, 0.1))
    assert named["Noise, averaged"] == pytest.approx((-0.075, 0.075))
    high = sum(high for _, _, high, _ in terms)
    assert limit == pytest.approx(120e3 * 10 ** (high / 20))


def test_budget_refuses_missing_inputs():
    record_ = {"simulated_ff": 5.38, "fringe_ff": 0.09, "effective_ff": 5.29}
    nominal, samples, noise = budget_inputs(False)
    with pytest.raises(tester.ReadError):
        tester.budget(nominal, samples, noise, {"tt": "typ"}, record_)
    with pytest.raises(tester.ReadError):
        tester.budget(nominal, {"ss_hot": [0.5]}, noise, CAP_CORNERS, record_)
    with pytest.raises(tester.ReadError):
        tester.budget(nominal, samples, {}, CAP_CORNERS, record_)


def write_read_run(folder, error_db):
    """ac.dat with a flat 190 kOhm, a transient whose tone reads error_db above it, white output noise."""
    freq = np.logspace(5, 9, 161)
    write_table(os.path.join(folder, "ac.dat"), ["frequency", "zre", "zim"],
                {"frequency": freq, "zre": np.full_like(freq, 190e3), "zim": np.zeros_like(freq)})
    amplitude = 190e3 * post.injected_current() * 10 ** (error_db / 20)
    data = record(amplitude=amplitude)
    columns = ["time", "supply", "output", "inject", "clock", "test_enable"]
    write_table(os.path.join(folder, "testread.dat"), columns, data)
    noise = np.logspace(6, math.log10(4e9), 100)
    write_table(os.path.join(folder, "testread_noise.dat"), ["frequency", "output_density"],
                {"frequency": noise, "output_density": np.full_like(noise, 48e-9)})
    return amplitude


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("error_db", [1.0, -0.7])
def test_post_testread_reads_the_tone_with_its_sign(tmp_path, capsys, error_db):
    amplitude = write_read_run(str(tmp_path), error_db)
    post.post_testread(str(tmp_path))
    found = figures(capsys.readouterr().out)
    # a 20 MHz sine through the filter and its calibration, sampled from 825 ns
    assert found["error_db"] == pytest.approx(error_db, abs=0.01)
    assert found["zt_ac_kohm"] == pytest.approx(190, rel=1e-3)
    assert found["read_amplitude_mv"] == pytest.approx(amplitude * 1e3, rel=1e-3)
    one = tester.noise_db(amplitude, tester.bin_noise(np.logspace(6, math.log10(4e9), 100),
                                                      np.full(100, 48e-9), 20e6, 400e6, 500e-9))
    assert found["read_noise_db"] == pytest.approx(one, rel=1e-3)
    assert found["averaged_noise_db"] == pytest.approx(one / 4, rel=0.01)


def test_post_testread_fails_without_its_noise(tmp_path):
    write_read_run(str(tmp_path), 0.0)
    os.remove(tmp_path / "testread_noise.dat")
    with pytest.raises(measure.MeasureError):
        post.post_testread(str(tmp_path))


def test_cinj_capacitance_from_the_two_transfers(tmp_path):
    freq = np.array([10e6, 20e6, 30e6])
    impedance = 185e3 * np.exp(-0.58j)
    transfer = 2j * math.pi * freq * 5.38e-15 * impedance
    path = tmp_path / "cinj.dat"
    write_table(str(path), ["frequency", "ac1.zre", "ac1.zim", "tre", "tim"],
                {"frequency": freq, "ac1.zre": np.full(3, impedance.real), "ac1.zim": np.full(3, impedance.imag),
                 "tre": transfer.real, "tim": transfer.imag})
    assert cinj.capacitance(str(path)) == pytest.approx(5.38e-15, rel=1e-6)
    write_table(str(path), ["frequency", "ac1.zre", "ac1.zim", "tre", "tim"],
                {"frequency": freq * 3, "ac1.zre": np.ones(3), "ac1.zim": np.ones(3), "tre": np.ones(3),
                 "tim": np.ones(3)})
    with pytest.raises(cinj.CinjError):
        cinj.capacitance(str(path))


def test_cinj_lone_figures_takes_the_plates_coupling(tmp_path):
    path = tmp_path / "lone.spice"
    path.write_text(".subckt cinj\nX0 TOP BOTTOM cap_cmim l=1.8u w=1.8u\nC0 BOTTOM TOP 0.08715f\n"
                    "C1 TOP sub 0.18032f\nC2 BOTTOM sub 0.39455f\n.ends\n")
    extra, width, length = cinj.lone_figures(str(path))
    assert extra == pytest.approx(0.08715e-15)
    assert (width, length) == pytest.approx((1.8e-6, 1.8e-6))
    path.write_text(".subckt cinj\nX0 TOP BOTTOM cap_cmim l=1.8u w=1.8u\nC1 TOP sub 0.18032f\n.ends\n")
    with pytest.raises(cinj.CinjError):
        cinj.lone_figures(str(path))
    with pytest.raises(cinj.CinjError):
        cinj.lone_figures(str(tmp_path / "absent.spice"))


def test_cinj_write_nominal_round_trip(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cinj: running cinj.sp\nsimulated_ff = 5.38275\nfringe_ff = 0.08715\neffective_ff = 5.2956\n")
    target = tmp_path / "injector.toml"
    cinj.write_nominal(str(log), str(target))
    value, record_ = tester.nominal(str(target))
    assert value == pytest.approx(5.2956e-15, rel=1e-4)
    assert "Generated by" in target.read_text()
    log.write_text("cinj: running cinj.sp\nsimulated_ff = 5.38275\n")
    with pytest.raises(cinj.CinjError):
        cinj.write_nominal(str(log), str(target))
