"""Bench measurements against signals with known answers."""
import math

import numpy as np
import pytest

import measure
import post


def second_order(freq, gain, natural, quality):
    s = 2j * np.pi * freq
    w = 2 * np.pi * natural
    return gain / (1 + s / (w * quality) + (s / w) ** 2)


def test_ac_figures_butterworth():
    freq = np.logspace(5, 9, 801)
    z = second_order(freq, 200e3, 60e6, 1 / math.sqrt(2))
    figures = measure.ac_figures(freq, np.abs(z))
    assert figures["zt_mid_kohm"] == pytest.approx(200, rel=0.01)
    assert figures["bw_mhz"] == pytest.approx(60, rel=0.01)
    assert figures["peaking_db"] == pytest.approx(0, abs=0.01)
    expected = 200 / math.sqrt(1 + (20 / 60) ** 4)
    assert figures["zt_20mhz_kohm"] == pytest.approx(expected, rel=0.01)


def test_ac_figures_peaking():
    freq = np.logspace(5, 9, 1601)
    quality = 1.0
    z = second_order(freq, 100e3, 50e6, quality)
    figures = measure.ac_figures(freq, np.abs(z))
    peak = 20 * math.log10(quality / math.sqrt(1 - 1 / (4 * quality ** 2)))
    mid = 20 * math.log10(abs(second_order(5e6, 1.0, 50e6, quality)))
    assert figures["peaking_db"] == pytest.approx(peak - mid, abs=0.01)
    # |H|^2 = 1/2 at x^2 = (1 + sqrt(5)) / 2 for Q = 1
    assert figures["bw_mhz"] == pytest.approx(50 * math.sqrt((1 + math.sqrt(5)) / 2), rel=0.01)


def test_ac_figures_no_rolloff_fails():
    freq = np.logspace(5, 9, 101)
    with pytest.raises(measure.MeasureError):
        measure.ac_figures(freq, np.full(freq.shape, 1e5))


def test_ac_figures_first_crossing_of_a_dip():
    # a notch at 40 MHz dips below -3 dB; the response recovers before the 150 MHz roll-off
    freq = np.logspace(5, 9, 4001)
    s = 2j * np.pi * freq
    notch = 2 * np.pi * 40e6
    dip = (s ** 2 + 0.1 * notch * s + notch ** 2) / (s ** 2 + 0.5 * notch * s + notch ** 2)
    z = 200e3 * dip / (1 + s / (2 * np.pi * 150e6))
    recovered = 20 * np.log10(abs(z[np.argmin(abs(freq - 60e6))]) / 200e3)
    assert recovered > -3
    figures = measure.ac_figures(freq, np.abs(z))
    assert 25 < figures["bw_mhz"] < 40


def shelf_response(freq):
    # 1.6 dB shelf between 1.5 and 1.8 MHz, then one pole at 40 MHz
    s = 2j * np.pi * np.asarray(freq, float)
    return 200e3 * (1 + s / (2 * np.pi * 1.8e6)) / (1 + s / (2 * np.pi * 1.5e6)) / (1 + s / (2 * np.pi * 40e6))


def exact_bandwidth(response, f_ref):
    # bisection on the continuous response, in log frequency, to 3.0 dB down
    target = abs(response(f_ref)) * 10 ** (-3 / 20)
    low, high = math.log10(f_ref), 9.0
    for _ in range(100):
        middle = (low + high) / 2
        if abs(response(10 ** middle)) > target:
            low = middle
        else:
            high = middle
    return 10 ** low


def test_ac_figures_bandwidth_from_1_mhz_below_the_shelf():
    freq = np.logspace(5, 9, 1601)
    figures = measure.ac_figures(freq, np.abs(shelf_response(freq)))
    from_1mhz = exact_bandwidth(shelf_response, 1e6) / 1e6
    from_5mhz = exact_bandwidth(shelf_response, 5e6) / 1e6
    # the shelf puts the 1 MHz level higher, so its -3 dB point comes first
    assert from_1mhz < 0.9 * from_5mhz
    assert figures["bw_1mhz_mhz"] == pytest.approx(from_1mhz, rel=0.002)
    assert figures["bw_mhz"] == pytest.approx(from_5mhz, rel=0.002)


def test_bandwidth_needs_the_reference_inside_the_sweep():
    freq = np.logspace(6.2, 9, 401)
    with pytest.raises(measure.MeasureError):
        measure.ac_figures(freq, np.abs(shelf_response(freq)))


def test_bandwidth_refuses_a_response_that_stays_up_from_1_mhz():
    # steps of 1 and 1.5 dB never reach 3 dB below either reference
    freq = np.logspace(5, 9, 801)
    zdb = np.where(freq < 3e6, 80.0, np.where(freq < 50e6, 79.0, 77.5))
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, zdb, 5e6)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(freq, zdb, 1e6)


def test_value_at_interpolates_and_refuses_outside():
    freq = np.logspace(6, 8, 21)
    density = 1e-13 * freq / 1e6
    assert measure.value_at(freq, density, 20e6) == pytest.approx(2e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.value_at(freq, density, 1e9)


def test_loop_gain_recovers_return_ratio():
    # ideal voltage drive into an ideal load: current injection sees infinite Ti
    tv = np.array([10 + 0j, 2 - 1j])
    assert measure.loop_gain(tv, np.full(2, 1e12)) == pytest.approx(tv, rel=1e-9)


def test_phase_margin_two_poles():
    freq = np.logspace(4, 10, 3001)
    s = 2j * np.pi * freq
    gain = 100 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 100e6)))
    crossing = freq[np.argmin(np.abs(np.abs(gain) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e6) + math.atan(crossing / 100e6))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 60


def test_phase_margin_first_of_two_crossings():
    # gain crosses unity near 10 MHz, rises above it through a resonance, and falls again
    freq = np.logspace(4, 10, 6001)
    s = 2j * np.pi * freq
    resonance = 2 * np.pi * 100e6
    bump = resonance ** 2 / (s ** 2 + 0.05 * resonance * s + resonance ** 2)
    gain = 10 / (1 + s / (2 * np.pi * 1e6)) * bump
    magnitude = np.abs(gain)
    first = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    assert len(first) >= 2
    expected = 180 - math.degrees(math.atan(freq[first[0]] / 1e6))
    assert measure.phase_margin(freq, gain) == pytest.approx(expected, abs=1.0)


def test_phase_margin_refuses_positive_feedback_and_low_gain():
    freq = np.logspace(4, 10, 301)
    s = 2j * np.pi * freq
    gain = 100 / (1 + s / (2 * np.pi * 1e6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -gain)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, gain / 1000)


def test_least_in_both_orders():
    assert measure.least({"attached": 70.0, "reset": 50.0}) == ("reset", 50.0)
    assert measure.least({"reset": 50.0, "attached": 70.0}) == ("reset", 50.0)
    with pytest.raises(measure.MeasureError):
        measure.least({})


def test_window_mean():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-6, 3e-6)
    assert measure.window_mean(time, current, 0.1e-6, 0.4e-6) == pytest.approx(1e-6, rel=1e-3)
    assert measure.window_mean(time, current, 0.6e-6, 0.9e-6) == pytest.approx(3e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, current, 0.5e-6, 2e-6)


@pytest.mark.parametrize("direction", [1, -1])
def test_settle_time_exponential(direction):
    tau = 10e-9
    time = np.linspace(0, 2e-6, 200001)
    start = 0.3e-6
    step = 0.2 * direction
    values = 0.5 + np.where(time < start, 0, step * (1 - np.exp(-(time - start) / tau)))
    expected = tau * math.log(abs(step) / 5e-3)
    assert measure.settle_time(time, values, start) == pytest.approx(expected, rel=0.01)


def test_settle_time_late_glitch_counts():
    time = np.linspace(0, 2e-6, 20001)
    values = np.where((time > 0.8e-6) & (time < 0.81e-6), 0.02, 0.0)
    assert measure.settle_time(time, values, 0.2e-6) == pytest.approx(0.61e-6, rel=0.01)


def test_settle_time_short_record_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.zeros(101), 0.5e-6)


def test_tone_amplitude_and_offset():
    time = np.linspace(0, 1e-6, 20001)
    values = 0.3 + 7e-3 * np.sin(2 * np.pi * 20e6 * time) + 3e-3 * np.sin(2 * np.pi * 40e6 * time)
    amplitude = measure.tone(time, values, 20e6, 0.1e-6, 0.6e-6)
    assert abs(amplitude) == pytest.approx(7e-3, rel=1e-3)


def test_read_table_good_missing_and_garbled(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" frequency zre zim\n 1e6 1 0\n 2e6 2 0\n 3e6 3 0\n")
    data = measure.read_table(str(good), ["frequency", "zre"])
    assert list(data["zre"]) == [1, 2, 3]
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"), ["frequency"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(good), ["frequency", "power"])
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency zre zim\n 1e6 1 0\n 2e6 x 0\n 3e6 3 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(garbled), ["frequency", "zre"])
    short = tmp_path / "short.dat"
    short.write_text(" frequency zre zim\n 1e6 1 0\n 2e6 2\n 3e6 3 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(short), ["frequency", "zre"])


def test_rising_edge_not_falling():
    time = np.linspace(0, 1, 101)
    values = np.where((time > 0.2) & (time < 0.6), 1.0, 0.0)
    assert post.rising_edge(time, values, 0.5) == pytest.approx(0.205, abs=0.006)


def test_edge_direction_and_after():
    time = np.linspace(0, 1, 1001)
    pulse = np.where((time > 0.2) & (time < 0.6), 1.0, 0.0)
    assert measure.edge(time, pulse, 0.5, rising=True) == pytest.approx(0.2005, abs=0.0005)
    assert measure.edge(time, pulse, 0.5, rising=False) == pytest.approx(0.5995, abs=0.0005)
    with pytest.raises(measure.MeasureError):
        measure.edge(time, pulse, 0.5, rising=True, after=0.3)


def test_drift_keeps_sign_and_largest_departure():
    time = np.linspace(0, 10e-6, 10001)
    falling = 0.4 - 2e-3 * time / 10e-6
    assert measure.drift(time, falling, 1e-6, 6e-6) == pytest.approx(-1e-3, rel=1e-3)
    bump = 0.4 + 3e-3 * np.exp(-((time - 3e-6) / 0.2e-6) ** 2)
    assert measure.drift(time, bump, 1e-6, 6e-6) == pytest.approx(3e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.drift(time, falling, 6e-6, 12e-6)


def test_post_psrr_ratio_at_20_mhz(tmp_path):
    # OUT = 150 kOhm per ampere and 0.3 V per volt of supply: 2 uA/V, printed as 2 nA/mV
    freq = np.logspace(6, 8, 41)
    rows = "\n".join(f"{f:g} 150000 0 0 0.3" for f in freq)
    (tmp_path / "psrr.dat").write_text(" frequency zre zim sre sim\n" + rows + "\n")
    lines = run_post("psrr", tmp_path)
    assert lines["supply_na_per_mv"] == pytest.approx(2.0, rel=1e-3)
    (tmp_path / "psrr.dat").write_text(" frequency zre zim sre\n" + "1e6 1 0 1\n" * 3)
    with pytest.raises(SystemExit):
        run_post("psrr", tmp_path)


def test_post_release_lead_and_drift(tmp_path):
    time = np.linspace(0, 6e-6, 60001)
    test_mode = np.where((time > 100e-9) & (time < 160e-9), 1.2, 0.0)
    reset = np.where((time < 170e-9), 1.2, 0.0)
    source = 0.4 - 2e-3 * np.clip(time - 370e-9, 0, None) / 5e-6
    table = np.column_stack([time, np.full_like(time, 1.2), reset, test_mode, source])
    np.savetxt(tmp_path / "release.dat", table, header="time supply reset test_mode source_m1", comments=" ")
    lines = run_post("release", tmp_path)
    assert lines["mode_lead_ns"] == pytest.approx(10, abs=0.3)
    assert lines["s_drift_mv"] == pytest.approx(-2.0, rel=0.01)
    # test mode ending after the release reads as a negative lead
    late = np.where((time > 100e-9) & (time < 180e-9), 1.2, 0.0)
    table[:, 3] = late
    np.savetxt(tmp_path / "release.dat", table, header="time supply reset test_mode source_m1", comments=" ")
    assert run_post("release", tmp_path)["mode_lead_ns"] == pytest.approx(-10, abs=0.3)


def test_largest_magnitude_in_both_orders():
    assert measure.largest_magnitude({"a": 1.0, "b": -3.0, "c": 2.0}) == ("b", 3.0)
    assert measure.largest_magnitude({"c": 2.0, "b": -3.0, "a": 1.0}) == ("b", 3.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_magnitude({})


def test_at_time_and_window_max():
    time = np.linspace(0, 1e-6, 101)
    ramp = 2 * time / 1e-6
    assert measure.at_time(time, ramp, 0.255e-6) == pytest.approx(0.51)
    with pytest.raises(measure.MeasureError):
        measure.at_time(time, ramp, 2e-6)
    # a peak inside the window, and the window's end when the ramp only rises
    bump = np.exp(-((time - 0.3e-6) / 0.05e-6) ** 2)
    assert measure.window_max(time, bump, 0.1e-6, 0.5e-6) == pytest.approx(1.0)
    assert measure.window_max(time, ramp, 0.2e-6, 0.405e-6) == pytest.approx(0.81)
    with pytest.raises(measure.MeasureError):
        measure.window_max(time, ramp, 0.5e-6, 0.4e-6)


def bias_record(time, wake_end=230e-9, vcas_run=0.7):
    """EN at 200 ns, RST falling at 260 ns, lines settling onto known levels."""
    enable = np.where(time > 200e-9, 1.2, 0.0)
    reset = np.where(time < 260e-9, 1.2, 0.0)
    wake = np.where((time > 200e-9) & (time < wake_end), 1.2, 0.0)
    after = np.clip(time - 200e-9, 0, None)
    # VBN overshoots 10% of 0.6 V at 230 ns, then rings down
    vbn = 0.6 * (time > 200e-9) + 0.06 * np.exp(-((time - 230e-9) / 5e-9) ** 2)
    vbnf = 0.3 - 0.004 * np.exp(-after / 100e-9) * (time > 200e-9)
    vbpf = np.full_like(time, 0.7)
    vcas = np.where(time < 1.1e-6, 0.7, vcas_run)
    columns = {"time": time, "enable": enable, "reset": reset, "wake": wake,
               "vbn": vbn, "vbn_awake": np.full_like(time, 0.6),
               "vbnf": vbnf, "vbnf_awake": np.full_like(time, 0.3),
               "vbpf": vbpf, "vbpf_awake": np.full_like(time, 0.7),
               "vcas": vcas, "vcas_awake": np.full_like(time, 0.7)}
    return columns


def write_record(folder, columns):
    names = list(columns)
    np.savetxt(folder / "bias_wake.dat", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments=" ")


def test_post_bias_wake_known_record(tmp_path):
    time = np.linspace(0, 1.3e-6, 13001)
    write_record(tmp_path, bias_record(time))
    lines = run_post("bias_wake", tmp_path)
    assert lines["wake_window_ns"] == pytest.approx(30, abs=0.2)
    assert lines["release_margin_ns"] == pytest.approx(30, abs=0.2)
    # VBNF 60 ns after EN: 4 mV low, decaying with 100 ns
    assert lines["vbnf_release_mv"] == pytest.approx(-4 * math.exp(-0.6), rel=0.01)
    assert lines["vbn_overshoot_pct"] == pytest.approx(10, rel=0.01)
    assert lines["lines_settled_mv"] == pytest.approx(4 * math.exp(-10), abs=1e-3)
    # a line that steps 3 mV low before 1 us after EN is the worst, whatever its sign
    write_record(tmp_path, bias_record(time, vcas_run=0.697))
    lines = run_post("bias_wake", tmp_path)
    assert lines["lines_settled_mv"] == pytest.approx(3.0, rel=1e-3)
    assert lines["vcas_run_mv"] == pytest.approx(-3.0, rel=1e-3)
    # a wake window that ends after RST reads as a negative margin
    write_record(tmp_path, bias_record(time, wake_end=270e-9))
    assert run_post("bias_wake", tmp_path)["release_margin_ns"] == pytest.approx(-10, abs=0.2)


def test_post_bias_wake_refuses_a_record_without_awake_levels(tmp_path):
    time = np.linspace(0, 1.3e-6, 1301)
    columns = bias_record(time)
    del columns["vcas_awake"]
    write_record(tmp_path, columns)
    with pytest.raises(SystemExit):
        run_post("bias_wake", tmp_path)


def test_spice_number():
    assert measure.spice_number("25n") == pytest.approx(25e-9)
    assert measure.spice_number("1.4u") == pytest.approx(1.4e-6)
    assert measure.spice_number("2meg") == pytest.approx(2e6)
    assert measure.spice_number("3e-9") == pytest.approx(3e-9)
    with pytest.raises(measure.MeasureError):
        measure.spice_number("1.4x")


def test_gain_change_point_compression_and_expansion():
    amplitudes = [25e-9, 50e-9, 100e-9, 200e-9, 400e-9]
    # -0.5 dB at 200 nA, -1.5 dB at 400 nA: -1 dB halfway in log amplitude
    drops = [0, 0, 0, -0.5, -1.5]
    gains = [10 ** (drop / 20) for drop in drops]
    assert measure.gain_change_point(amplitudes, gains, 1.0) == pytest.approx(200e-9 * math.sqrt(2), rel=1e-6)
    # a gain that rises by the same steps departs at the same point
    gains = [10 ** (-drop / 20) for drop in drops]
    assert measure.gain_change_point(amplitudes, gains, 1.0) == pytest.approx(200e-9 * math.sqrt(2), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.gain_change_point(amplitudes, [1.0] * 5, 1.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_change_point(amplitudes[::-1], gains, 1.0)


def test_amplitude_at_floor():
    amplitudes = [25e-9, 50e-9, 100e-9, 200e-9, 400e-9]
    margins = [0.19, 0.18, 0.16, 0.12, 0.04]
    assert measure.amplitude_at_floor(amplitudes, margins, 0.05) == pytest.approx(375e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.amplitude_at_floor(amplitudes, [0.04] + margins[1:], 0.05)
    with pytest.raises(measure.MeasureError):
        measure.amplitude_at_floor(amplitudes, [0.2] * 5, 0.05)


LINEAR_PEAKS = [25e-9, 50e-9, 100e-9, 200e-9, 400e-9, 800e-9]
LINEAR_DROPS = [0, 0, 0, -0.5, -1.5, -3.0]


def linear_record(folder, peaks=LINEAR_PEAKS):
    """Echoes 400 ns apart through 200 kOhm with known gain drops; M2's margin shrinks with the peak."""
    time = np.arange(0, 0.6e-6 + 0.4e-6 * len(peaks), 0.2e-9)
    current = np.zeros_like(time)
    output = np.full_like(time, 0.6)
    drain_m2 = np.full_like(time, 0.3)
    terms = []
    for index, (peak, drop) in enumerate(zip(peaks, LINEAR_DROPS)):
        centre = 0.6e-6 + 0.4e-6 * index
        envelope = np.exp(-0.5 * ((time - centre) / 43.6e-9) ** 2)
        echo = peak * envelope * np.sin(2 * np.pi * 20e6 * (time - centre))
        current += echo
        output += 200e3 * 10 ** (drop / 20) * echo
        drain_m2 -= 400e3 * peak * envelope
        terms.append(f"echo({peak * 1e9:g}n, {centre * 1e6:g}u)")
    (folder / "run.sp").write_text("linear\nBEL EM IN i = " + " + ".join(terms) + "\n.end\n")
    columns = {"time": time, "supply": np.full_like(time, 1.2), "output": output,
               "drain_rd": np.full_like(time, 1.0), "gate_m1": np.full_like(time, 0.8),
               "source_m1": np.full_like(time, 0.4), "drain_m2": drain_m2,
               "source_m4": np.full_like(time, 1.2), "element_current": current,
               "vdsat_m2": np.full_like(time, 0.1), "vdsat_m3": np.full_like(time, 0.1),
               "vdsat_m4": np.full_like(time, 0.1), "vdsat_m1": np.full_like(time, 0.1),
               "vdsat_sink": np.full_like(time, 0.1), "vdsat_buffer_sink": np.full_like(time, 0.1)}
    names = list(columns)
    np.savetxt(folder / "linear.dat", np.column_stack([columns[name] for name in names]),
               header=" ".join(names), comments=" ")


def test_post_linear_known_record(tmp_path):
    linear_record(tmp_path)
    lines = run_post("linear", tmp_path)
    assert lines["compression_na"] == pytest.approx(200 * math.sqrt(2), rel=0.01)
    # M2's margin 0.2 V - 400 kOhm x peak meets 50 mV at 375 nA
    assert lines["largest_echo_na"] == pytest.approx(375, rel=0.01)
    assert lines["echo_input_mv"] == pytest.approx(180, abs=0.5)
    assert lines["echo_margin_mv"] == pytest.approx(180, abs=0.5)
    assert lines["echo_cascode_mv"] == pytest.approx(400, abs=0.5)


def test_post_linear_refuses_a_record_without_the_design_echo(tmp_path):
    linear_record(tmp_path, peaks=[25e-9, 60e-9, 100e-9, 200e-9, 400e-9, 800e-9])
    with pytest.raises(SystemExit):
        run_post("linear", tmp_path)
    (tmp_path / "run.sp").write_text("linear\nBEL EM IN i = 0\n.end\n")
    with pytest.raises(SystemExit):
        run_post("linear", tmp_path)


def channel_record(folder, swap=False):
    """RX_EN at 400 ns, OUT settling from 1.0 V to 0.6 V with 20 ns, a 50 nA echo through 180 kOhm at 1.6 us."""
    time = np.arange(0, 1.85e-6, 0.1e-9)
    enable = np.where(time > 400e-9, 1.2, 0.0)
    awake = time > 400e-9
    logic = np.where(awake, 30e-6, 0.6e-6)
    supply_current = np.where(awake, 500e-6, 1.0e-6) + logic
    if swap:
        supply_current, logic = logic, supply_current
    element = 50e-9 * np.exp(-0.5 * ((time - 1.6e-6) / 43.6e-9) ** 2) * np.sin(2 * np.pi * 20e6 * (time - 1.6e-6))
    settle = np.where(awake, 0.6 + 0.4 * np.exp(-np.clip(time - 400e-9, 0, None) / 20e-9), 1.0)
    output = settle + 180e3 * element
    ibias = np.full_like(time, 10e-6)
    pin = np.where(awake, 0.60, 0.58)
    table = np.column_stack([time, np.full_like(time, 1.2), supply_current, logic, output, enable, element,
                             pin, ibias, np.where(awake, 0.36, 0.0)])
    np.savetxt(folder / "channel.dat", table,
               header="time supply supply_current logic_current output rx_enable element_current "
                      "ibias_voltage ibias_current input", comments=" ")


def test_post_channel_known_record(tmp_path):
    channel_record(tmp_path)
    lines = run_post("channel", tmp_path)
    assert lines["idd_sleep_ua"] == pytest.approx(1.6, rel=1e-3)
    assert lines["idd_sleep_logic_ua"] == pytest.approx(0.6, rel=1e-3)
    assert lines["power_mw"] == pytest.approx(530e-6 * 1.2 * 1e3, rel=1e-3)
    assert lines["power_logic_mw"] == pytest.approx(30e-6 * 1.2 * 1e3, rel=1e-3)
    # 0.4 V decaying with 20 ns is inside 5 mV after 20 ns x ln(80)
    assert lines["settle_ns"] == pytest.approx(20 * math.log(80), abs=0.2)
    assert lines["zt_echo_kohm"] == pytest.approx(180, rel=0.01)
    assert lines["ibias_shift_mv"] == pytest.approx(20, rel=1e-3)
    # the logic's column and the total's, swapped, read as such
    channel_record(tmp_path, swap=True)
    lines = run_post("channel", tmp_path)
    assert lines["idd_sleep_logic_ua"] == pytest.approx(1.6, rel=1e-3)


def test_post_channel_refuses_a_record_without_the_logic_current(tmp_path):
    channel_record(tmp_path)
    text = (tmp_path / "channel.dat").read_text().replace("logic_current", "logic", 1)
    (tmp_path / "channel.dat").write_text(text)
    with pytest.raises(SystemExit):
        run_post("channel", tmp_path)


def run_post(bench, folder):
    """Run a bench's figure extraction on a folder; return its printed figures."""
    import contextlib
    import io
    import os
    output = io.StringIO()
    previous = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(folder)
    try:
        with contextlib.redirect_stdout(output):
            status = post.main(["post.py", bench])
    finally:
        if previous is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = previous
    if status != 0:
        raise SystemExit(status)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.getvalue().splitlines()}


def headroom_record(**changes):
    # an awake DC point held for three samples; every bias mirror keeps 200 mV or more
    levels = {
        "supply": 1.08, "output": 0.40, "drain_rd": 1.00, "gate_m1": 0.72, "source_m1": 0.36,
        "drain_m2": 0.30, "source_m4": 1.07, "vdsat_m2": 0.10, "vdsat_m3": 0.10, "vdsat_m4": 0.15,
        "vdsat_m1": 0.10, "vdsat_sink": 0.12, "vdsat_buffer_sink": 0.20,
        "reference_drain": 0.65, "leg_drain": 0.50, "pdiode": 0.54, "pdiode_source": 1.07,
        "vbnf_leg_drain": 0.50, "vbnf_gate": 0.54, "vbnf_diode": 0.37, "cascode_source": 1.07,
        "cascode": 0.75, "vdsat_reference": 0.30, "vdsat_leg": 0.30, "vdsat_pdiode": 0.20,
        "vdsat_vbnf_leg": 0.30, "vdsat_vbnf_source": 0.20, "vdsat_vbnf_copy": 0.20,
        "vdsat_vbnf_diode": 0.10, "vdsat_cascode_source": 0.12, "vdsat_cascode_diode": 0.40,
    }
    levels.update(changes)
    return levels


def write_headroom(folder, levels):
    names = list(levels)
    rows = np.array([[levels[name]] * 3 for name in names]).T
    np.savetxt(folder / "headroom.dat", rows, header=" ".join(names), comments=" ")


def test_post_headroom_bias_mirrors(tmp_path):
    write_headroom(tmp_path, headroom_record())
    lines = run_post("headroom", tmp_path)
    assert lines["bias_leg_mv"] == pytest.approx(200, abs=0.01)
    assert lines["bias_vbnf_copy_mv"] == pytest.approx(510, abs=0.01)
    assert lines["bias_cascode_source_mv"] == pytest.approx(200, abs=0.01)
    assert lines["bias_mirror_mv"] == pytest.approx(200, abs=0.01)
    # the leg near triode, then the cascode source lower still: the least is each in turn
    write_headroom(tmp_path, headroom_record(leg_drain=0.34))
    assert run_post("headroom", tmp_path)["bias_mirror_mv"] == pytest.approx(40, abs=0.01)
    write_headroom(tmp_path, headroom_record(leg_drain=0.34, cascode_source=0.90))
    lines = run_post("headroom", tmp_path)
    assert lines["bias_mirror_mv"] == pytest.approx(30, abs=0.01)
    assert lines["bias_leg_mv"] == pytest.approx(40, abs=0.01)
    # the core's own least margin is not taken from the bias block
    assert lines["headroom_mv"] == pytest.approx(180, abs=0.01)


def test_post_headroom_refuses_a_record_without_the_bias_mirrors(tmp_path):
    levels = headroom_record()
    del levels["vdsat_vbnf_copy"]
    write_headroom(tmp_path, levels)
    with pytest.raises(SystemExit):
        run_post("headroom", tmp_path)
