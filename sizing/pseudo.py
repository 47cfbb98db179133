"""Zero-bias resistance of back-to-back diode-connected MOS pairs."""

import numpy as np

from . import kit, spice, table

# Sweep W as well as L: below 10 um the resistance does not scale as 1/W
WIDTHS_UM = (1.0, 2.0, 3.0, 5.0, 10.0)
LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0, 8.0)
COMMON_START, COMMON_STOP, COMMON_STEP = 0.2, 0.6, 0.05

COLUMNS = ("w_um", "l_um", "v_common_V", "r_nmos_ohm", "r_pmos_ohm")
NOTES = (
    "two diode-connected devices W/L in series, gates and drains joined at the middle node",
    "NMOS body at 0; each PMOS well on its own outer terminal",
    "small-signal resistance of the pair at zero bias, from a 1 Hz AC probe at each common level",
)


class PairError(table.TableError):
    """A pair resistance is asked outside the table."""


def label(width_um, length_um):
    return f"w{width_um:g}l{length_um:g}".replace(".", "p")


def pair_lines(device, width_um, length_um):
    """Return one pair from node a to its own far node, probed by an AC source."""
    name = f"{device[0]}{label(width_um, length_um)}"
    far, middle = f"t{name}", f"m{name}"
    size = f"w={width_um:g}u l={length_um:g}u ng=1"
    if device == "nmos":
        devices = [f"XA{name} {middle} {middle} a 0 sg13_lv_nmos {size}",
                   f"XB{name} {middle} {middle} {far} 0 sg13_lv_nmos {size}"]
    else:
        devices = [f"XA{name} {middle} {middle} a a sg13_lv_pmos {size}",
                   f"XB{name} {middle} {middle} {far} {far} sg13_lv_pmos {size}"]
    return devices + [f"vprobe{name} {far} a dc 0 ac 1"]


def levels():
    count = int(round((COMMON_STOP - COMMON_START) / COMMON_STEP)) + 1
    return [round(COMMON_START + step * COMMON_STEP, 6) for step in range(count)]


def sizes():
    return [(width, length) for width in WIDTHS_UM for length in LENGTHS_UM]


def deck(corner, device, width_um):
    """Return a deck that probes the pairs of one device and width at each common level."""
    lines = spice.header(f"pseudo-resistor pairs {device} W={width_um:g}u {corner.name}", corner)
    lines.append("vnode a 0 0.4")
    names = [f"{device[0]}{label(width_um, length)}" for length in LENGTHS_UM]
    for length in LENGTHS_UM:
        lines += pair_lines(device, width_um, length)
    commands = []
    for level in levels():
        # Move the common level, then probe each pair at 1 Hz
        commands += [f"alter vnode dc={level:g}", "ac lin 1 1 1"]
        commands += [f"let r{name} = -1 / real(i(vprobe{name}))" for name in names]
        commands.append(f"echo block common={level:g}")
        commands += [f"print r{name}" for name in names]
    return lines + spice.control(commands)


def sweep(corner_name, device, width_um):
    """Simulate the pairs of one device and width at one corner; return the table rows."""
    corner = kit.corner_named(corner_name)
    name = f"pseudo_{device}_w{width_um:g}_{corner.name}"
    folder = kit.RUNS / "pseudo" / name
    output = spice.run(deck(corner, device, width_um), folder, name)
    # Refuse the transient fallback: it leaves the middle nodes tens of mV off,
    # because their currents (fA) lie far below ngspice's abstol
    if "Transient op started" in (folder / f"{name}.log").read_text():
        raise spice.SimulationError(f"{name}: the operating point needed the transient fallback")
    blocks = spice.split_blocks(output)
    if [float(labels["common"]) for labels, _ in blocks] != levels():
        raise spice.SimulationError(f"{name}: {len(blocks)} levels printed, {len(levels())} expected")
    rows = []
    for labels, text in blocks:
        printed = spice.parse_values(text, [f"r{device[0]}{label(width_um, length)}" for length in LENGTHS_UM])
        for length in LENGTHS_UM:
            rows.append([width_um, length, float(labels["common"]),
                         printed[f"r{device[0]}{label(width_um, length)}"]])
    result = np.array(rows)
    if np.any(result[:, 3] <= 0):
        raise spice.SimulationError(f"{name}: a non-positive pair resistance; check the probe sign")
    return result


def jobs():
    """List the pair sweeps of every corner, device and width."""
    return [(corner, device, width) for corner in kit.CORNERS
            for device in ("nmos", "pmos") for width in WIDTHS_UM]


def merge(results, corner):
    """Join the NMOS and PMOS rows of one corner into table rows."""
    columns = {}
    for device in ("nmos", "pmos"):
        rows = np.vstack([results[(corner, device, width)] for width in WIDTHS_UM])
        columns[device] = rows[np.lexsort((rows[:, 2], rows[:, 1], rows[:, 0]))]
    nmos, pmos = columns["nmos"], columns["pmos"]
    if not np.array_equal(nmos[:, :3], pmos[:, :3]):
        raise spice.SimulationError(f"pseudo {corner}: NMOS and PMOS sweeps differ in W, L or level")
    return np.column_stack([nmos, pmos[:, 3]])


def resistance(device, corner, width_um, length_um, v_common, directory=None):
    """Return the zero-bias resistance (ohm) of a pair of two devices W/L at a common level (V).

    W and L must be swept values; the common level is interpolated in log R.
    """
    if device not in ("nmos", "pmos"):
        raise PairError(f"unknown device {device!r}")
    name = kit.corner_named(corner).name
    path = (directory or kit.TABLES) / f"pseudo_{name}.csv"
    columns, rows = table.read(path, COLUMNS)
    index = {column: position for position, column in enumerate(columns)}
    chosen = rows
    for column, value in (("w_um", width_um), ("l_um", length_um)):
        near = chosen[np.abs(chosen[:, index[column]] - value) < table.TOLERANCE]
        if len(near) == 0:
            swept = ", ".join(f"{number:g}" for number in np.unique(chosen[:, index[column]]))
            raise PairError(f"{column} = {value:g} was not swept; swept: {swept}")
        chosen = near
    chosen = chosen[np.argsort(chosen[:, index["v_common_V"]])]
    level = chosen[:, index["v_common_V"]]
    if not level[0] - table.TOLERANCE <= v_common <= level[-1] + table.TOLERANCE:
        raise PairError(f"common level {v_common:g} V is outside {level[0]:g} .. {level[-1]:g} V")
    values = chosen[:, index[f"r_{device}_ohm"]]
    return float(np.exp(np.interp(v_common, level, np.log(values))))
