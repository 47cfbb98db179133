"""Drawn passives and wiring of the extracted transimpedance core."""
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


def read_cell(path, name):
    """Lines of one subcircuit, continuations joined, comments dropped."""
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

    # cut out the subcircuit
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(line)
    raise NetlistError(f"{path}: no complete subcircuit {name}")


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
