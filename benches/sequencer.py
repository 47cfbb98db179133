"""Sequencer logic bench and reset test in Icarus."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/sequencer.sv", "build/rtl/kit_cells.v"]
BENCHES = [
    # top module, file, figure, marker of a finished run
    ("sequencer_tb", "rtl/tb/sequencer_tb.sv", "failures", "sequencer_tb: done"),
    ("sequencer_reset_tb", "rtl/tb/sequencer_reset_tb.sv", "unknowns_after_reset", "sequencer_reset_tb: done"),
]


class BenchError(Exception):
    pass


def run(command, log):
    """Run a command in the project's root; its output goes to log. Raises on a non-zero exit."""
    with open(log, "w") as file:
        result = subprocess.run(command, cwd=ROOT, stdout=file, stderr=subprocess.STDOUT)
    with open(log) as file:
        text = file.read()
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}; see {log}")
    return text


def figure(text, name, marker, log):
    """The figure's value from a bench's output, which must have reached its end."""
    if marker not in text:
        raise BenchError(f"the bench did not reach its end ({marker!r} missing); see {log}")
    values = re.findall(rf"^{name} = (\d+)$", text, flags=re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}; see {log}")
    return int(values[0])


def main(argv):
    work = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build/rtl/bench")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    iverilog = os.environ.get("IVERILOG", "iverilog")
    vvp = os.environ.get("VVP", "vvp")
    figures = []
    try:
        run(["make", "--no-print-directory", "rtl"], os.path.join(work, "make.log"))
        for top, bench, name, marker in BENCHES:
            image = os.path.join(work, f"{top}.vvp")
            run([iverilog, "-g2012", "-s", top, "-o", image, bench, *SOURCES],
                os.path.join(work, f"{top}.compile.log"))
            log = os.path.join(work, f"{top}.log")
            text = run([vvp, "-n", image], log)
            figures.append((name, figure(text, name, marker, log)))
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
