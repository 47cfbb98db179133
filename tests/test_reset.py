import numpy as np
import pytest

from test_measure import run_post

COLUMNS = ["time", "supply", "enable", "reset", "input", "source_m1", "output"]
WAKE = 50e-9


def reset_record(folder, stop=1.1e-6, release=110e-9, columns=COLUMNS, bump=0.0, peak=300e-9, width=200e-9):
    """S - IN: 2 mV while RST is high, a 5 mV step at release, then 1 mV per 100 ns.

    OUT settles from 0.4 V below its level with 20 ns after EN, plus a triangular
    bump of the given height that peaks at peak after EN and spans width either side.
    """
    time = np.linspace(0, stop, int(stop / 0.05e-9) + 1)
    enable = 1.08 * np.clip((time - WAKE) / 0.1e-9, 0, 1)
    reset = 1.08 * np.clip((release + 0.05e-9 - time) / 0.1e-9, 0, 1)
    after = np.clip(time - release, 0, None)
    offset = 2e-3 + (5e-3 * (1 - np.exp(-after / 10e-9)) + 1e-3 * after / 100e-9) * (time > release)
    awake = np.clip(time - WAKE, 0, None)
    output = 0.45 - 0.4 * np.exp(-awake / 20e-9) + bump * np.clip(1 - np.abs(awake - peak) / width, 0, None)
    data = {"time": time, "supply": np.full_like(time, 1.08), "enable": enable, "reset": reset,
            "input": 0.42 - 0.01 * time / stop, "source_m1": 0.42 - 0.01 * time / stop + offset, "output": output}
    print(f"writing reset.dat, release at {release * 1e9:g} ns, bump {bump * 1e3:g} mV, {len(time)} points")
    np.savetxt(folder / "reset.dat", np.column_stack([data[name] for name in columns]),
               header=" ".join(columns), comments=" ")


def test_post_reset_known_record(tmp_path):
    reset_record(tmp_path)
    lines = run_post("reset", tmp_path)
    print(f"figures {lines}")
    assert lines["residual_mv"] == pytest.approx(2.0, abs=0.01)
    assert lines["offset_mv"] == pytest.approx(9.0, abs=0.01)
    assert lines["injection_mv"] == pytest.approx(7.0, abs=0.01)


def test_post_reset_follows_the_release(tmp_path):
    reset_record(tmp_path, release=160e-9)
    lines = run_post("reset", tmp_path)
    assert lines["offset_mv"] == pytest.approx(9.0, abs=0.01)


def test_post_reset_refuses_a_short_record(tmp_path):
    reset_record(tmp_path, stop=300e-9)
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)


def test_post_reset_refuses_a_record_without_a_release(tmp_path):
    reset_record(tmp_path, release=1.2e-6)
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)


def test_post_reset_refuses_a_missing_or_garbled_column(tmp_path):
    reset_record(tmp_path, columns=["time", "supply", "enable", "reset", "source_m1", "output"])
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)
    reset_record(tmp_path, columns=["time", "supply", "reset", "input", "source_m1", "output"])
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)
    reset_record(tmp_path)
    text = (tmp_path / "reset.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "reset.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)
