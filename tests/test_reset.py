import numpy as np
import pytest

from test_measure import run_post

COLUMNS = ["time", "supply", "reset", "input", "source_m1"]


def reset_record(folder, stop=500e-9, release=110e-9, columns=COLUMNS):
    """S - IN: 2 mV while RST is high, a 5 mV step at release, then 1 mV per 100 ns."""
    time = np.linspace(0, stop, int(stop / 0.05e-9) + 1)
    reset = 1.08 * np.clip((release + 0.05e-9 - time) / 0.1e-9, 0, 1)
    after = np.clip(time - release, 0, None)
    offset = 2e-3 + (5e-3 * (1 - np.exp(-after / 10e-9)) + 1e-3 * after / 100e-9) * (time > release)
    data = {"time": time, "supply": np.full_like(time, 1.08), "reset": reset,
            "input": 0.42 - 0.01 * time / stop, "source_m1": 0.42 - 0.01 * time / stop + offset}
    print(f"writing reset.dat, release at {release * 1e9:g} ns, {len(time)} points")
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
    reset_record(tmp_path, release=600e-9)
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)


def test_post_reset_refuses_a_missing_or_garbled_column(tmp_path):
    reset_record(tmp_path, columns=["time", "supply", "reset", "source_m1"])
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)
    reset_record(tmp_path)
    text = (tmp_path / "reset.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "reset.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(SystemExit):
        run_post("reset", tmp_path)
