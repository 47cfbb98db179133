"""Drawn passives and wiring of the extracted transimpedance core."""
import os
import re

# net names that the extraction gives tia's inner nets
SOURCE_NET = "xfb_s"
RAIL_NET = "xfb_vddf"
GATE_NET = "g"
GROUND_NET = "VSS"
# nets that float on gigaohms in sleep
SLEEP_NETS = (SOURCE_NET, "xfb_mid", "xinj_dplate")

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


class NetlistError(Exception):
    pass


def number(text):
    """SPICE number with an optional scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * UNITS.get(suffix, 1.0)


def read_lines(path):
    """Lines of a SPICE file, continuations joined, comments dropped."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error}") from None

    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(path, name, with_ports=False):
    """Lines of one subcircuit, continuations joined, comments dropped; with its ports if asked."""
    ports, body, inside = None, [], False
    for line in read_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            return (ports, body) if with_ports else body
        if inside:
            body.append(line)
    raise NetlistError(f"{path}: no complete subcircuit {name}")


def instances(lines, model):
    """Instance lines of one subcircuit model: (name, nets, parameters) for each."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if positional and positional[-1] == model:
            found.append((words[0], positional[:-1], [word for word in words[1:] if "=" in word]))
    return found


def _nets(line):
    """Nets of an instance line: the positional words but the model of a subcircuit."""
    words = line.split()
    if words[0].startswith("."):
        return []
    positional = [word for word in words[1:] if "=" not in word]
    return positional[:-1] if words[0][0].upper() == "X" else positional[:2]


def _renamed(line, names):
    """An instance line with some of its nets renamed; its model and parameters stay."""
    words = line.split()
    positional = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
    for index in positional[:-1] if words[0][0].upper() == "X" else positional[:2]:
        words[index] = names.get(words[index], words[index])
    return " ".join(words)


def probed_channel(channel_path, tia_path, amplifier="core_amp", amplifier_output="G", drain="RDN",
                   probe_net="GA", sensed="RDB"):
    """The channel's top level with tia opened into its blocks and two probes inserted.

    Every line of the channel netlist is kept, tia's instance is replaced by
    tia's own body with its ports joined as the channel joins them, the core
    amplifier drives M1's gate through VPROBE (GA to G), and everything that
    the channel hangs on tia's drain port outside tia is fed through VSENSE
    (RDN to RDB).
    """
    channel = read_lines(channel_path)
    if any(line.split()[0].lower() in (".subckt", ".ends") for line in channel):
        raise NetlistError(f"{channel_path}: the channel must be a top-level netlist")
    ports, body = read_cell(tia_path, "tia", with_ports=True)
    placed = instances(channel, "tia")
    if len(placed) != 1:
        raise NetlistError(f"{channel_path}: {len(placed)} instances of tia, expected one")
    name, nets, _ = placed[0]
    if len(nets) != len(ports):
        raise NetlistError(f"{channel_path}: {name} has {len(nets)} nets for tia's {len(ports)} ports")
    joined = dict(zip(ports, nets))
    if drain not in joined:
        raise NetlistError(f"{tia_path}: tia has no port {drain}")

    # tia's blocks at the top level, joined as the channel joins tia
    opened = [_renamed(line, joined) for line in body if not line.startswith(".")]
    inner = {net for line in body for net in _nets(line)} - set(ports)
    clashes = inner & {net for line in channel for net in _nets(line)}
    clashes |= {line.split()[0] for line in opened} & {line.split()[0] for line in channel}
    if clashes:
        raise NetlistError(f"{tia_path}: tia's inner names {', '.join(sorted(clashes))} are taken in the channel")

    # the core amplifier's output moved to the probe
    drivers = instances(opened, amplifier)
    if len(drivers) != 1:
        raise NetlistError(f"{tia_path}: {len(drivers)} instances of {amplifier}, expected one")
    amplifier_ports, _ = read_cell(os.path.join(os.path.dirname(tia_path), amplifier + ".spice"), amplifier,
                                   with_ports=True)
    if amplifier_output not in amplifier_ports:
        raise NetlistError(f"{amplifier} has no port {amplifier_output}")
    position = [line.split()[0] for line in opened].index(drivers[0][0])
    words = opened[position].split()
    gate_net = words[1 + amplifier_ports.index(amplifier_output)]
    words[1 + amplifier_ports.index(amplifier_output)] = probe_net
    opened[position] = " ".join(words)

    # the rest of the channel, whatever it hangs on the drain line moved behind VSENSE
    drain_net = joined[drain]
    rest = [_renamed(line, {drain_net: sensed}) for line in channel if line.split()[0] != name]
    if not any(sensed in line.split()[1:] for line in rest):
        raise NetlistError(f"{channel_path}: nothing outside tia hangs on {drain_net}")
    return (["* tia opened into its blocks"] + opened
            + ["* the rest of the channel"] + rest
            + ["* probes", f"VPROBE {probe_net} {gate_net} dc 0 ac 0", f"VSENSE {drain_net} {sensed} dc 0"])


def _parameters(words):
    named = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            named[key.lower()] = value
    return named


def devices(cell, model):
    """Instances of one kit device: (nets, parameters) for each."""
    found = []
    for line in cell:
        words = line.split()
        if words[0][0].upper() != "X":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if not positional or positional[-1] != model:
            continue
        named = _parameters(words[1:])
        found.append((positional[:-1], {key: number(value) for key, value in named.items()}))
    return found


def between(found, first, second):
    """Devices whose first two terminals join the two nets, in either order."""
    return [(nets, size) for nets, size in found if {nets[0], nets[1]} == {first, second} and first != second]


def capacitors(cell, first, second):
    """MIM capacitors between two nets, as (w, l) in metres."""
    units = between(devices(cell, "cap_cmim"), first, second)
    return [(size["w"], size["l"]) for _, size in units]


def resistors(cell, first, second):
    """Poly resistors between two nets, as (w, l, b)."""
    units = between(devices(cell, "rppd"), first, second)
    return [(size["w"], size["l"], size.get("b", 0.0)) for _, size in units]


def wiring(cell, net):
    """Extracted wiring capacitance of one net, by the net at its other end."""
    loads = {}
    for line in cell:
        words = line.split()
        if words[0][0].upper() != "C" or len(words) < 4:
            continue
        first, second, value = words[1], words[2], number(words[3])
        if net == first and net != second:
            loads[second] = loads.get(second, 0.0) + value
        elif net == second and net != first:
            loads[first] = loads.get(first, 0.0) + value
    return loads
