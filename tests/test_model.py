"""Channel model against circuits and signals with known answers."""
import dataclasses
import math
import os

import numpy as np
import pytest

import measure
from model import ascan, equations, extract, netlist, simulate

TYPICAL = dict(
    a0=24.0, w0=2 * math.pi * 180e6, gm1=55e-6, gs1=62e-6,
    cin=210e-15, c1=150e-15, c2=1.65e-12,
    rd=20.5e3, rf=2.7e3, cf=10e-12, cd=45e-15,
    buffer_gain=0.86, buffer_pole=2 * math.pi * 400e6,
    temperature=300.15,
    vn_white=(4.5e-9) ** 2, vn_flicker=1e-11, sink_white=5.5e-25, sink_flicker=7.6e-20,
    bias_sink=lambda f: np.full(np.shape(f), (40e-15) ** 2),
    bias_amp=lambda f: np.full(np.shape(f), (0.5e-9) ** 2),
)


def channel(**changes):
    return equations.Parameters(**{**TYPICAL, **changes})


def nodal(p, frequency, inject):
    """Drain current of M1 per unit source, solved from the node equations of IN and S."""
    s = 2j * math.pi * frequency
    amp = p.a0 / (1 + s / p.w0)
    # unknowns V(IN), V(S); the core amplifier drives G = -A (V(IN) + vn)
    matrix = np.array([
        [s * (p.cin + p.c1), -s * p.c1],
        [-s * p.c1 + p.gm1 * amp, s * (p.c1 + p.c2) + p.gs1],
    ])
    if inject == "input":
        rhs, vn = np.array([1, 0]), 0
    elif inject == "source":
        rhs, vn = np.array([0, 1]), 0
    else:
        rhs, vn = np.array([0, -p.gm1 * amp]), 1
    v_in, v_s = np.linalg.solve(matrix, rhs)
    gate = -amp * (v_in + vn)
    return p.gm1 * gate - p.gs1 * v_s


# transfer function

def test_infinite_gain_is_current_gain_times_rd_and_buffer():
    p = channel(a0=1e12, rf=1e-9, cd=1e-30)
    expected = (1 + p.c2 / p.c1) * p.rd * p.buffer_gain
    assert abs(complex(equations.transimpedance(p, 1e3))) == pytest.approx(expected, rel=1e-6)


def test_transimpedance_matches_node_equations():
    p = channel()
    for frequency in (1e5, 5e6, 20e6, 80e6, 300e6):
        s = 2j * math.pi * frequency
        expected = -nodal(p, frequency, "input") * equations.load(p, s) * equations.buffer(p, s)
        assert complex(equations.transimpedance(p, frequency)) == pytest.approx(expected, rel=1e-9)


def test_mid_band_finite_loop_gain():
    p = channel(rf=1e-9, cd=1e-30, w0=1e15, gs1=55e-6 * 1.1)
    loop = p.loop_gain_dc
    expected = p.rd * p.buffer_gain * (p.current_gain * loop + p.divider) / (1 + loop)
    assert abs(complex(equations.transimpedance(p, 1e3))) == pytest.approx(expected, rel=1e-5)
    assert loop == pytest.approx(p.a0 * p.c1 / (p.c1 + p.cin) / 1.1, rel=1e-12)


def test_factor_of_two_in_c1_is_caught():
    nominal = abs(complex(equations.transimpedance(channel(), 5e6)))
    doubled = abs(complex(equations.transimpedance(channel(c1=2 * TYPICAL["c1"]), 5e6)))
    error = 20 * math.log10(doubled / nominal)
    assert error < -4.0


def test_follower_pole_and_rail_move_the_band_edges():
    p = channel()
    low = abs(complex(equations.transimpedance(p, 1e5)))
    mid = abs(complex(equations.transimpedance(p, 5e6)))
    high = abs(complex(equations.transimpedance(p, 200e6)))
    # the rail adds RF below its corner, the loop rolls off above 50 MHz
    assert low / mid == pytest.approx((p.rd + p.rf) / abs(p.rd + p.rf / (1 + 2j * math.pi * 5e6 * p.rf * p.cf)),
                                      rel=0.01)
    assert high < 0.5 * mid


# noise equation

def test_noise_transfers_match_node_equations():
    p = channel()
    for frequency in (2e6, 20e6, 100e6):
        s = 2j * math.pi * frequency
        assert abs(complex(equations.source_gain(p, s))) == pytest.approx(abs(nodal(p, frequency, "source")), rel=1e-9)
        assert abs(complex(equations.voltage_gain(p, s))) == pytest.approx(abs(nodal(p, frequency, "voltage")), rel=1e-9)
        assert abs(complex(equations.current_gain(p, s))) == pytest.approx(abs(nodal(p, frequency, "input")), rel=1e-9)


def test_noise_reduces_to_equation_six_at_infinite_loop_gain():
    quiet = lambda f: np.zeros(np.shape(f))  # noqa: E731
    p = channel(a0=1e12, rf=1e-9, vn_flicker=0.0, sink_flicker=0.0, bias_sink=quiet, bias_amp=quiet)
    for frequency in (1e6, 20e6, 60e6):
        assert float(equations.input_noise(p, frequency)) == pytest.approx(float(equations.equation_six(p, frequency)),
                                                                          rel=1e-4)


def test_noise_of_rd_alone():
    quiet = lambda f: np.zeros(np.shape(f))  # noqa: E731
    p = channel(a0=1e12, rf=1e-9, vn_white=1e-40, vn_flicker=0.0, sink_white=1e-40, sink_flicker=0.0,
                bias_sink=quiet, bias_amp=quiet)
    expected = math.sqrt(4 * equations.BOLTZMANN * p.temperature / p.rd) / p.current_gain
    assert float(equations.input_noise(p, 1e6)) == pytest.approx(expected, rel=1e-4)


# parameters

def test_missing_parameter_fails():
    fields = dict(TYPICAL)
    del fields["c1"]
    with pytest.raises(TypeError):
        equations.Parameters(**fields)


@pytest.mark.parametrize("name, value", [
    ("c1", float("nan")), ("rd", -20e3), ("a0", 0.0), ("c2", "1.65p"), ("gm1", float("inf")), ("bias_sink", 1e-27),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(equations.ParameterError):
        channel(**{name: value})


def test_read_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("ac1.ac1.rd = 2.0452500000e+04\nac2.c1 = 1.48e-13\n")
    assert simulate.read_printed(str(path), ["rd", "c1"]) == {"rd": 2.04525e4, "c1": 1.48e-13}
    with pytest.raises(measure.MeasureError):
        simulate.read_printed(str(path), ["rd", "c2"])
    path.write_text("rd = 2.0e+04\nc1 = garbled\n")
    with pytest.raises(measure.MeasureError):
        simulate.read_printed(str(path), ["rd", "c1"])
    with pytest.raises(measure.MeasureError):
        simulate.read_printed(str(tmp_path / "absent.txt"), ["rd"])


def test_single_pole_fit_recovers_gain_and_pole():
    frequency = np.logspace(5, 9, 81)
    response = 24.0 / (1 + 1j * frequency / 180e6)
    gain, pole = extract.single_pole(frequency, response, (1e6, 50e6))
    assert gain == pytest.approx(24.0, rel=1e-6)
    assert pole == pytest.approx(2 * math.pi * 180e6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        extract.single_pole(frequency, np.conj(response), (1e6, 50e6))


# extracted netlist

NETLIST = """* cells
.subckt tia IN RDN VDD VSS
X1 IN xfb_s cap_cmim l=9.9u w=9.9u
X2 xfb_s VSS cap_cmim l=9.9u
+ w=9.9u
X3 VSS xfb_s cap_cmim l=9.9u w=9.9u
X4 RDN xfb_vddf VSS rppd l=40u w=0.5u b=0
X5 xfb_s g RDN VSS sg13_lv_nmos w=3u l=1u
Cw0 IN xfb_s 3.6e-15
Cw1 xfb_s VSS 40f
Cw2 RDN IN 1e-16
.ends tia
"""


def test_netlist_passives_and_wiring(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    cell = netlist.read_cell(str(path), "tia")
    assert netlist.capacitors(cell, "IN", "xfb_s") == [pytest.approx((9.9e-6, 9.9e-6))]
    assert len(netlist.capacitors(cell, "xfb_s", "VSS")) == 2
    assert netlist.resistors(cell, "RDN", "xfb_vddf") == [pytest.approx((0.5e-6, 40e-6, 0.0))]
    assert netlist.wiring(cell, "xfb_s") == pytest.approx({"IN": 3.6e-15, "VSS": 40e-15})
    assert netlist.wiring(cell, "IN") == pytest.approx({"xfb_s": 3.6e-15, "RDN": 1e-16})


def test_netlist_missing_or_garbled_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell(str(path), "buffer")
    path.write_text(NETLIST.replace("3.6e-15", "3.6x"))
    cell = netlist.read_cell(str(path), "tia")
    with pytest.raises(netlist.NetlistError):
        netlist.wiring(cell, "IN")
    path.write_text(NETLIST.replace(".ends tia\n", ""))
    with pytest.raises(netlist.NetlistError):
        netlist.read_cell(str(path), "tia")


# pulse-echo records

RATE = 400e6
SAMPLES = 10000


def test_shaped_noise_has_its_band_power():
    rng = np.random.default_rng(1)
    density = lambda f: 50e-9 * np.sqrt(f / 20e6)  # noqa: E731
    records = ascan.shaped_noise(density, SAMPLES, RATE, (1e6, 200e6), rng, records=50)
    expected = ascan.band_power(density, SAMPLES, RATE, (1e6, 200e6))
    assert expected == pytest.approx((50e-9) ** 2 / 20e6 * (200e6 ** 2 - 1e6 ** 2) / 2, rel=0.01)
    assert np.var(records) == pytest.approx(expected, rel=0.02)


def test_echo_bandwidth_and_filtering():
    time = np.arange(SAMPLES) / RATE
    echo = ascan.echo_current(time, 8e-6, 50e-9, 20e6, 0.43)
    assert np.max(np.abs(echo)) == pytest.approx(50e-9, rel=0.05)

    # -6 dB width of the spectrum
    spectrum = np.abs(np.fft.rfft(echo))
    grid = ascan.frequencies(SAMPLES, RATE)
    inside = grid[spectrum >= spectrum.max() / 2]
    assert (inside[-1] - inside[0]) / 20e6 == pytest.approx(0.43, rel=0.03)

    # a flat gain and a pure delay
    assert ascan.through(echo, RATE, lambda f: np.full(f.shape, 2.0)) == pytest.approx(2 * echo, abs=1e-15)
    delayed = ascan.through(echo, RATE, lambda f: np.exp(-2j * math.pi * f * 100e-9))
    assert np.argmax(delayed) - np.argmax(echo) == 40


# the model over its curve, against a transistor curve of one corner

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model_tt.txt")
ELEMENT = 90e-15


def model_case():
    """Parameters and the transistors' Zt curve of the stored model run at tt."""
    fields, rows = {}, []
    with open(CASE) as handle:
        for line in handle:
            if line.startswith("#"):
                continue
            if line.startswith("parameter "):
                name, value = line[len("parameter "):].split("=")
                fields[name.strip()] = float(value)
            else:
                rows.append([float(word) for word in line.split()])
    for name in ("bias_sink", "bias_amp"):
        level = fields[name]
        fields[name] = lambda f, level=level: np.full(np.shape(f), level)
    table = np.array(rows)
    return fields, table[:, 0], table[:, 1] + 1j * table[:, 2]


def curve_error(**changes):
    fields, frequency, response = model_case()
    error, where = extract.curve_error(equations.Parameters(**{**fields, **changes}), frequency, response)
    print(f"curve error {error:+.3f} dB at {where / 1e6:.1f} MHz with {sorted(changes) or 'the right model'}")
    return error


def test_curve_of_the_right_model_holds_half_a_db():
    assert abs(curve_error()) <= 0.5


@pytest.mark.parametrize("name, change", [
    ("element left out of CIN", lambda p: {"cin": p["cin"] - ELEMENT}),
    ("rail left out", lambda p: {"rf": 1e-3}),
    ("buffer pole halved", lambda p: {"buffer_pole": p["buffer_pole"] / 2}),
])
def test_curve_catches_a_wrong_model(name, change):
    fields, _, _ = model_case()
    print(f"wrong model: {name}")
    assert abs(curve_error(**change(fields))) > 0.5


def test_curve_error_picks_the_worst_in_both_orders():
    fields, frequency, _ = model_case()
    p = equations.Parameters(**fields)
    modelled = equations.transimpedance(p, frequency)
    low, high = frequency < 10e6, frequency > 50e6
    # the model 0.3 dB above the curve low down and 0.6 dB below it high up, then the other way round
    response = modelled * np.where(low, 10 ** (-0.3 / 20), 1.0) * np.where(high, 10 ** (0.6 / 20), 1.0)
    error, where = extract.curve_error(p, frequency, response)
    assert error == pytest.approx(-0.6, abs=1e-9) and where > 50e6
    response = modelled * np.where(low, 10 ** (0.6 / 20), 1.0) * np.where(high, 10 ** (-0.3 / 20), 1.0)
    error, where = extract.curve_error(p, frequency, response)
    assert error == pytest.approx(-0.6, abs=1e-9) and where < 10e6


def test_curve_error_refuses_a_short_or_garbled_curve():
    fields, frequency, response = model_case()
    p = equations.Parameters(**fields)
    with pytest.raises(measure.MeasureError):
        extract.curve_error(p, frequency[frequency < 50e6], response[frequency < 50e6])
    with pytest.raises(measure.MeasureError):
        extract.curve_error(p, frequency, np.where(frequency > 20e6, 0, response))


# the model's joins, from the channel's own netlist

CELLS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "cells")


def test_blocks_take_their_joins_from_the_channel():
    lines = netlist.probed_channel(os.path.join(CELLS, "channel.spice"), os.path.join(CELLS, "tia.spice"))
    print("\n".join(lines))
    words = {line.split()[0]: line.split() for line in lines if not line.startswith("*")}
    assert words["XAMP"][1:3] == ["IN", "GA"] and words["XFB"][1:5] == ["IN", "G", "RDN", "VBNF"]
    assert words["XBUF"][1] == "RDB" and words["XWRDN"][1] == "RDB"
    assert words["VPROBE"][1:3] == ["GA", "G"] and words["VSENSE"][1:3] == ["RDN", "RDB"]
    assert "XTIA" not in words and "XBIAS" in words


def test_blocks_follow_a_changed_join(tmp_path):
    # the M1 sink's line moved to VBN in the channel moves it in the blocks too
    text = open(os.path.join(CELLS, "channel.spice")).read()
    changed = text.replace("XTIA IN RDN VBNF VBPF", "XTIA IN RDN VBN VBPF")
    assert changed != text
    (tmp_path / "channel.spice").write_text(changed)
    lines = netlist.probed_channel(str(tmp_path / "channel.spice"), os.path.join(CELLS, "tia.spice"))
    fbnet = [line.split() for line in lines if line.startswith("XFB ")][0]
    assert fbnet[4] == "VBN"


def test_blocks_refuse_a_channel_without_one_tia(tmp_path):
    text = open(os.path.join(CELLS, "channel.spice")).read()
    for name, changed in (("none", text.replace(" tia\n", " tia_renamed\n")),
                          ("two", text + "XTIA2 IN RDN VBNF VBPF VCAS RST EN INJ TM TEST VDD 0 tia\n"),
                          ("short", text.replace("XTIA IN RDN VBNF", "XTIA RDN VBNF")),
                          ("a net named as tia's inner G", text + "XWG G 0 cparasitic c=1f\n")):
        print(f"channel with {name} tia")
        (tmp_path / "channel.spice").write_text(changed)
        with pytest.raises(netlist.NetlistError):
            netlist.probed_channel(str(tmp_path / "channel.spice"), os.path.join(CELLS, "tia.spice"))
