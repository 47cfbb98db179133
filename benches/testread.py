"""Test-mode read: the AC run, the test-mode transient and its noise, one ngspice process each."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import post  # noqa: E402

# ngspice's d_cosim runs the logic once per process, so the AC reference, the
# transient with the sequencer and the read's noise are three runs of one mismatch sample
DECKS = ("testread_ac.sp", "testread_tran.sp", "testread_noise.sp")
STAGED = ("sequencer_io.inc",)
ERROR = re.compile(r"^\s*(Error|Fatal)\b|interrupted due to error|Timestep too small|Unable to open", re.I | re.M)


def stage(name, root, folder):
    """Copy a bench file into the run folder with its paths filled in."""
    with open(os.path.join(root, "benches", name)) as handle:
        text = handle.read()
    text = text.replace("$ROOT", root).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run(deck, root, folder):
    path = stage(deck, root, folder)
    print(f"testread: running {deck}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(path.replace(".sp", ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or ERROR.search(log):
        raise RuntimeError(f"{deck} failed, see {path.replace('.sp', '.log')}")


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]

    # link the sign-off header and netlist into the run folder
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        with open(os.environ[variable]) as handle:
            text = handle.read()
        if not text.strip():
            print(f"testread: {variable} is empty", file=sys.stderr)
            return 1
        target = os.path.join(folder, name)
        if os.path.abspath(os.environ[variable]) != os.path.abspath(target):
            with open(target, "w") as copy:
                copy.write(text)

    for name in STAGED:
        stage(name, root, folder)
    try:
        for deck in DECKS:
            run(deck, root, folder)
    except RuntimeError as error:
        print(f"testread: {error}", file=sys.stderr)
        return 1
    return post.main(["post.py", "testread"])


if __name__ == "__main__":
    sys.exit(main())
