"""Transfer function and input-referred noise of the channel."""
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23


class ParameterError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Small-signal parameters of the channel at one corner, in SI units."""

    # core amplifier
    a0: float                  # open-loop gain
    w0: float                  # pole, rad/s
    # follower M1
    gm1: float                 # transconductance
    gs1: float                 # conductance at its source, gm + gmb + gds
    # capacitors
    cin: float                 # on IN besides C1: element, M2's gate, switches, wiring
    c1: float
    c2: float
    # drain load and its filtered rail
    rd: float
    rf: float
    cf: float
    cd: float                  # on RDN besides the load: wiring, buffer input
    # buffer
    buffer_gain: float
    buffer_pole: float         # rad/s
    # noise sources
    temperature: float         # kelvin
    vn_white: float            # core amplifier input noise, V^2/Hz
    vn_flicker: float          # V^2 at 1 Hz, falling as 1/f
    sink_white: float          # M1 sink drain noise, A^2/Hz
    sink_flicker: float        # A^2 at 1 Hz
    bias_sink: object          # VBNF line noise at the M1 sink, A^2/Hz as a function of f
    bias_amp: object           # VBPF line noise at the amplifier input, V^2/Hz as a function of f

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.name.startswith("bias_"):
                if not callable(value):
                    raise ParameterError(f"{field.name} must be a function of frequency")
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParameterError(f"{field.name} = {value!r} is not a finite number")
            if value < 0 or (value == 0 and not field.name.endswith("flicker")):
                raise ParameterError(f"{field.name} = {value!r} must be positive")

    # current gain and loop
    @property
    def current_gain(self):
        return 1 + self.c2 / self.c1

    @property
    def divider(self):
        return self.c1 / (self.c1 + self.cin)

    @property
    def source_capacitance(self):
        """Capacitance that the follower drives at S, with IN floating on C1."""
        return self.c2 + self.c1 * self.cin / (self.c1 + self.cin)

    @property
    def follower_gain(self):
        return self.gm1 / self.gs1

    @property
    def follower_pole(self):
        return self.gs1 / self.source_capacitance

    @property
    def loop_gain_dc(self):
        return self.a0 * self.divider * self.follower_gain


def laplace(frequency):
    return 2j * math.pi * np.asarray(frequency, float)


def amplifier(p, s):
    return p.a0 / (1 + s / p.w0)


def loop_gain(p, s):
    """L = A(s) * C1/(C1 + CIN) * gm1/gs1 / (1 + s/wf)."""
    return amplifier(p, s) * p.divider * p.follower_gain / (1 + s / p.follower_pole)


def current_gain(p, s):
    """M1's drain current per input current: G*L/(1 + L) and the feedthrough of the divider."""
    loop = loop_gain(p, s)
    feedthrough = p.divider / (1 + s / p.follower_pole)
    return (p.current_gain * loop + feedthrough) / (1 + loop)


def source_gain(p, s):
    """M1's drain current per current injected at S (the sink and its bias line)."""
    loop = loop_gain(p, s)
    return (1 / (1 + s / p.follower_pole) + loop) / (1 + loop)


def voltage_gain(p, s):
    """M1's drain current per volt of noise at the core amplifier's input."""
    loop = loop_gain(p, s)
    return s * p.source_capacitance / p.divider * loop / (1 + loop)


def load(p, s):
    """RD on its rail, RF parallel CF, against the capacitance on RDN."""
    rail = p.rf / (1 + s * p.rf * p.cf)
    return 1 / (1 / (p.rd + rail) + s * p.cd)


def buffer(p, s):
    return p.buffer_gain / (1 + s / p.buffer_pole)


def transimpedance(p, frequency):
    """Zt = ZD * H * A_buf, complex, in ohms; H tends to G*L/(1 + L) for a large loop gain."""
    s = laplace(frequency)
    return load(p, s) * current_gain(p, s) * buffer(p, s)


def input_noise_terms(p, frequency):
    """Input-referred noise densities (A^2/Hz) of each source, by name."""
    frequency = np.asarray(frequency, float)
    s = laplace(frequency)
    gain = np.abs(current_gain(p, s))
    thermal = 4 * BOLTZMANN * p.temperature

    # RD and its rail: the thermal noise of the load's real part
    impedance = p.rd + p.rf / (1 + s * p.rf * p.cf)
    load_noise = thermal * np.real(impedance) / np.abs(impedance) ** 2

    # M1 sink and VBNF at S, core amplifier and VBPF at IN
    source = np.abs(source_gain(p, s)) ** 2
    voltage = np.abs(voltage_gain(p, s)) ** 2
    sink_noise = p.sink_white + p.sink_flicker / frequency
    amplifier_noise = p.vn_white + p.vn_flicker / frequency
    return {
        "load": load_noise / gain ** 2,
        "sink": sink_noise * source / gain ** 2,
        "bias_sink": p.bias_sink(frequency) * source / gain ** 2,
        "amplifier": amplifier_noise * voltage / gain ** 2,
        "bias_amplifier": p.bias_amp(frequency) * voltage / gain ** 2,
    }


def input_noise(p, frequency):
    """Input-referred current noise density, A/rtHz (equation 6 with finite loop gain)."""
    return np.sqrt(sum(input_noise_terms(p, frequency).values()))


def equation_six(p, frequency):
    """The published equation 6, infinite loop gain, white noise, for comparison."""
    omega = 2 * math.pi * np.asarray(frequency, float)
    thermal = 4 * BOLTZMANN * p.temperature
    series = p.cin + p.c1 * p.c2 / (p.c1 + p.c2)
    return np.sqrt((thermal / p.rd + p.sink_white) / p.current_gain ** 2 + (omega * series) ** 2 * p.vn_white)
