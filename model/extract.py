"""Model parameters from the block simulations."""
import math
import os

import numpy as np

from model import equations, netlist, simulate
from model.simulate import measure

MID_BAND = 5e6
INPUT_READ = 20e6

# frequency spans of the single-pole fits, and of the model's curve against the transistors
AMPLIFIER_FIT = (1e6, 50e6)
BUFFER_FIT = (1e6, 100e6)
CURVE_SPAN = (2e6, 100e6)


def single_pole(frequency, response, span):
    """Gain and pole (rad/s) of k/(1 + jf/fp), fitted as 1/H = 1/k + jf/(k fp) over span."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    inside = (frequency >= span[0]) & (frequency <= span[1])
    if inside.sum() < 3:
        raise measure.MeasureError(f"fewer than three points in {span[0]:g}..{span[1]:g} Hz")
    inverse = 1 / response[inside]
    real = float(np.mean(inverse.real))
    slope = float(np.sum(frequency[inside] * inverse.imag) / np.sum(frequency[inside] ** 2))
    if real <= 0 or slope <= 0:
        raise measure.MeasureError("response is not a low-pass with positive gain")
    return 1 / real, 2 * math.pi * real / slope


def at(frequency, values, target):
    """Complex value at one frequency, interpolated on a log axis."""
    frequency = np.asarray(frequency, float)
    values = np.asarray(values, complex)
    if target < frequency[0] or target > frequency[-1]:
        raise measure.MeasureError(f"{target:g} Hz outside the sweep")
    axis = np.log10(frequency)
    point = math.log10(target)
    return complex(np.interp(point, axis, values.real) + 1j * np.interp(point, axis, values.imag))


def log_interpolator(frequency, density):
    """A positive spectrum as a function of frequency, interpolated on log axes."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if np.any(density <= 0):
        raise measure.MeasureError("non-positive noise density")

    def density_at(target):
        return 10 ** np.interp(np.log10(target), np.log10(frequency), np.log10(density))
    return density_at


def line_noise(folder, name, column):
    data = measure.read_table(os.path.join(folder, name), ["frequency", column])
    return log_interpolator(data["frequency"], data[column])


def parameters(folder, cell):
    """Parameters of the channel at the run folder's corner."""
    passive = simulate.read_printed(os.path.join(folder, "passives.txt"), ["rd", "rf", "c1", "c2", "cf"])
    devices = simulate.read_printed(os.path.join(folder, "blocks_op.txt"), [
        "follower_gm", "follower_gmb", "follower_gds", "sink_gm", "sink_sid", "sink_sfl",
        "input_gm", "input_sid", "input_sfl", "load_gm", "load_sid", "load_sfl"])
    closed = measure.read_table(os.path.join(folder, "blocks_closed.dat"), [
        "frequency", "amp_re", "amp_im", "buffer_re", "buffer_im", "input_re", "input_im"])
    opened = measure.read_table(os.path.join(folder, "blocks_open.dat"), ["frequency", "divider_re", "divider_im"])

    # core amplifier and buffer, each loaded as in the channel
    frequency = closed["frequency"]
    a0, w0 = single_pole(frequency, simulate.complex_column(closed, "amp"), AMPLIFIER_FIT)
    buffer_gain, buffer_pole = single_pole(frequency, simulate.complex_column(closed, "buffer"), BUFFER_FIT)
    buffer_input = at(frequency, simulate.complex_column(closed, "input"), INPUT_READ).imag / (2 * math.pi * INPUT_READ)

    # C1 and C2 with their wiring, CIN from the divider that IN and S form
    source_wiring = netlist.wiring(cell, netlist.SOURCE_NET)
    c1 = passive["c1"] + source_wiring.get("IN", 0.0)
    c2 = passive["c2"] + sum(value for net, value in source_wiring.items() if net != "IN")
    divider = at(opened["frequency"], simulate.complex_column(opened, "divider"), MID_BAND).real
    if not 0 < divider < 1:
        raise measure.MeasureError(f"divider IN/S = {divider:g} is not between 0 and 1")
    cin = passive["c1"] * (1 / divider - 1)

    # noise of the bias lines, through the sink and through M4
    vbnf = line_noise(folder, "blocks_vbnf.dat", "vbnf_density")
    vbpf = line_noise(folder, "blocks_vbpf.dat", "vbpf_density")
    sink_gm = devices["sink_gm"]
    input_gm = devices["input_gm"]
    load_gm = devices["load_gm"]

    return equations.Parameters(
        a0=a0, w0=w0,
        gm1=devices["follower_gm"],
        gs1=devices["follower_gm"] + devices["follower_gmb"] + devices["follower_gds"],
        cin=cin, c1=c1, c2=c2,
        rd=passive["rd"], rf=passive["rf"], cf=passive["cf"],
        cd=sum(netlist.wiring(cell, "RDN").values()) + buffer_input,
        buffer_gain=buffer_gain, buffer_pole=buffer_pole,
        temperature=simulate.temperature(folder) + 273.15,
        vn_white=(devices["input_sid"] + devices["load_sid"]) / input_gm ** 2,
        vn_flicker=(devices["input_sfl"] + devices["load_sfl"]) / input_gm ** 2,
        sink_white=devices["sink_sid"],
        sink_flicker=devices["sink_sfl"],
        bias_sink=lambda f: (sink_gm * vbnf(f)) ** 2,
        bias_amp=lambda f: (load_gm / input_gm * vbpf(f)) ** 2,
    )


def curve_error(p, frequency, response, span=CURVE_SPAN):
    """Largest difference in dB of the model's |Zt| from a simulated curve over span, and its frequency."""
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    inside = (frequency >= span[0]) & (frequency <= span[1])
    if frequency[0] > span[0] or frequency[-1] < span[1] or inside.sum() < 3:
        raise measure.MeasureError(f"the curve does not cover {span[0]:g}..{span[1]:g} Hz")
    if np.any(np.abs(response[inside]) <= 0):
        raise measure.MeasureError("the curve has a zero transimpedance")
    modelled = np.abs(equations.transimpedance(p, frequency[inside]))
    difference = 20 * np.log10(modelled / np.abs(response[inside]))
    worst = int(np.argmax(np.abs(difference)))
    return float(difference[worst]), float(frequency[inside][worst])
