"""Datasheet tables, IBIAS pin figures and the wake record against known answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import datasheet_table  # noqa: E402
import plot_datasheet  # noqa: E402
import measure  # noqa: E402
import post  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def full_values(tmp_path, psrr=2.5, sleep_tt=0.01, sleep_ff_hot=0.5):
    """A values.csv with every row of the characteristics table at every corner."""
    figures = {"zt": 183.7, "bw": 53.5, "bw_1mhz": 50.1, "reset_offset": -4.2, "peaking": 0.0, "noise": 250.0, "stability": 60.0, "power": 0.63,
               "wake": 79.0, "function": 183.6, "testread": 0.47, "psrr": psrr, "headroom_echo": 90.0,
               "model_gain": 0.01, "model_snr": 0.1, "wake_tail_channel": 1.2, "wake_tail": 1.1,
               "model_curve": 0.3, "model_noise": 0.1}
    lines = [HEADER]
    for corner in datasheet_table.CORNERS:
        for row, value in figures.items():
            lines.append(f"{row},{corner},{value},u,schematic\n")
        sleep = sleep_ff_hot if corner == "ff_hot" else sleep_tt
        lines.append(f"sleep,{corner},{sleep},uA,schematic\n")
    lines.append("wake_short_sleep,ss_cold,111.0,ns,schematic\n")
    return write(tmp_path / "spec" / "values.csv", "".join(lines))


def table_line(text, label):
    found = [line for line in text.splitlines() if line.startswith(f"| {label} (")]
    assert len(found) == 1
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_read_values_merges_runs(tmp_path):
    first = write(tmp_path / "a" / "values.csv", HEADER + "zt,tt,183.7,kOhm,schematic\n")
    second = write(tmp_path / "b" / "values.csv", HEADER + "zt,ss_hot,153.3,kOhm,schematic\nzt,tt,183.7,kOhm,x\n")
    values = datasheet_table.read_values([os.path.dirname(first), second])
    assert values["zt"] == {"tt": (183.7, "kOhm"), "ss_hot": (153.3, "kOhm")}


def test_read_values_refuses_conflict_missing_and_garbled(tmp_path):
    first = write(tmp_path / "a.csv", HEADER + "zt,tt,183.7,kOhm,schematic\n")
    conflict = write(tmp_path / "b.csv", HEADER + "zt,tt,150.0,kOhm,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([first, conflict])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([str(tmp_path / "none.csv")])
    garbled = write(tmp_path / "c.csv", HEADER + "zt,tt,1x3,kOhm,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([garbled])
    headless = write(tmp_path / "d.csv", "zt,tt,183.7,kOhm,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([headless])
    short = write(tmp_path / "e.csv", HEADER + "zt,tt\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([short])


def test_limit_text_from_the_limits_files():
    limits = datasheet_table.read_limits()
    assert datasheet_table.limit_text(limits["zt"]) == ">= 120 kOhm"
    assert datasheet_table.limit_text(limits["testread"]) == "+-1.5 dB"
    assert datasheet_table.limit_text(limits["sleep"]) == "<= 2 uA at ff_hot"
    assert datasheet_table.limit_text(limits["psrr"]) == "<= 1 nA/mV"


def test_meets_both_bounds_and_sign():
    window = {"min": -1.5, "max": 1.5}
    assert datasheet_table.meets(window, 1.2)
    assert datasheet_table.meets(window, -1.2)
    assert not datasheet_table.meets(window, 1.6)
    assert not datasheet_table.meets(window, -1.6)
    assert datasheet_table.meets({"min": 120}, 150)
    assert not datasheet_table.meets({"min": 120}, 60)
    assert not datasheet_table.meets({"max": 2.0}, 4.0)


def test_characteristics_known_table(tmp_path):
    values = datasheet_table.read_values([full_values(tmp_path)])
    text = datasheet_table.characteristics(values, datasheet_table.read_limits(), {}, "a test run")
    assert "a test run" in text
    zt = table_line(text, "Transimpedance at 20 MHz")
    assert zt[1] == ">= 120 kOhm"
    assert zt[2:7] == ["183.7"] * 5
    assert zt[7] == "yes"
    assert table_line(text, "Supply sensitivity at 20 MHz")[7] == "no"


def test_characteristics_judges_only_the_rows_corners(tmp_path):
    # sleep is judged at ff_hot alone: 3 uA at the other corners must not fail it, 3 uA at ff_hot must
    limits = datasheet_table.read_limits()
    values = datasheet_table.read_values([full_values(tmp_path / "a", sleep_tt=3.0, sleep_ff_hot=0.5)])
    assert table_line(datasheet_table.characteristics(values, limits, {}, "run"), "Sleep supply current")[7] == "yes"
    values = datasheet_table.read_values([full_values(tmp_path / "b", sleep_tt=0.5, sleep_ff_hot=3.0)])
    assert table_line(datasheet_table.characteristics(values, limits, {}, "run"), "Sleep supply current")[7] == "no"


def test_characteristics_refuses_a_corner_not_run(tmp_path):
    path = full_values(tmp_path)
    lines = [line for line in open(path) if not line.startswith("zt,ss_hot")]
    values = datasheet_table.read_values([write(tmp_path / "cut.csv", "".join(lines))])
    with pytest.raises(datasheet_table.TableError, match="ss_hot"):
        datasheet_table.characteristics(values, datasheet_table.read_limits(), {}, "run")


def test_characteristics_fills_unjudged_corners_from_printed_figures(tmp_path):
    # sleep is judged at ff_hot only; at ss_cold signoff kept no value, the bench printed one
    path = full_values(tmp_path)
    lines = [line for line in open(path) if not line.startswith("sleep,ss_cold")]
    values = datasheet_table.read_values([write(tmp_path / "cut.csv", "".join(lines))])
    figures = {"channel": {"ss_cold": {"idd_sleep_ua": 0.000925}}}
    limits = datasheet_table.read_limits()
    sleep = table_line(datasheet_table.characteristics(values, limits, figures, "run"), "Sleep supply current")
    assert sleep[3] == "0.000925"
    assert sleep[7] == "yes"
    # a judged corner is never filled from a printed figure
    lines = [line for line in open(path) if not line.startswith("sleep,ff_hot")]
    values = datasheet_table.read_values([write(tmp_path / "cut2.csv", "".join(lines))])
    figures = {"channel": {"ff_hot": {"idd_sleep_ua": 0.5}}}
    with pytest.raises(datasheet_table.TableError, match="ff_hot"):
        datasheet_table.characteristics(values, limits, figures, "run")


def test_characteristics_refuses_a_missing_row(tmp_path):
    values = datasheet_table.read_values([write(tmp_path / "a.csv", HEADER + "zt,tt,183.7,kOhm,schematic\n")])
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.characteristics(values, datasheet_table.read_limits(), {}, "run")


def test_mismatch_range(tmp_path):
    path = full_values(tmp_path)
    with open(path, "a") as handle:
        handle.write("testread_mismatch,tt sample 1,0.52,dB,schematic\n")
        handle.write("testread_mismatch,tt sample 2,-1.6,dB,schematic\n")
        handle.write("testread_mismatch,tt sample 3,0.38,dB,schematic\n")
    values = datasheet_table.read_values([path])
    text = datasheet_table.characteristics(values, datasheet_table.read_limits(), {}, "run")
    line = [row for row in text.splitlines() if row.startswith("| Test-mode read error (dB) | +-1.5 dB | tt |")]
    assert line == ["| Test-mode read error (dB) | +-1.5 dB | tt | 3 | -1.6 | 0.52 | no |"]


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_range_by_corner(tmp_path, order):
    path = full_values(tmp_path)
    records = [("ss_cold", 1, -10.4), ("ss_cold", 2, -21.0), ("ss_hot", 1, -6.1), ("ss_hot", 2, -4.4)][::order]
    with open(path, "a") as handle:
        for corner, sample, value in records:
            handle.write(f"reset_offset_mismatch,{corner} sample {sample},{value},mV,schematic\n")
    values = datasheet_table.read_values([path])
    text = datasheet_table.characteristics(values, datasheet_table.read_limits(), {}, "run")
    lines = [row for row in text.splitlines() if row.startswith("| S minus IN 0.2 us after the reset (mV) | +-20 mV | ss_")]
    assert lines == ["| S minus IN 0.2 us after the reset (mV) | +-20 mV | ss_cold | 2 | -21 | -10.4 | no |",
                     "| S minus IN 0.2 us after the reset (mV) | +-20 mV | ss_hot | 2 | -6.1 | -4.4 | yes |"]


def test_read_figures_from_post_logs(tmp_path):
    write(tmp_path / "spec" / "ac" / "tt" / "post.log", "zt_mid_kohm = 204.59\nnot a figure\nbw_mhz = 53.5\n")
    write(tmp_path / "spec" / "ac" / "tt_sample_1" / "post.log", "zt_mid_kohm = 1\n")
    write(tmp_path / "spec" / "testread" / "ss_cold" / "command.log", "testread: running\nzt_read_kohm = 215.81\n")
    figures = datasheet_table.read_figures([str(tmp_path / "spec")])
    assert figures == {"ac": {"tt": {"zt_mid_kohm": 204.59, "bw_mhz": 53.5}},
                       "testread": {"ss_cold": {"zt_read_kohm": 215.81}}}


def test_replace_block_and_markers():
    begin = "<!-- generated pins: doc/datasheet_table.py -->"
    end = "<!-- end of generated pins -->"
    text = f"before\n{begin}\nold\n{end}\nafter\n"
    assert datasheet_table.replace_block(text, "pins", "new") == f"before\n{begin}\nnew\n{end}\nafter\n"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_block("no markers", "pins", "new")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_block(text + text, "pins", "new")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.replace_block(f"{end}\n{begin}\n", "pins", "new")


def pin_record(path, sleep=(10.0e-6, 0.58, 0.0, 1.05), awake=(12.0e-6, 0.60, 0.36, 0.62)):
    """A channel record that steps at RX_EN: IBIAS current and voltage, IN, OUT."""
    time = np.linspace(0, 1.45e-6, 14501)
    enable = 400.05e-9
    columns = [time, np.full(time.shape, 1.2), np.where(time < enable, 0.0, 1.2)]
    columns += [np.where(time < enable, before, after) for before, after in zip(sleep, awake)]
    header = "time supply rx_enable ibias_current ibias_voltage input output"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return str(path)


def test_pin_figures_known_record(tmp_path):
    figures = post.pin_figures(pin_record(tmp_path / "pins.dat"))
    assert figures["ibias_sleep_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["ibias_awake_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["ibias_sleep_mv"] == pytest.approx(580.0, rel=1e-3)
    assert figures["ibias_shift_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["in_awake_mv"] == pytest.approx(360.0, rel=1e-3)
    assert figures["out_sleep_mv"] == pytest.approx(1050.0, rel=1e-3)
    assert figures["out_awake_mv"] == pytest.approx(620.0, rel=1e-3)


def test_pin_figures_refuse_missing_short_and_unnamed_records(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.pin_figures(str(tmp_path / "none.dat"))
    path = tmp_path / "short.dat"
    pin_record(path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3000]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.pin_figures(str(path))
    path.write_text("\n".join([lines[0].replace("ibias_current", "current")] + lines[1:]) + "\n")
    with pytest.raises(measure.MeasureError):
        post.pin_figures(str(path))


def pin_logs(folder):
    """post.log of the channel bench at every corner."""
    for corner in datasheet_table.CORNERS:
        log = folder / "channel" / corner / "spec" / "channel" / corner / "post.log"
        write(log, "ibias_sleep_ua = 10.09\nibias_awake_ua = 10.09\nibias_sleep_mv = 580.4\n"
                   "ibias_shift_mv = 0.02\nin_awake_mv = 361\nout_sleep_mv = 1049\nout_awake_mv = 624.8\n")
    return [str(folder / "channel" / corner / "spec") for corner in datasheet_table.CORNERS]


def test_pin_table_from_logs(tmp_path):
    figures = datasheet_table.read_figures(pin_logs(tmp_path))
    text = datasheet_table.pin_table(figures, "a test run")
    assert "channel bench of a test run" in text
    assert "| IBIAS current, sleep (uA) | 10.09 | 10.09 | 10.09 | 10.09 | 10.09 |" in text
    assert datasheet_table.pin_table({}, "a test run") is None


def test_wake_record_settling(tmp_path):
    # OUT falls from 1.05 V to 0.62 V with a 10 ns time constant, starting at RX_EN
    folder = tmp_path / "channel" / "tt" / "spec" / "channel" / "tt"
    folder.mkdir(parents=True)
    time = np.linspace(0, 1.85e-6, 185001)
    enable = 400.05e-9
    tau = 10e-9
    output = 0.62 + np.where(time < enable, 0.43, 0.43 * np.exp(-(time - enable) / tau))
    rows = np.column_stack([time, np.full(time.shape, 1.2), np.full(time.shape, 1e-6), output,
                            np.where(time < enable, 0.0, 1.2), np.zeros(time.shape)])
    header = "time supply supply_current output rx_enable element_current"
    np.savetxt(folder / "channel.dat", rows, header=header, comments="")
    _, edge, settle, level = plot_datasheet.wake_record(str(tmp_path))
    assert edge == pytest.approx(enable, abs=0.2e-9)
    assert settle == pytest.approx(tau * math.log(0.43 / 5e-3), rel=0.01)
    assert level == pytest.approx(0.62, abs=1e-6)


def test_plots_refuse_a_missing_run(tmp_path):
    assert plot_datasheet.main(["plot_datasheet.py", str(tmp_path), str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_logic_table_judges_once_and_reports_the_rx_en_window(tmp_path):
    rows = {"logic_bench": 0, "logic_reset": 0, "flow_violations": 0, "setup_slow": 1.009,
            "hold_slow": 0.269, "setup_fast": 1.599, "hold_fast": -0.05}
    path = write(tmp_path / "spec" / "values.csv",
                 HEADER + "".join(f"{row},tt,{value},u,configured\n" for row, value in rows.items()))
    values = datasheet_table.read_values([path])
    figures = {"flow": {"tt": {"rx_en_setup_ns": 0.99, "rx_en_hold_ns": -0.14}}}
    text = datasheet_table.logic_table(values, datasheet_table.read_limits(), figures, "a test run")
    assert table_line(text, "Setup slack, slow corner") == ["Setup slack, slow corner (ns)", ">= 0 ns", "1.009", "yes"]
    assert table_line(text, "Hold slack, fast corner") == ["Hold slack, fast corner (ns)", ">= 0 ns", "-0.05", "no"]
    assert table_line(text, "RX_EN hold after the falling edge of CLK") == [
        "RX_EN hold after the falling edge of CLK (ns)", "", "-0.14", ""]
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.logic_table(values, datasheet_table.read_limits(), {}, "a test run")


def test_corner_caps_from_the_locked_limits():
    caps = datasheet_table.corner_caps()
    assert caps == {"tt": "typ", "ss_cold": "wcs", "ss_hot": "wcs", "ff_cold": "bcs", "ff_hot": "bcs"}


def test_injector_table_from_the_committed_record():
    _, record = datasheet_table.tester.nominal()
    text = datasheet_table.injector_table()
    assert "| Drawn Cinj, cap_cmim | 1.8 um x 1.8 um |" in text
    # 1.5 fF/um^2 x 3.24 um^2 + 40 aF/um x 7.2 um
    assert "| Kit model at typical, area and perimeter | 5.148 fF |" in text
    assert f"| Nominal Cinj of the read equation | {record['effective_ff']:.3f} fF |" in text


def budget_run(tmp_path, ss_cold=1.0, samples=(0.9, 1.1)):
    values = {"testread": {corner: (value, "dB") for corner, value in
                           zip(datasheet_table.CORNERS, [0.2, ss_cold, 0.9, -0.6, -0.55])}}
    values["testread_mismatch_ss_cold"] = {f"ss_cold sample {k}": (value, "dB") for k, value in enumerate(samples, 1)}
    figures = {"testread": {corner: {"read_noise_db": 0.08} for corner in datasheet_table.CORNERS}}
    return values, figures


@pytest.mark.parametrize("samples", [(0.9, 1.1), (1.1, 0.9)])
def test_budget_table_sums_and_limit(tmp_path, samples):
    values, figures = budget_run(tmp_path, samples=samples)
    text = datasheet_table.budget_table(values, figures, "a test run")
    assert "testread bench of a test run" in text
    assert "| Mismatch | -0.10 | +0.10 |" in text
    assert "| Noise, averaged | -0.06 | +0.06 |" in text
    rows = [line.split("|") for line in text.splitlines() if line.startswith("| ") and "(dB)" not in line]
    terms = [row for row in rows if row[1].strip() not in ("Sum", "Term", "---")]
    high = sum(float(row[3]) for row in terms)
    total = [row for row in rows if row[1].strip() == "Sum"][0]
    assert float(total[3]) == pytest.approx(high, abs=0.03)
    limit = float(text.split("Zt_read >= ")[1].split(" kOhm")[0])
    assert limit == pytest.approx(120 * 10 ** (float(total[3]) / 20), rel=0.005)


def test_budget_table_needs_every_corner(tmp_path):
    values, figures = budget_run(tmp_path)
    del figures["testread"]["ff_hot"]
    assert datasheet_table.budget_table(values, figures, "run") is None
    values, figures = budget_run(tmp_path)
    del values["testread"]["tt"]
    assert datasheet_table.budget_table(values, figures, "run") is None


def test_main_refuses_an_unknown_block(tmp_path):
    path = full_values(tmp_path)
    assert datasheet_table.main([path, "--run", "run", "--blocks", "nonsense"]) == 1


def test_budget_table_counts_a_sample_of_both_rows_once(tmp_path):
    values, figures = budget_run(tmp_path)
    values["testread_mismatch"] = dict(values["testread_mismatch_ss_cold"])
    text = datasheet_table.budget_table(values, figures, "run")
    assert "mismatch samples 2 at ss_cold" in text
