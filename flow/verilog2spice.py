"""Gate-level Verilog to a SPICE subcircuit of kit cells."""

import argparse
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def kit_pins(spice_text):
    """{cell: [pins]} from the .subckt lines of the kit's SPICE, continuation lines included."""
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def _strip(text):
    """Verilog without comments and attributes."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return text


# an identifier: plain, or escaped up to the next white space
_ID = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_BIT = _ID + r"(?:\s*\[\s*\d+\s*\])?"
_CONST = r"\d*'[bBhHdD][0-9a-fA-FxXzZ_]+"


def _name(token):
    """One net or instance name: escaped names lose their backslash, bit selects stay."""
    token = re.sub(r"\s+", "", token)
    if token.startswith("\\"):
        token = token[1:]
    return token


def _constant(token):
    token = token.replace("_", "")
    base, digits = token.split("'")[1][0].lower(), token.split("'")[1][1:]
    if any(char in "xXzZ" for char in digits):
        raise NetlistError(f"undefined constant {token}")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    if value not in (0, 1):
        raise NetlistError(f"constant {token} is wider than one bit")
    return "VDD" if value else "VSS"


def parse(verilog):
    """(module, ports, instances, aliases) of a flat gate-level netlist.

    ports: [(name, direction)]; instances: [(cell, name, {pin: net})]; aliases: [(a, b)].
    """
    text = _strip(verilog)
    modules = re.findall(r"\bmodule\s+(" + _ID + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    module, header, body = modules[0]
    order = [_name(word) for word in header.replace(",", " ").split()]

    directions = {}
    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        words = statement.split()
        if words[0] in ("input", "output", "inout"):
            if "[" in statement.split(words[0], 1)[1].split()[0]:
                raise NetlistError(f"bus port in '{statement}': expected single-bit ports")
            for name in statement.split(None, 1)[1].replace(",", " ").split():
                if name != "wire":
                    directions[_name(name)] = words[0]
        elif words[0] == "wire":
            continue
        elif words[0] == "assign":
            match = re.fullmatch(r"assign\s+(" + _BIT + r")\s*=\s*(" + _BIT + "|" + _CONST + r")", statement, flags=re.S)
            if not match:
                raise NetlistError(f"unsupported assign: '{statement}'")
            aliases.append((_name(match.group(1)), match.group(2).strip()))
        else:
            match = re.fullmatch(r"(" + _ID + r")\s+(" + _ID + r")\s*\((.*)\)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"unsupported statement: '{statement[:80]}'")
            cell, name, connections = match.groups()
            one = r"\s*\.(" + _ID + r")\s*\(\s*([^()]*?)\s*\)\s*"
            if not re.fullmatch(r"(?:" + one + r",)*" + one, connections):
                raise NetlistError(f"unreadable connections of {name}: '{connections.strip()[:80]}'")
            pins = {}
            for pin, net in re.findall(one + r"(?:,|$)", connections):
                if _name(pin) in pins:
                    raise NetlistError(f"pin {pin} of {name} is connected twice")
                pins[_name(pin)] = net.strip()
            instances.append((_name(cell), _name(name), pins))

    missing = [port for port in order if port not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    return _name(module), [(port, directions[port]) for port in order], instances, aliases


def spice_name(net):
    """A SPICE node name: bit selects and Yosys punctuation become underscores.

    A name that would start with a digit gets an 'n', so that no node reads as ground (0).
    """
    name = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_") or "n"
    return "n" + name if name[0].isdigit() else name


def convert(verilog, kit_spice, subckt=None, source="", tool="flow/verilog2spice.py", order=None):
    """SPICE text of the netlist's subcircuit; order, if given, lists the ports in the subcircuit's order."""
    module, ports, instances, aliases = parse(verilog)
    pins_of = kit_pins(kit_spice)
    port_names = [port for port, _ in ports]
    if order is not None:
        if sorted(order) != sorted(port_names):
            raise NetlistError(f"the ports {' '.join(order)} are not the module's {' '.join(port_names)}")
        port_names = list(order)
    for supply in SUPPLIES:
        if supply in port_names:
            raise NetlistError(f"port {supply} clashes with the supply of the same name")

    # nets joined by assign statements; a port names its group
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for left, right in aliases:
        if re.fullmatch(_CONST, right):
            right = _constant(right)
        else:
            right = _name(right)
        a, b = find(left), find(right)
        if a == b:
            continue
        fixed = [net for net in (a, b) if net in port_names or net in SUPPLIES]
        if len(fixed) == 2:
            raise NetlistError(f"assign joins {a} and {b}, which are both ports or supplies")
        if fixed and fixed[0] == b:
            parent[a] = b
        else:
            parent[b] = a

    used = set(port_names) | set(SUPPLIES)
    node_of = {port: port for port in port_names}
    node_of.update({supply: supply for supply in SUPPLIES})

    def node(net):
        if re.fullmatch(_CONST, net):
            return _constant(net)
        root = find(_name(net))
        if root not in node_of:
            base = spice_name(root)
            candidate, count = base, 1
            while candidate in used:
                candidate, count = f"{base}_{count}", count + 1
            used.add(candidate)
            node_of[root] = candidate
        return node_of[root]

    lines = []
    for cell, name, pins in instances:
        if cell not in pins_of:
            raise NetlistError(f"cell {cell} of instance {name} is not in the kit's SPICE")
        order = pins_of[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"instance {name} of {cell} has no pin {' '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin in pins and pins[pin]:
                nodes.append(node(pins[pin]))
            else:
                # an output left open, such as Q_N, gets its own node
                if pin not in ("Q_N", "Q", "X", "Y", "Z", "GCLK", "L_HI", "L_LO"):
                    raise NetlistError(f"input {pin} of instance {name} ({cell}) is not connected")
                nodes.append(node(f"{name}.{pin}.open"))
        lines.append(f"X{spice_name(name)} {' '.join(nodes)} {cell}")

    outputs = {port for port, direction in ports if direction == "output"}
    driven = {find(_name(net)) for _, _, pins in instances for net in pins.values() if net}
    for port in outputs:
        if find(port) not in driven and find(port) not in SUPPLIES:
            raise NetlistError(f"output {port} is driven by no cell")

    name = subckt or module
    header = [
        f"* Generated by {tool} from {source or 'a gate-level netlist'}; do not edit.",
        f"* {len(instances)} kit cells of module {module}; pin orders from the kit's sg13g2_stdcell.spice.",
        f".subckt {name} {' '.join(port_names)} {' '.join(SUPPLIES)}",
    ]
    return "\n".join(header + lines + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--name", help="subcircuit name (default: the module's)")
    parser.add_argument("--ports", help="the subcircuit's ports, in order, as one string")
    args = parser.parse_args(argv)
    with open(args.verilog) as file:
        verilog = file.read()
    with open(args.kit_spice) as file:
        kit = file.read()
    try:
        text = convert(verilog, kit, args.name, source=args.verilog,
                       order=args.ports.split() if args.ports else None)
    except NetlistError as error:
        print(f"verilog2spice: {args.verilog}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as file:
        file.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
