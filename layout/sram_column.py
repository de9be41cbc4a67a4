#!/usr/bin/env python3
# SRAM column layout
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

# device sizes, w and l in um, as in cells/*.spice
ACCESS = (0.42, 0.60)
PULL_DOWN = (1.68, 0.30)
PULL_UP = (0.42, 0.30)
PRECHARGE = (1.5, 0.15)
EQUALISER = (0.42, 0.15)
WRITE_INVERTER_P = (0.84, 0.15)
WRITE_INVERTER_N = (0.42, 0.15)
WRITE_NAND_P = (0.84, 0.15)
WRITE_NAND_N = (0.84, 0.15)
WRITE_BUFFER_P = (2.0, 0.15)
WRITE_BUFFER_N = (1.0, 0.15)
WRITE_PULL_DOWN = (2.0, 0.15)
INPUT_PAIR = (4.0, 0.5)
MIRROR = (8.0, 0.5)
TAIL_SWITCH = (0.42, 0.15)
TAIL_FAST = (0.42, 1.6)
TAIL_LOW_POWER = (0.42, 16.0)
RESET = (0.42, 0.15)
OUTPUT_P = (4.0, 0.35)
OUTPUT_N = (0.42, 2.0)

ROWS = 32
PAIR_FINGERS = 4      # fingers of each input device, pattern AABBBBAA
MIRROR_FINGERS = 4    # fingers of each mirror device, pattern DDOOOODD
OUTPUT_P_FINGERS = 2

# layers
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, NPC, LVTN, BOUNDARY = (93, 44), (94, 20), (95, 20), (125, 44), (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self):
        self.shapes = defaultdict(list)
        self.kinds = defaultdict(list)
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes[layer].append(gdstk.rectangle((x0, y0), (x1, y1)))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.rect(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def diffusion(self, kind, x0, y0, x1, y1):
        self.rect(TAP if kind in ("ptap", "ntap") else DIFF, x0, y0, x1, y1)
        self.kinds[kind].append(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))))

    def label(self, layer, text, x, y):
        self.labels.append((LABEL[layer], text, snap(x), snap(y)))


D = Drawing()
poly_contacts = []


# contacts and vias
def licon(x, y):
    D.box(LICON, x, y, 0.085, 0.085)


def licon_row(x0, x1, y):
    """Licons along x within [x0, x1], at the usual pitch; returns their centres."""
    count = max(1, int((x1 - x0 + 0.17) // 0.34))
    span = count * 0.17 + (count - 1) * 0.17
    start = (x0 + x1) / 2 - span / 2 + 0.085
    centres = [snap(start + 0.34 * k) for k in range(count)]
    for x in centres:
        licon(x, y)
    return centres


def poly_contact(x, y, along_x=True):
    """Licon on poly with its poly and li pads; along_x puts the long enclosures in x."""
    licon(x, y)
    poly_contacts.append((x, y))
    if along_x:
        D.box(POLY, x, y, 0.165, 0.135)
        D.box(LI, x, y, 0.165, 0.1)
    else:
        D.box(POLY, x, y, 0.135, 0.165)
        D.box(LI, x, y, 0.1, 0.165)


def mcon(x, y):
    D.box(MCON, x, y, 0.085, 0.085)
    D.box(MET1, x, y, 0.145, 0.115)


def via1(x, y):
    D.box(VIA1, x, y, 0.075, 0.075)
    D.box(MET1, x, y, 0.16, 0.13)
    D.box(MET2, x, y, 0.13, 0.16)


def via2(x, y):
    D.box(VIA2, x, y, 0.1, 0.1)
    D.box(MET2, x, y, 0.14, 0.185)
    D.box(MET3, x, y, 0.19, 0.19)


def via3(x, y):
    D.box(VIA3, x, y, 0.1, 0.1)
    D.box(MET3, x, y, 0.19, 0.19)
    D.box(MET4, x, y, 0.165, 0.165)


def li_to_m2(x, y):
    mcon(x, y)
    via1(x, y)


def m2_to_m4(x, y):
    via2(x, y)
    via3(x, y)
    D.box(MET3, x, y, 0.19, 0.34)


def tap_to_line(kind, x, y):
    """A well tap joined straight up to the met4 supply line above it."""
    D.diffusion(kind, x - 0.205, y - 0.205, x + 0.205, y + 0.205)
    licon(x, y)
    D.box(LI, x, y, 0.1, 0.165)
    li_to_m2(x, y)
    m2_to_m4(x, y)


# vertical transistor strips
class Strip:
    """A vertical diffusion strip drawn from top to bottom: regions (a net) between gates (net, l)."""

    END = 0.06 + 0.17 + 0.055

    def __init__(self, kind, x0, width, top, items, gate_reach=None, region_length=None):
        self.kind, self.x0, self.width = kind, x0, width
        self.x1 = x0 + width
        self.centre = x0 + width / 2
        self.regions, self.gates = [], []
        y = top
        region_length = region_length or {}
        for index, item in enumerate(items):
            if isinstance(item, str) or item is None:
                end = index in (0, len(items) - 1)
                length = region_length.get(index, Strip.END if end else 0.28)
                if item is None:
                    length = region_length.get(index, 0.25)
                if index == 0:
                    middle = y - 0.06 - 0.085
                elif index == len(items) - 1:
                    middle = y - 0.055 - 0.085
                else:
                    middle = y - length / 2
                self.regions.append((item, snap(middle)))
                y -= length
            else:
                net, length = item
                self.gates.append((net, snap(y - length), snap(y)))
                y -= length
        self.top, self.bottom = top, y
        D.diffusion(kind, x0, top, self.x1, y)
        for net, middle in self.regions:
            if net is not None:
                inset = 0.2 if width >= 0.5 else 0.06
                centres = licon_row(x0 + inset, self.x1 - inset, middle)
                D.rect(LI, centres[0] - 0.165, middle - 0.09, centres[-1] + 0.165, middle + 0.09)
        reach = gate_reach or {}
        for index, (net, y0, y1) in enumerate(self.gates):
            left, right = reach.get(index, (0.13, 0.13))
            D.rect(POLY, x0 - left, y0, self.x1 + right, y1)

    def region(self, net, which=0):
        return [middle for name, middle in self.regions if name == net][which]

    def gate(self, index):
        _, y0, y1 = self.gates[index]
        return (y0 + y1) / 2


# bit cell array
WIDTH = 8.16
HALF = WIDTH / 2
H = 1.85
GAP = 1.2
N_INNER = GAP / 2
N_OUTER = N_INNER + PULL_DOWN[0]
P_INNER = N_OUTER + 0.52
P_OUTER = P_INNER + PULL_UP[0]
NTAP_INNER = P_OUTER + 0.27
NTAP_OUTER = NTAP_INNER + 0.41
WELL_INNER = P_INNER - 0.18
BL_X = N_INNER + ACCESS[0] / 2
VDD_X = snap((NTAP_INNER + 0.205 + P_INNER + PULL_UP[0] / 2) / 2)
ACCESS_BOTTOM = 0.14
ACCESS_TOP = ACCESS_BOTTOM + ACCESS[1]
Q_Y = 0.90
JOG = 0.995
PD_BOTTOM = 1.25
PD_TOP = PD_BOTTOM + PULL_DOWN[1]
CROSS_X = 0.315
WL_M1 = (0.30, 0.58)


def cell_y(row, y):
    return row * H + y if row % 2 == 0 else (row + 1) * H - y


def draw_cell(row):
    def Y(y):
        return cell_y(row, y)

    for side in (-1, 1):
        # pull-down and pull-up gate, crossing over to the far contact
        D.rect(POLY, side * (P_OUTER + 0.13), Y(PD_BOTTOM), side * (CROSS_X - 0.165), Y(PD_TOP))
        # q node contacts
        x_n = side * BL_X
        x_p = side * (P_INNER + PULL_UP[0] / 2)
        licon(x_n, Y(Q_Y))
        licon(x_p, Y(Q_Y))
        poly_contact(side * CROSS_X, Y((PD_BOTTOM + PD_TOP) / 2), along_x=False)

    # access gates and wordline
    D.rect(POLY, -(N_INNER + ACCESS[0] + 0.13), Y(ACCESS_BOTTOM), N_INNER + ACCESS[0] + 0.13, Y(ACCESS_TOP))
    wl_y = (ACCESS_BOTTOM + ACCESS_TOP) / 2
    licon(0, Y(wl_y))
    poly_contacts.append((0, Y(wl_y)))
    D.box(LI, 0, Y(wl_y), 0.1, 0.165)
    mcon(0, Y(wl_y))
    D.rect(MET1, -HALF, Y(WL_M1[0]), HALF, Y(WL_M1[1]))
    D.label(MET1, f"wl{row}", -HALF + 0.3, Y((WL_M1[0] + WL_M1[1]) / 2))

    # q on the left, qb on the right
    gate_y = (PD_BOTTOM + PD_TOP) / 2
    D.rect(LI, -(P_INNER + PULL_UP[0] / 2) - 0.165, Y(Q_Y - 0.09), -BL_X + 0.165, Y(Q_Y + 0.09))
    D.rect(LI, -CROSS_X - 0.1, Y(Q_Y - 0.09), (P_INNER + PULL_UP[0] / 2) + 0.165, Y(Q_Y + 0.09))
    D.rect(LI, -CROSS_X - 0.1, Y(Q_Y - 0.09), -CROSS_X + 0.1, Y(gate_y))
    mcon(-BL_X, Y(Q_Y))
    mcon(CROSS_X, Y(gate_y))
    D.rect(MET1, -BL_X - 0.145, Y(Q_Y - 0.115), CROSS_X + 0.115, Y(Q_Y + 0.115))
    D.rect(MET1, CROSS_X - 0.115, Y(Q_Y - 0.115), CROSS_X + 0.115, Y(gate_y + 0.145))


def draw_array():
    top = ROWS * H
    for side in (-1, 1):
        # access strip, continuous through the column
        D.diffusion("ndiff", side * N_INNER, -0.145, side * (N_INNER + ACCESS[0]), top + 0.145)
    for row in range(ROWS):
        draw_cell(row)

    # bitline contacts, shared by the pair on either side
    for boundary in range(0, ROWS + 1, 2):
        y = boundary * H
        for side in (-1, 1):
            licon(side * BL_X, y)
            D.box(LI, side * BL_X, y, 0.1, 0.165)
            li_to_m2(side * BL_X, y)

    # supply contacts, shared by the pair on either side
    for boundary in range(1, ROWS, 2):
        y = boundary * H
        ends = []
        low, high = y - (H - JOG), y + (H - JOG)
        for side in (-1, 1):
            D.diffusion("ndiff", side * N_INNER, low, side * N_OUTER, high)
            D.diffusion("pdiff", side * P_INNER, y - (H - Q_Y + 0.145), side * P_OUTER, y + (H - Q_Y + 0.145))
            D.diffusion("ntap", side * NTAP_INNER, y - 0.205, side * NTAP_OUTER, y + 0.205)
            inner, outer = sorted((side * (N_INNER + 0.06), side * (N_OUTER - 0.06)))
            ends.extend(licon_row(inner, outer, y))
            licon(side * (P_INNER + PULL_UP[0] / 2), y)
            licon(side * (NTAP_INNER + 0.205), y)
            a, b = sorted((side * (NTAP_INNER + 0.205), side * (P_INNER + PULL_UP[0] / 2)))
            D.rect(LI, a - 0.165, y - 0.09, b + 0.165, y + 0.09)
            li_to_m2(side * VDD_X, y)
        D.diffusion("ptap", -(N_INNER - 0.27), y - 0.125, N_INNER - 0.27, y + 0.125)
        licon(0, y)
        D.rect(LI, min(ends) - 0.165, y - 0.09, max(ends) + 0.165, y + 0.09)
        li_to_m2(0, y)

    # wells along both edges
    for side in (-1, 1):
        D.rect(NWELL, side * HALF, -0.6, side * WELL_INNER, top + 0.6)

    # column lines on met2
    for x in (-VDD_X, -BL_X, 0, BL_X, VDD_X):
        D.rect(MET2, x - 0.13, -0.6, x + 0.13, top + 0.16)


# precharge above row 31
def draw_precharge():
    bottom = ROWS * H + 0.665
    width = PRECHARGE[0]
    length = {0: 0.45}
    top = bottom + 0.45 + PRECHARGE[1] + Strip.END
    left = Strip("pdiff", -0.48 - width, width, top, ["vdd", ("pre_n", PRECHARGE[1]), "bl"], region_length=length)
    right = Strip("pdiff", 0.48, width, top, ["vdd", ("pre_n", PRECHARGE[1]), "blb"], region_length=length)
    middle = Strip("pdiff", -EQUALISER[0] / 2, EQUALISER[0], top, ["blb", ("pre_n", EQUALISER[1]), "bl"], region_length=length)
    gate_y = left.gate(0)
    D.rect(POLY, left.x0 - 0.6, left.gates[0][1], right.x1 + 0.13, left.gates[0][2])
    contact_x = left.x0 - 0.19 - 0.085 - 0.08
    poly_contact(contact_x, gate_y)
    mcon(contact_x, gate_y)
    D.box(MET1, contact_x, gate_y, 0.16, 0.16)
    D.label(MET1, "pre_n", contact_x, gate_y)

    # bitlines at the bottom contacts
    low = left.region("bl")
    D.rect(LI, left.x0 + 0.1, low - 0.09, middle.x1 - 0.1, low + 0.09)
    li_to_m2(-BL_X, low)
    li_to_m2(BL_X, low)
    high = middle.region("blb")
    mcon(0, high)
    D.rect(MET1, 0, high - 0.115, BL_X, high + 0.115)
    via1(BL_X, high)

    # supply at the top contacts, with a tap on each side
    for side, strip in ((-1, left), (1, right)):
        D.diffusion("ntap", side * VDD_X - 0.205, high - 0.205, side * VDD_X + 0.205, high + 0.205)
        licon(side * VDD_X, high)
        outer = strip.x0 + 0.5 if side < 0 else strip.x1 - 0.5
        D.rect(LI, side * VDD_X, high - 0.09, outer, high + 0.09)
        D.box(LI, side * VDD_X, high, 0.1, 0.165)
        li_to_m2(side * VDD_X, high)
    well_top = top + 0.3
    D.rect(NWELL, -HALF, bottom - 0.18, HALF, well_top)
    for x in (-VDD_X, -BL_X, BL_X, VDD_X):
        D.rect(MET2, x - 0.13, ROWS * H, x + 0.13, high + 0.16 if abs(x) > 1 or x > 0 else low + 0.16)
    return well_top


# periphery rows: terminals reach met3 tracks on met2 stubs, long nets run on met4
stubs = []
lines = {}


def stub(net, x, y, toward):
    """A terminal on li at (x, y), taken up to met2 and on to the band named by toward."""
    li_to_m2(x, y)
    stubs.append((net, snap(x), snap(y), toward))


def side_gate(strip, index, side, net, toward, reach=0.1):
    """Extend gate index to a contact beside the strip."""
    _, y0, y1 = strip.gates[index]
    y = (y0 + y1) / 2
    x = strip.x0 - 0.19 - 0.085 - reach if side < 0 else strip.x1 + 0.19 + 0.085 + reach
    if side < 0:
        D.rect(POLY, x, y0, strip.x0, y1)
    else:
        D.rect(POLY, strip.x1, y0, x, y1)
    poly_contact(x, y)
    stub(net, x, y, toward)
    return x


def line(net, x, y0, y1):
    """A met4 line of net at x."""
    D.rect(MET4, x - 0.165, min(y0, y1), x + 0.165, max(y0, y1))
    lines.setdefault(net, []).append((snap(x), min(y0, y1), max(y0, y1)))


def band(name, top, nets):
    """Tracks on met3 for the stubs sent to this band; nets listed top to bottom."""
    tracks = {net: snap(top - 0.3 - 0.7 * k) for k, net in enumerate(nets)}
    columns = []
    for net, x, y, toward in stubs:
        if toward != name:
            continue
        if net not in tracks:
            sys.exit(f"band {name} has no track for {net}")
        track = tracks[net]
        D.rect(MET2, x - 0.13, min(y, track), x + 0.13, max(y, track))
        via2(x, track)
        columns.append((net, x, min(y, track), max(y, track)))
    for (net_a, xa, a0, a1) in columns:
        for (net_b, xb, b0, b1) in columns:
            if net_a != net_b and abs(xa - xb) < 0.42 and a0 < b1 + 0.3 and b0 < a1 + 0.3:
                sys.exit(f"band {name}: stubs of {net_a} at {xa} and {net_b} at {xb} collide")
    for net, track in tracks.items():
        xs = [x for n, x, _, _ in columns if n == net]
        for x, y0, y1 in lines.get(net, []):
            if y0 <= track <= y1:
                via3(x, track)
                xs.append(x)
        if len(xs) < 2:
            print(f"band {name}: {net} reaches only {xs}")
        if xs:
            middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.19, 0.4)
            D.rect(MET3, middle - half, track - 0.19, middle + half, track + 0.19)
    return tracks


def tap(kind, x, y, net, toward):
    D.diffusion(kind, x - 0.205, y - 0.205, x + 0.205, y + 0.205)
    licon(x, y)
    D.box(LI, x, y, 0.1, 0.165)
    stub(net, x, y, toward)


def device(kind, x0, size, top, source, gate, drain, gate_side=-1, gate_to="up", reach=0.1):
    """One transistor, drain region on top: returns the strip."""
    width, length = size
    strip = Strip(kind, x0, width, top, [drain, (gate, length), source], region_length={0: 0.4, 2: 0.4})
    stub(drain, strip.centre, strip.region(drain), "up")
    stub(source, strip.centre, strip.region(source), "down")
    side_gate(strip, 0, gate_side, gate, gate_to, reach)
    return strip


def chain(kind, x0, size_top, size_bottom, top, nets, gate_to=("up", "down"), sides=(-1, 1)):
    """Two transistors in series sharing an uncontacted middle region: nets = top, gate, gate, bottom."""
    width = size_top[0]
    strip = Strip(kind, x0, width, top, [nets[0], (nets[1], size_top[1]), None, (nets[2], size_bottom[1]), nets[3]],
                  region_length={0: 0.4, 2: 0.3, 4: 0.4})
    stub(nets[0], strip.centre, strip.region(nets[0]), "up")
    stub(nets[3], strip.centre, strip.region(nets[3]), "down")
    side_gate(strip, 0, sides[0], nets[1], gate_to[0])
    side_gate(strip, 1, sides[1], nets[2], gate_to[1])
    return strip


def rows(top, plan):
    """Place bands and device rows from the top down; plan holds ("band", name, nets) and ("row", height, draw)."""
    y = top
    for at, entry in enumerate(plan):
        if entry[0] == "row":
            _, height, draw = entry
            first = len(stubs)
            draw(y)
            above = [e[1] for e in plan[:at] if e[0] == "band"][-1]
            below = [e[1] for e in plan[at + 1:] if e[0] == "band"][0]
            for k in range(first, len(stubs)):
                net, x, y_stub, toward = stubs[k]
                stubs[k] = (net, x, y_stub, {"up": above, "down": below}.get(toward, toward))
            y -= height
        else:
            _, name, nets = entry
            entry_tracks[name] = (y, nets)
            y -= 0.7 * len(nets) + 0.1
    return y


entry_tracks = {}


def route_bands():
    for name, (top, nets) in entry_tracks.items():
        band(name, top, nets)


FINGER = 0.28 + 0.5


def draw_write_driver(top):
    wells = []

    def pull_downs(y):
        device("ndiff", -1.1 - WRITE_PULL_DOWN[0], WRITE_PULL_DOWN, y, "vss", "pull_bl", "bl", -1, "w1")
        device("ndiff", 1.1, WRITE_PULL_DOWN, y, "vss", "pull_blb", "blb", -1, "w1")
        strip = device("ndiff", -WRITE_INVERTER_N[0] / 2, WRITE_INVERTER_N, y, "vss", "din", "din_n", -1, "w1")
        tap("ptap", 3.75, strip.region("vss"), "vss", "w1")

    def logic_n(y):
        device("ndiff", -3.6, WRITE_BUFFER_N, y, "vss", "nand0", "pull_bl", -1, "w2b")
        device("ndiff", 2.6, WRITE_BUFFER_N, y, "vss", "nand1", "pull_blb", 1, "w2b")
        chain("ndiff", -1.7, WRITE_NAND_N, WRITE_NAND_N, y, ("nand0", "din_n", "wr_en", "vss"), ("w2a", "w2b"), (-1, 1))
        chain("ndiff", 0.86, WRITE_NAND_N, WRITE_NAND_N, y, ("nand1", "din", "wr_en", "vss"), ("w2a", "w2b"), (1, -1))

    def buffers_p(y):
        device("pdiff", -2.8, WRITE_BUFFER_P, y, "vdd", "nand0", "pull_bl", -1, "w3a")
        device("pdiff", 0.8, WRITE_BUFFER_P, y, "vdd", "nand1", "pull_blb", 1, "w3a")
        for side in (-1, 1):
            tap("ntap", side * 3.65, y - 1.0, "vdd", "w3b")
        wells.append(y + 0.3)

    def nands_p(y):
        for centre, gate, drain in ((-3.0, "din_n", "nand0"), (-1.0, "wr_en", "nand0"),
                                    (1.0, "din", "nand1"), (3.0, "wr_en", "nand1")):
            device("pdiff", centre - WRITE_NAND_P[0] / 2, WRITE_NAND_P, y, "vdd", gate, drain, -1, "w4a")

    def data_inverter_p(y):
        device("pdiff", -WRITE_INVERTER_P[0] / 2, WRITE_INVERTER_P, y, "vdd", "din", "din_n", -1, "w5a")

    bottom = rows(top, [
        ("band", "w0", ["bl", "blb", "din_n"]),
        ("row", WRITE_PULL_DOWN[1] + 2 * Strip.END + 0.1, pull_downs),
        ("band", "w1", ["vss", "pull_bl", "pull_blb", "din"]),
        ("band", "w2a", ["pull_bl", "nand0", "din_n", "din", "nand1", "pull_blb"]),
        ("row", 0.84 + 0.3, logic_n),
        ("band", "w2b", ["vss", "wr_en", "nand0", "nand1"]),
        ("band", "w3a", ["pull_bl", "pull_blb", "nand0", "nand1"]),
        ("row", 1.6, buffers_p),
        ("band", "w3b", ["vdd"]),
        ("band", "w4a", ["nand0", "din_n", "nand1", "wr_en", "din"]),
        ("row", 0.9, nands_p),
        ("band", "w4b", ["vdd"]),
        ("band", "w5a", ["din_n", "din"]),
        ("row", 0.9, data_inverter_p),
        ("band", "w5b", ["vdd"]),
    ])
    return bottom, wells[0]


def draw_sense_amp(top):
    """Matched mirror and input pair, then tails and the output stage."""
    # mirror, fingers D D O O O O D D with a dummy at each end
    finger = MIRROR[0] / MIRROR_FINGERS
    order = ["d", "d", "o", "o", "o", "o", "d", "d"]
    items = fingers("vdd", {"d": "mirror", "o": "out1"}, order, MIRROR[1], "mirror")
    reach = {k: (0.13, 0.49) for k in range(1, 9)}
    reach.update({0: (0.5, 0.13), 9: (0.5, 0.13)})
    entry_tracks["s0"] = (top, ["vdd"])
    y_mirror = top - 1.0
    mirror = Strip("pdiff", -finger / 2, finger, y_mirror, items, gate_reach=reach)
    D.rect(POLY, 1.34, mirror.gates[8][1], 1.49, mirror.gates[1][2])
    D.rect(LVTN, mirror.x0 - 0.18, mirror.bottom - 0.18, mirror.x1 + 0.18, mirror.top + 0.18)
    decorate(mirror, "vdd", "out1", "mirror", -1.6, 1.6)
    poly_contact(1.415, mirror.region("mirror", 0), along_x=False)
    for index, neighbour in ((0, 0), (9, -1)):
        y = mirror.gate(index)
        poly_contact(-1.33, y)
        near = mirror.regions[neighbour][1]
        D.rect(LI, -1.495, min(y, near) - 0.09, -1.165, max(y, near) + 0.09)
        D.rect(LI, -1.495, near - 0.09, mirror.x0 + 0.2, near + 0.09)
    stub("vdd", 0, mirror.regions[0][1], "s0")
    for side in (-1, 1):
        tap_to_line("ntap", side * VDD_X, (mirror.top + mirror.bottom) / 2)
    well_bottom = mirror.bottom - 0.18

    # input pair, fingers A A B B B B A A with a dummy at each end
    finger = INPUT_PAIR[0] / PAIR_FINGERS
    order = ["a", "a", "b", "b", "b", "b", "a", "a"]
    items = fingers("tail", {"a": "out1", "b": "mirror"}, order, INPUT_PAIR[1], {"a": "bl", "b": "blb"})
    reach = {k + 1: ((0.49, 0.13) if which == "a" else (0.13, 0.49)) for k, which in enumerate(order)}
    reach.update({0: (0.58, 0.13), 9: (0.58, 0.13)})
    y_pair = well_bottom - 0.34 - 0.1
    pair = Strip("ndiff", -finger / 2, finger, y_pair, items, gate_reach=reach)
    D.rect(POLY, -0.99, pair.gates[8][1], -0.84, pair.gates[1][2])
    D.rect(POLY, 0.84, pair.gates[6][1], 0.99, pair.gates[3][2])
    decorate(pair, "tail", "out1", "mirror", -1.6, 1.6)
    for index, x, net in ((1, -0.915, "bl"), (6, 0.915, "blb")):
        poly_contact(x, pair.gate(index))
        li_to_m2(x, pair.gate(index))
        m2_to_m4(x, pair.gate(index))
    for index, neighbour in ((0, 0), (9, -1)):
        y = pair.gate(index)
        poly_contact(-0.915, y)
        near = pair.regions[neighbour][1]
        D.rect(LI, -1.08, min(y, near) - 0.09, -0.75, max(y, near) + 0.09)
        D.rect(LI, -1.08, near - 0.09, pair.x0 + 0.2, near + 0.09)
    tap("ptap", -3.5, pair.region("tail", 3), "vss", "s2")

    # out1 and mirror buses join the two strips
    D.rect(MET1, -1.715, pair.region("out1", 1), -1.485, mirror.region("out1", 0))
    D.rect(MET1, 1.485, pair.region("mirror", 1), 1.715, mirror.region("mirror", 0))
    stub("out1", -1.6, pair.region("out1", 1), "s2")
    stub("mirror", 1.6, pair.region("mirror", 1), "s2")
    stub("tail", 0, pair.regions[-1][1], "s2")

    # tails and output pull-down
    def tails(y):
        chain("ndiff", -2.6, TAIL_SWITCH, TAIL_FAST, y, ("tail", "tail_fast", "vdd", "vss"), ("s2", "s3"), (-1, 1))
        chain("ndiff", 2.18, TAIL_SWITCH, TAIL_LOW_POWER, y, ("tail", "tail_lp", "vdd", "vss"), ("s2", "s3"), (1, -1))
        device("ndiff", -OUTPUT_N[0] / 2, OUTPUT_N, y, "vss", "out1", "out", -1, "s2")
        tap("ptap", -3.6, y - 1.0, "vss", "s3")
        for depth in (6.0, 12.0):
            tap_to_line("ptap", 0, y - depth)

    def output_p(y):
        chain("pdiff", -3.6, RESET, RESET, y, ("out1", "tail_lp", "tail_fast", "vdd"), ("s4", "s5"), (-1, 1))
        chain("pdiff", 3.18, RESET, RESET, y, ("mirror", "tail_lp", "tail_fast", "vdd"), ("s4", "s5"), (1, -1))
        width = OUTPUT_P[0] / OUTPUT_P_FINGERS
        strip = Strip("pdiff", -width / 2, width, y, ["vdd", ("out1", OUTPUT_P[1]), "out", ("out1", OUTPUT_P[1]), "vdd"])
        D.rect(LVTN, strip.x0 - 0.18, strip.bottom - 0.18, strip.x1 + 0.18, strip.top + 0.18)
        stub("vdd", -0.5, strip.regions[0][1], "s4")
        stub("out", 0.5, strip.region("out"), "s4")
        stub("vdd", -0.5, strip.regions[-1][1], "s5")
        side_gate(strip, 0, -1, "out1", "s4")
        side_gate(strip, 1, 1, "out1", "s5")
        tap("ntap", -2.1, strip.region("out"), "vdd", "s5")
        D.rect(NWELL, -HALF, strip.bottom - 0.4, HALF, y + 0.4)

    tails_height = 2 * Strip.END + TAIL_SWITCH[1] + 0.25 + TAIL_LOW_POWER[1] + 0.2
    bottom = rows(pair.bottom - 0.1, [
        ("band", "s2", ["tail", "out1", "mirror", "out", "tail_fast", "tail_lp", "vss"]),
        ("row", tails_height, tails),
        ("band", "s3", ["vss", "vdd"]),
        ("band", "s4", ["out1", "mirror", "out", "vdd", "tail_lp"]),
        ("row", 2 * Strip.END + 2 * OUTPUT_P[1] + 0.28 + 0.2, output_p),
        ("band", "s5", ["vdd", "tail_fast", "out1"]),
    ])
    return bottom, well_bottom, {"bl": pair.gate(1) - 0.165, "blb": pair.gate(6) - 0.165}


def fingers(source, drains, order, length, gates):
    """Strip items for paired fingers sharing sources, with a shorted dummy at each end."""
    items = [source, (source, length), source]
    for k, which in enumerate(order):
        gate = gates[which] if isinstance(gates, dict) else gates
        items += [(gate, length), drains[which] if k % 2 == 0 else source]
    return items + [(source, length), source]


def decorate(strip, common, left_net, right_net, left_x, right_x):
    """Bus contacts for a matched strip: common on met1 down the middle, the others out to the sides."""
    for net, middle in strip.regions:
        if net == common:
            mcon(0, middle)
        elif net == left_net:
            D.rect(LI, left_x - 0.1, middle - 0.09, strip.x0 + 0.2, middle + 0.09)
            mcon(left_x, middle)
        elif net == right_net:
            D.rect(LI, strip.x1 - 0.2, middle - 0.09, right_x + 0.1, middle + 0.09)
            mcon(right_x, middle)
    ys = [middle for net, middle in strip.regions if net == common]
    D.rect(MET1, -0.115, min(ys) - 0.115, 0.115, max(ys) + 0.115)


# derived layers and output
def merged(polygons, grow=0.0, close=0.0):
    if not polygons:
        return []
    shapes = gdstk.boolean(polygons, [], "or", precision=1e-4)
    if grow:
        shapes = gdstk.offset(shapes, grow, join="miter", use_union=True, precision=1e-4)
    if close:
        shapes = gdstk.offset(gdstk.offset(shapes, close, join="miter", use_union=True, precision=1e-4), -close,
                              join="miter", use_union=True, precision=1e-4)
    return shapes


def write(path):
    library = gdstk.Library("sram_column", unit=1e-6, precision=5e-9)
    top = library.new_cell("sram_column")
    psdm = merged(D.kinds["pdiff"] + D.kinds["ptap"], 0.125, 0.19)
    nsdm = gdstk.boolean(merged(D.kinds["ndiff"] + D.kinds["ntap"], 0.125, 0.19), psdm, "not", precision=1e-4)
    npc = merged([gdstk.rectangle((x - 0.185, y - 0.185), (x + 0.185, y + 0.185)) for x, y in poly_contacts], 0, 0.14)
    derived = {PSDM: psdm, NSDM: nsdm, NPC: npc}
    for layer, shapes in list(D.shapes.items()) + [(k, v) for k, v in derived.items()]:
        if layer in derived and layer in D.shapes:
            continue
        close = 0.64 if layer == NWELL else 0.0
        for polygon in merged(shapes, 0, close) if layer not in derived else shapes:
            polygon.layer, polygon.datatype = layer
            top.add(polygon)
    for (layer, datatype), text, x, y in D.labels:
        top.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"sram_column: wrote {path}")


def draw_all():
    draw_array()
    draw_precharge()

    # column lines down to met4 for the periphery
    transfer = -0.9
    for x in (-VDD_X, -BL_X, 0, BL_X, VDD_X):
        D.rect(MET2, x - 0.13, transfer, x + 0.13, -0.6)
        m2_to_m4(x, transfer)
    driver_bottom, driver_well = draw_write_driver(transfer - 0.8)
    amp_bottom, amp_well, pair_gates = draw_sense_amp(driver_bottom)
    D.rect(NWELL, -HALF, amp_well, HALF, driver_well)
    bottom = amp_bottom - 0.3

    # long nets on met4
    driver = (transfer, driver_bottom + 0.2)
    for x, net in ((-3.98, "wr_en"), (-2.72, "pull_bl"), (-2.09, "nand0"), (-1.46, "din_n"),
                   (2.09, "nand1"), (2.72, "pull_blb"), (3.98, "din")):
        line(net, x, driver[0] - 0.5, driver[1])
    for x, net in ((-VDD_X, "vdd"), (VDD_X, "vdd"), (0, "vss")):
        line(net, x, transfer, bottom)
    for x, net in ((-BL_X, "bl"), (BL_X, "blb")):
        line(net, x, transfer, pair_gates[net])
    amp = (entry_tracks["s2"][0], bottom)
    for x, net in ((-1.46, "out1"), (1.46, "mirror"), (0.63, "out"), (-2.72, "tail_fast"), (2.72, "tail_lp")):
        line(net, x, amp[0], amp[1])
    route_bands()

    # ports
    for x, net in ((-3.98, "wr_en"), (3.98, "din")):
        D.label(MET4, net, x, driver[1] + 0.5)
    for x, net in ((0.63, "out"), (-2.72, "tail_fast"), (2.72, "tail_lp")):
        D.label(MET4, net, x, bottom + 0.5)
    D.label(MET2, "bl", -BL_X, H)
    D.label(MET2, "blb", BL_X, H)
    D.label(MET2, "vss", 0, 2 * H)
    D.label(MET2, "vdd", -VDD_X, 2 * H)
    D.label(MET2, "vdd", VDD_X, 2 * H)
    D.rect(BOUNDARY, -HALF, bottom, HALF, ROWS * H + 2.2)


if __name__ == "__main__":
    draw_all()
    write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sram_column.gds")
