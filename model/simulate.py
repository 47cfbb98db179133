"""Block simulations of the channel model, run through the sign-off header and netlist."""
import os
import re
import subprocess
import sys

import numpy as np

from model import netlist

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

# the transient fallback of a failed operating point counts as a failure too
ERROR = re.compile(r"^\s*(Error|Fatal)\b|interrupted due to error|Timestep too small|Unable to open"
                   r"|Transient op", re.I | re.M)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# clock of the sequencer, and the wake of the transient record
CLOCK_PERIOD = 10e-9
WAKE_TIME = 50e-9


class SimulationError(Exception):
    pass


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def stage(name, folder):
    """Copy a deck into the run folder with the project's root filled in."""
    with open(os.path.join(HERE, name)) as handle:
        text = handle.read()
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text.replace("$ROOT", ROOT))
    return path


def run(deck, folder):
    """Run one deck in batch mode; any ngspice error fails the bench."""
    stage(deck, folder)
    log(f"running {deck}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    logfile = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(logfile, "w") as handle:
        handle.write(text)
    if result.returncode != 0 or ERROR.search(text):
        raise SimulationError(f"{deck} failed, see {logfile}")


def read_printed(path, names):
    """Scalars that a deck printed as name = value."""
    if not os.path.isfile(path):
        raise measure.MeasureError(f"missing {path}")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = PRINTED.match(line)
            if match:
                try:
                    values[match.group(1).lower().split(".")[-1]] = float(match.group(2))
                except ValueError:
                    raise measure.MeasureError(f"{path}: not a number: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: no value for {', '.join(missing)}")
    for name in names:
        if not np.isfinite(values[name]):
            raise measure.MeasureError(f"{path}: {name} is not finite")
    return {name: values[name] for name in names}


def temperature(folder):
    """Simulation temperature in Celsius from the sign-off header."""
    path = os.path.join(folder, "header.spice")
    with open(path) as handle:
        match = re.search(r"^\.temp\s+(\S+)", handle.read(), re.I | re.M)
    if not match:
        raise SimulationError(f"{path}: no .temp line")
    return float(match.group(1))


def complex_column(data, name):
    return data[name + "_re"] + 1j * data[name + "_im"]


def reset_cycles():
    """RESET_CYCLES from the sequencer's own parameter list."""
    path = os.path.join(ROOT, "rtl", "sequencer.sv")
    with open(path) as handle:
        match = re.search(r"parameter\s+int\s+RESET_CYCLES\s*=\s*(\d+)", handle.read())
    if not match:
        raise SimulationError(f"{path}: no RESET_CYCLES parameter")
    return int(match.group(1))


def write_includes(folder, cell):
    """Joins, wiring, passives and wake timing that the decks include."""
    lines = ["* cells/channel.spice with tia opened into its blocks, and the model's probes"]
    cells = os.path.join(ROOT, "cells")
    lines += netlist.probed_channel(os.path.join(cells, "channel.spice"), os.path.join(cells, "tia.spice"))
    with open(os.path.join(folder, "joins.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    wiring = {name: netlist.wiring(cell, net) for name, net in
              (("IN", "IN"), ("G", netlist.GATE_NET), ("RDN", "RDN"), ("S", netlist.SOURCE_NET))}
    if not all(wiring.values()):
        raise netlist.NetlistError("the extracted tia has no wiring on one of IN, G, RDN, S")

    # IN's coupling to S belongs to C1, so the blocks deck leaves it out
    lines = ["* wiring of IN, G and RDN in the extracted tia, lumped to ground"]
    lines.append(f"CWIN IN 0 {sum(c for net, c in wiring['IN'].items() if net != netlist.SOURCE_NET):.6g}")
    lines.append(f"CWG G 0 {sum(wiring['G'].values()):.6g}")
    lines.append(f"CWRDN RDN 0 {sum(wiring['RDN'].values()):.6g}")
    with open(os.path.join(folder, "wiring.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # drawn passives, each group on its own source
    groups = {
        "c1": netlist.capacitors(cell, "IN", netlist.SOURCE_NET),
        "c2": netlist.capacitors(cell, netlist.SOURCE_NET, netlist.GROUND_NET),
        "cf": netlist.capacitors(cell, netlist.RAIL_NET, netlist.GROUND_NET),
        "rd": netlist.resistors(cell, "RDN", netlist.RAIL_NET),
        "rf": netlist.resistors(cell, "VDD", netlist.RAIL_NET),
    }
    empty = [name for name, units in groups.items() if not units]
    if empty:
        raise netlist.NetlistError(f"the extracted tia has no {', '.join(empty)}")
    lines = ["* drawn passives of the extracted tia"]
    for name, units in groups.items():
        node = "p" + name
        lines.append(f"V{name.upper()} {node} 0 dc 0 ac 1")
        for index, unit in enumerate(units):
            if name.startswith("c"):
                lines.append(f"X{name.upper()}_{index} {node} 0 cap_cmim w={unit[0]:.6g} l={unit[1]:.6g}")
            else:
                lines.append(f"X{name.upper()}_{index} {node} 0 0 rppd w={unit[0]:.6g} l={unit[1]:.6g} b={unit[2]:g}")
    with open(os.path.join(folder, "passives.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # wake: EN, then RST held RESET_CYCLES clocks, TM falling one clock earlier
    cycles = reset_cycles()
    sleeping = " ".join(f"v(XTIA.{net})=0" for net in netlist.SLEEP_NETS)
    lines = [
        "* wake timing from the sequencer's RESET_CYCLES",
        f".param wake_time={WAKE_TIME:.6g} release_time={cycles * CLOCK_PERIOD:.6g} "
        f"mode_time={(cycles - 1) * CLOCK_PERIOD:.6g}",
        "* IN, S and the dummy plate hang on gigaohms in sleep",
        f".nodeset v(IN)=0 {sleeping}",
    ]
    with open(os.path.join(folder, "wake.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return wiring, groups


def copy_signoff_files(folder):
    """The sign-off header and netlist, under the names the decks include."""
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = os.environ.get(variable)
        if not source:
            raise SimulationError(f"{variable} is not set")
        with open(source) as handle:
            text = handle.read()
        if not text.strip():
            raise SimulationError(f"{variable} is empty")
        target = os.path.join(folder, name)
        if os.path.abspath(source) != os.path.abspath(target):
            with open(target, "w") as handle:
                handle.write(text)
    return os.path.join(folder, "cells.spice")
