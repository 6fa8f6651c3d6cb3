import argparse
import json
import math
import os
import subprocess
import sys
import tempfile

import gdstk

# BANK SIZES
SWITCH_W, SWITCH_L, SWITCH_NG = 16.0, 0.13, 4
PULL_W, PULL_L = 0.3, 2.0
UNIT_CAP = 5.6
DRIVER = [(1.0, 2.0), (4.0, 8.0)]  # nmos and pmos width of each inverter, l 0.13 um
UNIT_PITCH = 7.5
# one slot a row, mirrored about the array centre; "d" is the dummy slot beside bit 0
SLOTS = [3, 2, 3, 1, 3, 2, 3, 0, "d", 3, 2, 3, 1, 3, 2, 3]

# PAIR SIZES
TAIL_W, TAIL_L, TAIL_NG = 1040.0, 0.8, 52
NMOS_W, NMOS_L, NMOS_NG = 64.0, 0.2, 8  # each side, two instances
PMOS_W, PMOS_L, PMOS_NG = 128.0, 0.13, 16  # each side, two instances
TAIL_CAP, COUPLING_CAP = 20.0, 24.0
BIAS_R_W, BIAS_R_L = 0.5, 2.4

# TUNING SIZES
COUPLING_CAP_TUNING, TRIM_CAP = 28.0, 12.5
VARACTOR_W, VARACTOR_L = 8.0, 1.0  # one finger
VARACTORS = 28  # each side
ROW_FINGERS = 14
GATE_R_W, GATE_R_L, GATE_R_SEGMENTS = 0.5, 202.0, 8  # rhigh in straight segments, tapped after the first
SMALL_W, SMALL_L = {"nmos": 0.5, "pmos": 1.0}, 0.13
# left stripe, right stripe and gate of the nmos and the pmos in each column of switches
SWITCH_COLUMNS = [
    (-4.4, ("vvar", "bp", "clamp"), ("vvar", "bp", "clampb")),
    (-0.9, ("vss", "clampb", "clamp"), ("vddd", "clampb", "clamp")),
    (2.6, ("vvar", "bn", "clamp"), ("vvar", "bn", "clampb")),
]

# PLACEMENT
ROW_WIDTH = 36.0  # longest transistor row, so that every finger lies within 20 um of a tie at its ends
TUNING_INNER = 2.5
CORE_ORDER = ["bank", "tuning", "pair"]
CORE_GAP = 4.0
CORE_RAIL = 58.0

# LAYERS
POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}


def mos_name(kind, w, l, ng=1):
    return f"{kind}_w{w:g}_l{l:g}_ng{ng}".replace(".", "p")


def cap_name(side):
    return f"cmim_{side:g}".replace(".", "p")


def device_requests():
    requests = []

    def mos(kind, w, l, ng=1):
        requests.append((mos_name(kind, w, l, ng), kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}))

    mos("nmos", SWITCH_W, SWITCH_L, SWITCH_NG)
    mos("nmos", PULL_W, PULL_L)
    mos("pmos", PULL_W, PULL_L)
    for wn, wp in DRIVER:
        mos("nmos", wn, 0.13)
        mos("pmos", wp, 0.13)
    for kind, width, l, rows, dummies in pair_rows():
        for units in rows:
            ng = 2 * len(units) + (2 if dummies else 0)
            mos(kind, width * ng, l, ng)
    for side in (TAIL_CAP, COUPLING_CAP):
        requests.append((cap_name(side), "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}))
    mos("pmos", VARACTOR_W * ROW_FINGERS, VARACTOR_L, ROW_FINGERS)
    for kind, w in SMALL_W.items():
        mos(kind, w, SMALL_L)
    for side in (COUPLING_CAP_TUNING, TRIM_CAP):
        requests.append((cap_name(side), "cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}))
    segment = GATE_R_L / GATE_R_SEGMENTS
    requests.append(("resistor_gate", "rhigh", {"w": f"{GATE_R_W:g}u", "l": f"{segment:g}u", "b": "0"}))
    requests.append(("rppd_bias", "rppd", {"w": f"{BIAS_R_W:g}u", "l": f"{BIAS_R_L:g}u", "b": "0"}))
    requests.append((cap_name(UNIT_CAP), "cmim", {"w": f"{UNIT_CAP:g}u", "l": f"{UNIT_CAP:g}u"}))
    requests.append(("ptap", "ptap1", {"w": "1u", "l": "1u"}))
    requests.append(("ntap", "ntap1", {"w": "1u", "l": "1u"}))
    requests.append(("ntap_tail", "ntap1", {"w": "1u", "l": f"{TAIL_W / TAIL_NG:g}u"}))
    return list({name: (name, pcell, params) for name, pcell, params in requests}.values())


def draw_devices(requests):
    with tempfile.TemporaryDirectory() as folder:
        spec = os.path.join(folder, "devices.json")
        out = os.path.join(folder, "devices.gds")
        json.dump(requests, open(spec, "w"))
        python = os.environ.get("PYTHON_EXE", "python3")
        here = os.path.dirname(os.path.abspath(__file__))
        subprocess.run([python, os.path.join(here, "devices.py"), spec, out], check=True)
        library = gdstk.read_gds(out)
    return {cell.name: cell for cell in library.cells}


class Drawing:
    def __init__(self, name, devices):
        self.cell = gdstk.Cell(name)
        self.devices = devices

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def place(self, name, x, y, mirror=False, turn=0):
        # mirror flips x about the device origin, turn counts quarter turns anticlockwise
        rotation = (turn + (2 if mirror else 0)) * math.pi / 2
        self.cell.add(gdstk.Reference(self.devices[name], (x, y), rotation=rotation, x_reflection=mirror))

    def via(self, x, y, low, high):
        for level in range(low, high):
            size = 0.42 if level == 5 else 0.19
            self.box(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(low, high + 1):
            pad = {1: 0.3, 5: 0.62, 6: 1.64}.get(level, 0.4)
            self.box(METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def port(self, name, level, x0, y0, x1, y1):
        layer, _ = METAL[level]
        self.box(METAL[level], x0, y0, x1, y1)
        self.box((layer, 2), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=25))


# finger positions as the kit's MOS PCell draws them
def stripe_x(origin, l, i):
    return origin + 0.15 + i * (l + 0.38)


def gate_x(origin, l, i):
    return origin + 0.34 + i * (l + 0.38) + l / 2


# BANK
SELECT_X = [-0.9, -0.3, 0.3, 0.9]
CAP_INNER = 6.6
RAIL_TOP = 15.4
VSS_STRAP, VDDD_STRAP = 13.3, 14.3


def bank_unit(d, y, bit):
    f = SWITCH_W / SWITCH_NG
    x_switch = -(SWITCH_NG * (SWITCH_L + 0.38) + 0.3) / 2

    # RAILS AND TIES
    d.box(METAL[1], -VSS_STRAP - 0.3, y - 0.7, VSS_STRAP + 0.3, y - 0.3)
    d.box(METAL[2], -VDDD_STRAP - 0.3, y + 3.5, VDDD_STRAP + 0.3, y + 4.0)
    for side in (-1, 1):
        d.via(side * VSS_STRAP, y - 0.5, 1, 3)
        d.via(side * VDDD_STRAP, y + 3.75, 2, 3)

    # CAPACITORS
    for side in (-1, 1):
        x0 = CAP_INNER if side > 0 else -CAP_INNER - UNIT_CAP
        inner = side * CAP_INNER
        if bit == "d":
            # dummy slot keeps the plates' metal but no MIM, so it adds no device
            d.box(METAL[5], x0 - 0.6, y - 0.6, x0 + UNIT_CAP + 0.6, y + UNIT_CAP + 0.6)
            d.box(METAL[6], x0 + 0.28, y + 0.28, x0 + UNIT_CAP - 0.28, y + UNIT_CAP - 0.28)
        else:
            d.place(cap_name(UNIT_CAP), x0, y)
            d.box(METAL[5], inner + side * 0.5, y + 1.2, inner - side * 0.9, y + 1.7)
            d.via(inner - side * 0.7, y + 1.45, 2, 5)
        d.box(METAL[6], side * (CAP_INNER + UNIT_CAP - 0.4), y + 0.28, side * (RAIL_TOP - 2.0), y + UNIT_CAP - 0.28)
    d.place("ptap", -0.5, y - 1.0)
    if bit == "d":
        return

    # SWITCH
    d.place(mos_name("nmos", SWITCH_W, SWITCH_L, SWITCH_NG), x_switch, y + 1.0)
    for i in range(SWITCH_NG + 1):
        x = stripe_x(x_switch, SWITCH_L, i)
        if i % 2 == 0:
            d.box(METAL[1], x - 0.08, y + 0.3, x + 0.08, y + 1.0)
        else:
            d.via(x, y + 1.45, 1, 2)
    last = stripe_x(x_switch, SWITCH_L, SWITCH_NG)
    d.box(METAL[1], -2.44, y + 0.3, last + 0.08, y + 0.6)
    d.box(METAL[2], stripe_x(x_switch, SWITCH_L, 1) - 0.2, y + 1.3, CAP_INNER - 0.5, y + 1.6)
    d.box(POLY, gate_x(x_switch, SWITCH_L, 0) - 0.16, y + f + 1.18,
          gate_x(x_switch, SWITCH_L, SWITCH_NG - 1) + 0.16, y + f + 1.5)
    for i in range(SWITCH_NG):
        d.contact(gate_x(x_switch, SWITCH_L, i), y + f + 1.34)
    d.box(METAL[1], -3.64, y + f + 1.21, 3.64, y + f + 1.47)
    d.via(SELECT_X[bit], y + f + 1.34, 1, 3)

    # PLATE PULLS
    for side in (-1, 1):
        x_pull = -4.85 if side < 0 else 4.85
        for kind, y_pull in (("nmos", 0.3), ("pmos", 2.3)):
            d.place(mos_name(kind, PULL_W, PULL_L), x_pull, y + y_pull, mirror=side > 0)
        inner = side * 2.32
        outer = side * 4.7
        d.box(METAL[1], inner - 0.12, y + 0.3, inner + 0.12, y + 2.6)
        d.via(inner, y + 1.45, 1, 2)
        d.box(METAL[2], inner, y + 1.3, side * (CAP_INNER - 0.5), y + 1.6)
        d.box(METAL[1], outer - 0.08, y - 0.3, outer + 0.08, y + 0.6)
        d.box(METAL[1], outer - 0.08, y + 2.3, outer + 0.08, y + 3.3)
        gate = side * 3.51
        d.box(POLY, gate - 0.3, y + 0.78, gate + 0.3, y + 2.12)
        d.contact(gate, y + 1.45)
        d.box(METAL[1], gate - 0.13, y + 1.32, gate + 0.13, y + f + 1.47)
        d.place("ntap", side * 4.8 - 0.5, y + 3.2)
        d.via(side * 4.8, y + 3.75, 1, 2)
        d.box(NWELL, side * 5.54, y + 1.99, side * 1.86, y + 4.44)


def bank_driver(d, k, x, y):
    gap = 1.6
    for stage, (wn, wp) in enumerate(DRIVER):
        a = x + 2.0 * stage
        d.place(mos_name("nmos", wn, 0.13), a, y - wn)
        d.place(mos_name("pmos", wp, 0.13), a, y + gap)
        d.box(POLY, a + 0.34, y + 0.1, a + 0.47, y + gap - 0.1)
        d.box(POLY, a - 0.2, y + 0.65, a + 0.47, y + 0.95)
        d.contact(a - 0.05, y + 0.8)
        d.box(METAL[1], a - 0.18, y + 0.6, a + 0.08, y + 1.0)
        d.box(METAL[1], a + 0.58, y, a + 0.74, y + gap)
        d.box(METAL[1], a + 0.07, y - 5.2, a + 0.23, y - wn)
        d.box(METAL[1], a + 0.07, y + gap + wp, a + 0.23, y + gap + 8.9)
        if stage == 0:
            d.port(f"b{k}", 1, a - 0.18, y + 0.6, a + 0.08, y + 1.0)
            d.box(METAL[1], a + 0.58, y + 0.65, a + 2.0, y + 0.95)
    return x + 2.66


def bank(devices):
    d = Drawing("bank", devices)

    # UNIT ARRAY
    for slot, bit in enumerate(SLOTS):
        bank_unit(d, slot * UNIT_PITCH, bit)
    top = len(SLOTS) * UNIT_PITCH

    # DRIVERS
    y = -16.0
    turns = [-2.2, -3.0, -3.0, -2.2]
    for x, turn in zip(SELECT_X, turns):
        d.box(METAL[3], x - 0.15, turn - 0.15, x + 0.15, top - 1.8)
    for k, x in enumerate([-9.0, -5.0, 1.5, 5.5]):
        out = bank_driver(d, k, x, y)
        d.box(METAL[1], out - 0.13, y + 0.62, out + 0.13, y + 0.98)
        d.via(out, y + 0.8, 1, 2)
        d.box(METAL[2], out - 0.15, y + 0.8, out + 0.15, turns[k])
        d.via(out, turns[k], 2, 3)
        d.box(METAL[3], out, turns[k] - 0.15, SELECT_X[k], turns[k] + 0.15)
    d.box(METAL[1], -VSS_STRAP - 0.3, y - 5.4, VSS_STRAP + 0.3, y - 4.9)
    d.box(METAL[1], -VDDD_STRAP - 0.3, y + 10.3, VDDD_STRAP + 0.3, y + 10.8)
    # the well reaches 1.5 um past the ties so that the buried layer generated under it covers theirs (NBL.a)
    d.box(NWELL, -12.5, y + 1.29, 12.5, y + 12.5)
    for x in (-11.0, -1.0, 10.0):
        d.place("ptap", x, y - 5.65)
        d.place("ntap", x, y + 10.05)
    for side in (-1, 1):
        d.via(side * VSS_STRAP, y - 5.15, 1, 3)
        d.via(side * VDDD_STRAP, y + 10.55, 1, 3)

    # STRAPS AND PORTS
    for side in (-1, 1):
        d.port("vss", 3, side * VSS_STRAP - 0.3, y - 5.5, side * VSS_STRAP + 0.3, top)
        d.port("vddd", 3, side * VDDD_STRAP - 0.3, y - 5.5, side * VDDD_STRAP + 0.3, top)
    d.port("tp", 6, -RAIL_TOP, -1.0, -RAIL_TOP + 2.0, top)
    d.port("tn", 6, RAIL_TOP - 2.0, -1.0, RAIL_TOP, top)
    return d.cell


# PAIR
def mos_row(d, kind, width, l, units, x, y, dummies):
    """Fingers in pairs that share a drain, sources on a Metal1 bar below, drains down to Metal3 bars, gates up."""
    f = width
    pitch = l + 0.38
    gates = (["dummy"] if dummies else []) + [label for label in units for _ in range(2)] + (["dummy"] if dummies else [])
    ng = len(gates)
    x0 = x - (ng * pitch + 0.3) / 2
    d.place(mos_name(kind, f * ng, l, ng), x0, y)
    labels = list(dict.fromkeys(units))
    drain_y = {label: y - 1.6 - 0.8 * i for i, label in enumerate(labels)}
    gate_y = {label: y + f + 1.2 + 0.8 * i for i, label in enumerate(labels)}
    offset = 1 if dummies else 0

    # SOURCES
    drains = {offset + 2 * k + 1: label for k, label in enumerate(units)}
    for i in range(ng + 1):
        if i not in drains:
            xs = stripe_x(x0, l, i)
            d.box(METAL[1], xs - 0.08, y - 0.5, xs + 0.08, y)
    d.box(METAL[1], x0, y - 0.9, x0 + ng * pitch + 0.3, y - 0.5)
    for i, label in enumerate(gates):
        if label == "dummy":
            xg = gate_x(x0, l, i)
            d.box(POLY, xg - l / 2, y - 0.3, xg + l / 2, y)
            d.box(POLY, xg - 0.15, y - 0.85, xg + 0.15, y - 0.3)
            d.contact(xg, y - 0.7)

    # DRAINS AND GATES
    for i, label in drains.items():
        xs = stripe_x(x0, l, i)
        d.box(METAL[1], xs - 0.13, y, xs + 0.13, y + f)
        d.box(METAL[2], xs - 0.13, y + f - 0.1, xs + 0.13, drain_y[label])
        for k in range(int((f - 0.59) / 0.6) + 1):
            d.box(VIA[1], xs - 0.095, y + 0.2 + 0.6 * k, xs + 0.095, y + 0.39 + 0.6 * k)
        d.via(xs, drain_y[label], 2, 3)
        d.box(POLY, gate_x(x0, l, i - 1) - l / 2, y + f + 0.18, gate_x(x0, l, i) + l / 2, y + f + 0.6)
        d.contact(xs, y + f + 0.42)
        d.via(xs, y + f + 0.42, 1, 2)
        d.box(METAL[2], xs - 0.13, y + f + 0.42, xs + 0.13, gate_y[label])
        d.via(xs, gate_y[label], 2, 3)
    right = x0 + ng * pitch + 0.3
    for label in labels:
        d.box(METAL[3], x0, drain_y[label] - 0.15, right, drain_y[label] + 0.15)
        d.box(METAL[3], x0, gate_y[label] - 0.15, right, gate_y[label] + 0.15)
    return x0, right, drain_y, gate_y


def row_ties(d, tie, left, right, y):
    for x in (left - 1.6, right + 0.6):
        d.place(tie, x, y - 1.2)
    d.box(METAL[1], left - 1.5, y - 0.9, right + 1.5, y - 0.5)


def split_rows(units, pitch, dummies):
    """Rows no wider than ROW_WIDTH, with whole ABBA groups in each row of a half."""
    room = int(((ROW_WIDTH - 0.3) / pitch - (2 if dummies else 0)) / 2)
    group = 4 if dummies else 1
    count = math.ceil(len(units) / (room // group * group))
    per_row = math.ceil(len(units) / count / group) * group
    return [units[i:i + per_row] for i in range(0, len(units), per_row)]


def pair_rows():
    interleave = ["a", "b", "b", "a"]
    return [
        ("nmos", NMOS_W / NMOS_NG, NMOS_L,
         split_rows([interleave[k % 4] for k in range(NMOS_NG)], NMOS_L + 0.38, True), True),
        ("pmos", PMOS_W / PMOS_NG, PMOS_L,
         split_rows([interleave[k % 4] for k in range(PMOS_NG)], PMOS_L + 0.38, True), True),
        ("pmos", TAIL_W / TAIL_NG, TAIL_L, split_rows(["t"] * (TAIL_NG // 2), TAIL_L + 0.38, False), False),
    ]


def pair(devices):
    d = Drawing("pair", devices)
    half = ROW_WIDTH / 2
    strap, cap_edge, vt_line = half + 3.5, half + 5.5, half + 2.3
    (_, f_n, _, nmos_rows, _), (_, f_p, _, pmos_rows, _), (_, f_t, _, tail_rows, _) = pair_rows()
    y_cap = -3.0

    # NMOS HALF
    y_nmos = [r * (f_n + 5.2) for r in range(len(nmos_rows))]
    for units, y in zip(nmos_rows, y_nmos):
        left, right, drain_y, gate_y = mos_row(d, "nmos", f_n, NMOS_L, units, 0.0, y, True)
        row_ties(d, "ptap", left, right, y)
        d.box(METAL[1], -half - 1.5, y - 0.9, half + 1.5, y - 0.5)
        d.box(METAL[3], -strap, drain_y["a"] - 0.15, left, drain_y["a"] + 0.15)
        d.box(METAL[3], right, drain_y["b"] - 0.15, strap, drain_y["b"] + 0.15)
        d.box(METAL[3], right, gate_y["a"] - 0.15, strap, gate_y["a"] + 0.15)
        d.box(METAL[3], -strap, gate_y["b"] - 0.15, left, gate_y["b"] + 0.15)
        for side, label in ((-1, "a"), (1, "b")):
            d.via(side * strap, drain_y[label], 3, 4)
        for side, label in ((1, "a"), (-1, "b")):
            d.via(side * strap, gate_y[label], 3, 4)
        for side in (-1, 1):
            d.via(side * (half + 1.1), y - 0.7, 1, 2)
    for side in (-1, 1):
        d.port("vss", 2, side * (half + 1.1) - 0.2, y_nmos[0] - 0.9, side * (half + 1.1) + 0.2, y_nmos[-1] - 0.5)

    # PMOS HALF
    y_pmos = [y_nmos[-1] + f_n + 5.5 + r * (f_p + 5.2) for r in range(len(pmos_rows))]
    for units, y in zip(pmos_rows, y_pmos):
        left, right, drain_y, gate_y = mos_row(d, "pmos", f_p, PMOS_L, units, 0.0, y, True)
        row_ties(d, "ntap", left, right, y)
        d.box(METAL[1], -vt_line - 0.2, y - 0.9, vt_line + 0.2, y - 0.5)
        d.box(METAL[3], -strap, drain_y["a"] - 0.15, left, drain_y["a"] + 0.15)
        d.box(METAL[3], right, drain_y["b"] - 0.15, strap, drain_y["b"] + 0.15)
        for side, label in ((-1, "a"), (1, "b")):
            d.via(side * strap, drain_y[label], 3, 4)
        for side, label in ((1, "a"), (-1, "b")):
            d.box(METAL[3], side * right, gate_y[label] - 0.15, side * (cap_edge - 0.9), gate_y[label] + 0.15)
            d.via(side * (cap_edge - 0.9), gate_y[label], 3, 4)
        for side in (-1, 1):
            d.via(side * vt_line, y - 0.7, 1, 2)
    d.box(NWELL, -half - 3.1, y_pmos[0] - 2.7, half + 3.1, y_pmos[-1] + f_p + 0.31)

    # COUPLING CAPACITORS AND TANK PORTS
    y_tab = y_cap + COUPLING_CAP / 2
    for side, net, label in ((-1, "tp", "b"), (1, "tn", "a")):
        x_cap = cap_edge if side > 0 else -cap_edge - COUPLING_CAP
        d.place(cap_name(COUPLING_CAP), x_cap, y_cap)
        d.via(side * strap, y_cap + 6.0, 4, 6)
        d.box(METAL[6], side * (strap - 0.82), y_cap + 5.18, side * (cap_edge + 3.0), y_cap + 6.82)
        d.port(net, 4, side * strap - 0.2, y_nmos[0] - 2.6, side * strap + 0.2, y_pmos[-1] - 1.4)
        gate_top = y_pmos[-1] + f_p + 1.2 + 0.8 * (label == "b")
        d.box(METAL[4], side * (cap_edge - 0.9) - 0.2, y_tab, side * (cap_edge - 0.9) + 0.2, gate_top)
        d.via(side * (cap_edge - 0.9), y_tab, 4, 5)
        d.box(METAL[5], side * (cap_edge - 1.2), y_tab - 0.3, side * (cap_edge + 0.2), y_tab + 0.3)

    # GATE BIAS RESISTORS
    y_res = y_nmos[0] - 6.0
    d.place("rppd_bias", -2.0, y_res, turn=1)
    d.place("rppd_bias", 2.0, y_res + 0.5, turn=3)
    d.port("vbp", 1, -1.8, y_res + 0.02, 1.8, y_res + 0.48)
    for side in (-1, 1):
        end = side * (2.0 + BIAS_R_L + 0.28)
        d.via(end, y_res + 0.25, 1, 4)
        d.box(METAL[4], end - 0.2, y_res + 0.25, end + 0.2, y_cap - 0.9)
        d.via(end, y_cap - 0.9, 4, 5)
        d.box(METAL[5], end - 0.31, y_cap - 1.2, side * (cap_edge + 1.0), y_cap - 0.6)

    # TAIL
    # the vdd risers are TopMetal1, so the tail starts above the coupling MIMs' top plates
    y_start = max(y_pmos[-1] + f_p + 6.5, y_cap + COUPLING_CAP + 3.5)
    y_tail = [y_start + r * (f_t + 4.5) for r in range(len(tail_rows))]
    vtg_line, vt_riser, vdd_riser = half + 1.1, half + 3.5, half + 10.6
    for units, y in zip(tail_rows, y_tail):
        left, right, drain_y, gate_y = mos_row(d, "pmos", f_t, TAIL_L, units, 0.0, y, False)
        # the fingers are 20 um long, so the ties at the row ends run their whole length
        row_ties(d, "ntap_tail", left, right, y)
        for side in (-1, 1):
            d.box(METAL[3], side * right, drain_y["t"] - 0.15, side * (vt_line + 0.2), drain_y["t"] + 0.15)
            d.via(side * vt_line, drain_y["t"], 2, 3)
            d.box(METAL[1], side * (right + 1.0), y - 0.9, side * vdd_riser, y - 0.5)
            d.via(side * vdd_riser, y - 0.7, 1, 6)
        d.box(METAL[3], -vtg_line - 0.2, gate_y["t"] - 0.15, left, gate_y["t"] + 0.15)
        d.via(-vtg_line, gate_y["t"], 2, 3)
    d.box(METAL[2], -vtg_line - 0.2, y_tail[0] + f_t + 1.2, -vtg_line + 0.2, y_tail[-1] + f_t + 1.2)
    d.port("vtg", 3, left - 0.2, gate_y["t"] - 0.15, right + 0.2, gate_y["t"] + 0.15)
    d.box(NWELL, left - 3.1, y_tail[0] - 2.7, right + 3.1, y_tail[-1] + f_t + 0.31)
    d.port("vdd", 1, right + 1.0, y_tail[0] - 0.9, vdd_riser, y_tail[0] - 0.5)

    # TAIL NODE
    for side in (-1, 1):
        d.box(METAL[2], side * vt_line - 0.2, y_pmos[0] - 0.7, side * vt_line + 0.2, y_tail[-1] - 1.6)
    y_filter = y_tail[-1] + f_t + 3.0
    d.place(cap_name(TAIL_CAP), -TAIL_CAP / 2, y_filter)
    d.box(METAL[3], -vt_riser - 0.2, y_tail[-1] - 1.75, -vt_line, y_tail[-1] - 1.45)
    d.via(-vt_riser, y_tail[-1] - 1.6, 3, 4)
    d.box(METAL[4], -vt_riser - 0.2, y_tail[-1] - 1.6, -vt_riser + 0.2, y_filter - 0.9)
    d.via(-vt_riser, y_filter - 0.9, 4, 5)
    d.box(METAL[5], -vt_riser - 0.31, y_filter - 1.2, -TAIL_CAP / 2, y_filter - 0.6)

    # SUPPLY
    for side in (-1, 1):
        d.box(METAL[6], side * (vdd_riser - 0.82), y_tail[0] - 1.5, side * (vdd_riser + 0.82), y_filter + 11.0)
        d.box(METAL[6], side * (vdd_riser + 0.82), y_filter + 9.0, side * (TAIL_CAP / 2 - 3.0), y_filter + 11.0)
    return d.cell


# TUNING
def varactor_row(d, count, x_inner, y, side):
    """All sources and drains on vss below, all gates on one poly bar above."""
    pitch = VARACTOR_L + 0.38
    width = count * pitch + 0.3
    x0 = x_inner - width if side < 0 else x_inner
    f = VARACTOR_W
    d.place(mos_name("pmos", VARACTOR_W * count, VARACTOR_L, count), x0, y)
    for i in range(count + 1):
        xs = stripe_x(x0, VARACTOR_L, i)
        d.box(METAL[1], xs - 0.08, y - 0.5, xs + 0.08, y)
    d.box(POLY, gate_x(x0, VARACTOR_L, 0) - VARACTOR_L / 2, y + f + 0.18,
          gate_x(x0, VARACTOR_L, count - 1) + VARACTOR_L / 2, y + f + 0.6)
    for i in range(1, count):
        d.contact(stripe_x(x0, VARACTOR_L, i), y + f + 0.42)
    for x in (x0 - 1.6, x0 + width + 0.6):
        d.place("ntap", x, y)
    return x0, x0 + width


def gate_resistor(d, side, x_inner, y):
    """Segments in series, joined alternately at the top and the bottom; returns both ends and the tap."""
    centres = [side * (x_inner + 0.25 + 2.0 * k) for k in range(GATE_R_SEGMENTS)]
    for k, x in enumerate(centres):
        d.place("resistor_gate", x - 0.25, y)
        if k + 1 < len(centres):
            y_join = y + GATE_R_L / GATE_R_SEGMENTS + 0.28 if k % 2 == 0 else y - 0.28
            d.box(METAL[1], x - side * 0.23, y_join - 0.13, centres[k + 1] + side * 0.23, y_join + 0.13)
    tap = ((centres[0] + centres[1]) / 2, y + GATE_R_L / GATE_R_SEGMENTS + 0.28)
    return centres[0], centres[-1], y - 0.28, tap


def switch(d, kind, a, b, left, right, gate, tracks, rails):
    """One small transistor, its stripes and gate taken out on Metal2 stubs to their tracks."""
    # the left stripe leaves away from the middle channel and the gate towards it, and the right
    # stripe steps out to a + 1.6 so that its stub clears both
    w = SMALL_W[kind]
    away = -1 if kind == "nmos" else 1
    d.place(mos_name(kind, w, SMALL_L), a, b)
    edge = b if kind == "nmos" else b + w
    gate_edge = b + w if kind == "nmos" else b

    # LEFT STRIPE
    pin = edge + away * 0.6
    d.box(METAL[1], a + 0.07, min(edge, pin), a + 0.23, max(edge, pin))
    d.via(a + 0.15, pin, 1, 2)
    stub(d, a + 0.15, pin, left, tracks, rails)

    # RIGHT STRIPE
    d.via(a + 0.66, b + w / 2, 1, 2)
    d.box(METAL[2], a + 0.66, b + w / 2 - 0.2, a + 1.8, b + w / 2 + 0.2)
    stub(d, a + 1.6, b + w / 2, right, tracks, rails)

    # GATE
    pad = gate_edge - away * 0.45
    d.box(POLY, a + 0.34, min(gate_edge, pad), a + 0.47, max(gate_edge, pad))
    d.box(POLY, a + 0.255, pad - 0.15, a + 0.555, pad + 0.15)
    d.contact(a + 0.405, pad)
    d.via(a + 0.405, pad, 1, 2)
    stub(d, a + 0.405, pad, gate, tracks, rails)


def stub(d, x, y, net, tracks, rails):
    # a net on a rail ends on Metal1 with a via, any other on its track in the nearest channel
    if net in rails:
        target = min(rails[net], key=lambda t: abs(t - y))
        d.via(x, target, 1, 2)
    else:
        target = min(tracks[net], key=lambda t: abs(t - y))
        d.via(x, target, 2, 3)
        tracks[net][target].append(x)
    d.box(METAL[2], x - 0.2, min(y, target), x + 0.2, max(y, target))


def tuning(devices):
    d = Drawing("tuning", devices)
    width = ROW_FINGERS * (VARACTOR_L + 0.38) + 0.3
    outer = TUNING_INNER + width
    y_var = COUPLING_CAP_TUNING + 3.0
    pitch = VARACTOR_W + 2.2
    rows = VARACTORS // ROW_FINGERS
    top = y_var + (rows - 1) * pitch
    line = outer + 11.0
    y_strip = -3.5  # lower edge of the tank port strip under the coupling MIM
    # the trim's bottom plate, over 10 um wide, keeps 0.6 um (M5.f) from the strip; the plate reaches 0.6 um past the MIM
    y_trim = y_strip - 0.6 - 0.6 - TRIM_CAP
    y_strap = y_trim - 1.45

    # VARACTORS
    for r in range(rows):
        y = y_var + r * pitch
        for side in (-1, 1):
            x0, x1 = varactor_row(d, ROW_FINGERS, side * TUNING_INNER, y, side)
            d.box(METAL[1], x0 if side > 0 else x1, y + VARACTOR_W + 0.27, side * line, y + VARACTOR_W + 0.57)
            d.via(side * line, y + VARACTOR_W + 0.42, 1, 2)
            for x in (x0 - 1.1, x1 + 1.1):
                d.via(x, y + 0.5, 1, 2)
        d.box(METAL[1], -outer, y - 0.9, outer, y - 0.5)
        d.via(0.0, y - 0.7, 1, 2)
    d.box(NWELL, -outer - 3.1, y_var - 1.5, outer + 3.1, top + VARACTOR_W + 0.31)

    # WELL LINE
    for x in (outer + 1.1, TUNING_INNER - 1.1):
        for side in (-1, 1):
            d.box(METAL[2], side * x - 0.2, y_var + 0.3, side * x + 0.2, top + VARACTOR_W + 2.0)
            d.via(side * x, top + VARACTOR_W + 2.0, 2, 3)
    d.port("vtune", 3, -outer - 1.3, top + VARACTOR_W + 1.85, outer + 1.3, top + VARACTOR_W + 2.15)

    # COUPLING AND TRIM CAPACITORS
    # bottom plates face the tank, top plates carry the varactor gates; the trim is the other way round
    for side, net in ((-1, "tp"), (1, "tn")):
        def left_edge(x, size):
            return x if side > 0 else -x - size
        d.place(cap_name(COUPLING_CAP_TUNING), left_edge(2.0, COUPLING_CAP_TUNING), 0.0)
        d.place(cap_name(TRIM_CAP), left_edge(2.0, TRIM_CAP), y_trim)
        d.port(net, 5, side * 4.0, y_strip, side * (COUPLING_CAP_TUNING + 2.0), -0.5)

        # trim top plate up to the tank plate
        d.box(METAL[6], side * 6.18, -4.0 - TRIM_CAP / 2, side * 7.82, -1.68)
        d.via(side * 7.0, -2.5, 5, 6)

        # trim bottom plate down to vss
        d.box(METAL[5], side * 5.5, y_strap - 0.5, side * 7.5, y_trim)
        d.via(side * 6.5, y_strap, 2, 5)

        # gate line from the varactor rows onto the top plate
        y_plate = COUPLING_CAP_TUNING / 2
        d.box(METAL[2], side * line - 0.2, y_plate, side * line + 0.2, top + VARACTOR_W + 0.42)
        d.via(side * line, y_plate, 2, 6)
        d.box(METAL[6], side * (COUPLING_CAP_TUNING - 1.0), y_plate - 1.0, side * (line + 0.82), y_plate + 1.0)

    # GATE RESISTORS
    ends = {}
    for side, tap_net in ((-1, "bp"), (1, "bn")):
        gate_end, far_end, y, tap = gate_resistor(d, side, outer + 15.0, COUPLING_CAP_TUNING / 2)
        d.via(gate_end, y, 1, 3)
        d.box(METAL[3], side * line, y - 0.15, gate_end, y + 0.15)
        ends[("vvar", side)] = (far_end, y)
        ends[(tap_net, side)] = tap

    # SWITCHES
    y_n = y_strap - 17.0
    y_p = y_n + 5.45
    rails = {"vss": [y_n - 5.8], "vddd": [y_p + 6.4]}
    lower = ["vvar", "bp", "bn"]
    middle = ["clamp", "clampb"]
    tracks = {}
    for k, net in enumerate(lower):
        tracks.setdefault(net, {})[y_n - 1.4 - 0.7 * k] = []
        tracks[net][y_p + 2.3 + 0.7 * k] = []
    for k, net in enumerate(middle):
        tracks.setdefault(net, {})[y_n + 1.5 + 0.7 * k] = []
    for a, nmos, pmos in SWITCH_COLUMNS:
        switch(d, "nmos", a, y_n, *nmos, tracks, rails)
        switch(d, "pmos", a, y_p, *pmos, tracks, rails)

    # LONG LINES
    # resistor taps and far ends come down the sides and drop a via on each track they cross
    for (net, _), (x, y) in ends.items():
        d.via(x, y, 1, 2)
        for y_track, crossings in tracks[net].items():
            d.via(x, y_track, 2, 3)
            crossings.append(x)
        d.box(METAL[2], x - 0.2, min(tracks[net]), x + 0.2, y)
    for net, levels in tracks.items():
        for y_track, crossings in levels.items():
            if crossings:
                d.box(METAL[3], min(crossings) - 0.2, y_track - 0.15, max(crossings) + 0.2, y_track + 0.15)

    # RAILS, TIES AND PORTS
    d.port("vss", 1, -14.0, rails["vss"][0] - 0.2, 14.0, rails["vss"][0] + 0.2)
    d.port("vddd", 1, -14.0, rails["vddd"][0] - 0.2, 14.0, rails["vddd"][0] + 0.2)
    for x in (-12.5, -0.5, 11.5):
        d.place("ptap", x, rails["vss"][0] - 0.5)
        d.place("ntap", x, rails["vddd"][0] - 0.5)
    d.box(NWELL, -14.5, y_p - 1.3, 14.5, rails["vddd"][0] + 2.0)
    for side in (-1, 1):
        d.box(METAL[2], side * 13.5 - 0.2, rails["vss"][0], side * 13.5 + 0.2, y_strap + 0.2)
        d.via(side * 13.5, rails["vss"][0], 1, 2)
    d.box(METAL[2], -13.7, y_strap - 0.2, 13.7, y_strap + 0.2)
    d.box(METAL[2], -0.2, y_strap, 0.2, top - 0.7)
    for net in ("vvar", "clamp"):
        y_track, crossings = max(tracks[net].items(), key=lambda item: len(item[1]))
        d.port(net, 3, min(crossings) - 0.2, y_track - 0.15, max(crossings) + 0.2, y_track + 0.15)
    return d.cell


# CORE
def core(cells):
    """Leaf cells stacked along the tank axis, with the tank rails that join them."""
    d = Drawing("core", {})
    y = 0.0
    offsets = {}
    for name in CORE_ORDER:
        (_, bottom), (_, top) = cells[name].bounding_box()
        offsets[name] = y - bottom
        d.cell.add(gdstk.Reference(cells[name], (0.0, offsets[name])))
        y += top - bottom + CORE_GAP
    bank_tap = offsets["bank"] + len(SLOTS) * UNIT_PITCH - 2.0
    tuning_tap = offsets["tuning"] + 5.0
    pair_tap = offsets["pair"] + 3.0
    for side in (-1, 1):
        rail = side * CORE_RAIL
        d.box(METAL[6], rail - 1.0, bank_tap - 1.0, rail + 1.0, pair_tap + 1.0)
        d.box(METAL[6], side * RAIL_TOP, bank_tap - 1.0, rail, bank_tap + 1.0)
        d.box(METAL[5], side * (1.0 + COUPLING_CAP_TUNING), tuning_tap - 0.8, rail, tuning_tap + 0.8)
        d.via(rail, tuning_tap, 5, 6)
        d.box(METAL[6], side * (ROW_WIDTH / 2 + 5.0 + COUPLING_CAP), pair_tap - 1.0, rail, pair_tap + 1.0)
    return d.cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    devices = draw_devices(device_requests())

    cells = {"bank": bank(devices), "pair": pair(devices), "tuning": tuning(devices)}
    cells["core"] = core(cells)
    for name, cell in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(os.path.join(args.out, f"{name}.gds"))


if __name__ == "__main__":
    sys.exit(main())
