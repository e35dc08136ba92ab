import sys

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

ROWS = 16
CELL_WIDTH = 7.9
CELL_HEIGHT = 3.04          # row pitch: odd rows are mirrored about the shared ntap

# met2 lanes: the array's five, then one for each net of the precharge and sense amplifier;
# the core's five symmetric about the input pair's axis between VSS and its mirror, VREF between
# the supplies, RBL with an empty lane beside it; nets of the upper rows share an x with nets of
# the lower rows
AXIS = 2.5
LANE = {"WBL": 0.145, "WBLB": 2.075, "VSS": 3.73, "VDD": 4.53, "RBL": 7.405,
        "DP": AXIS - 0.8, "ON": AXIS - 0.4, "SAE": AXIS, "OP": AXIS + 0.4, "DN": AXIS + 0.8,
        "T": 0.545, "VREF": 4.13, "PCHB": 4.93, "SS": 0.145, "RR": 0.545,
        "QI": 5.33, "QB": 5.73, "QN": 6.13, "Q": 6.53}
SUPPLY = ("VDD", "VSS")

# sense amplifier and precharge devices as in circuits/sa.spice: total width, length, fingers
SIZE = {
    "K1": (1.3, 0.5, 2), "K2": (1.3, 0.5, 2),
    "M0": (0.84, 0.5, 2), "M1": (5.0, 0.5, 4), "M2": (5.0, 0.5, 4),
    "M3": (2.5, 0.35, 2), "M4": (2.5, 0.35, 2), "M5": (0.6, 0.15, 1), "M6": (0.6, 0.15, 1),
    "S1": (0.42, 0.15, 1), "S2": (0.42, 0.15, 1), "S3": (0.42, 0.15, 1), "S4": (0.42, 0.15, 1),
    "I1P": (0.42, 0.2, 1), "I2P": (0.42, 0.2, 1), "I1N": (0.84, 0.15, 1), "I2N": (0.84, 0.15, 1),
    "L1P": (0.84, 0.2, 1), "L2P": (0.84, 0.2, 1), "L3P": (0.84, 0.2, 1), "L4P": (0.84, 0.2, 1),
    "L1N": (0.42, 0.15, 1), "L2N": (0.42, 0.15, 1), "L3N": (0.42, 0.15, 1), "L4N": (0.42, 0.15, 1),
    "B1P": (0.84, 0.2, 1), "B1N": (0.42, 0.15, 1), "B2P": (1.68, 0.2, 2), "B2N": (0.84, 0.15, 2),
    "PC": (0.84, 0.15, 1),
}

# sense amplifier and precharge rows, top to bottom: kind, side (+1 puts the tracks above the
# devices), the met1 tracks from the innermost out (one a net, nets joined by commas share one),
# and the diffusion strips as (x, nodes and gates (net, device) in turn). The inner tracks run
# over the devices; a gate contact over a supply node reaches only outwards, so its net (SAE in
# the reset row) takes the outermost track. Twins sit on one track or alternate between rows.
ROWS_SA = [
    # reset and latch pfets about the axis, precharge
    ("p", +1, "DP,DN,RBL OP,PCHB ON SAE",
     [(AXIS - 2.185, ["DP", ("SAE", "S3"), "VDD", ("SAE", "S1"), "OP", ("ON", "M5"), "VDD",
                      ("OP", "M6"), "ON", ("SAE", "S2"), "VDD", ("SAE", "S4"), "DN"]),
      (5.9, ["RBL", ("PCHB", "PC"), "VDD"])]),
    # output inverter, NOR latch and Q buffer pfets
    ("p", -1, "RR,QN ON,QI,Q OP QB SS",
     [(0.18, ["SS", ("ON", "I1P"), "VDD", ("OP", "I2P"), "RR"]),
      (2.10, ["QB", ("SS", "L3P"), "", ("QI", "L4P"), "VDD", ("QB", "L2P"), "", ("RR", "L1P"), "QI"]),
      (5.08, ["QN", ("QI", "B1P"), "VDD", ("QN", "B2P"), "Q", ("QN", "B2P"), "VDD"])]),
    # output inverter, NOR latch and Q buffer nfets
    ("n", +1, "RR,QB,Q ON,QI OP,QN SS",
     [(0.18, ["SS", ("ON", "I1N"), "VSS", ("OP", "I2N"), "RR"]),
      (2.10, ["VSS", ("RR", "L1N"), "QI", ("QB", "L2N"), "VSS", ("QI", "L4N"), "QB", ("SS", "L3N"), "VSS"]),
      (5.38, ["VSS", ("QN", "B2N"), "Q", ("QN", "B2N"), "VSS", ("QI", "B1N"), "QN"])]),
    # latch nfets about the axis
    ("n", -1, "OP DP,DN SAE ON",
     [(AXIS - 1.785, ["OP", ("ON", "M3"), "DP", ("ON", "M3"), "OP"]),
      (AXIS + 0.135, ["ON", ("OP", "M4"), "DN", ("OP", "M4"), "ON"])]),
    # input pair as cross-coupled quads: this row A B, the next B A; a finger of the tail at the
    # end of each, so T stays within the two rows; the input load devices beside them
    ("n", +1, "RBL DP DN VREF SAE T",
     [(AXIS - 1.705, ["T", ("INP", "M1"), "DP", ("INP", "M1"), "T", ("INN", "M2"), "DN",
                      ("INN", "M2"), "T", ("SAE", "M0"), "VSS"], "dummies"),
      (AXIS + 3.35, ["VSS", ("INP", "K1"), "VSS", ("INN", "K2"), "VSS"])]),
    ("n", -1, "VREF DN DP RBL SAE T",
     [(AXIS - 1.705, ["T", ("INN", "M2"), "DN", ("INN", "M2"), "T", ("INP", "M1"), "DP",
                      ("INP", "M1"), "T", ("SAE", "M0"), "VSS"], "dummies"),
      (AXIS + 3.35, ["VSS", ("INN", "K2"), "VSS", ("INP", "K1"), "VSS"])]),
]
INPUTS = {"INP": "RBL", "INN": "VREF"}

TRACK_PITCH = 0.40
TRACK_INNER = 0.2
WIRE = 0.14                 # signal wires at the minimum width, pads at vias and contacts


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                              nm(max(x1, x2)), nm(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)
        self.box(MET1, x - 0.145, y - 0.115, x + 0.145, y + 0.115)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def poly_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    def tap_strip(self, x1, x2, y, implant):
        self.box(TAP, x1, y - 0.145, x2, y + 0.145)
        self.box(implant, -0.125, y - 0.27, CELL_WIDTH - 0.125, y + 0.27)
        self.box(LI, x1 + 0.1, y - 0.165, x2 - 0.1, y + 0.165)
        self.box(MET1, x1, y - 0.17, x2, y + 0.17)
        count = int((x2 - x1 - 0.41) / 0.34) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.17
        for k in range(count):
            self.square(LICON, start + 0.34 * k, y, 0.17)
            if k % 2 == 0:
                self.square(MCON, start + 0.34 * k, y, 0.17)


def bitcell(layout, labels=False):
    cell = layout.create_cell("bitcell9t")
    draw = Drawing(layout, cell)

    # taps and rails: ptap with VSS at the bottom edge, ntap with VDD over the nwell
    draw.tap_strip(0.0, 7.6, 0.0, PSDM)
    draw.tap_strip(0.38, 7.63, 3.04, NSDM)
    draw.box(NWELL, 0.0, 1.70, CELL_WIDTH, 3.365)
    draw.box(NSDM, -0.125, 0.27, CELL_WIDTH - 0.125, 1.385)
    draw.box(PSDM, 0.255, 2.08, 7.755, 2.77)

    # n row: WBL AX1 Q PD1 VSS PD2 QB AX2 WBLB, then VSS MR X TN RBL
    draw.box(DIFF, 0.0, 0.42, 2.22, 0.84)
    draw.box(DIFF, 0.52, 0.42, 1.70, 1.06)
    draw.box(DIFF, 2.49, 0.42, 6.86, 0.84)
    draw.box(DIFF, 6.86, 0.42, 7.55, 1.26)
    # p row: Q PU1 VDD PU2 QB, then X TP RBL
    draw.box(DIFF, 0.38, 2.205, 1.84, 2.625)
    draw.box(DIFF, 6.80, 2.205, 7.63, 2.625)

    # gates
    draw.box(POLY, 0.29, 0.29, 0.44, 1.28)        # AX1
    draw.box(POLY, 1.78, 0.29, 1.93, 1.28)        # AX2
    draw.box(POLY, 0.77, 0.29, 0.92, 2.075)       # PD1, QB line
    draw.box(POLY, 0.67, 2.075, 0.92, 2.755)      # PU1
    draw.box(POLY, 1.30, 0.29, 1.45, 2.075)       # PD2, Q line
    draw.box(POLY, 1.30, 2.075, 1.55, 2.755)      # PU2
    draw.box(POLY, 2.78, 0.29, 6.78, 0.97)        # MR
    draw.box(POLY, 1.45, 1.81, 3.00, 1.96)        # Q line to MR
    draw.box(POLY, 1.45, 1.81, 1.55, 2.075)
    draw.box(POLY, 2.85, 0.97, 3.00, 1.96)
    draw.box(POLY, 7.11, 0.29, 7.26, 1.54)        # TN
    draw.box(POLY, 6.42, 1.39, 7.26, 1.54)
    draw.box(POLY, 7.09, 1.90, 7.34, 2.755)       # TP
    draw.box(POLY, 5.935, 1.90, 7.34, 2.05)

    # gate contacts
    draw.box(POLY, 0.01, 0.95, 0.44, 1.28)        # WR on AX1
    draw.square(LICON, 0.145, 1.115, 0.17)
    draw.box(LI, -0.02, 1.03, 0.31, 1.20)
    draw.mcon(0.145, 1.115)
    draw.box(POLY, 1.78, 0.95, 2.21, 1.28)        # WR on AX2
    draw.square(LICON, 2.075, 1.115, 0.17)
    draw.box(LI, 1.91, 1.03, 2.24, 1.20)
    draw.mcon(2.075, 1.115)
    draw.poly_contact(0.955, 1.335)               # QB
    draw.poly_contact(1.265, 1.885)               # Q
    draw.poly_contact(6.555, 1.485)               # RD on TN
    draw.mcon(6.555, 1.485)
    draw.poly_contact(6.07, 1.885)                # RDB on TP
    draw.mcon(6.07, 1.885)
    draw.box(NPC, -0.04, 0.93, 0.33, 1.30)
    draw.box(NPC, 1.89, 0.93, 2.26, 1.30)
    draw.box(NPC, 0.77, 1.15, 1.45, 2.07)
    draw.box(NPC, 5.885, 1.30, 6.74, 2.07)

    # diffusion contacts
    for x, y in ((0.145, 0.63), (0.58, 0.63), (1.11, 0.74), (1.64, 0.63), (2.075, 0.63),
                 (2.635, 0.63), (6.945, 0.63), (7.405, 0.605), (7.405, 1.075),
                 (0.525, 2.415), (1.11, 2.415), (1.695, 2.415), (6.945, 2.415), (7.485, 2.415)):
        draw.square(LICON, x, y, 0.17)

    # local interconnect
    draw.box(LI, -0.02, 0.545, 0.31, 0.715)       # WBL
    draw.box(LI, 1.91, 0.545, 2.24, 0.715)        # WBLB
    draw.box(LI, 0.495, 0.465, 0.665, 2.05)       # Q
    draw.box(LI, 0.44, 1.80, 0.665, 2.58)
    draw.box(LI, 0.495, 1.80, 1.35, 1.97)
    draw.box(LI, 1.555, 0.465, 1.725, 2.58)      # QB
    draw.box(LI, 1.555, 1.40, 1.78, 2.58)
    draw.box(LI, 0.87, 1.25, 1.725, 1.42)
    draw.box(LI, 1.025, 0.0, 1.195, 0.905)        # VSS of PD1, PD2
    draw.box(LI, 2.55, 0.0, 2.72, 0.795)          # VSS of MR
    draw.box(LI, 1.025, 2.25, 1.195, 3.04)        # VDD of PU1, PU2
    draw.box(LI, 6.86, 0.465, 7.03, 2.58)         # X
    draw.box(LI, 7.32, 0.44, 7.49, 1.24)          # RBL
    draw.box(LI, 7.32, 1.0, 7.57, 2.58)

    # met1 word lines and bit line contacts
    draw.box(MET1, 0.0, 1.0, CELL_WIDTH, 1.23)    # WR
    draw.box(MET1, 0.0, 1.37, CELL_WIDTH, 1.60)   # RD
    draw.box(MET1, 0.0, 1.74, CELL_WIDTH, 1.97)   # RDB
    for lane, y in (("WBL", 0.63), ("WBLB", 0.63), ("RBL", 0.605)):
        draw.mcon(LANE[lane], y)
        draw.via1(LANE[lane], y)
    draw.via1(LANE["VSS"], 0.0)
    draw.via1(LANE["VDD"], 3.04)

    # met2 bit lines and supplies
    for lane in ("WBL", "WBLB", "RBL", "VSS", "VDD"):
        draw.box(MET2, LANE[lane] - 0.13, 0.0, LANE[lane] + 0.13, CELL_HEIGHT)
    if labels:
        for name, x, y in (("WR", 7.6, 1.115), ("RD", 7.6, 1.485), ("RDB", 7.6, 1.855)):
            draw.label(MET1, name, x, y)
        for name in ("WBL", "WBLB", "RBL", "VSS", "VDD"):
            draw.label(MET2, name, LANE[name], 2.0)
    return cell


def reach(node, length):
    if node == "":
        return 0.165
    return max(0.14, 0.34 - length / 2)


def finger(device):
    width, length, fingers = SIZE[device]
    return round(width / fingers, 3), length


def strip(draw, x, rail, side, height, sequence, dummies=False):
    """Draw one diffusion strip; return its signal terminals as (net, x, y)."""
    pad = rail + side * (height + 0.35)
    terminals = []

    # node centres and gate edges along the strip
    centres, gates = [x + 0.145], []
    for k in range(1, len(sequence), 2):
        net, device = sequence[k]
        width, length = finger(device)
        left = centres[-1] + reach(sequence[k - 1], length)
        if gates and gates[-1][1] > width:
            left = max(left, centres[-1] + 0.22)   # poly clear of the wider node's diffusion
        gates.append((net, width, length, left))
        centres.append(left + length + reach(sequence[k + 1], length))

    # diffusion
    for k, (net, width, length, left) in enumerate(gates):
        draw.box(DIFF, centres[k], rail, centres[k + 1], rail + side * width)
    for k, node in enumerate(sequence[::2]):
        if node == "":
            continue
        near = [g[1] for g in gates[max(k - 1, 0):k + 1]]
        tall = max(near)
        draw.box(DIFF, centres[k] - 0.145, rail, centres[k] + 0.145, rail + side * tall)

        # contacts, to the rail or to the tracks
        count = max(1, int((tall - 0.25) / 0.34 + 1e-6) + 1)
        first = tall / 2 - (count - 1) * 0.17
        for j in range(count):
            draw.square(LICON, centres[k], rail + side * (first + 0.34 * j), 0.17)
        low, high = first - 0.165, first + 0.34 * (count - 1) + 0.165
        if node in SUPPLY:
            draw.box(LI, centres[k] - 0.085, rail - side * 0.42, centres[k] + 0.085, rail + side * high)
        else:
            draw.box(LI, centres[k] - 0.085, rail + side * low, centres[k] + 0.085, rail + side * high)
            terminals.append((node, centres[k], rail + side * low))

    # gates, with the two gates of one net around a supply node joined
    joined = set()
    for k, (net, width, length, left) in enumerate(gates):
        half = max(0.135, length / 2)
        middle = left + length / 2
        draw.box(POLY, left, rail - side * 0.13, left + length, pad)
        node = sequence[2 * k + 2]
        if k + 1 < len(gates) and node in SUPPLY and gates[k + 1][0] == net:
            other = gates[k + 1][3] + gates[k + 1][2] / 2
            draw.box(POLY, middle - half, pad - 0.165, other + max(0.135, gates[k + 1][2] / 2), pad + 0.165)
            draw.poly_contact(centres[k + 1], pad)
            terminals.append((INPUTS.get(net, net), centres[k + 1], pad))
            joined.add(k + 1)
        elif k not in joined:
            draw.box(POLY, middle - half, pad - 0.165, middle + half, pad + 0.165)
            draw.poly_contact(middle, pad)
            terminals.append((INPUTS.get(net, net), middle, pad))
    draw.box(NPC, x, pad - 0.19, centres[-1] + 0.145, pad + 0.19)

    # dummy poly at the pair's pitch, off the diffusion
    if dummies:
        length = gates[0][2]
        for edge in (x - 0.14 - length, centres[-1] + 0.285):
            draw.box(POLY, edge, rail - side * 0.13, edge + length, rail + side * (height + 0.13))
    return terminals


def merged(pads):
    """Pads along a minimum-width wire, joined where the gap between them is under the spacing rule."""
    joined = []
    for low, high in sorted(pads):
        if joined and low - joined[-1][1] < 0.14:
            joined[-1] = (joined[-1][0], max(joined[-1][1], high))
        else:
            joined.append((low, high))
    return joined


def tracks(draw, terminals, plan, first, side, vias):
    """Take each net's terminals to its lane on the met1 track that the plan gives it."""
    ends = {}
    for index, group in enumerate(plan.split()):
        track = first + side * TRACK_PITCH * index
        for net in group.split(","):
            xs = [x for name, x, y in terminals if name == net] + [LANE[net]]
            left, right = min(xs) - 0.16, max(xs) + 0.16
            assert all(right + 0.14 <= a or b + 0.14 <= left for a, b in ends.get(index, [])), net
            ends.setdefault(index, []).append((left, right))
            draw.box(MET1, left, track - WIRE / 2, right, track + WIRE / 2)
            pads = [(x - 0.145, x + 0.145) for name, x, y in terminals if name == net]
            for low, high in merged(pads + [(LANE[net] - 0.16, LANE[net] + 0.16)]):
                draw.box(MET1, low, track - 0.13, high, track + 0.13)
            draw.via1(LANE[net], track)
            vias.setdefault(net, []).append(track)
            for name, x, y in terminals:
                if name == net:
                    draw.box(LI, x - 0.085, min(y, track - 0.085), x + 0.085, max(y, track + 0.085))
                    draw.square(MCON, x, track, 0.17)
    assert {name for name, x, y in terminals} <= set(plan.replace(",", " ").split())
    return first + side * TRACK_PITCH * (len(plan.split()) - 1)


def periphery(layout):
    cell = layout.create_cell("sa_precharge")
    draw = Drawing(layout, cell)
    top = -0.45
    vias = {"VDD": [], "VSS": []}
    drawn = {}
    for kind, side, plan, islands in ROWS_SA:
        devices = [gate[1] for island in islands for gate in island[1][1::2]]
        for device in devices:
            drawn[device] = drawn.get(device, 0) + 1
        height = max(finger(device)[0] for device in devices)
        # tracks run over the devices; the outermost clears the gate contacts
        outermost = max(height + 0.4, TRACK_INNER + TRACK_PITCH * (len(plan.split()) - 1))
        span = outermost - TRACK_PITCH * (len(plan.split()) - 1)
        if side > 0:
            rail = top - outermost
            tap = rail - 0.42
            tap_kind = PSDM if kind == "n" else NSDM
            draw.tap_strip(0.2, 7.6, tap, tap_kind)
            vias["VSS" if kind == "n" else "VDD"].append(tap)
        else:
            rail = top - 0.42
        implant = NSDM if kind == "n" else PSDM
        draw.box(implant, 0.0, rail - side * 0.15, CELL_WIDTH, rail + side * (height + 0.125))
        if kind == "p":
            draw.box(NWELL, 0.0, rail - side * 0.745, CELL_WIDTH, rail + side * (height + 0.18))
        terminals = []
        for island in islands:
            terminals += strip(draw, island[0], rail, side, height, island[1], "dummies" in island)
        last = tracks(draw, terminals, plan, rail + side * span, side, vias)
        if side > 0:
            top = tap
        else:
            top = last - TRACK_PITCH
    assert drawn == {device: size[2] for device, size in SIZE.items()}, drawn
    return cell, vias


def placement(row):
    base = nm((row - row % 2) * CELL_HEIGHT)
    if row % 2:
        return db.Trans(db.Trans.M0, 0, base + nm(2 * CELL_HEIGHT))
    return db.Trans(0, base)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rcol")
    cell = bitcell(layout)
    for row in range(ROWS):
        top.insert(db.CellInstArray(cell.cell_index(), placement(row)))
    sense, vias = periphery(layout)
    top.insert(db.CellInstArray(sense.cell_index(), db.Trans(0, 0)))
    draw = Drawing(layout, top)

    # lanes through the periphery: supplies and RBL up to the array, the rest between their vias,
    # a matched pair's two alike; signal nets that share an x must keep their spans apart
    twin = {"DP": "DN", "DN": "DP", "OP": "ON", "ON": "OP"}
    spans = {}
    for net, ys in vias.items():
        ys = ys + vias.get(twin.get(net), [])
        high = 0.0 if net in ("VSS", "VDD", "RBL") else max(ys) + 0.16
        for low, top in spans.get(LANE[net], []):
            assert high + 0.14 <= low or top + 0.14 <= min(ys) - 0.16, net
        if net not in SUPPLY:
            spans.setdefault(LANE[net], []).append((min(ys) - 0.16, high))
        half = 0.13 if net in SUPPLY or net == "RBL" else WIRE / 2
        draw.box(MET2, LANE[net] - half, min(ys) - 0.16, LANE[net] + half, high)
        for start, end in merged([(y - 0.16, y + 0.16) for y in vias[net]]):
            draw.box(MET2, LANE[net] - 0.13, start, LANE[net] + 0.13, end)
        if net in SUPPLY:
            for y in ys:
                draw.via1(LANE[net], y)

    # vss shield beside the core's lanes, the mirror of the VSS lane
    shield = 2 * AXIS - LANE["VSS"]
    core = [y for net in ("DP", "DN", "OP", "ON") for y in vias[net]]
    low, high = min(core) - 0.16, max(core) + 0.16
    draw.box(MET2, shield - WIRE / 2, low, shield + WIRE / 2, high)
    for y in vias["VSS"]:
        if low < y < high:
            draw.via1(shield, y)

    # ports
    for row in range(ROWS):
        for name, y in (("WR", 1.115), ("RD", 1.485), ("RDB", 1.855)):
            point = placement(row) * db.Point(nm(7.6), nm(y))
            draw.label(MET1, f"{name}{row}", 7.6, point.y / 1000)
    for net in ("WBL", "WBLB"):
        draw.label(MET2, net, LANE[net], ROWS * CELL_HEIGHT - 0.3)
    for net in ("VSS", "VDD", "PCHB", "SAE", "VREF", "Q"):
        draw.label(MET2, net, LANE[net], min(vias[net]))
    layout.write(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
