"""Effective injection capacitance of the drawn tia."""
import argparse
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import tester  # noqa: E402

ROOT = tester.ROOT
DEVICE = os.path.join(ROOT, "build", "gds", "tia_devices", "cinj.gds")
MAGICRC = os.path.join("ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
FREQUENCY = 20e6
ERROR = re.compile(r"^\s*(Error|Fatal)\b|interrupted due to error|Timestep too small|Unable to open", re.I | re.M)

EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o lone.spice
puts "EXTRACT FINISHED"
quit -noprompt
"""


class CinjError(Exception):
    pass


def labelled_device(folder):
    """The injector's PCell alone, with its plates labelled, as Magic will read it."""
    import gdstk

    if not os.path.isfile(DEVICE):
        raise CinjError(f"missing {DEVICE} (make layout draws it)")
    library = gdstk.read_gds(DEVICE)
    tops = library.top_level()
    if len(tops) != 1:
        raise CinjError(f"{DEVICE}: {len(tops)} top cells")
    cell = tops[0]
    plate = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (126, 0)]
    bottom = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (67, 0)]
    if len(plate) != 1 or len(bottom) != 1:
        raise CinjError(f"{DEVICE}: expected one TopMetal1 and one Metal5 plate")
    (x0, y0), (x1, y1) = plate[0].bounding_box()
    (u0, v0), _ = bottom[0].bounding_box()
    cell.add(gdstk.Label("TOP", ((x0 + x1) / 2, (y0 + y1) / 2), layer=126, texttype=25))
    cell.add(gdstk.Label("BOTTOM", (u0 + 0.1, v0 + 0.1), layer=67, texttype=25))
    path = os.path.join(folder, "lone.gds")
    library.write_gds(path)
    return path, cell.name


def fringe(folder):
    """Capacitance that Magic adds between the plates of the lone device, and the device's size."""
    gds, cell = labelled_device(folder)
    script = os.path.join(folder, "lone.tcl")
    with open(script, "w") as handle:
        handle.write(EXTRACT.format(gds=gds, cell=cell))
    print("cinj: extracting the lone injection capacitor in Magic", file=sys.stderr)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(os.environ["PDK_ROOT"], MAGICRC),
                             script], cwd=folder, capture_output=True, text=True, timeout=300)
    with open(os.path.join(folder, "lone.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "EXTRACT FINISHED" not in result.stdout:
        raise CinjError(f"Magic failed, see {os.path.join(folder, 'lone.log')}")
    return lone_figures(os.path.join(folder, "lone.spice"))


def lone_figures(path):
    """Plate-to-plate capacitance and size of the one cap_cmim in Magic's netlist of the lone device."""
    if not os.path.isfile(path):
        raise CinjError(f"missing {path}")
    devices, coupling = [], []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[3] == "cap_cmim":
                sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
                devices.append((words[1], words[2], measure.spice_number(sizes["w"]), measure.spice_number(sizes["l"])))
            elif len(words) >= 4 and words[0].upper().startswith("C"):
                coupling.append((words[1], words[2], words[3]))
    if len(devices) != 1:
        raise CinjError(f"{path}: expected one cap_cmim, found {len(devices)}")
    top, bottom, width, length = devices[0]
    between = [value for first, second, value in coupling if {first, second} == {top, bottom}]
    if len(between) != 1:
        raise CinjError(f"{path}: expected one capacitance between the plates, found {len(between)}")
    return measure.spice_number(between[0]), width, length


def simulated(folder):
    """Injection capacitance that the extracted channel sees: plate transfer over transimpedance at 20 MHz."""
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        with open(os.environ[variable]) as handle:
            text = handle.read()
        target = os.path.join(folder, name)
        if os.path.abspath(os.environ[variable]) != os.path.abspath(target):
            with open(target, "w") as copy:
                copy.write(text)
    with open(os.path.join(ROOT, "benches", "cinj.sp")) as handle:
        deck = handle.read().replace("$ROOT", ROOT)
    with open(os.path.join(folder, "cinj.sp"), "w") as handle:
        handle.write(deck)
    print("cinj: running cinj.sp", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", "cinj.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "cinj.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or ERROR.search(log):
        raise CinjError(f"cinj.sp failed, see {os.path.join(folder, 'cinj.log')}")
    return capacitance(os.path.join(folder, "cinj.dat"))


def capacitance(path):
    data = measure.read_table(path, ["frequency", "ac1.zre", "ac1.zim", "tre", "tim"])
    point = [k for k, frequency in enumerate(data["frequency"]) if math.isclose(frequency, FREQUENCY, rel_tol=1e-6)]
    if len(point) != 1:
        raise CinjError(f"{path}: expected one point at {FREQUENCY:g} Hz")
    impedance = complex(data["ac1.zre"][point[0]], data["ac1.zim"][point[0]])
    transfer = complex(data["tre"][point[0]], data["tim"][point[0]])
    if impedance == 0:
        raise CinjError(f"{path}: zero transimpedance")
    return abs(transfer / (2j * math.pi * FREQUENCY * impedance))


def write_nominal(log, target=tester.NOMINAL):
    """Write the nominal from the figures that the cinj bench printed at tt."""
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match[1]] = float(match[2])
    needed = ["simulated_ff", "fringe_ff", "effective_ff"]
    if any(name not in figures for name in needed):
        raise CinjError(f"{log}: not a log of the cinj bench")
    with open(target, "w") as handle:
        handle.write("# Injection capacitance of the drawn tia at typical, the read equation's nominal Cinj.\n")
        handle.write(f"# Generated by `python3 benches/cinj.py --write {os.path.relpath(log, ROOT)}`\n")
        handle.write("# from the figures of the cinj bench at tt (extracted tia). Write it again after a\n")
        handle.write("# change to the injector or its wiring; the cinj_nominal row fails beyond 1%.\n")
        for name in needed:
            handle.write(f"{name} = {figures[name]:.4f}\n")
    print(f"cinj: wrote {target}", file=sys.stderr)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", metavar="LOG", help="command.log of a cinj run at tt, written to benches/injector.toml")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write:
            write_nominal(arguments.write)
            return 0
        folder = os.environ["SIGNOFF_DIR"]
        drawn = tester.drawn_injector()
        extra, width, length = fringe(folder)
        if not (math.isclose(width, drawn[0], rel_tol=1e-3) and math.isclose(length, drawn[1], rel_tol=1e-3)):
            raise CinjError(f"the lone device is {width * 1e6:g} x {length * 1e6:g} um, cells/injector.spice draws "
                            f"{drawn[0] * 1e6:g} x {drawn[1] * 1e6:g} um")
        total = simulated(folder)
        effective = total - extra
        print(f"simulated_ff = {total * 1e15:.6g}")
        print(f"fringe_ff = {extra * 1e15:.6g}")
        print(f"effective_ff = {effective * 1e15:.6g}")

        # the committed nominal against this layout
        value, _ = tester.nominal()
        print(f"nominal_error_pct = {100 * (value / effective - 1):.6g}")
    except (CinjError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cinj: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
