"""Build every sizing table with a pool of ngspice runs."""

import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

import numpy as np

from . import cells, kit, mos, pseudo, switch, table

# Cap the pool: each worker runs one single-threaded ngspice
WORKERS = 3


def run_job(kind, arguments):
    """Run one sweep in a worker; return its rows and run time."""
    start = time.monotonic()
    module = {"mos": mos, "switch": switch, "pseudo": pseudo, "cells": cells}[kind]
    rows = module.sweep(*arguments)
    return rows, time.monotonic() - start


def describe(kind, arguments):
    if kind == "mos":
        device, corner, length = arguments
        return f"{device} {corner} L={length:g}u"
    if kind == "switch":
        return f"switch {arguments[0]}"
    if kind == "pseudo":
        corner, device, width = arguments
        return f"pseudo-resistor {device} W={width:g}u {corner}"
    return " ".join(arguments)


def build(workers=WORKERS, output=sys.stdout):
    """Sweep all devices, switches and cells; write the tables; return wall time."""
    start = time.monotonic()
    jobs = ([("mos", job) for job in mos.jobs()]
            + [("switch", job) for job in switch.jobs()]
            + [("pseudo", job) for job in pseudo.jobs()]
            + [("cells", job) for job in cells.jobs()])
    results = {}
    failures = []
    print(f"sizing: {len(jobs)} ngspice runs on {workers} workers", file=output, flush=True)
    with ProcessPoolExecutor(max_workers=min(workers, WORKERS)) as pool:
        futures = {pool.submit(run_job, kind, arguments): (kind, arguments)
                   for kind, arguments in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            kind, arguments = futures[future]
            label = describe(kind, arguments)
            try:
                rows, seconds = future.result()
            except Exception as error:
                failures.append(f"{label}: {error}")
                print(f"[{done}/{len(jobs)}] {label}: FAILED {error}", file=output, flush=True)
                continue
            results[(kind, arguments)] = rows
            print(f"[{done}/{len(jobs)}] {label}: {len(rows)} rows, {seconds:.1f} s",
                  file=output, flush=True)
    if failures:
        raise RuntimeError(f"{len(failures)} sweeps failed:\n" + "\n".join(failures))
    write_tables(results, output)
    wall = time.monotonic() - start
    print(f"sizing: tables in {kit.TABLES}, wall time {wall:.1f} s", file=output, flush=True)
    return wall


def write_tables(results, output):
    """Group the rows by file and write the CSV tables."""
    # Write one MOS table per device and corner
    for device in mos.DEVICES:
        for corner in kit.CORNERS:
            rows = np.vstack([results[("mos", (device, corner, length))]
                              for length in mos.LENGTHS_UM])
            path = kit.TABLES / f"{device}_{corner}.csv"
            table.write(path, "mos", mos.COLUMNS, rows, describe_corner(corner) + mos.NOTES)
            print(f"wrote {path} ({len(rows)} rows)", file=output)
    # Write one switch table per corner
    for corner in kit.CORNERS:
        path = kit.TABLES / f"switch_{corner}.csv"
        table.write(path, "switch", switch.COLUMNS, results[("switch", (corner,))],
                    describe_corner(corner) + switch.NOTES)
        print(f"wrote {path}", file=output)
    # Write one pseudo-resistor table per corner
    for corner in kit.CORNERS:
        sweeps = {arguments: rows for (kind, arguments), rows in results.items() if kind == "pseudo"}
        path = kit.TABLES / f"pseudo_{corner}.csv"
        table.write(path, "pseudo", pseudo.COLUMNS, pseudo.merge(sweeps, corner),
                    describe_corner(corner) + pseudo.NOTES)
        print(f"wrote {path}", file=output)
    # Write one delay table per cell and corner
    for cell in cells.CELLS:
        for corner in kit.CORNERS:
            path = kit.TABLES / f"{cell}_{corner}.csv"
            table.write(path, "cells", cells.COLUMNS, results[("cells", (cell, corner))],
                        describe_corner(corner, supply=True) + cells.NOTES)
            print(f"wrote {path}", file=output)


def describe_corner(name, supply=False):
    corner = kit.CORNERS[name]
    text = f"corner {corner.name}: models {corner.section}, {corner.temperature:g} C"
    if supply:
        text += f", VDD {corner.vdd:g} V"
    return (text,)
