"""Capacitor array and resistor bodies of the drawn tia, read from build/gds/tia.gds."""

import re
import subprocess
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "tia.gds"
SCHEMATIC = ROOT / "cells" / "fbnet.spice"

MIM, METAL5, TOPVIA1, TOPMETAL1, VMIM, POLYRES = (36, 0), (67, 0), (125, 0), (126, 0), (129, 0), (128, 0)
EXACT = 1e-3


def schematic():
    devices = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        sizes = dict(word.lower().split("=") for word in words if "=" in word)
        devices[words[0].upper()] = {key: float(re.sub("u$", "", value)) for key, value in sizes.items()
                                     if key in ("w", "l")}
    return devices


@pytest.fixture(scope="module")
def layout():
    print("test_layout: make layout")
    subprocess.run(["make", "layout"], cwd=ROOT, check=True)
    assert GDS.exists(), f"{GDS} was not built"
    cell = gdstk.read_gds(str(GDS)).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        (x0, y0), (x1, y1) = polygon.bounding_box()
        shapes.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))
    print(f"test_layout: read {GDS.name}, {sum(len(found) for found in shapes.values())} shapes")
    return shapes


def touch(a, b):
    return a[0] <= b[2] + EXACT and b[0] <= a[2] + EXACT and a[1] <= b[3] + EXACT and b[1] <= a[3] + EXACT


def inside(inner, outer):
    return (inner[0] >= outer[0] - EXACT and inner[1] >= outer[1] - EXACT
            and inner[2] <= outer[2] + EXACT and inner[3] <= outer[3] + EXACT)


def nets(shapes):
    # join Metal5 and TopMetal1 rectangles that touch, and the two through TopVia1
    items = [(layer, rect) for layer in (METAL5, TOPMETAL1, TOPVIA1) for rect in shapes.get(layer, [])]
    parent = list(range(len(items)))

    def find(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    for a in range(len(items)):
        for b in range(a + 1, len(items)):
            layers = {items[a][0], items[b][0]}
            if len(layers) == 1 and TOPVIA1 in layers or layers == {METAL5, TOPMETAL1}:
                continue
            if touch(items[a][1], items[b][1]):
                parent[find(a)] = find(b)
    return {(layer, rect): find(k) for k, (layer, rect) in enumerate(items)}


@pytest.fixture(scope="module")
def array(layout):
    unit = schematic()["XC1"]
    mims = [rect for rect in layout[MIM]
            if abs(rect[2] - rect[0] - unit["w"]) < EXACT and abs(rect[3] - rect[1] - unit["l"]) < EXACT]
    net = nets(layout)
    units = []
    for mim in mims:
        bottom = [rect for rect in layout[METAL5] if inside(mim, rect) and (rect[2] - rect[0]) < 2 * unit["w"]]
        plate = [rect for rect in layout[TOPMETAL1] if inside(rect, mim)]
        assert len(bottom) == 1 and len(plate) == 1, f"unit at {mim[:2]} has no single bottom or top plate"
        units.append({"mim": mim, "centre": ((mim[0] + mim[2]) / 2, (mim[1] + mim[3]) / 2),
                      "bottom": net[(METAL5, bottom[0])], "top": net[(TOPMETAL1, plate[0])],
                      "plate": plate[0], "metal": bottom[0]})
    ground = max({u["bottom"] for u in units}, key=lambda n: sum(u["bottom"] == n for u in units))
    c1 = [u for u in units if u["bottom"] != ground]
    assert len(c1) == 1, f"{len(c1)} units have a bottom plate off VSS, C1 alone should"
    c2 = [u for u in units if u["top"] == c1[0]["bottom"]]
    dummies = [u for u in units if u["top"] == ground]
    print(f"test_layout: {len(units)} units, C1, {len(c2)} C2 units, {len(dummies)} dummies")
    return {"units": units, "c1": c1[0], "c2": c2, "dummies": dummies}


def test_c2_count(array):
    expected = sum(name.startswith("XC2") for name in schematic())
    assert len(array["c2"]) == expected, f"{len(array['c2'])} C2 units drawn, cells/fbnet.spice has {expected}"
    assert len(array["units"]) == 1 + len(array["c2"]) + len(array["dummies"]), "a unit is neither C1, C2 nor a dummy"


def test_c2_centroid_on_c1(array):
    c2 = array["c2"]
    x = sum(u["centre"][0] for u in c2) / len(c2)
    y = sum(u["centre"][1] for u in c2) / len(c2)
    cx, cy = array["c1"]["centre"]
    print(f"test_layout: C2 centroid ({x:.3f}, {y:.3f}), C1 ({cx:.3f}, {cy:.3f})")
    assert abs(x - cx) <= 0.01 and abs(y - cy) <= 0.01, \
        f"C2 centroid is off C1 by ({x - cx:.3f}, {y - cy:.3f}) um"


def test_active_units_surrounded(array):
    centres = [u["centre"] for u in array["units"]]
    steps = sorted({round(abs(a[0] - b[0]), 3) for a in centres for b in centres} - {0.0})
    pitch = steps[0]
    for unit in [array["c1"]] + array["c2"]:
        x, y = unit["centre"]
        for dx in (-1, 0, 1):
            for dy in (-1, 0, 1):
                if dx == dy == 0:
                    continue
                found = any(abs(c[0] - x - dx * pitch) < 0.01 and abs(c[1] - y - dy * pitch) < 0.01 for c in centres)
                assert found, f"active unit at ({x:.2f}, {y:.2f}) has no neighbour at ({dx}, {dy})"


def test_units_equal(layout, array):
    def relative(unit, rects):
        x0, y0 = unit["mim"][:2]
        return sorted((round(r[0] - x0, 3), round(r[1] - y0, 3), round(r[2] - x0, 3), round(r[3] - y0, 3))
                      for r in rects)

    patterns = set()
    for unit in array["units"]:
        cuts = [rect for rect in layout[VMIM] if inside(rect, unit["mim"])]
        patterns.add((tuple(relative(unit, cuts)), tuple(relative(unit, [unit["plate"]])),
                      tuple(relative(unit, [unit["metal"]]))))
    assert len(patterns) == 1, f"the units are drawn {len(patterns)} different ways"


def test_resistor_bodies(layout):
    devices = schematic()
    drawn = sorted((min(r[2] - r[0], r[3] - r[1]), max(r[2] - r[0], r[3] - r[1])) for r in layout[POLYRES])
    names = sorted((name for name in devices if name in ("XRF", "XRD")), key=lambda name: devices[name]["l"])
    assert len(drawn) == len(names), f"{len(drawn)} rppd bodies drawn, cells/fbnet.spice has {len(names)}"
    for name, (width, length) in zip(names, drawn):
        want = devices[name]
        print(f"test_layout: {name} body {width:.3f} um x {length:.3f} um")
        assert abs(width / want["w"] - 1) <= 1e-3 and abs(length / want["l"] - 1) <= 1e-3, \
            f"rppd body {name} drawn {width:.3f} um x {length:.3f} um, cells/fbnet.spice {want['w']:g} um x {want['l']:g} um"


NOFILL_GDS = ROOT / "build" / "gds" / "tia_nofill.gds"
METALS_NOFILL = [(8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23)]


def test_nofill_covers_array_and_input(layout, array):
    assert NOFILL_GDS.exists(), f"{NOFILL_GDS} was not built"
    markers = {}
    for polygon in gdstk.read_gds(str(NOFILL_GDS)).top_level()[0].get_polygons():
        (x0, y0), (x1, y1) = polygon.bounding_box()
        markers.setdefault((polygon.layer, polygon.datatype), []).append((x0, y0, x1, y1))

    # every capacitor unit with its ring, the dummy element, Cinj and the IN pin's column
    units = [u["mim"] for u in array["units"]]
    box = (min(r[0] for r in units), min(r[1] for r in units), max(r[2] for r in units), max(r[3] for r in units))
    ring = [rect for rect in layout[METAL5]
            if (rect[2] - rect[0] > 0.9 * (box[2] - box[0]) or rect[3] - rect[1] > 0.9 * (box[3] - box[1])) and inside(rect, (
                box[0] - 6, box[1] - 6, box[2] + 6, box[3] + 6)) and not inside(rect, box)]
    assert len(ring) >= 4, f"{len(ring)} Metal5 ring sides found around the capacitor array"
    injector = [rect for rect in layout[MIM] if 1.5 < rect[2] - rect[0] < 9.0]
    assert len(injector) == 2, f"{len(injector)} MIMs of the dummy element and Cinj found"
    pins = sorted(layout.get((30, 2), []), key=lambda rect: rect[0])
    assert pins, "no Metal3 pin shapes"
    guarded = units + ring + injector + [pins[-1]]
    for layer in METALS_NOFILL:
        areas = markers.get(layer, [])
        assert areas, f"no no-fill marker on layer {layer[0]}/{layer[1]}"
        for rect in guarded:
            assert any(inside(rect, area) for area in areas), \
                f"layer {layer[0]}/{layer[1]}: ({rect[0]:.2f}, {rect[1]:.2f}) to ({rect[2]:.2f}, {rect[3]:.2f}) is open to fill"
    print(f"test_layout: {len(guarded)} shapes under no-fill on {len(METALS_NOFILL)} metals")
