# Transimpedance core layout
import json
import math
import os
import subprocess
import sys

import gdstk

OUTPUT = "build/gds/tia.gds"
DEVICE_FOLDER = "build/gds/tia_devices"

# device sizes (um)
# The floor plan leaves room for 30% growth of M5, RF, RD and CF, so a size
# change is an edit of one line here.
UNIT = 9.9
CF_SIDE = 82.0
RF_LENGTH = 5.0
RD_LENGTH = 40.0
RESISTOR_WIDTH = 0.5
M5_W, M5_L = 5.0, 8.0
M1_W, M1_L = 3.0, 1.0
MK_W, MK_L, MK_NG = 3.0, 2.0, 3
M2_W, M2_L, M2_NG = 30.0, 0.3, 6
M3_W, M3_L, M3_NG = 10.0, 0.3, 2
M4_W, M4_L, M4_NG = 20.0, 0.15, 4
MS_W, MS_L, MS_NG = 30.0, 0.13, 6
CINJ_SIDE = 1.8
CDUMMY_SIDE = 7.7
GROWTH = 1.3

# CF is drawn as equal units in parallel, because one 82 um plate exceeds the
# kit's largest MIM device (5625 um2, MIM.g). LVS adds their areas.
CF_UNITS = 2
CF_UNIT_SIDE = round(CF_SIDE / math.sqrt(CF_UNITS), 2)

# layers
ACTIV, GATPOLY, CONT, PSD, NWELL, MIM = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (36, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
V1, V2, V3, V4, TV1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
METALS = [M1, M2, M3, M4, M5, TM1]
VIAS = [V1, V2, V3, V4, TV1]
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25), TM1: (126, 25)}

library = gdstk.Library("tia", unit=1e-6, precision=1e-9)
top = library.new_cell("tia")


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=layer[0], datatype=layer[1]))


def hwire(layer, x0, x1, y, width=0.4):
    box(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width=0.4):
    box(layer, x - width / 2, y0, x + width / 2, y1)


def label(net, layer, x, y):
    top.add(gdstk.Label(net, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def via(x, y, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        cut = 0.42 if VIAS[level] == TV1 else 0.19
        box(VIAS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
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
        box(metal, x - half, y - half, x + half, y + half)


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
    return f"{value:g}u"


DEVICES = {
    "unit": ["cmim", {"w": um(UNIT), "l": um(UNIT)}],
    "cf": ["cmim", {"w": um(CF_UNIT_SIDE), "l": um(CF_UNIT_SIDE)}],
    "cinj": ["cmim", {"w": um(CINJ_SIDE), "l": um(CINJ_SIDE)}],
    "cdummy": ["cmim", {"w": um(CDUMMY_SIDE), "l": um(CDUMMY_SIDE)}],
    "rf": ["rppd", {"w": um(RESISTOR_WIDTH), "l": um(RF_LENGTH), "b": 0}],
    "rd": ["rppd", {"w": um(RESISTOR_WIDTH), "l": um(RD_LENGTH), "b": 0}],
    "m5": ["nmos", {"w": um(2 * M5_W), "l": um(M5_L), "ng": 2}],
    "m1": ["nmos", {"w": um(M1_W), "l": um(M1_L), "ng": 1}],
    "mk": ["nmos", {"w": um(MK_W), "l": um(MK_L), "ng": MK_NG}],
    "m2": ["nmos", {"w": um(M2_W * (M2_NG + 2) / M2_NG), "l": um(M2_L), "ng": M2_NG + 2}],
    "m3": ["nmos", {"w": um(M3_W), "l": um(M3_L), "ng": M3_NG}],
    "m4": ["pmos", {"w": um(M4_W), "l": um(M4_L), "ng": M4_NG}],
    "ms": ["pmos", {"w": um(MS_W), "l": um(MS_L), "ng": MS_NG}],
    "n03": ["nmos", {"w": "0.3u", "l": "0.13u", "ng": 1}],
    "n1": ["nmos", {"w": "1u", "l": "0.13u", "ng": 1}],
    "n05": ["nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}],
    "p03": ["pmos", {"w": "0.3u", "l": "0.13u", "ng": 1}],
    "p06": ["pmos", {"w": "0.6u", "l": "0.13u", "ng": 1}],
}


def make_devices():
    os.makedirs(DEVICE_FOLDER, exist_ok=True)
    spec = os.path.join(DEVICE_FOLDER, "devices.json")
    with open(spec, "w") as handle:
        json.dump(DEVICES, handle, indent=1)
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    here = os.path.dirname(os.path.abspath(__file__))
    subprocess.run(["klayout", "-zz", "-r", os.path.join(here, "pcells.py"),
                    "-rd", f"spec={spec}", "-rd", f"out={DEVICE_FOLDER}"],
                   check=True, env=environment)
    cells = {}
    for name in DEVICES:
        source = gdstk.read_gds(os.path.join(DEVICE_FOLDER, f"{name}.gds"))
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


class Mos:
    # gates vertical, source and drain stripes sorted left to right

    def __init__(self, cell, x, y):
        top.add(gdstk.Reference(cell, (x, y)))
        self.x, self.y = x, y
        active = max(boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.x0, self.x1 = x + active[0], x + active[2]
        self.top = y + active[3]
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

    def via(self, index, y, upper=M2):
        x = self.stripes[index]
        via(x, y, M1, upper)
        return x


def build():
    cells = make_devices()

    # capacitor array: 7 x 5 units, C1 at the centre, ring of dummies
    plate = UNIT + 1.2
    gap = 3.0
    pitch = plate + gap
    columns, rows = 7, 5
    centre = (3, 2)
    unit_top = boxes(cells["unit"], TM1)[0]
    top_inset = unit_top[0] + 0.6
    c2 = {(1, 3), (2, 3), (3, 3), (5, 3), (2, 2), (4, 2), (5, 2), (1, 1), (2, 1), (3, 1), (5, 1)}

    def origin(i, j):
        return i * pitch, j * pitch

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

    # join VSS bottom plates on Metal5, away from C1 and from under the IN wire
    skip = {((3, 3), (4, 3)), ((3, 4), (4, 4))}
    for i in range(columns):
        for j in range(rows):
            for b in [(i + 1, j), (i, j + 1)]:
                if b[0] >= columns or b[1] >= rows or centre in ((i, j), b) or ((i, j), b) in skip:
                    continue
                bridge(M5, (i, j), b, 1.5)

    # Metal5 ring around the array, tied to every outer plate
    ring_in, ring_out = 1.5, 3.5
    box(M5, -ring_out, -ring_out, width + ring_out, -ring_in)
    box(M5, -ring_out, height + ring_in, width + ring_out, height + ring_out)
    box(M5, -ring_out, -ring_out, -ring_in, height + ring_out)
    box(M5, width + ring_in, -ring_out, width + ring_out, height + ring_out)
    for i in range(columns):
        cx = middle(i, 0)[0]
        box(M5, cx - 1.5, -ring_in, cx + 1.5, 0)
        box(M5, cx - 1.5, height, cx + 1.5, height + ring_in)
    for j in range(rows):
        cy = middle(0, j)[1]
        box(M5, -ring_in, cy - 1.5, 0, cy + 1.5)
        box(M5, width, cy - 1.5, width + ring_in, cy + 1.5)

    # dummy top plates to VSS: outer ones through TopVia1 onto the ring, inner ones by a bridge
    ring_middle = (ring_in + ring_out) / 2
    for i in range(columns):
        for j in range(rows):
            if (i, j) in c2 or (i, j) == centre or 0 < i < columns - 1 and 0 < j < rows - 1:
                continue
            cx, cy = middle(i, j)
            if i == 0:
                vx, vy = -ring_middle, cy
                box(TM1, vx - 0.82, cy - 0.9, cx - plate / 2 + top_inset + 0.5, cy + 0.9)
            elif i == columns - 1:
                vx, vy = width + ring_middle, cy
                box(TM1, cx + plate / 2 - top_inset - 0.5, cy - 0.9, vx + 0.82, cy + 0.9)
            elif j == 0:
                vx, vy = cx, -ring_middle
                box(TM1, cx - 0.9, vy - 0.82, cx + 0.9, cy - plate / 2 + top_inset + 0.5)
            else:
                vx, vy = cx, height + ring_middle
                box(TM1, cx - 0.9, cy + plate / 2 - top_inset - 0.5, cx + 0.9, vy + 0.82)
            box(TV1, vx - 0.21, vy - 0.21, vx + 0.21, vy + 0.21)
    for a, b in [((0, 2), (1, 2)), ((4, 3), (4, 4)), ((4, 0), (4, 1))]:
        bridge(TM1, a, b, 2.0)

    # C1 bottom plate (S) to the two C2 groups through tabs and TopVia1
    cx, cy = middle(*centre)
    c1_top_half = plate / 2 - top_inset
    left_via, right_via = cx - c1_top_half - 1.8 - 0.63, cx + c1_top_half + 1.8 + 0.63
    box(M5, cx - plate / 2 - 1.75, cy - 0.8, cx - plate / 2, cy + 0.8)
    box(TV1, left_via - 0.21, cy - 0.21, left_via + 0.21, cy + 0.21)
    box(TM1, middle(2, 2)[0], cy - 0.85, left_via + 0.42 + 0.21, cy + 0.85)
    low = cy - 3.2
    box(M5, cx + plate / 2, low - 0.8, cx + plate / 2 + 1.75, low + 0.8)
    box(TV1, right_via - 0.21, low - 0.21, right_via + 0.21, low + 0.21)
    box(TM1, right_via - 0.63, low - 0.85, middle(4, 2)[0], low + 0.85)

    # IN leaves C1 upwards in the gap between columns 3 and 4; S in the gap between 1 and 2
    in_x = 3 * pitch + plate + gap / 2
    s_x = 1 * pitch + plate + gap / 2
    stack_y = height + ring_out + 1.5
    box(TM1, cx, cy + 1.5, in_x + 0.9, cy + c1_top_half)
    box(TM1, in_x - 0.9, cy + 1.5, in_x + 0.9, stack_y + 0.82)
    box(TM1, s_x - 0.9, middle(1, 3)[1], s_x + 0.9, stack_y + 0.82)
    via(in_x, stack_y, M3, TM1)
    via(s_x, stack_y, M3, TM1)

    # substrate taps under the top of the ring, tied to it
    rail_y = height + ring_in + 0.6
    tap(0.0, rail_y - 0.39, width, rail_y + 0.39)
    for x in (4.0, width - 4.0):
        via(x, rail_y, M1, M5)
    label("VSS", M1, 2.0, rail_y)

    return cells, dict(width=width, height=height, in_x=in_x, s_x=s_x, stack_y=stack_y, rail_y=rail_y,
                       pitch=pitch, plate=plate)


def place_devices(cells, frame):
    in_x, s_x, stack_y = frame["in_x"], frame["s_x"], frame["stack_y"]
    rail_y = frame["rail_y"]

    # rows: A core amplifier and M1, B PMOS well, C pseudo-resistor, D reset switch
    row_a, row_b = stack_y + 3.1, stack_y + 11.5
    row_c = row_b + 9.8
    row_d = row_c + GROWTH * M5_W + 1.4
    track_enb, track_en = row_a - 1.6, row_a - 2.25
    s_bar, rdn_track, d2_bar, g_wire = row_a + 0.5, row_a + 2.2, row_a + 2.5, row_a + 4.2
    vss_rail = row_a + 6.0
    enb_amp_track = row_b - 1.4
    vdd_rail = row_b + 6.1
    top_route = row_d + 4.3
    left = 10.5

    # substrate and well taps
    tap(left, vss_rail - 0.39, in_x - 1.4, vss_rail + 0.39)
    tap(left, row_b + 7.6, in_x - 1.4, row_b + 8.38)
    tap(12.5, vdd_rail - 0.5, 46.8, vdd_rail + 0.5, well=True)
    box(NWELL, 12.0, row_b - 1.0, 47.3, vdd_rail + 0.9)
    box(M1, left + 0.25, rail_y, left + 0.55, row_b + 8.0)
    label("VDD", M1, 30.0, vdd_rail)

    # logic inverters: fbnet enable, reset, core amplifier enable
    inverters = {}
    for name, x in (("enable", 14.0), ("reset", 17.0), ("amp_enable", 20.0)):
        n = Mos(cells["n03"], x, row_a)
        p = Mos(cells["p06"], x, row_b)
        reach = row_a - 0.7 - 0.15 if name == "reset" else track_en - 0.15
        gate_n = n.gate([0], "bottom", reach=row_a - 0.44 - reach)
        gate_p = p.gate([0], "bottom", reach=0.6)
        gate_x = (gate_n[0] + gate_n[2]) / 2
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
    label("EN", M2, gate_x + 1.0, track_en)
    via(out_x, track_enb, M2, M3)
    vwire(M3, out_x, track_enb, row_a + 0.15)

    # follower M1, its sink MK and the S clamp
    mcs = Mos(cells["n1"], 29.0, row_a)
    mk = Mos(cells["mk"], 31.2, row_a)
    m1 = Mos(cells["m1"], 39.5, row_a)
    mcg = Mos(cells["n03"], 42.3, row_a)
    for device in (mcs, mcg):
        bar = device.gate([0], "bottom", reach=row_a - 0.44 - (track_enb - 0.15))
        via((bar[0] + bar[2]) / 2, track_enb, M1, M2)
    hwire(M2, out_x, (bar[0] + bar[2]) / 2, track_enb)
    bar = mk.gate(range(MK_NG), "bottom")
    label("VBNF", M1, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    for device, indices in ((mcs, [0]), (mk, [0, 2]), (m1, [1])):
        for index in indices:
            device.via(index, s_bar)
    for device, indices in ((mcs, [1]), (mk, [1, 3]), (mcg, [1])):
        for index in indices:
            device.extend(index, vss_rail)
    hwire(M2, s_x, m1.stripes[1], s_bar)
    via(s_x, s_bar, M2, M3)
    m1.via(0, rdn_track)
    bar = m1.gate([0], "top", reach=g_wire + 0.15 - (m1.top + 0.44))
    via((bar[0] + bar[2]) / 2, g_wire, M1, M2)
    mcg.extend(0, g_wire)
    mcg.via(0, g_wire)

    # core amplifier: cascode M3 and input M2 with a dummy finger at each end
    m3 = Mos(cells["m3"], 44.4, row_a)
    m2 = Mos(cells["m2"], 47.3, row_a)
    bar = m3.gate(range(M3_NG), "bottom")
    label("VCAS", M1, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    bar = m2.gate(range(1, M2_NG + 1), "bottom")
    box(M1, bar[2], bar[1], in_x + 0.15, bar[3])
    via(in_x, (bar[1] + bar[3]) / 2, M1, M3)
    for finger in (0, M2_NG + 1):
        bar = m2.gate([finger], "top", reach=0.6)
        box(M1, m2.stripes[finger] - 0.08, bar[1], m2.stripes[finger + 1] + 0.08, bar[3])
    for index in range(M2_NG + 3):
        if index in (0, M2_NG + 2) or index % 2 == 1:
            m2.extend(index, vss_rail)
        else:
            m2.via(index, d2_bar)
    for index in range(0, M3_NG + 1, 2):
        m3.via(index, d2_bar)
    hwire(M2, m3.stripes[0], m2.stripes[M2_NG], d2_bar)
    g_x = m3.via(1, g_wire)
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
    label("VBPF", M1, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    for index in range(0, MS_NG + 1, 2):
        ms.extend(index, vdd_rail)
    for index in range(1, MS_NG, 2):
        ms.via(index, row_b + 1.0)
    for index in range(0, M4_NG + 1, 2):
        m4.via(index, row_b + 1.0)
    hwire(M2, ms.stripes[1], m4.stripes[M4_NG], row_b + 1.0)
    for index in range(1, M4_NG, 2):
        m4.via(index, row_b + 3.0)
    hwire(M2, m4.stripes[1], m4.stripes[M4_NG - 1], row_b + 3.0)
    via(g_x, row_b + 3.0, M2, M3)
    via(g_x, g_wire, M2, M3)
    vwire(M3, g_x, g_wire, row_b + 3.0)

    # pseudo-resistor M5: one two-finger cell, S | MID | IN, grows to the left
    m5_width = max(b[2] for b in boxes(cells["m5"], ACTIV))
    m5 = Mos(cells["m5"], in_x - 2.3 - m5_width, row_c)
    m5.gate([0, 1], "top")
    m5.extend(1, m5.top + 0.3)
    m5_y = row_c + M5_W / 2
    m5.via(0, m5_y)
    m5.via(2, m5_y)
    hwire(M2, s_x, m5.stripes[0], m5_y)
    hwire(M2, m5.stripes[2], in_x, m5_y)
    via(s_x, m5_y, M2, M3)
    via(in_x, m5_y, M2, M3)

    # reset and midpoint switches: the two PMOS share one well between the NMOS
    mmn = Mos(cells["n03"], 41.8, row_d)
    mmp = Mos(cells["p03"], 44.0, row_d)
    mrp = Mos(cells["p03"], 45.6, row_d)
    mrn = Mos(cells["n03"], 50.0, row_d)
    box(NWELL, 43.4, row_d - 1.0, 48.0, row_d + 1.6)
    tap(46.9, row_d - 0.4, 47.6, row_d + 1.0, well=True)
    reset_track, reset_b_track = row_d + 1.8, row_d + 2.5
    in_track, s_track = row_d + 0.15, row_d - 0.55
    for device in (mrn, mrp):
        device.via(1, in_track)
        device.extend(0, s_track - 0.15)
        device.via(0, s_track)
    hwire(M2, mrp.stripes[1], in_x, in_track)
    hwire(M2, s_x, mrn.stripes[0], s_track)
    via(in_x, in_track, M2, M3)
    via(s_x, s_track, M2, M3)
    vwire(M3, in_x, stack_y, in_track)
    vwire(M3, s_x, stack_y, s_track)
    bar = mrn.gate([0], "top", reach=reset_track + 0.15 - (mrn.top + 0.44))
    via((bar[0] + bar[2]) / 2, reset_track, M1, M2)
    hwire(M2, inverters["reset"][0], (bar[0] + bar[2]) / 2, reset_track)
    bar = mrp.gate([0], "top", reach=reset_b_track + 0.15 - (mrp.top + 0.44))
    via((bar[0] + bar[2]) / 2, reset_b_track, M1, M2)
    hwire(M2, inverters["reset"][1], (bar[0] + bar[2]) / 2, reset_b_track)

    # midpoint switch: MID drops straight onto the gate bar of M5, S onto the S track
    mmn.extend(1, m5.top + 0.3)
    mmp.extend(0, m5.top + 0.3)
    for device, index in ((mmn, 0), (mmp, 1)):
        device.extend(index, s_track - 0.15)
        device.via(index, s_track)
    for device, track in ((mmn, reset_track), (mmp, reset_b_track)):
        bar = device.gate([0], "top", reach=track + 0.15 - (device.top + 0.44))
        via((bar[0] + bar[2]) / 2, track, M1, M2)

    # reset lines from the inverter
    gate_x, out_x = inverters["reset"]
    via(gate_x, reset_track, M2, M3)
    vwire(M3, gate_x, row_b - 0.7, reset_track)
    via(out_x, reset_b_track, M2, M3)
    vwire(M3, out_x, row_b + 0.3, reset_b_track)
    label("RST", M2, gate_x + 2.0, reset_track)
    via(47.25, row_d + 0.8, M1, M3)
    vwire(M3, 47.25, row_d + 0.8, top_route)
    via(47.25, top_route, M2, M3)

    # supply route over the top, down to the injector well
    via(11.5, vdd_rail, M1, M3)
    vwire(M3, 11.5, vdd_rail, top_route)
    via(11.5, top_route, M2, M3)

    return dict(row_a=row_a, row_b=row_b, rdn_track=rdn_track, vdd_rail=vdd_rail, top_route=top_route)


def place_injector(cells, frame, rows):
    in_x, rail_y = frame["in_x"], frame["rail_y"]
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
    label("IN", TM1, in_x, frame["stack_y"] - 3.0)

    # plate switches, dummy switch and the INJ inverter; gates on top, VSS stripes down to the rail
    md = Mos(cells["n05"], inj_x + CINJ_SIDE + 2.2, row)
    mt = Mos(cells["n1"], md.x + 2.5, row)
    mg = Mos(cells["n1"], mt.x + 2.0, row)
    inverter_n = Mos(cells["n03"], mg.x + 2.5, row)
    inverter_p = Mos(cells["p06"], inverter_n.x + 3.0, row)
    for device in (md, mg, inverter_n):
        device.extend(1, rail_y)

    # plate of Cinj through a Metal5 tab
    plate_y = cap_y + 0.6
    plate_x = inj_x + CINJ_SIDE + 0.6 + 0.4
    box(M5, inj_x + CINJ_SIDE + 0.6, plate_y - 0.5, plate_x + 0.4, plate_y + 0.5)
    via(plate_x, plate_y, M2, M5)
    for device in (mt, mg):
        device.extend(0, plate_y - 0.15)
        device.via(0, plate_y)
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
    label("TEST", M1, mt.stripes[1], plate_y + 1.0)

    # gates
    bar = md.gate([0], "top")
    label("TM", M1, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    inj_track, injb_track = row + 4.1, row + 3.3
    gates = []
    for device in (mt, inverter_n, inverter_p):
        bar = device.gate([0], "top", reach=inj_track + 0.15 - (device.top + 0.44))
        gates.append((bar[0] + bar[2]) / 2)
        via(gates[-1], inj_track, M1, M2)
    hwire(M2, gates[0], gates[-1], inj_track)
    label("INJ", M2, gates[0], inj_track)
    bar = mg.gate([0], "top", reach=injb_track + 0.15 - (mg.top + 0.44))
    via((bar[0] + bar[2]) / 2, injb_track, M1, M2)
    for device in (inverter_n, inverter_p):
        device.via(0, row + 0.15)
        vwire(M2, device.stripes[0], row + 0.15, injb_track)
    hwire(M2, (bar[0] + bar[2]) / 2, inverter_p.stripes[0], injb_track)

    # inverter PMOS well and supply
    well_tap = inverter_p.x1 + 0.6
    tap(well_tap, row - 0.3, well_tap + 0.7, row + 1.1, well=True)
    box(NWELL, inverter_p.x0 - 0.6, row - 1.0, well_tap + 1.0, row + 1.5 + 0.9)
    box(M1, inverter_p.stripes[1] - 0.08, row, well_tap + 0.35, row + 0.3)
    via(well_tap + 0.35, row + 0.4, M1, M3)
    vwire(M3, well_tap + 0.35, row + 0.4, rows["top_route"])
    via(well_tap + 0.35, rows["top_route"], M2, M3)
    hwire(M2, 11.5, well_tap + 0.35, rows["top_route"])


def place_passives(cells, frame, rows):
    # filter capacitor CF, units stacked at the left edge, grows to the left and up
    # The PCell's top plate reaches almost to the MIM edge on large units, so the
    # pitch is set by TopMetal1 spacing (1.64 um) and one Metal5 sheet joins the
    # bottom plates.
    cf_top = boxes(cells["cf"], TM1)[0]
    cf_right, cf_bottom = -11.0, -3.5
    cf_pitch = round(max(CF_UNIT_SIDE + 1.2, cf_top[3] - cf_top[1] + 1.64) + 0.005, 2)
    cf_left = cf_right - 0.6 - CF_UNIT_SIDE
    for k in range(CF_UNITS):
        top.add(gdstk.Reference(cells["cf"], (cf_left, cf_bottom + 0.6 + k * cf_pitch)))
    cf_height = (CF_UNITS - 1) * cf_pitch + CF_UNIT_SIDE + 1.2
    box(M5, cf_right - CF_UNIT_SIDE - 1.2, cf_bottom, cf_right, cf_bottom + cf_height)
    cf_top_right = cf_left + cf_top[2]

    # join the top plates (VDDF) across each seam
    cf_middle = cf_left + CF_UNIT_SIDE / 2
    for k in range(1, CF_UNITS):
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
    via(*vddf, M1, TM1)
    box(TM1, cf_top_right - 1.0, vddf[1] - 0.82, vddf[0] + 0.82, 2.5)

    # RD top to RDN, RF top to VDD
    rd_top = 1.0 + RD_LENGTH + 0.28
    rf_top = 1.0 + RF_LENGTH + 0.28
    rdn_x, vdd_x = rd_x + 0.25, rf_x + 0.25
    via(rdn_x, rd_top, M1, M3)
    vwire(M3, rdn_x, rd_top, rows["rdn_track"])
    via(rdn_x, rows["rdn_track"], M2, M3)
    hwire(M2, rdn_x, 39.65, rows["rdn_track"])
    label("RDN", M2, 2.0, rows["rdn_track"])
    via(vdd_x, rf_top, M1, M3)
    vwire(M3, vdd_x, rf_top, rows["vdd_rail"])
    via(vdd_x, rows["vdd_rail"], M2, M3)
    hwire(M2, vdd_x, 12.6, rows["vdd_rail"])
    via(12.6, rows["vdd_rail"], M1, M2)


def main():
    cells, frame = build()
    rows = place_devices(cells, frame)
    place_injector(cells, frame, rows)
    place_passives(cells, frame, rows)
    top.flatten()
    for cell in list(library.cells):
        if cell is not top:
            library.remove(cell)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"tia: wrote {OUTPUT}, {x1 - x0:.1f} um x {y1 - y0:.1f} um")




if __name__ == "__main__":
    sys.exit(main())
