"""Tests of the sizing sweeps, parsers and lookups."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sizing import kit, mos, pseudo, spice, table  # noqa: E402

# Hand-written ngspice print output: two pages, a marker, warnings between
PRINTED = """\
Note: No compatibility mode selected!
block vds=0.3 vsb=0
                                   nmos gm/ID sweep
                 DC transfer characteristic  Sun Dec 20 16:49:46  2026
--------------------------------------------------------------------------------
Index   vgs             id              gm
--------------------------------------------------------------------------------
0\t5.000000e-01\t2.000000e-04\t2.400000e-03\t
1\t5.100000e-01\t2.250000e-04\t2.500000e-03\t

Index   vgs             id              gm
--------------------------------------------------------------------------------
2\t5.200000e-01\t2.500000e-04\t2.600000e-03\t
block vds=0.6 vsb=0.4
Index   vgs             id
0\t-1.000000e-01\t3.5e-9\t
"""

MEASURED = """\
tplh0               =  1.393644e-10 targ=  7.393644e-10 trig=  6.000000e-10
Error: no such vector tfall9
tphl0 = 1.346192e-10
"""


def test_parse_print_pages_and_blocks():
    blocks = spice.split_blocks(PRINTED)
    assert [labels for labels, _ in blocks] == [{"vds": "0.3", "vsb": "0"},
                                                {"vds": "0.6", "vsb": "0.4"}]
    first = spice.parse_print(blocks[0][1])
    assert list(first) == ["vgs", "id", "gm"]
    np.testing.assert_allclose(first["vgs"], [0.50, 0.51, 0.52])
    np.testing.assert_allclose(first["id"], [2.0e-4, 2.25e-4, 2.5e-4])
    # Check gm/ID of the known middle row: 2.5 mS / 225 uA
    assert first["gm"][1] / first["id"][1] == pytest.approx(11.111, rel=1e-4)
    second = spice.parse_print(blocks[1][1])
    assert second["vgs"][0] == -0.1 and second["id"][0] == 3.5e-9


def test_parse_print_rejects_short_row_and_empty_text():
    with pytest.raises(spice.SimulationError):
        spice.parse_print("Index   vgs   id\n0\t0.5\t\n")
    with pytest.raises(spice.SimulationError):
        spice.parse_print("Note: No compatibility mode selected!\n")


def test_parse_values():
    values = spice.parse_values(MEASURED, ("tplh0", "tphl0"))
    assert values["tplh0"] == pytest.approx(139.3644e-12)
    assert values["tphl0"] == pytest.approx(134.6192e-12)
    with pytest.raises(spice.SimulationError):
        spice.parse_values(MEASURED, ("tfall9",))


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_sweep_point_gm_two_ways(device):
    # Fail, not skip, without ngspice
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subject = mos.DEVICES[device]
    corner = kit.corner_named("tt")
    deck = mos.deck(subject, corner, 0.3, start=0.49, stop=0.51, step=0.01)
    folder = kit.RUNS / "tests" / f"gm_{device}"
    output = spice.run(deck, folder, f"gm_{device}")
    labels, text = spice.split_blocks(output)[0]
    printed = spice.parse_print(text)
    np.testing.assert_allclose(printed["vgs"], [0.49, 0.50, 0.51], atol=1e-9)
    current, gm = printed["id"], printed["gm"]
    # Compare the model's gm with the central difference of ID
    slope = (current[2] - current[0]) / 0.02
    assert slope > 0 and gm[1] > 0
    assert gm[1] / slope == pytest.approx(1.0, rel=0.05)
    assert 1.0 < gm[1] / current[1] < 40.0
    # Check the table rows built from the same sweep
    rows = mos.rows(0.3, float(labels["vds"]), float(labels["vsb"]), printed)
    ratio = rows[1, mos.COLUMNS.index("gm_id_per_V")]
    assert ratio == pytest.approx(slope / current[1], rel=0.05)


def synthetic(path, columns=mos.COLUMNS):
    """Write a table whose answers are known: linear, and exponential ID/W."""
    vgs = np.round(np.arange(0.2, 0.8001, 0.1), 3)
    known = {
        "vgs_V": vgs,
        "gm_id_per_V": 30 - 25 * vgs,
        "gm_gds": 50 - 40 * vgs,
        "id_w_A_per_m": np.exp(10 * vgs),
        "id_A": np.exp(10 * vgs) * 1e-5,
        "ft_Hz": 1e9 * np.exp(2 * vgs),
        "cgg_w_fF_per_um": 1 + vgs,
        "cgd_w_fF_per_um": 0.3 + 0 * vgs,
        "vdsat_V": 0.05 + 0.5 * vgs,
        "vth_V": 0.3 + 0 * vgs,
        "gmb_gm": 0.2 + 0 * vgs,
        "l_um": 0.5 + 0 * vgs,
        "vds_V": 0.3 + 0 * vgs,
        "vsb_V": 0 * vgs,
    }
    rows = np.column_stack([known[name] for name in columns])
    table.write(path, "test", columns, rows)


def test_lookup_interpolates_between_points(tmp_path):
    synthetic(tmp_path / "nmos_tt.csv")
    # Query gm/ID 18.75 between rows 0.4 and 0.5 V: VGS = 0.45 V
    point = table.lookup("nmos", "tt", 0.5, 18.75, vds=0.3, vsb=0.0, directory=tmp_path)
    assert point["vgs_V"] == pytest.approx(0.45)
    assert point["gm_gds"] == pytest.approx(32.0)
    assert point["vdsat_V"] == pytest.approx(0.275)
    assert point["id_w_A_per_m"] == pytest.approx(np.exp(4.5))
    assert point["ft_Hz"] == pytest.approx(1e9 * np.exp(0.9))
    width = table.width_um("nmos", "tt", 0.5, 18.75, 1e-3, directory=tmp_path)
    assert width == pytest.approx(1e-3 / np.exp(4.5) * 1e6)


@pytest.mark.parametrize("gm_id", [9.0, 26.0])
def test_lookup_outside_range_raises(tmp_path, gm_id):
    synthetic(tmp_path / "nmos_tt.csv")
    with pytest.raises(table.TableError, match="outside the swept range"):
        table.lookup("nmos", "tt", 0.5, gm_id, directory=tmp_path)


def test_lookup_unswept_bias_raises(tmp_path):
    synthetic(tmp_path / "nmos_tt.csv")
    with pytest.raises(table.TableError, match="not swept"):
        table.lookup("nmos", "tt", 0.5, 15, vds=0.45, directory=tmp_path)
    with pytest.raises(table.TableError, match="not swept"):
        table.lookup("nmos", "tt", 0.35, 15, directory=tmp_path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(table.TableError, match="missing"):
        table.lookup("nmos", "tt", 0.5, 15, directory=tmp_path)


def test_garbled_row_raises(tmp_path):
    path = tmp_path / "nmos_tt.csv"
    synthetic(path)
    lines = path.read_text().splitlines()
    fields = lines[4].split(",")
    fields[mos.COLUMNS.index("vgs_V")] = "0.4x"
    lines[4] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="not a number"):
        table.lookup("nmos", "tt", 0.5, 15, directory=tmp_path)


def test_short_row_raises(tmp_path):
    path = tmp_path / "nmos_tt.csv"
    synthetic(path)
    lines = path.read_text().splitlines()
    lines[5] = ",".join(lines[5].split(",")[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="fields for"):
        table.lookup("nmos", "tt", 0.5, 15, directory=tmp_path)


def test_missing_column_raises(tmp_path):
    synthetic(tmp_path / "nmos_tt.csv", [name for name in mos.COLUMNS if name != "ft_Hz"])
    with pytest.raises(table.TableError, match="lacks columns ft_Hz"):
        table.lookup("nmos", "tt", 0.5, 15, directory=tmp_path)


def test_empty_table_raises(tmp_path):
    (tmp_path / "nmos_tt.csv").write_text("# generated by sizing/mos.py; do not edit\n")
    with pytest.raises(table.TableError, match="empty"):
        table.lookup("nmos", "tt", 0.5, 15, directory=tmp_path)


def pseudo_table(path):
    """Write a pair table whose answers are known: R doubles every 0.1 V."""
    rows = []
    for width in (1.0, 10.0):
        for length in (0.13, 8.0):
            for level in (0.2, 0.3, 0.4):
                base = 1e8 * length / width * 2 ** ((level - 0.2) / 0.1)
                rows.append([width, length, level, base, 1e3 * base])
    table.write(path, "pseudo", pseudo.COLUMNS, np.array(rows))


def test_pair_resistance_interpolates_in_log(tmp_path):
    pseudo_table(tmp_path / "pseudo_tt.csv")
    # Halfway in level is the geometric mean: 2^0.5 above the lower row
    value = pseudo.resistance("nmos", "tt", 10.0, 8.0, 0.25, directory=tmp_path)
    assert value == pytest.approx(8e7 * 2 ** 0.5)
    assert pseudo.resistance("pmos", "tt", 1.0, 0.13, 0.4, directory=tmp_path) == pytest.approx(1.3e10 * 4)


def test_pair_resistance_refuses_unswept_sizes_and_levels(tmp_path):
    pseudo_table(tmp_path / "pseudo_tt.csv")
    with pytest.raises(pseudo.PairError, match="not swept"):
        pseudo.resistance("nmos", "tt", 5.0, 8.0, 0.3, directory=tmp_path)
    with pytest.raises(pseudo.PairError, match="outside"):
        pseudo.resistance("nmos", "tt", 10.0, 8.0, 0.5, directory=tmp_path)
    with pytest.raises(pseudo.PairError, match="unknown device"):
        pseudo.resistance("npn", "tt", 10.0, 8.0, 0.3, directory=tmp_path)
    with pytest.raises(table.TableError, match="missing"):
        pseudo.resistance("nmos", "ss_cold", 10.0, 8.0, 0.3, directory=tmp_path)


def test_pair_resistance_matches_a_dc_step():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = kit.corner_named("tt")
    rows = pseudo.sweep("tt", "nmos", 10.0)
    chosen = rows[(rows[:, 1] == 8.0) & (np.abs(rows[:, 2] - 0.4) < 1e-9)]
    assert len(chosen) == 1
    # Step the far end 2 mV either side of 0.4 V and take the slope of the current
    lines = spice.header("pair dc step", corner) + pseudo.pair_lines("nmos", 10.0, 8.0)[:2]
    lines += ["vnode a 0 0.4", "vfar tn" + pseudo.label(10.0, 8.0) + " 0 0.4"]
    commands = ["dc vfar 0.398 0.402 0.004", "print i(vfar)"]
    folder = kit.RUNS / "tests" / "pair_step"
    printed = spice.parse_print(spice.split_blocks("block step=1\n" + spice.run(
        lines + spice.control(commands), folder, "pair_step"))[0][1])
    current = printed["i(vfar)"]
    slope = abs(current[1] - current[0]) / 0.004
    assert 1 / slope == pytest.approx(chosen[0, 3], rel=0.1)
