# Transimpedance core layout
import json
import os
import re
import subprocess
import sys

import gdstk

OUTPUT = "build/gds/tia.gds"
NOFILL_OUTPUT = "build/gds/tia_nofill.gds"
DEVICE_FOLDER = "build/gds/tia_devices"
SCHEMATICS = {"fbnet": "cells/fbnet.spice", "core_amp": "cells/core_amp.spice", "injector": "cells/injector.spice"}
SCALE = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}


# Device sizes from the schematics
def read_schematics():
    devices = {}
    for block, path in SCHEMATICS.items():
        subcircuit = None
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    subcircuit = words[1]
                    continue
                if words[0].lower() == ".ends" or not words[0].upper().startswith("X"):
                    continue
                if subcircuit != block:
                    raise SystemExit(f"tia: {path}:{number}: {words[0]} lies outside subcircuit {block}")
                model = [word for word in words[1:] if "=" not in word][-1]
                sizes = {"model": model, "ng": 1}
                for word in words[1:]:
                    if "=" not in word:
                        continue
                    key, value = word.lower().split("=", 1)
                    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([munp]?)", value)
                    if match is None:
                        raise SystemExit(f"tia: {path}:{number}: cannot read {word} of {words[0]}")
                    number_value = float(match.group(1))
                    sizes[key] = int(number_value) if key == "ng" else number_value * SCALE[match.group(2)]
                devices[(block, words[0])] = sizes
    return devices


SCHEMATIC = read_schematics()
drawn = set()


def device(block, name, model):
    key = (block, name)
    if key not in SCHEMATIC:
        raise SystemExit(f"tia: {name} not found in {SCHEMATICS[block]}")
    sizes = SCHEMATIC[key]
    if sizes["model"] != model or "w" not in sizes or "l" not in sizes:
        raise SystemExit(f"tia: {name} in {SCHEMATICS[block]} is not a {model} with w and l")
    drawn.add(key)
    return sizes


def group(block, prefix, model):
    names = sorted(name for b, name in SCHEMATIC if b == block and name.startswith(prefix))
    units = [device(block, name, model) for name in names]
    if not units or any((unit["w"], unit["l"]) != (units[0]["w"], units[0]["l"]) for unit in units):
        raise SystemExit(f"tia: the {prefix}* devices of {SCHEMATICS[block]} are missing or unequal")
    return units


def square(sizes, name):
    if abs(sizes["w"] - sizes["l"]) > 1e-9:
        raise SystemExit(f"tia: {name} must be square, it is {sizes['w']:g} um x {sizes['l']:g} um")
    return sizes["w"]


UNIT = square(device("fbnet", "XC1", "cap_cmim"), "XC1")
C2_UNITS = group("fbnet", "XC2", "cap_cmim")
if square(C2_UNITS[0], "XC2") != UNIT:
    raise SystemExit("tia: the C2 units must equal C1")
CF_UNITS = group("fbnet", "XCF", "cap_cmim")
CF_UNIT_SIDE = square(CF_UNITS[0], "XCF")
CINJ_SIDE = square(device("injector", "XCI", "cap_cmim"), "XCI")
CDUMMY_SIDE = square(device("injector", "XCD", "cap_cmim"), "XCD")
CRI_SIDE = square(device("fbnet", "XCRI", "cap_cmim"), "XCRI")
CRM_SIDE = square(device("fbnet", "XCRM", "cap_cmim"), "XCRM")
RF = device("fbnet", "XRF", "rppd")
RD = device("fbnet", "XRD", "rppd")
M5_UNITS = group("fbnet", "XM5", "sg13_lv_nmos")
M5_W, M5_L = M5_UNITS[0]["w"], M5_UNITS[0]["l"]
M2_NG = device("core_amp", "XM2", "sg13_lv_nmos")["ng"]
MK_NG = device("fbnet", "XMK", "sg13_lv_nmos")["ng"]
M3_NG = device("core_amp", "XM3", "sg13_lv_nmos")["ng"]
M4_NG = device("core_amp", "XM4", "sg13_lv_pmos")["ng"]
MS_NG = device("core_amp", "XsleepSwitch", "sg13_lv_pmos")["ng"]
M1_L = device("fbnet", "XM1", "sg13_lv_nmos")["l"]
GROWTH = 1.3
RING_IN, RING_OUT = 1.5, 2.5

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL, MIM = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (36, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
VIAS = [V1, V2, V3, V4, TV1]
NOFILL = [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]

library = gdstk.Library("tia", unit=1e-6, precision=1e-9)
top = library.new_cell("tia")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def hwire(layer, x0, x1, y, width=0.4):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width=0.4):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def pin(net, layer, x, y0, y1, width=0.4):
    # wire to the edge, pin shape and label on the kit's pin and text datatypes
    vwire(layer, x, y0, y1, width)
    inner = y1 - 1.0 if y1 > y0 else y1 + 1.0
    box((layer[0], 2), x - width / 2, inner, x + width / 2, y1)
    top.add(gdstk.Label(net, (x, (inner + y1) / 2), layer=layer[0], texttype=25))


def via(x, y, lower, upper, cuts=1, along="y"):
    # cuts in a row along x or y; every pad encloses the widest row it touches
    first, last = METALS.index(lower), METALS.index(upper)
    pitches = []
    for level in range(first, last):
        cut = 0.42 if VIAS[level] == TV1 else 0.19
        pitch = cut + (0.42 if VIAS[level] == TV1 else 0.22)
        pitches.append(pitch)
        for k in range(cuts):
            offset = (k - (cuts - 1) / 2) * pitch
            cx, cy = (x + offset, y) if along == "x" else (x, y + offset)
            box(VIAS[level], cx - cut / 2, cy - cut / 2, cx + cut / 2, cy + cut / 2)
    for level in range(first, last + 1):
        metal = METALS[level]
        if metal == TM1:
            half = 0.82
        elif metal == M5 and upper == TM1:
            half = 0.31
        elif metal == M1:
            half = 0.15
        else:
            half = 0.2
        touching = [pitches[k] for k in (level - first - 1, level - first) if 0 <= k < len(pitches)]
        stretch = (cuts - 1) * max(touching) / 2
        across, length = half, half + stretch
        if along == "x":
            box(metal, x - length, y - across, x + length, y + across)
        else:
            box(metal, x - across, y - length, x + across, y + length)


def tap(x0, y0, x1, y1, well=False):
    box(ACTIV, x0, y0, x1, y1)
    if not well:
        box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.28 - 0.16) / 0.36) + 1)
    start = (length - (count - 1) * 0.36) / 2
    for k in range(count):
        along = start + k * 0.36
        cx, cy = (x0 + along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + along)
        box(CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if horizontal:
        box(M1, x0 + start - 0.13, (y0 + y1) / 2 - 0.2, x1 - start + 0.13, (y0 + y1) / 2 + 0.2)
    else:
        box(M1, (x0 + x1) / 2 - 0.2, y0 + start - 0.13, (x0 + x1) / 2 + 0.2, y1 - start + 0.13)


# Device cells from the kit's PCells
def um(value):
    return f"{round(value, 4):g}u"


def mos_cell(block, name, model="sg13_lv_nmos", extra=0):
    sizes = device(block, name, model)
    per_finger = sizes["w"] / sizes["ng"]
    fingers = sizes["ng"] + extra
    return ["nmos" if model.endswith("nmos") else "pmos",
            {"w": um(per_finger * fingers), "l": um(sizes["l"]), "ng": fingers}]


def capacitor(side):
    return ["cmim", {"w": um(side), "l": um(side)}]


def resistor(sizes):
    return ["rppd", {"w": um(sizes["w"]), "l": um(sizes["l"]), "b": 0}]


PMOS = "sg13_lv_pmos"
DEVICES = {
    "unit": capacitor(UNIT),
    "cf": capacitor(CF_UNIT_SIDE),
    "cinj": capacitor(CINJ_SIDE),
    "cdummy": capacitor(CDUMMY_SIDE),
    "rf": resistor(RF),
    "rd": resistor(RD),
    "m5": ["nmos", {"w": um(len(M5_UNITS) * M5_W), "l": um(M5_L), "ng": len(M5_UNITS)}],
    "m1": mos_cell("fbnet", "XM1"),
    "mk": mos_cell("fbnet", "XMK"),
    "mcs": mos_cell("fbnet", "XsourceClamp"),
    "mcg": mos_cell("fbnet", "XgateClamp"),
    "en_n": mos_cell("fbnet", "XenableN"),
    "en_p": mos_cell("fbnet", "XenableP", PMOS),
    "mrn": mos_cell("fbnet", "XresetSwitch"),
    "mmn": mos_cell("fbnet", "XmidpointSwitch"),
    "cri": capacitor(CRI_SIDE),
    "crm": capacitor(CRM_SIDE),
    "rst_n": mos_cell("fbnet", "XresetInputN"),
    "rst_p": mos_cell("fbnet", "XresetInputP", PMOS),
    "rst_d_n": mos_cell("fbnet", "XresetDriveN"),
    "rst_d_p": mos_cell("fbnet", "XresetDriveP", PMOS),
    "rst_b_n": mos_cell("fbnet", "XresetBarN"),
    "rst_b_p": mos_cell("fbnet", "XresetBarP", PMOS),
    "m2": mos_cell("core_amp", "XM2", extra=2),
    "m3": mos_cell("core_amp", "XM3"),
    "m4": mos_cell("core_amp", "XM4", PMOS),
    "ms": mos_cell("core_amp", "XsleepSwitch", PMOS),
    "amp_n": mos_cell("core_amp", "XenableN"),
    "amp_p": mos_cell("core_amp", "XenableP", PMOS),
    "mt": mos_cell("injector", "XplateTest"),
    "mg": mos_cell("injector", "XplateGround"),
    "md": mos_cell("injector", "XdummySwitch"),
    "inj_n": mos_cell("injector", "XinjectN"),
    "inj_p": mos_cell("injector", "XinjectP", PMOS),
}
missing = sorted(name for key in SCHEMATIC if key not in drawn for name in [f"{key[1]} ({SCHEMATICS[key[0]]})"])
if missing:
    raise SystemExit(f"tia: no place in the layout for {', '.join(missing)}")


def make_devices():
    # KLayout can fail to load the kit's library and still exit with 0, so old device
    # files are removed first and every new one must exist afterwards. The kit's PCell
    # library writes fixed file names into the temporary folder, so each build gets its own.
    scratch = os.path.abspath(os.path.join(DEVICE_FOLDER, "tmp"))
    os.makedirs(scratch, exist_ok=True)
    for name in os.listdir(DEVICE_FOLDER):
        if name.endswith(".gds"):
            os.remove(os.path.join(DEVICE_FOLDER, name))
    spec = os.path.join(DEVICE_FOLDER, "devices.json")
    with open(spec, "w") as handle:
        json.dump(DEVICES, handle, indent=1)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment["TMPDIR"] = scratch
    here = os.path.dirname(os.path.abspath(__file__))
    subprocess.run(["klayout", "-zz", "-r", os.path.join(here, "pcells.py"),
                    "-rd", f"spec={spec}", "-rd", f"out={DEVICE_FOLDER}"],
                   check=True, env=environment)
    cells = {}
    for name in DEVICES:
        path = os.path.join(DEVICE_FOLDER, f"{name}.gds")
        if not os.path.exists(path):
            raise SystemExit(f"tia: the PCell run wrote no {path}")
        source = gdstk.read_gds(path)
        cell = source.top_level()[0]
        cell.name = f"tia_{name}"
        library.add(cell)
        cells[name] = cell
    return cells


def boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


def active(cell):
    return max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))


class Mos:
    # gates vertical, source and drain stripes sorted left to right

    def __init__(self, cell, x, y):
        top.add(gdstk.Reference(cell, (x, y)))
        self.x, self.y = x, y
        area = active(cell)
        self.x0, self.x1 = x + area[0], x + area[2]
        self.top = y + area[3]
        stripes = [b for b in boxes(cell, M1) if b[3] - b[1] > 0.25]
        self.stripes = [x + (b[0] + b[2]) / 2 for b in stripes]
        self.gates = [(x + b[0], x + b[2]) for b in boxes(cell, GATPOLY)]

    def gate(self, fingers, side, reach=0.0):
        left = min(self.gates[k][0] for k in fingers)
        right = max(self.gates[k][1] for k in fingers)
        middle = (left + right) / 2
        left, right = min(left, middle - 0.15), max(right, middle + 0.15)
        if side == "bottom":
            poly = (self.y - 0.46, self.y - 0.12)
            cut = (self.y - 0.39, self.y - 0.23)
            metal = (self.y - 0.44 - reach, self.y - 0.18)
        else:
            poly = (self.top + 0.12, self.top + 0.46)
            cut = (self.top + 0.23, self.top + 0.39)
            metal = (self.top + 0.18, self.top + 0.44 + reach)
        box(GATPOLY, left, poly[0], right, poly[1])
        count = max(1, int((right - left - 0.30) / 0.36) + 1)
        start = (left + right) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            cx = start + k * 0.36
            box(CONT, cx - 0.08, cut[0], cx + 0.08, cut[1])
        mleft, mright = min(left, middle - 0.25), max(right, middle + 0.25)
        box(M1, mleft, metal[0], mright, metal[1])
        return (mleft, metal[0], mright, metal[1])

    def extend(self, index, y):
        x = self.stripes[index]
        box(M1, x - 0.08, min(y, self.y), x + 0.08, max(y, self.top))

    def via(self, index, y, upper=M2, cuts=1):
        x = self.stripes[index]
        via(x, y, M1, upper, cuts)
        return x


def frame_top():
    # CF sets the top edge of the cell
    cf_top = boxes(gdstk.read_gds(os.path.join(DEVICE_FOLDER, "cf.gds")).top_level()[0], TM1)[0]
    pitch = round(max(CF_UNIT_SIDE + 1.2, cf_top[3] - cf_top[1] + 1.64) + 0.005, 2)
    return -RING_OUT + (len(CF_UNITS) - 1) * pitch + CF_UNIT_SIDE + 1.2, pitch


def build(cells):
    # capacitor array: 7 x 5 units, C1 at the centre, ring of dummies
    plate = UNIT + 1.2
    gap = 3.0
    pitch = plate + gap
    columns, rows = 7, 5
    centre = (3, 2)
    unit_top = boxes(cells["unit"], TM1)[0]
    top_inset = unit_top[0] + 0.6
    c2 = {(1, 3), (2, 3), (3, 3), (5, 3), (2, 2), (4, 2), (5, 2), (1, 1), (2, 1), (3, 1), (5, 1)}
    if len(c2) != len(C2_UNITS):
        raise SystemExit(f"tia: the array holds {len(c2)} C2 units, cells/fbnet.spice has {len(C2_UNITS)}")

    def middle(i, j):
        return i * pitch + plate / 2, j * pitch + plate / 2

    for i in range(columns):
        for j in range(rows):
            top.add(gdstk.Reference(cells["unit"], (i * pitch + 0.6, j * pitch + 0.6)))
    width, height = (columns - 1) * pitch + plate, (rows - 1) * pitch + plate

    # join C2 top plates (S) on TopMetal1
    def bridge(layer, a, b, half):
        (ax, ay), (bx, by) = middle(*a), middle(*b)
        if ay == by:
            box(layer, ax, ay - half, bx, ay + half)
        else:
            box(layer, ax - half, ay, ax + half, by)

    for a, b in [((1, 3), (2, 3)), ((2, 3), (3, 3)), ((2, 3), (2, 2)), ((2, 2), (2, 1)),
                 ((1, 1), (2, 1)), ((2, 1), (3, 1)), ((4, 2), (5, 2)), ((5, 2), (5, 3)), ((5, 2), (5, 1))]:
        bridge(TM1, a, b, 2.0)

    # join VSS bottom plates on Metal5, away from C1 and from under the IN wire; the
    # ring alone joins the outer plates
    skip = {((3, 3), (4, 3)), ((3, 4), (4, 4))}

    def outer(i, j):
        return i in (0, columns - 1) or j in (0, rows - 1)

    for i in range(columns):
        for j in range(rows):
            for b in [(i + 1, j), (i, j + 1)]:
                if b[0] >= columns or b[1] >= rows or centre in ((i, j), b) or ((i, j), b) in skip:
                    continue
                if outer(i, j) and outer(*b):
                    continue
                bridge(M5, (i, j), b, 0.5)

    # Metal5 ring around the array, tied to every outer plate
    # Bridges, stubs and ring are 1 um wide to keep Metal5 under the kit's 60% density.
    ring_in, ring_out = RING_IN, RING_OUT
    box(M5, -ring_out, -ring_out, width + ring_out, -ring_in)
    box(M5, -ring_out, height + ring_in, width + ring_out, height + ring_out)
    box(M5, -ring_out, -ring_out, -ring_in, height + ring_out)
    box(M5, width + ring_in, -ring_out, width + ring_out, height + ring_out)
    for i in range(columns):
        cx = middle(i, 0)[0]
        box(M5, cx - 0.5, -ring_in, cx + 0.5, 0)
        box(M5, cx - 0.5, height, cx + 0.5, height + ring_in)
    for j in range(rows):
        cy = middle(0, j)[1]
        box(M5, -ring_in, cy - 0.5, 0, cy + 0.5)
        box(M5, width, cy - 0.5, width + ring_in, cy + 0.5)
    pin("VSS", M5, width / 2, -ring_in, -ring_out, width=4.0)

    # dummy top plates to VSS: outer ones through two TopVia1 onto the ring stubs, inner ones by a bridge
    inset = ring_in - 0.6
    for i in range(columns):
        for j in range(rows):
            if (i, j) in c2 or (i, j) == centre or 0 < i < columns - 1 and 0 < j < rows - 1:
                continue
            cx, cy = middle(i, j)
            if i == 0:
                vx, vy, along = -inset, cy, "x"
                box(TM1, vx - 1.05, cy - 0.82, cx - plate / 2 + top_inset + 0.5, cy + 0.82)
            elif i == columns - 1:
                vx, vy, along = width + inset, cy, "x"
                box(TM1, cx + plate / 2 - top_inset - 0.5, cy - 0.82, vx + 1.05, cy + 0.82)
            elif j == 0:
                vx, vy, along = cx, -inset, "y"
                box(TM1, cx - 0.82, vy - 1.05, cx + 0.82, cy - plate / 2 + top_inset + 0.5)
            else:
                vx, vy, along = cx, height + inset, "y"
                box(TM1, cx - 0.82, cy + plate / 2 - top_inset - 0.5, cx + 0.82, vy + 1.05)
            for offset in (-0.42, 0.42):
                ox, oy = (offset, 0) if along == "x" else (0, offset)
                box(TV1, vx + ox - 0.21, vy + oy - 0.21, vx + ox + 0.21, vy + oy + 0.21)
    for a, b in [((0, 2), (1, 2)), ((4, 3), (4, 4)), ((4, 0), (4, 1))]:
        bridge(TM1, a, b, 2.0)

    # C1 bottom plate (S) to the two C2 groups through tabs and two TopVia1 each
    cx, cy = middle(*centre)
    c1_top_half = plate / 2 - top_inset
    left_via, right_via = cx - c1_top_half - 1.8 - 0.63, cx + c1_top_half + 1.8 + 0.63
    box(M5, cx - plate / 2 - 1.75, cy - 0.8, cx - plate / 2, cy + 0.8)
    box(TM1, middle(2, 2)[0], cy - 1.05, left_via + 0.42 + 0.21, cy + 1.05)
    low = cy - 3.2
    box(M5, cx + plate / 2, low - 0.8, cx + plate / 2 + 1.75, low + 0.8)
    box(TM1, right_via - 0.63, low - 1.05, middle(4, 2)[0], low + 1.05)
    for x, y in ((left_via, cy), (right_via, low)):
        for offset in (-0.42, 0.42):
            box(TV1, x - 0.21, y + offset - 0.21, x + 0.21, y + offset + 0.21)

    # IN leaves C1 upwards in the gap between columns 3 and 4; S in the gap between 1 and 2
    in_x = 3 * pitch + plate + gap / 2
    s_x = 1 * pitch + plate + gap / 2
    stack_y = height + ring_out + 1.5
    box(TM1, cx, cy + 1.5, in_x + 0.9, cy + c1_top_half)
    box(TM1, in_x - 0.9, cy + 1.5, in_x + 0.9, stack_y + 1.24)
    box(TM1, s_x - 0.9, middle(1, 3)[1], s_x + 0.9, stack_y + 1.24)
    via(in_x, stack_y, M3, TM1, cuts=2)
    via(s_x, stack_y, M3, TM1, cuts=2)

    # substrate taps under the top of the ring, tied to it
    rail_y = height + ring_in + 0.6
    tap(0.0, rail_y - 0.39, width, rail_y + 0.39)
    for x in (4.0, width - 4.0):
        via(x, rail_y, M1, M5, cuts=2, along="x")

    return dict(width=width, height=height, in_x=in_x, s_x=s_x, stack_y=stack_y, rail_y=rail_y,
                pitch=pitch, plate=plate, ring_out=ring_out)


def place_devices(cells, frame):
    in_x, s_x, stack_y = frame["in_x"], frame["s_x"], frame["stack_y"]
    rail_y, edge = frame["rail_y"], frame["top"]

    # rows: A core amplifier and M1, B PMOS well, C pseudo-resistor, D reset and midpoint switches
    row_a, row_b = stack_y + 3.1, stack_y + 11.5
    row_c = row_b + 9.8
    row_d = row_c + GROWTH * M5_W + 1.4
    track_enb, track_en = row_a - 1.6, row_a - 2.25
    s_bar, rdn_track, g_wire, d2_bar = row_a + 0.5, row_a + 2.2, row_a + 4.2, row_a + 5.55
    vss_rail = row_a + 6.4
    enb_amp_track = row_b - 1.4
    vdd_rail = row_b + 6.1
    left = 10.5

    # substrate and well taps
    tap(left, vss_rail - 0.39, in_x - 1.4, vss_rail + 0.39)
    tap(left, row_b + 7.6, in_x - 1.4, row_b + 8.38)
    tap(12.5, vdd_rail - 0.5, 46.8, vdd_rail + 0.5, well=True)
    box(NWELL, 12.0, row_b - 1.0, 47.3, vdd_rail + 0.9)
    box(M1, left + 0.25, rail_y, left + 0.55, row_b + 8.0)

    # enable inverters of fbnet and of the core amplifier
    inverters = {}
    for name, x in (("enable", 14.0), ("amp_enable", 20.0)):
        prefix = "en" if name == "enable" else "amp"
        n = Mos(cells[f"{prefix}_n"], x, row_a)
        p = Mos(cells[f"{prefix}_p"], x, row_b)
        n.gate([0], "bottom", reach=row_a - 0.44 - (track_en - 0.15))
        p.gate([0], "bottom", reach=0.6)
        gate_x = (n.gates[0][0] + n.gates[0][1]) / 2
        via(gate_x, row_a - 0.7, M1, M3)
        via(gate_x, row_b - 0.7, M1, M3)
        vwire(M3, gate_x, row_a - 0.7, row_b - 0.7)
        n.extend(1, vss_rail)
        p.extend(1, vdd_rail)
        out_x = x - 0.45
        n.via(0, row_a + 0.15)
        p.via(0, row_b + 0.3)
        hwire(M2, out_x, n.stripes[0], row_a + 0.15)
        hwire(M2, out_x, p.stripes[0], row_b + 0.3)
        via(out_x, row_a + 0.15, M2, M3)
        via(out_x, row_b + 0.3, M2, M3)
        vwire(M3, out_x, row_a + 0.15, row_b + 0.3)
        inverters[name] = (gate_x, out_x)
    gate_x, out_x = inverters["enable"]
    via(gate_x, track_en, M1, M2)
    via(inverters["amp_enable"][0], track_en, M1, M2)
    hwire(M2, gate_x, inverters["amp_enable"][0], track_en)
    via(gate_x, row_b - 0.7, M3, M4)
    pin("EN", M4, gate_x, row_b - 0.7, edge)
    via(out_x, track_enb, M2, M3)
    vwire(M3, out_x, track_enb, row_a + 0.15)

    # follower M1, its sink MK and the S clamp
    mcs = Mos(cells["mcs"], 29.0, row_a)
    mk = Mos(cells["mk"], 31.2, row_a)
    m1 = Mos(cells["m1"], 39.5, row_a)
    mcg = Mos(cells["mcg"], 42.3, row_a)
    for device_ in (mcs, mcg):
        bar = device_.gate([0], "bottom", reach=row_a - 0.44 - (track_enb - 0.15))
        via((bar[0] + bar[2]) / 2, track_enb, M1, M2)
    hwire(M2, out_x, (bar[0] + bar[2]) / 2, track_enb)
    bar = mk.gate(range(MK_NG), "bottom")
    vbnf_x = (bar[0] + bar[2]) / 2
    via(vbnf_x, bar[3] - 0.16, M1, M4)
    pin("VBNF", M4, vbnf_x, bar[3] - 0.16, edge)
    for device_, indices in ((mcs, [0]), (mk, [0, 2]), (m1, [1])):
        for index in indices:
            device_.via(index, s_bar, cuts=2)
    for device_, indices in ((mcs, [1]), (mk, [1, 3]), (mcg, [1])):
        for index in indices:
            device_.extend(index, vss_rail)
    hwire(M2, s_x, m1.stripes[1], s_bar)
    via(s_x, s_bar, M2, M3, cuts=2)
    m1.via(0, rdn_track, cuts=2)
    bar = m1.gate([0], "top", reach=g_wire + 0.15 - (m1.top + 0.44))
    via((bar[0] + bar[2]) / 2, g_wire, M1, M2, cuts=2, along="x")
    mcg.extend(0, g_wire)
    mcg.via(0, g_wire, cuts=2)

    # core amplifier: cascode M3 and input M2 with a dummy finger at each end
    m3 = Mos(cells["m3"], 44.4, row_a)
    m2 = Mos(cells["m2"], 47.3, row_a)
    bar = m3.gate(range(M3_NG), "bottom")
    vcas_y = bar[3] - 0.16
    vcas_x = bar[0] - 0.7
    via((bar[0] + bar[2]) / 2, vcas_y, M1, M2)
    hwire(M2, vcas_x, (bar[0] + bar[2]) / 2, vcas_y)
    via(vcas_x, vcas_y, M2, M4)
    pin("VCAS", M4, vcas_x, vcas_y, edge)
    bar = m2.gate(range(1, M2_NG + 1), "bottom")
    box(M1, bar[2], bar[1], in_x + 0.15, bar[3])
    via(in_x, bar[3] - 0.16, M1, M3, cuts=2, along="x")
    for finger in (0, M2_NG + 1):
        bar = m2.gate([finger], "top", reach=vss_rail - (m2.top + 0.44))
        box(M1, m2.stripes[finger] - 0.08, bar[1], m2.stripes[finger + 1] + 0.08, bar[3])

    # the D2 bar runs above the gates of M2
    for index in range(M2_NG + 3):
        if index in (0, M2_NG + 2) or index % 2 == 1:
            m2.extend(index, vss_rail)
        else:
            m2.extend(index, d2_bar)
            m2.via(index, d2_bar)
    for index in range(0, M3_NG + 1, 2):
        m3.extend(index, d2_bar)
        m3.via(index, d2_bar)
    hwire(M2, m3.stripes[0], m2.stripes[M2_NG], d2_bar)
    g_x = m3.via(1, g_wire, cuts=2)
    hwire(M2, m1.gates[0][0] + M1_L / 2, g_x, g_wire)

    # PMOS load M4 and sleep switch MS
    ms = Mos(cells["ms"], 39.6, row_b)
    m4 = Mos(cells["m4"], 44.2, row_b)
    bar = ms.gate(range(MS_NG), "bottom", reach=row_b - 0.44 - (enb_amp_track - 0.15))
    ms_gate = (bar[0] + bar[2]) / 2
    via(ms_gate, enb_amp_track, M1, M2)
    amp_out = inverters["amp_enable"][1]
    via(amp_out, enb_amp_track, M2, M3)
    hwire(M2, amp_out, ms_gate, enb_amp_track)
    bar = m4.gate(range(M4_NG), "bottom")
    vbpf_x = bar[2] - 0.25
    via(vbpf_x, bar[3] - 0.16, M1, M4)
    pin("VBPF", M4, vbpf_x, bar[3] - 0.16, edge)
    for index in range(0, MS_NG + 1, 2):
        ms.extend(index, vdd_rail)
    for index in range(1, MS_NG, 2):
        ms.via(index, row_b + 1.0)
    for index in range(0, M4_NG + 1, 2):
        m4.via(index, row_b + 1.0)
    hwire(M2, ms.stripes[1], m4.stripes[M4_NG], row_b + 1.0)
    for index in range(1, M4_NG, 2):
        m4.via(index, row_b + 3.0, cuts=2)
    hwire(M2, m4.stripes[1], m4.stripes[M4_NG - 1], row_b + 3.0)
    via(g_x, row_b + 3.0, M2, M3, cuts=2)
    via(g_x, g_wire, M2, M3, cuts=2)
    vwire(M3, g_x, g_wire, row_b + 3.0)

    # pseudo-resistor M5: one two-finger cell, S | MID | IN, grows to the left
    m5_width = active(cells["m5"])[2]
    m5 = Mos(cells["m5"], in_x - 2.3 - m5_width, row_c)
    m5_bar = m5.gate([0, 1], "top")
    m5.extend(1, m5.top + 0.3)
    m5_y = row_c + M5_W / 2
    m5.via(0, m5_y, cuts=2)
    m5.via(2, m5_y, cuts=2)
    hwire(M2, s_x, m5.stripes[0], m5_y)
    hwire(M2, m5.stripes[2], in_x, m5_y)
    via(s_x, m5_y, M2, M3, cuts=2)
    via(in_x, m5_y, M2, M3, cuts=2)

    # reset row: the switch drivers, the midpoint switch, and the reset switch next to the IN spine
    mmn = Mos(cells["mmn"], m5_bar[0] + 0.1, row_d)
    mrn = Mos(cells["mrn"], mmn.x1 + 1.2, row_d)
    if mrn.stripes[1] > in_x - 1.5:
        raise SystemExit("tia: the reset row has grown into the IN spine")
    tall = max(mmn.top, mrn.top) - row_d
    in_track, s_track = row_d - 0.5, row_d - 1.6

    # driver chain RST -> RST_I -> RST_D -> RST_B: NMOS on the row, PMOS above in one well
    stages = [("rst_n", "rst_p"), ("rst_d_n", "rst_d_p"), ("rst_b_n", "rst_b_p")]
    n_tall = max(active(cells[n])[3] for n, _ in stages)
    p_tall = max(active(cells[p])[3] for _, p in stages)
    row_p = row_d + n_tall + 1.6
    gate_y = (row_d + n_tall + row_p) / 2
    vdd_y = row_p + p_tall + 0.5
    rst_b_track = max(vdd_y + 0.8, row_d + tall + 0.9)
    rst_d_track = rst_b_track + 0.7
    pitch_x = 2.6
    last_width = max(active(cells[name])[2] for name in stages[-1])
    first_x = mmn.x0 - 2.0 - 0.7 - 0.6 - last_width - (len(stages) - 1) * pitch_x
    drivers = []
    for k, (n_name, p_name) in enumerate(stages):
        x = first_x + k * pitch_x
        n, p = Mos(cells[n_name], x, row_d), Mos(cells[p_name], x, row_p)
        n_bar = n.gate([0], "top", reach=row_p - 0.44 - (n.top + 0.44))
        p.gate([0], "bottom")
        box(M1, x - 0.6 - 0.15, gate_y - 0.15, n_bar[2], gate_y + 0.15)
        via(x - 0.6, gate_y, M1, M2)
        n.extend(0, row_b + 8.0)
        p.extend(0, vdd_y)
        n.via(1, row_d + 0.15)
        p.via(1, row_p + 0.15)
        drivers.append((x, n, p))
    tap_x = drivers[-1][2].x1 + 0.6
    tap(tap_x, row_p, tap_x + 0.7, row_p + max(p_tall, 1.0), well=True)
    box(NWELL, first_x - 0.6, row_p - 0.6, tap_x + 1.0, vdd_y + 0.6)
    box(M1, first_x - 0.2, vdd_y - 0.2, tap_x + 0.55, vdd_y + 0.2)
    box(M1, tap_x + 0.15, row_p, tap_x + 0.55, vdd_y)

    # outputs: each stage's drains on a Metal2 column, across to the next gate; RST_D and
    # RST_B leave upwards on their own tracks, which do not cross
    for k, (x, n, p) in enumerate(drivers):
        out_x = n.stripes[1]
        top_y = {1: rst_d_track, 2: rst_b_track}.get(k, row_p + 0.15)
        vwire(M2, out_x, row_d + 0.15, top_y)
        if k + 1 < len(drivers):
            hwire(M2, out_x, drivers[k + 1][0] - 0.6, gate_y)
    rst_x = first_x - 0.6
    via(rst_x, gate_y, M2, M4)
    pin("RST", M4, rst_x, gate_y, edge)

    # IN and S below the row, two cuts at every level
    mrn.extend(1, in_track)
    mrn.via(1, in_track, cuts=2)
    hwire(M2, mrn.stripes[1], in_x, in_track)
    via(in_x, in_track, M2, M3, cuts=2)
    pin("IN", M3, in_x, stack_y, edge)
    for device_ in (mmn, mrn):
        device_.extend(0, s_track)
        device_.via(0, s_track, cuts=2)
    hwire(M2, s_x, mrn.stripes[0], s_track)
    via(s_x, s_track, M2, M3, cuts=2)
    vwire(M3, s_x, stack_y, s_track)

    # MID drops straight onto the gate bar of M5
    mmn.extend(1, m5.top + 0.3)

    # RST_D to the switch gates and RST_B beside it to the capacitors
    gates = []
    for device_ in (mmn, mrn):
        bar = device_.gate([0], "top", reach=rst_d_track + 0.15 - (device_.top + 0.44))
        gates.append((bar[0] + bar[2]) / 2)
        via(gates[-1], rst_d_track, M1, M2)
    hwire(M2, drivers[1][1].stripes[1], gates[-1], rst_d_track)

    # compensating capacitors right of the IN spine, bottom plates on RST_B
    # The IN one takes its top plate from the spine on TopMetal1; the MID one from the
    # gate bar of M5 through a Metal1 run under the spine and a stack below the capacitor.
    middle_y = row_d + 1.0
    cri_x = in_x + 2.2 + CRI_SIDE / 2
    crm_x = cri_x + max(3.6, (CRI_SIDE + CRM_SIDE) / 2 + 2.4)
    for name, side, x in (("cri", CRI_SIDE, cri_x), ("crm", CRM_SIDE, crm_x)):
        top.add(gdstk.Reference(cells[name], (x - side / 2, middle_y - side / 2)))
        box(TM1, x - 0.82, middle_y - 0.82, x + 0.82, middle_y + 0.82)
    via(in_x, middle_y, M3, TM1, cuts=2)
    box(TM1, in_x, middle_y - 0.82, cri_x, middle_y + 0.82)
    mid_y = m5.top + 0.31
    box(M1, m5_bar[2], mid_y - 0.13, crm_x, mid_y + 0.13)
    via(crm_x, mid_y, M1, TM1, cuts=2)
    box(TM1, crm_x - 0.82, mid_y, crm_x + 0.82, middle_y)
    bridge_x = (cri_x + crm_x) / 2
    box(M5, cri_x, middle_y - 0.5, crm_x, middle_y + 0.5)
    box(M5, bridge_x - 0.31, middle_y, bridge_x + 0.31, rst_b_track)
    hwire(M2, drivers[2][1].stripes[1], bridge_x, rst_b_track)
    via(bridge_x, rst_b_track, M2, M5)

    # well tap to the supply route over the top
    top_route = rst_d_track + 1.8
    well_x = tap_x + 0.35
    via(well_x, vdd_y, M1, M3, cuts=2, along="x")
    vwire(M3, well_x, vdd_y, top_route)
    via(well_x, top_route, M2, M3, cuts=2, along="x")

    # supply route over the top, down to the injector well
    via(11.5, vdd_rail, M1, M3, cuts=2)
    via(11.5, top_route, M2, M3, cuts=2, along="x")
    pin("VDD", M3, 11.5, vdd_rail, edge)

    return dict(row_a=row_a, row_b=row_b, rdn_track=rdn_track, vdd_rail=vdd_rail, top_route=top_route)


def place_injector(cells, frame, rows):
    in_x, rail_y, edge = frame["in_x"], frame["rail_y"], frame["top"]
    row = rows["row_a"] + 1.9
    cap_y = frame["stack_y"] + 0.5

    # dummy element and injection capacitor, top plates on IN
    dummy = boxes(cells["cdummy"], MIM)[0]
    dummy_x = in_x + 3.7
    top.add(gdstk.Reference(cells["cdummy"], (dummy_x - dummy[0], cap_y)))
    dummy_right = dummy_x + CDUMMY_SIDE + 0.6
    inj_x = dummy_right + 1.6 + 0.6
    top.add(gdstk.Reference(cells["cinj"], (inj_x, cap_y)))
    inj_middle = (inj_x + CINJ_SIDE / 2, cap_y + CINJ_SIDE / 2)
    box(TM1, inj_middle[0] - 0.82, inj_middle[1] - 0.82, inj_middle[0] + 0.82, inj_middle[1] + 0.82)
    box(TM1, in_x - 0.9, frame["stack_y"], in_x + 0.9, cap_y + 6.0)
    box(TM1, in_x, cap_y + 2.5, dummy_x + 0.6, cap_y + 6.0)
    box(TM1, dummy_right - 1.6, inj_middle[1] - 0.82, inj_middle[0], inj_middle[1] + 0.82)

    # plate switches, dummy switch and the INJ inverter; gates on top, VSS stripes down to the rail
    md = Mos(cells["md"], inj_x + CINJ_SIDE + 2.2, row)
    mt = Mos(cells["mt"], md.x + 2.5, row)
    mg = Mos(cells["mg"], mt.x + 2.0, row)
    inverter_n = Mos(cells["inj_n"], mg.x + 2.5, row)
    inverter_p = Mos(cells["inj_p"], inverter_n.x + 3.0, row)
    for device_ in (md, mg, inverter_n):
        device_.extend(1, rail_y)

    # plate of Cinj through a Metal5 tab
    plate_y = cap_y + 0.6
    plate_x = inj_x + CINJ_SIDE + 0.6 + 0.4
    box(M5, inj_x + CINJ_SIDE + 0.6, plate_y - 0.5, plate_x + 0.4, plate_y + 0.5)
    via(plate_x, plate_y, M2, M5)
    for device_ in (mt, mg):
        device_.extend(0, plate_y - 0.15)
        device_.via(0, plate_y)
    hwire(M2, plate_x, mg.stripes[0], plate_y)

    # plate of the dummy element
    dplate_x = dummy_right + 0.45
    dplate_y = cap_y + CDUMMY_SIDE + 0.6
    box(M5, dummy_right - 0.5, dplate_y - 0.5, dplate_x + 0.35, dplate_y + 0.5)
    via(dplate_x, dplate_y, M3, M5)
    md_drain_y = (md.y + md.top) / 2
    via(dplate_x, md_drain_y, M2, M3)
    vwire(M3, dplate_x, md_drain_y, dplate_y)
    md.via(0, md_drain_y)
    hwire(M2, dplate_x, md.stripes[0], md_drain_y)

    # test level
    mt.extend(1, plate_y + 0.8)
    test_y = plate_y + 1.0
    via(mt.stripes[1], test_y, M1, M4)
    pin("TEST", M4, mt.stripes[1], test_y, edge)

    # gates
    bar = md.gate([0], "top", reach=0.5)
    tm_x, tm_y = (bar[0] + bar[2]) / 2, bar[3] - 0.16
    via(tm_x, tm_y, M1, M4)

    # TM drives one 0.5 um gate, so its route is the narrowest Metal4 to keep the antenna ratio below 200
    pin("TM", M4, tm_x, tm_y, edge, width=0.2)
    inj_track, injb_track = row + 4.1, row + 3.3
    gates = []
    for device_ in (mt, inverter_n, inverter_p):
        bar = device_.gate([0], "top", reach=inj_track + 0.15 - (device_.top + 0.44))
        gates.append((bar[0] + bar[2]) / 2)
        via(gates[-1], inj_track, M1, M2)
    hwire(M2, gates[0], gates[-1], inj_track)
    inj_x_pin = (gates[0] + gates[1]) / 2
    via(inj_x_pin, inj_track, M2, M4)
    pin("INJ", M4, inj_x_pin, inj_track, edge)
    bar = mg.gate([0], "top", reach=injb_track + 0.15 - (mg.top + 0.44))
    via((bar[0] + bar[2]) / 2, injb_track, M1, M2)
    for device_ in (inverter_n, inverter_p):
        device_.via(0, row + 0.15)
        vwire(M2, device_.stripes[0], row + 0.15, injb_track)
    hwire(M2, (bar[0] + bar[2]) / 2, inverter_p.stripes[0], injb_track)

    # inverter PMOS well and supply
    well_tap = inverter_p.x1 + 0.6
    tap(well_tap, row - 0.3, well_tap + 0.7, row + 1.1, well=True)
    box(NWELL, inverter_p.x0 - 0.6, row - 1.0, well_tap + 1.0, row + 1.5 + 0.9)
    box(M1, inverter_p.stripes[1] - 0.08, row, well_tap + 0.35, row + 0.3)
    via(well_tap + 0.35, row + 0.4, M1, M3, cuts=2)
    vwire(M3, well_tap + 0.35, row + 0.4, rows["top_route"])
    via(well_tap + 0.35, rows["top_route"], M2, M3, cuts=2, along="x")
    hwire(M2, 11.5, well_tap + 0.35, rows["top_route"])
    return dict(dummy_right=dummy_right, inj_right=inj_x + CINJ_SIDE + 0.6, cap_top=cap_y + CDUMMY_SIDE + 1.2)


def place_passives(cells, frame, rows):
    # filter capacitor CF, units stacked at the left edge, grows to the left and up
    # The PCell's top plate reaches almost to the MIM edge on large units, so the
    # pitch is set by TopMetal1 spacing (1.64 um) and one Metal5 sheet joins the
    # bottom plates.
    cf_top = boxes(cells["cf"], TM1)[0]
    cf_right, cf_bottom = -11.0, -RING_OUT
    cf_pitch = frame["cf_pitch"]
    cf_left = cf_right - 0.6 - CF_UNIT_SIDE
    for k in range(len(CF_UNITS)):
        top.add(gdstk.Reference(cells["cf"], (cf_left, cf_bottom + 0.6 + k * cf_pitch)))
    box(M5, cf_right - CF_UNIT_SIDE - 1.2, cf_bottom, cf_right, frame["top"])
    cf_top_right = cf_left + cf_top[2]

    # join the top plates (VDDF) across each seam
    cf_middle = cf_left + CF_UNIT_SIDE / 2
    for k in range(1, len(CF_UNITS)):
        below = cf_bottom + 0.6 + (k - 1) * cf_pitch + cf_top[3]
        above = cf_bottom + 0.6 + k * cf_pitch + cf_top[1]
        box(TM1, cf_middle - 2.0, below - 0.5, cf_middle + 2.0, above + 0.5)
    box(M5, cf_right, 10.0, -1.5, 12.0)

    # RF and RD, standing; VDDF heads at the bottom, tops grow upwards
    rd_x, rf_x = -7.0, -9.5
    for name, x in (("rd", rd_x), ("rf", rf_x)):
        top.add(gdstk.Reference(cells[name], (x, 1.0)))
    head = (1.0 - 0.43, 1.0 - 0.13)
    box(M1, rf_x + 0.02, head[0], rd_x + 0.48, head[1])
    vddf = (-8.0, -1.2)
    box(M1, vddf[0] - 0.15, vddf[1], vddf[0] + 0.15, head[1])
    via(*vddf, M1, TM1, cuts=2, along="x")
    box(TM1, cf_top_right - 1.0, vddf[1] - 0.82, vddf[0] + 1.24, 2.5)

    # RD top to RDN, RF top to VDD
    rd_top = 1.0 + RD["l"] + 0.28
    rf_top = 1.0 + RF["l"] + 0.28
    rdn_x, vdd_x = rd_x + 0.25, rf_x + 0.25
    via(rdn_x, rd_top, M1, M3, cuts=2)
    pin("RDN", M3, rdn_x, rd_top, frame["top"])
    via(rdn_x, rows["rdn_track"], M2, M3, cuts=2)
    hwire(M2, rdn_x, 39.65, rows["rdn_track"])
    via(vdd_x, rf_top, M1, M3, cuts=2)
    vwire(M3, vdd_x, rf_top, rows["vdd_rail"])
    via(vdd_x, rows["vdd_rail"], M2, M3, cuts=2)
    hwire(M2, vdd_x, 12.6, rows["vdd_rail"])
    via(12.6, rows["vdd_rail"], M1, M2, cuts=2, along="x")


def keep_fill_out(frame, injector):
    # no chip fill over the array, its ring, the IN and S routes and the core between them
    # The markers go to their own cell: Magic reads x/23 as obstructions and then drops
    # most of the wiring capacitance of the nets beneath, and splits gate bars under 5/23.
    out = frame["ring_out"]
    areas = [(-out, -out, frame["width"] + out, frame["height"] + out),
             (frame["s_x"] - 2.0, frame["height"], frame["in_x"] + 2.0, frame["top"]),
             (frame["in_x"], frame["height"], injector["inj_right"] + 1.0, injector["cap_top"] + 1.0)]
    markers = gdstk.Library("tia_nofill", unit=1e-6, precision=1e-9)
    cell = markers.new_cell("tia_nofill")
    for layer, datatype in NOFILL:
        for x0, y0, x1, y1 in areas:
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    markers.write_gds(NOFILL_OUTPUT)
    print(f"tia: wrote {NOFILL_OUTPUT}, {len(areas)} no-fill areas on {len(NOFILL)} layers")


def main():
    cells = make_devices()
    edge, cf_pitch = frame_top()
    frame = build(cells)
    frame.update(top=edge, cf_pitch=cf_pitch)
    rows = place_devices(cells, frame)
    injector = place_injector(cells, frame, rows)
    place_passives(cells, frame, rows)
    top.flatten()
    for cell in list(library.cells):
        if cell is not top:
            library.remove(cell)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"tia: wrote {OUTPUT}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")
    keep_fill_out(frame, injector)


if __name__ == "__main__":
    sys.exit(main())
