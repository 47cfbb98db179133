"""Datasheet tables from the figures of sign-off runs."""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import tester  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
LIMIT_FILES = ["signoff/channel.limits.toml", "signoff/channel.toml"]

# What each bench simulates: signoff/channel.toml gives tia its layout key
EXTRACTED = "extracted tia"
BLOCKS = "schematic blocks, extracted wire loads"
REPLICAS = "extracted tia, VDSsat of schematic replicas"
MODEL = "model, parameters from extracted tia and schematic blocks"

# Rows of the characteristics table: spec row, label, netlist
ROWS = [
    ("zt", "Transimpedance at 20 MHz", EXTRACTED),
    ("bw", "-3 dB bandwidth from the 5 MHz level", EXTRACTED),
    ("bw_1mhz", "-3 dB bandwidth from the 1 MHz level", EXTRACTED),
    ("peaking", "Peaking", EXTRACTED),
    ("noise", "Input noise at 20 MHz", EXTRACTED),
    ("stability", "Least loop phase margin", BLOCKS),
    ("power", "Active supply power", EXTRACTED),
    ("sleep", "Sleep supply current", EXTRACTED),
    ("wake", "Wake, RX_EN to OUT within 5 mV", EXTRACTED),
    ("wake_tail_channel", "Largest excursion of OUT 150 ns to 1 us after RX_EN", EXTRACTED),
    ("wake_tail", "Largest excursion of OUT 150 ns to 1 us after EN, reset bench", EXTRACTED),
    ("wake_short_sleep", "Wake after 200 ns of sleep, EN to OUT within 5 mV", EXTRACTED),
    ("function", "Echo transimpedance, whole channel", EXTRACTED),
    ("testread", "Test-mode read error", EXTRACTED),
    ("psrr", "Supply sensitivity at 20 MHz", EXTRACTED),
    ("headroom_echo", "Least saturation margin over a 50 nA echo", REPLICAS),
    ("reset_offset", "S minus IN 0.2 us after the reset", EXTRACTED),
    ("model_gain", "Model mid-band transimpedance against the transistors", MODEL),
    ("model_curve", "Model Zt against the transistors, worst over 2 to 100 MHz", MODEL),
    ("model_noise", "Model input noise at 20 MHz against .noise", MODEL),
    ("model_snr", "Model A-scan SNR against the noise equation", MODEL),
]
MISMATCH = [
    ("zt_mismatch", "Transimpedance at 20 MHz"),
    ("bw_mismatch", "-3 dB bandwidth from the 1 MHz level"),
    ("noise_mismatch", "Input noise at 20 MHz"),
    ("testread_mismatch", "Test-mode read error"),
    ("testread_mismatch_ss_cold", "Test-mode read error"),
    ("reset_offset_mismatch", "S minus IN 0.2 us after the reset"),
    ("wake_mismatch", "Wake, EN to OUT within 5 mV, reset bench"),
    ("wake_tail_mismatch", "Largest excursion of OUT 150 ns to 1 us after EN"),
]
# Printed figures that no row judges: bench, figure, label, unit, netlist
FIGURES = [
    ("ac", "zt_mid_kohm", "Transimpedance at 5 MHz", "kOhm", EXTRACTED),
    ("ac", "bw_test_mhz", "-3 dB bandwidth in test mode", "MHz", EXTRACTED),
    ("psrr", "supply_out_db", "Supply to OUT at 20 MHz", "dB", EXTRACTED),
    ("testread", "zt_read_kohm", "Transimpedance read in test mode", "kOhm", EXTRACTED),
    ("channel", "idd_sleep_logic_ua", "Sleep current of the sequencer and its drivers", "uA", EXTRACTED),
    ("channel", "power_logic_mw", "Active power of the sequencer and its drivers", "mW", EXTRACTED),
    ("linear", "compression_na", "Echo peak at 1 dB gain change, 20 MHz", "nA", EXTRACTED),
    ("linear", "largest_echo_na", "Largest echo peak with every margin >= 50 mV", "nA", REPLICAS),
    ("model", "snr_db", "A-scan SNR, 50 nA echo, model record", "dB", MODEL),
    ("model", "dead_zone_ns", "A-scan dead zone, depth after EN", "ns", MODEL),
]
# Rows and figures of the sequencer, judged once: row or bench.figure, label, unit
LOGIC = [
    ("logic_bench", "Failed checks of the self-checking testbench", ""),
    ("logic_reset", "Outputs unknown after reset", ""),
    ("flow_violations", "Routed: DRC, antenna and KLayout violations", ""),
    ("setup_slow", "Setup slack, slow corner", "ns"),
    ("hold_slow", "Hold slack, slow corner", "ns"),
    ("setup_fast", "Setup slack, fast corner", "ns"),
    ("hold_fast", "Hold slack, fast corner", "ns"),
    ("flow.rx_en_setup_ns", "RX_EN setup before the rising edge of CLK", "ns"),
    ("flow.rx_en_hold_ns", "RX_EN hold after the falling edge of CLK", "ns"),
]
PIN_FIGURES = [
    ("ibias_sleep_ua", "IBIAS current, sleep", "uA"),
    ("ibias_awake_ua", "IBIAS current, awake", "uA"),
    ("ibias_sleep_mv", "IBIAS voltage, sleep", "mV"),
    ("ibias_shift_mv", "IBIAS voltage, awake minus sleep", "mV"),
    ("in_awake_mv", "IN level, awake", "mV"),
    ("out_sleep_mv", "OUT level, sleep", "mV"),
    ("out_awake_mv", "OUT level, awake", "mV"),
]

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def spec_file(path):
    return os.path.join(path, "values.csv") if os.path.isdir(path) else path


def read_values(paths):
    """Row figures of one or more spec/values.csv files, as values[row][where] = (value, unit)."""
    values = {}
    for path in paths:
        name = spec_file(path)
        if not os.path.isfile(name):
            raise TableError(f"missing {name}")
        with open(name, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{name}: not a values.csv of signoff")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{name}:{number}: not a number: {record['value']}") from None
                if not math.isfinite(value):
                    raise TableError(f"{name}:{number}: non-finite value")
                found = values.setdefault(record["row"], {})
                where = record["where"]
                if where in found and found[where][0] != value:
                    raise TableError(f"{name}:{number}: {record['row']} at {where} differs from an earlier run")
                found[where] = (value, record["unit"])
    return values


def read_figures(paths):
    """Printed figures of each bench and corner, from the post.log of a deck or the command.log of a command."""
    figures = {}
    for path in paths:
        folder = os.path.dirname(path) if path.endswith(".csv") else path
        if not os.path.isdir(folder):
            continue
        for bench in sorted(os.listdir(folder)):
            for corner in CORNERS:
                for name in ("post.log", "command.log"):
                    log = os.path.join(folder, bench, corner, name)
                    if not os.path.isfile(log):
                        continue
                    with open(log) as handle:
                        for line in handle:
                            match = FIGURE_LINE.match(line.strip())
                            if match:
                                figures.setdefault(bench, {}).setdefault(corner, {})[match[1]] = float(match[2])
    return figures


def read_limits(paths=None):
    """Bounds, units and corners of every [[spec]] row in the configuration and the locked limits."""
    limits = {}
    for path in paths or [os.path.join(ROOT, name) for name in LIMIT_FILES]:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                limits[spec["name"]] = spec
    return limits


def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec and spec["min"] == -spec["max"]:
        text = f"+-{number(spec['max'])} {unit}"
    elif "min" in spec and "max" in spec:
        text = f"{number(spec['min'])} to {number(spec['max'])} {unit}"
    elif "min" in spec:
        text = f">= {number(spec['min'])} {unit}"
    else:
        text = f"<= {number(spec['max'])} {unit}"
    if spec.get("corners"):
        text += " at " + ", ".join(spec["corners"])
    return text.strip()


def meets(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def verdict(spec, found):
    """Whether the row is met at every corner that it judges."""
    judged = spec.get("corners") or CORNERS
    missing = [corner for corner in judged if corner not in found]
    if missing:
        raise TableError(f"no figure of row {spec['name']} at {', '.join(missing)}")
    failed = [corner for corner in judged if not meets(spec, found[corner][0])]
    if failed:
        return "no, at " + ", ".join(failed) if len(failed) < len(judged) else "no"
    return "yes"


def printed(spec, corner, figures):
    """A row's figure as its bench printed it, at a corner that the row does not judge."""
    if corner in (spec.get("corners") or CORNERS):
        return ""
    bench, name = spec["figure"].split(".")
    value = figures.get(bench, {}).get(corner, {}).get(name)
    return "" if value is None else number(value)


def characteristics(values, limits, figures, run):
    lines = [f"Generated by `python3 doc/datasheet_table.py` from spec/values.csv and the benches' printed figures of {run}."]
    lines += ["A row that the specification judges at fewer corners shows the others as its bench printed them.", ""]
    lines.append("| Parameter | Limit | " + " | ".join(CORNERS) + " | Met | Netlist |")
    lines.append("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row, label, netlist in ROWS:
        found = values.get(row, {})
        if not found:
            raise TableError(f"no figures of row {row}")
        spec = limits[row]
        cells = [number(found[corner][0]) if corner in found else printed(spec, corner, figures) for corner in CORNERS]
        lines.append(f"| {label} ({spec.get('unit', '')}) | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {verdict(spec, found)} | {netlist} |")
    for bench, name, label, unit, netlist in FIGURES:
        found = figures.get(bench, {})
        if not found:
            continue
        cells = [number(found[corner][name]) if name in found.get(corner, {}) else "" for corner in CORNERS]
        lines.append(f"| {label} ({unit}) |  | " + " | ".join(cells) + f" |  | {netlist} |")

    # mismatch samples, a line for each corner that a row samples
    sampled = [(row, label) for row, label in MISMATCH if any("sample" in where for where in values.get(row, {}))]
    if sampled:
        lines += ["", "| Parameter, mismatch | Limit | Corner | Samples | Least | Greatest | Met |",
                  "|---|---|---|---|---|---|---|"]
        for row, label in sampled:
            spec = limits[row]
            by_corner = {}
            for where, (value, _) in values[row].items():
                if "sample" in where:
                    by_corner.setdefault(where.split()[0], []).append(value)
            for corner in sorted(by_corner, key=lambda name: CORNERS.index(name) if name in CORNERS else len(CORNERS)):
                samples = by_corner[corner]
                met = "yes" if all(meets(spec, value) for value in samples) else "no"
                lines.append(f"| {label} ({spec.get('unit', '')}) | {limit_text(spec).split(' at ')[0]} | {corner} | "
                             f"{len(samples)} | {number(min(samples))} | {number(max(samples))} | {met} |")
    return "\n".join(lines)


def logic_table(values, limits, figures, run):
    """The sequencer's testbench, reset test and flow, each judged once."""
    lines = [f"Generated by `python3 doc/datasheet_table.py` from the sequencer and flow benches of {run}.", ""]
    lines += ["| Parameter | Limit | Value | Met |", "|---|---|---|---|"]
    for key, label, unit in LOGIC:
        label = f"{label} ({unit})" if unit else label
        if "." in key:
            bench, name = key.split(".")
            value = figures.get(bench, {}).get("tt", {}).get(name)
            if value is None:
                raise TableError(f"no figure {key}")
            lines.append(f"| {label} |  | {number(value)} |  |")
            continue
        found = values.get(key, {})
        if "tt" not in found:
            raise TableError(f"no figure of row {key}")
        spec = limits[key]
        met = "yes" if meets(spec, found["tt"][0]) else "no"
        lines.append(f"| {label} | {limit_text(spec).replace(' at tt', '')} | {number(found['tt'][0])} | {met} |")
    return "\n".join(lines)


def pin_table(figures, run):
    found = figures.get("channel", {})
    if not found:
        return None
    lines = [f"Generated by `python3 doc/datasheet_table.py` from the channel bench of {run}.", ""]
    lines.append("| Parameter | " + " | ".join(CORNERS) + " |")
    lines.append("|---|" + "---|" * len(CORNERS))
    for name, label, unit in PIN_FIGURES:
        cells = [number(found[corner][name]) if name in found.get(corner, {}) else "" for corner in CORNERS]
        lines.append(f"| {label} ({unit}) | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def corner_caps(path=os.path.join(ROOT, LIMIT_FILES[0])):
    """The kit's cap corner of every corner of the locked limits, typ where none is named."""
    with open(path, "rb") as handle:
        return {corner["name"]: corner.get("cap", "typ") for corner in tomllib.load(handle).get("corner", [])}


def signed(value):
    return f"{value:+.2f}"


def injector_table():
    """The drawn Cinj and the nominal of the read equation, from cells/injector.spice and benches/injector.toml."""
    try:
        width, length = tester.drawn_injector()
        capacitance, record = tester.nominal()
        timing = tester.burst_timing()
    except tester.ReadError as error:
        raise TableError(str(error)) from None
    drawn = tester.MIM_AREA_DENSITY * width * length + tester.MIM_PERIMETER_DENSITY * 2 * (width + length)
    tolerance = tester.MIM_AREA_DENSITY * width * length * tester.MIM_AREA_TOLERANCE
    current = tester.injected_current(capacitance, tester.TEST_LEVEL, timing["duty"], timing["frequency"])
    lines = ["Generated by `python3 doc/datasheet_table.py` from `cells/injector.spice` and `benches/injector.toml`, "
             "which `benches/cinj.py` wrote from the cinj bench at tt (extracted tia).", ""]
    lines += ["| Quantity | Value |", "|---|---|"]
    lines.append(f"| Drawn Cinj, cap_cmim | {width * 1e6:g} um x {length * 1e6:g} um |")
    lines.append(f"| Kit model at typical, area and perimeter | {drawn * 1e15:.3f} fF |")
    lines.append(f"| Injection capacitance of the extracted tia at tt | {record['simulated_ff']:.3f} fF |")
    lines.append(f"| Magic's fringe between the plates of the lone device | {record['fringe_ff']:.3f} fF |")
    lines.append(f"| Nominal Cinj of the read equation | {record['effective_ff']:.3f} fF |")
    lines.append(f"| Tolerance at the kit's MIM corners (bcs, wcs) | +-{tolerance * 1e15:.3f} fF "
                 f"(+-{100 * tolerance / capacitance:.1f}%) |")
    lines.append(f"| Injected fundamental I_inj at {tester.TEST_LEVEL:g} V | {current * 1e9:.2f} nA |")
    return "\n".join(lines)


def budget_table(values, figures, run):
    """Error budget of the read and its test limit, from the testread rows and figures of a run."""
    nominal = {corner: value for corner, (value, _) in values.get("testread", {}).items() if corner in CORNERS}
    # both mismatch rows judge one figure, so a sample that both hold counts once
    drawn = {}
    for row in ("testread_mismatch", "testread_mismatch_ss_cold"):
        for where, (value, _) in values.get(row, {}).items():
            if "sample" in where:
                drawn[where] = value
    samples = {}
    for where, value in sorted(drawn.items()):
        samples.setdefault(where.split()[0], []).append(value)
    noise = {corner: found["read_noise_db"] for corner, found in figures.get("testread", {}).items()
             if "read_noise_db" in found}
    missing = [corner for corner in CORNERS if corner not in nominal or corner not in noise]
    if missing:
        return None
    try:
        _, record = tester.nominal()
        terms, limit = tester.budget(nominal, samples, noise, corner_caps(), record)
    except tester.ReadError as error:
        raise TableError(str(error)) from None
    sampled = ", ".join(f"{len(errors)} at {corner}" for corner, errors in sorted(samples.items()))
    lines = [f"Generated by `python3 doc/datasheet_table.py` from the testread bench of {run} "
             f"(five corners, mismatch samples {sampled}).", ""]
    lines += ["| Term | Low (dB) | High (dB) | Basis |", "|---|---|---|---|"]
    for name, low, high, basis in terms:
        lines.append(f"| {name} | {signed(low)} | {signed(high)} | {basis} |")
    low = sum(term[1] for term in terms)
    high = sum(term[2] for term in terms)
    lines.append(f"| Sum | {signed(low)} | {signed(high)} | |")
    lines += ["", f"Test limit: Zt_read >= {number(limit / 1e3)} kOhm, the 120 kOhm limit raised by a guard band "
                  f"of {high:.2f} dB, the high sum."]
    return "\n".join(lines)


def replace_block(text, name, block):
    """Replace the text between a named pair of generated-block markers."""
    begin = f"<!-- generated {name}: doc/datasheet_table.py -->"
    end = f"<!-- end of generated {name} -->"
    first = text.find(begin)
    last = text.find(end)
    if first < 0 or last < first or text.count(begin) != 1 or text.count(end) != 1:
        raise TableError(f"no single pair of markers for {name}")
    return text[:first + len(begin)] + "\n" + block + "\n" + text[last:]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", nargs="+", help="spec folders or values.csv files of signoff runs")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the document names it")
    parser.add_argument("--update", help="document whose generated blocks are replaced")
    parser.add_argument("--blocks", help="comma-separated blocks to write (default: every block)")
    arguments = parser.parse_args(argv)

    try:
        values = read_values(arguments.spec)
        figures = read_figures(arguments.spec)
        print(f"datasheet_table: {len(values)} rows, {sum(len(c) for c in figures.values())} bench runs",
              file=sys.stderr)
        limits = read_limits()
        chosen = arguments.blocks.split(",") if arguments.blocks else None
        makers = {"characteristics": lambda: characteristics(values, limits, figures, arguments.run),
                  "logic": lambda: logic_table(values, limits, figures, arguments.run),
                  "pins": lambda: pin_table(figures, arguments.run),
                  "injector": injector_table,
                  "budget": lambda: budget_table(values, figures, arguments.run)}
        unknown = [name for name in chosen or [] if name not in makers]
        if unknown:
            raise TableError(f"no block {', '.join(unknown)}")
        blocks = {}
        for name, make in makers.items():
            if chosen and name not in chosen:
                continue
            block = make()
            if block is None:
                print(f"datasheet_table: no figures for the {name} block, it is kept", file=sys.stderr)
            else:
                blocks[name] = block

        if not arguments.update:
            print("\n\n".join(blocks.values()))
            return 0
        with open(arguments.update) as handle:
            text = handle.read()
        for name, block in blocks.items():
            text = replace_block(text, name, block)
            print(f"datasheet_table: replaced {name} in {arguments.update}", file=sys.stderr)
        with open(arguments.update, "w") as handle:
            handle.write(text)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
