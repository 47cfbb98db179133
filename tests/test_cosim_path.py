"""The sequencer's d_cosim harness from a checkout whose path holds capitals."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IMAGE = os.path.join(ROOT, "build", "rtl", "sequencer.vvp")
HARNESS = os.path.join(ROOT, "benches", "sequencer_io.inc")
CLOCK = 10e-9
RX_ENABLE = 52e-9

# A digital stand-in for the kit buffer: the test looks at the logic's path, not at the kit.
DECK = """cosim path
.param vdd=1.2
.include sequencer_io.inc
.subckt sg13g2_buf_2 X A VDD VSS
BX X VSS V=V(A,VSS)
.ends sg13g2_buf_2
VDD VDD 0 1.2
VCLK CLK 0 pulse(0 1.2 5n 0.1n 0.1n 4.9n 10n)
VRSTN RST_N 0 pwl(0 0 20n 0 20.1n 1.2)
VRX RX_EN 0 pwl(0 0 {rx}n 0 {rx_end}n 1.2)
VTE TEST_EN 0 0
XSEQ CLK RST_N RX_EN TEST_EN EN RST INJ TM VDD 0 sequencer_io
.control
tran 0.1n 150n
meas tran enable_rise when v(en)=0.6 rise=1
.endc
.end
"""


def stage_checkout(base, harness_text):
    """A checkout under base with the logic image, and a run folder with the staged harness."""
    if not os.path.isfile(IMAGE):
        pytest.fail(f"{IMAGE} is missing: run make rtl first")
    checkout = base / "ReceiveChannel" / "Checkout"
    (checkout / "build" / "rtl").mkdir(parents=True)
    shutil.copy(IMAGE, checkout / "build" / "rtl" / "sequencer.vvp")
    run = checkout / "build" / "Run"
    run.mkdir()

    # fill in $ROOT as the sign-off tool and the command benches do
    (run / "sequencer_io.inc").write_text(harness_text.replace("$ROOT", str(checkout)))
    rx_ns = RX_ENABLE * 1e9
    (run / "run.sp").write_text(DECK.format(rx=f"{rx_ns:g}", rx_end=f"{rx_ns + 0.1:g}"))
    return run


def simulate(run, timeout=60):
    """The deck's log, and whether ngspice had to be stopped: it hangs on an image it can't open."""
    print(f"cosim path: ngspice in {run}")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=timeout)
    except subprocess.TimeoutExpired as stopped:
        partial = (stopped.stdout or b"") + (stopped.stderr or b"")
        return partial.decode(errors="replace") if isinstance(partial, bytes) else partial, True
    return result.stdout + result.stderr, False


def enable_rise(log):
    match = re.search(r"^enable_rise\s*=\s*(\S+)", log, re.M)
    return float(match.group(1)) if match else None


def test_harness_opens_the_image_from_a_capitalised_checkout(tmp_path):
    with open(HARNESS) as handle:
        harness = handle.read()
    log, stopped = simulate(stage_checkout(tmp_path, harness))
    assert not stopped, log[-2000:]
    assert "Unable to open" not in log
    assert "mismatched" not in log
    rise = enable_rise(log)
    assert rise is not None, log[-2000:]

    # EN is registered on the first rising edge of CLK after RX_EN
    assert RX_ENABLE < rise < RX_ENABLE + CLOCK


def test_absolute_image_path_breaks_in_a_capitalised_checkout(tmp_path):
    with open(HARNESS) as handle:
        harness = handle.read()
    absolute = harness.replace('sim_args=["sequencer.vvp"]', 'sim_args=["$ROOT/build/rtl/sequencer.vvp"]')
    assert absolute != harness, "the harness no longer names its image as sequencer.vvp"
    absolute = re.sub(r"^shell ln .*$", "", absolute, flags=re.M)
    log, _ = simulate(stage_checkout(tmp_path, absolute), timeout=15)
    assert "Unable to open" in log
    assert enable_rise(log) is None
