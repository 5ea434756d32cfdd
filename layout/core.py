# ============================================================================
# core.py : drawn input choppers, pairs and mirror loads
# ============================================================================
"""Places the kit's SG13_dev PCells at hand-written coordinates and wires
them with straight metal: M1 in the devices, M2 horizontal tracks, M3
vertical lines (a via wherever a line crosses a track of its own net),
M5 and TopMetal1 for the caps. Writes build/gds/core.gds, top cell core;
--png FILE also renders it. Run with $PYTHON_EXE (it has the klayout module).

Floorplan, bottom to top, mirror-symmetric about x = 0 (p left, n right):
  pins       gate nets fed from x = 0 to both legs alike
  choppers   outer row near the inputs, inner row above it; ptap ring
  pairs      two rows of quarter-size units in one n-well; ntap ring and strip
  mirrors    one row of half-size units, the rppd above them; ptap ring
  bypass     four MIM caps, 2 x 2, beside the array
"""
import argparse
import os
import sys
from pathlib import Path

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import klayout.db as db          # noqa: E402
import sg13g2_pycell_lib         # noqa: E402,F401  registers SG13_dev

ROOT = Path(__file__).resolve().parents[1]

# ---- Device sizes (one line each) ------------------------------------------------
PAIR_W, PAIR_L, PAIR_NG = "100u", "2u", 4       # a quarter of each pair device
PAIR_D = "25u"                                  # pair end dummy, one finger
MIRROR_W, MIRROR_L, MIRROR_NG = "45u", "4u", 3  # half of each mirror device
MIRROR_D = "15u"                                # mirror end dummy, one finger
OUTER_W, OUTER_D = "18u", "9u"     # outer switch ng=2, its dummies
INNER_W, INNER_D = "18u", "9u"     # inner switch ng=2, its dummies
CAL_W, CAL_D = "4u", "2u"          # calibration short, its dummy
SWITCH_L = "0.45u"
RES_W, RES_L = "1u", "61.6u"       # degeneration rppd
CAP_W = CAP_L = "36u"              # bypass MIM

# ---- Pitches and widths, um --------------------------------------------------------
GAP = 1.5          # between units of a row
SW_GAP = 1.0       # inside a switch group
GROUP_GAP = 2.5    # between switch groups
TAP = 1.0          # tie strip width (ntap1 1 um wide: NBL.a)
GATE_T, GATE_P = 0.5, 1.0    # gate tracks, M2
SD_T = 1.0                   # source and drain tracks, M2
V3_W, V3_P = 0.6, 1.2        # vertical lines, M3
STUB = 0.3         # gate stub, M1
BAR = 0.75         # gate poly beyond the fingers
RES_P = 2.0        # rppd pitch
CAP_GAP = 4.0      # between MIM plates
REGION_GAP = 2.5   # tie to tie between regions

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}

LY = db.Layout()
LY.dbu = 0.001
TOP = LY.create_cell("core")
CELLS = {}
TRACKS = []        # (net, x1, x2, y, w)


# ---- Drawing helpers --------------------------------------------------------------
def layer(name):
    return LY.layer(*LAYERS[name])


def grid(v):
    """On the 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


def rect(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    TOP.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vwire(name, x, y1, y2, w):
    rect(name, x - w / 2, y1, x + w / 2, y2)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in CELLS:
        CELLS[key] = LY.create_cell(name, "SG13_dev", params)
    return CELLS[key]


def place(cell, trans):
    trans = db.DTrans(trans.rot, trans.is_mirror(), grid(trans.disp.x), grid(trans.disp.y))
    TOP.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def via(bottom, top, x, y, cols=1, rows=1, top_cuts=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=cols, vn_rows=rows,
                vt1_columns=top_cuts, vt1_rows=top_cuts), db.DTrans(grid(x), grid(y)))


def pin(name, metal, x, y, size=0.4):
    rect(metal + ".pin", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    TOP.shapes(layer(metal + ".label")).insert(db.DText(name, grid(x), grid(y)))


def track(net, x1, x2, y, w=SD_T):
    """A horizontal M2 track."""
    x1, x2 = min(x1, x2), max(x1, x2)
    rect("Metal2", x1, y - w / 2, x2, y + w / 2)
    TRACKS.append((net, x1, x2, y, w))


def line(net, x, y1, y2):
    """A vertical M3 line, with a via to each track of its net that it crosses."""
    y1, y2 = min(y1, y2), max(y1, y2)
    vwire("Metal3", x, y1, y2, V3_W)
    hits = [t for t in TRACKS if t[0] == net and t[1] <= x <= t[2] and y1 <= t[3] <= y2]
    if not hits:
        raise SystemExit(f"core.py: the {net} line at x = {x:.3f} meets no {net} track")
    for _, _, _, y, w in hits:
        via("Metal2", "Metal3", x, y, *((1, 2) if w >= 0.9 else (2, 1)))
    return hits


def boxes(cell, name):
    found, it = [], cell.begin_shapes_rec(layer(name))
    while not it.at_end():
        found.append(it.shape().dbbox().transformed(it.dtrans()))
        it.next()
    return found


# ---- Devices ------------------------------------------------------------------------
class Mos:
    """A MOS PCell and where its active, M1 strips and gate fingers lie."""

    def __init__(self, kind, w, l, ng):
        self.cell = pcell(kind, w=w, l=l, ng=str(ng))
        self.active = max(boxes(self.cell, "Activ"), key=lambda b: b.area())
        self.width, self.height = self.active.width(), self.active.height()
        self.strips = sorted(b.center().x for b in boxes(self.cell, "Metal1")
                             if b.height() > self.height / 2)
        self.fingers = sorted({(b.left, b.right) for b in boxes(self.cell, "GatPoly")})


class Unit:
    """A Mos with its active at [x, x + width] x [y, y + height]; fx mirrors it
    left-right, fy up-down (its gate head then lies above it, not below)."""

    def __init__(self, mos, x, y, fx=False, fy=False):
        self.mos, self.x, self.y = mos, x, y
        rot, mirror = {(0, 0): (0, False), (1, 0): (2, True), (0, 1): (0, True), (1, 1): (2, False)}[(fx, fy)]
        origin = x + (mos.width if fx else 0), y + (mos.height if fy else 0)
        self.trans = place(mos.cell, db.DTrans(rot, mirror, *origin))

    def at(self, lx, ly):
        p = self.trans * db.DPoint(lx, ly)
        return p.x, p.y

    @property
    def top(self):
        return self.y + self.mos.height

    def strip(self, i):
        return self.at(self.mos.strips[i], 0)[0]

    def head(self):
        """Poly beyond the gate ends joining the fingers, and its contact."""
        x1, x2 = self.mos.fingers[0][0], self.mos.fingers[-1][1]
        rect("GatPoly", *self.at(x1, -0.15), *self.at(x2, -0.15 - BAR))
        cx, cy = self.at((x1 + x2) / 2, -0.15 - BAR / 2)
        via("GatPoly", "Metal1", cx, cy, 2 if x2 - x1 >= 0.7 else 1, 1)
        return cx, cy

    def gate(self, y):
        """Gate head, an M1 stub to y and a via up to the track there."""
        cx, cy = self.head()
        vwire("Metal1", cx, cy, y, STUB)
        via("Metal1", "Metal2", cx, y, 2, 1)

    def gate_tie(self, y):
        """Gate head and an M1 stub to a tie's metal at y."""
        cx, cy = self.head()
        vwire("Metal1", cx, cy, y, STUB)

    def drop(self, i, y):
        """Strip i to the M2 track at y, lengthening the strip if the track lies beyond it."""
        x = self.strip(i)
        if y + 0.35 > self.top:
            vwire("Metal1", x, self.top - 0.2, y + 0.35, 0.21)
        elif y - 0.35 < self.y:
            vwire("Metal1", x, self.y + 0.2, y - 0.35, 0.21)
        via("Metal1", "Metal2", x, y, 1, 2)

    def tie_strips(self, x_tie, y):
        """Every strip to a tie's metal at x_tie by an M1 bar at height y."""
        xs = [self.strip(i) for i in range(len(self.mos.strips))] + [x_tie]
        rect("Metal1", min(xs) - 0.105, y - 0.25, max(xs) + 0.105, y + 0.25)


def ring(kind, x1, y1, x2, y2, strips=()):
    """ntap1 or ptap1 strips TAP wide, outer edge on the box, and extra strips
    across it at the given heights; M1 over them joins the pieces. The pieces
    stand 0.3 um apart: abutted, their contacts come 0.16 um apart (Cnt.b)."""
    pieces = [(x1, y1, x2, y1 + TAP), (x1, y2 - TAP, x2, y2),
              (x1, y1 + TAP + 0.3, x1 + TAP, y2 - TAP - 0.3), (x2 - TAP, y1 + TAP + 0.3, x2, y2 - TAP - 0.3)]
    pieces += [(x1 + TAP + 0.3, y, x2 - TAP - 0.3, y + TAP) for y in strips]
    for a, b, c, d in pieces:
        place(pcell(kind, w=f"{round(c - a, 3)}u", l=f"{round(d - b, 3)}u"), db.DTrans(a, b))
    for a, b, c, d in pieces[:2] + [(x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]:
        rect("Metal1", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
    for y in strips:
        rect("Metal1", x1 + 0.08, y + 0.08, x2 - 0.08, y + TAP - 0.08)
    if kind == "ptap1":      # pSD across the gaps too (pSD.b)
        for a, b, c, d in pieces[:2] + [(x1, y1, x1 + TAP, y2), (x2 - TAP, y1, x2, y2)]:
            rect("pSD", a - 0.03, b - 0.03, c + 0.03, d + 0.03)


# ---- Chopper row ----------------------------------------------------------------------
def switch_row(y, switch, dummy, groups, tracks, gates, cal=None):
    """groups[side]: [(gate, gate_b, input, output)] from the centre outwards,
    side -1 left and +1 right (mirrored). A group is: dummy on the output |
    switch (even strips input, odd ones output) | dummy on the input.
    cal = (switch, dummy, {side: nets}) adds a one-finger switch and one dummy
    on its output at each end. Returns the half width."""
    half = 0
    for side in (-1, 1):
        def unit(mos, at):
            return Unit(mos, at if side > 0 else -at - mos.width, y, side > 0)
        at = GROUP_GAP / 2
        for gate, gate_b, source, output in groups[side]:
            near = unit(dummy, at)
            main = unit(switch, at + dummy.width + SW_GAP)
            far = unit(dummy, at + dummy.width + 2 * SW_GAP + switch.width)
            at += 2 * (dummy.width + SW_GAP) + switch.width + GROUP_GAP
            main.gate(gates[gate])
            near.gate(gates[gate_b])
            far.gate(gates[gate_b])
            for i in range(len(switch.strips)):
                main.drop(i, tracks[source] if i % 2 == 0 else tracks[output])
            for i in range(len(dummy.strips)):
                near.drop(i, tracks[output])
                far.drop(i, tracks[source])
        if cal:
            small, small_dummy, nets = cal
            gate, gate_b, source, output = nets[side]
            main = unit(small, at)
            beside = unit(small_dummy, at + small.width + SW_GAP)
            at += small.width + SW_GAP + small_dummy.width
            main.gate(gates[gate])
            beside.gate(gates[gate_b])
            main.drop(0, tracks[output])
            main.drop(1, tracks[source])
            for i in range(len(small_dummy.strips)):
                beside.drop(i, tracks[output])
        half = max(half, at)
    return half


def draw():
    pair, pair_dummy = Mos("pmosHV", PAIR_W, PAIR_L, PAIR_NG), Mos("pmosHV", PAIR_D, PAIR_L, 1)
    mirror, mirror_dummy = Mos("nmosHV", MIRROR_W, MIRROR_L, MIRROR_NG), Mos("nmosHV", MIRROR_D, MIRROR_L, 1)
    outer, outer_dummy = Mos("nmosHV", OUTER_W, SWITCH_L, 2), Mos("nmosHV", OUTER_D, SWITCH_L, 1)
    inner, inner_dummy = Mos("nmosHV", INNER_W, SWITCH_L, 2), Mos("nmosHV", INNER_D, SWITCH_L, 1)
    cal, cal_dummy = Mos("nmosHV", CAL_W, SWITCH_L, 1), Mos("nmosHV", CAL_D, SWITCH_L, 1)

    # ---- Gate feeds ----
    # One M2 line a net at the bottom with its pin at x = 0; the net rises on
    # two M3 lines at +-x, so both legs of a phase see the same wire.
    feeds = ["so1", "so2", "so1b", "so2b", "si1", "si2", "si1b", "si2b", "sc", "scb"]
    feed_x = {net: V3_P / 2 + k * V3_P for k, net in enumerate(feeds)}
    feed_y = {net: 0.5 + k * GATE_P for k, net in enumerate(feeds)}
    for net in feeds:
        track(net, -feed_x[net], feed_x[net], feed_y[net], GATE_T)
        pin(net, "Metal2", 0, feed_y[net])
    x_input = feed_x[feeds[-1]] + V3_P          # inp left, inn right
    x_cross = x_input + V3_P                    # ca left, cb right

    # ---- Choppers ----
    chop_bottom = feed_y[feeds[-1]] + 1.0
    outer_gates = {net: chop_bottom + TAP + 1.0 + k * GATE_P
                   for k, net in enumerate(["scb", "sc", "so2b", "so2", "so1b", "so1"])}
    outer_y = max(outer_gates.values()) + 1.3
    outer_tracks = {"c": outer_y + 1.5, "inp": outer_y + 4.5, "inn": outer_y + 7.5}
    inner_gates = {net: outer_y + outer.height + 1.2 + k * GATE_P
                   for k, net in enumerate(["si2b", "si1b", "si2", "si1"])}
    inner_y = max(inner_gates.values()) + 1.3
    inner_tracks = {"c": inner_y + 1.5, "yp": inner_y + 4.5, "yn": inner_y + 7.5}
    row_nets = {"inp": "inp", "inn": "inn", "ca": "c", "cb": "c", "yp": "yp", "yn": "yn"}
    outer_half = switch_row(
        outer_y, outer, outer_dummy,
        {-1: [("so1", "so1b", "inp", "ca"), ("so2", "so2b", "inn", "ca")],
         1: [("so1", "so1b", "inn", "cb"), ("so2", "so2b", "inp", "cb")]},
        {net: outer_tracks[key] for net, key in row_nets.items() if key in outer_tracks}, outer_gates,
        cal=(cal, cal_dummy, {-1: ("sc", "scb", "inp", "ca"), 1: ("sc", "scb", "inp", "cb")}))
    inner_half = switch_row(
        inner_y, inner, inner_dummy,
        {-1: [("si1", "si1b", "ca", "yp"), ("si2", "si2b", "ca", "yn")],
         1: [("si1", "si1b", "cb", "yn"), ("si2", "si2b", "cb", "yp")]},
        {net: inner_tracks[key] for net, key in row_nets.items() if key in inner_tracks}, inner_gates)
    chop_half = max(outer_half, inner_half) + 1.5 + TAP
    chop_top = inner_y + inner.height + 1.2 + TAP
    span = chop_half - TAP - 0.5
    for net, y in list(outer_gates.items()) + list(inner_gates.items()):
        track(net, -span, span, y, GATE_T)
    for net, y in (("inp", outer_tracks["inp"]), ("inn", outer_tracks["inn"]),
                   ("yp", inner_tracks["yp"]), ("yn", inner_tracks["yn"])):
        track(net, -span, span, y)
    for y in (outer_tracks["c"], inner_tracks["c"]):
        track("ca", -span, -0.4, y)
        track("cb", 0.4, span, y)
    ring("ptap1", -chop_half, chop_bottom, chop_half, chop_top)
    for net in feeds:
        for s in (-1, 1):
            line(net, s * feed_x[net], feed_y[net], {**outer_gates, **inner_gates}[net])
    line("inp", -x_input, 0, outer_tracks["inp"])
    line("inn", x_input, 0, outer_tracks["inn"])
    pin("inp", "Metal3", -x_input, 0.3)
    pin("inn", "Metal3", x_input, 0.3)
    line("ca", -x_cross, outer_tracks["c"], inner_tracks["c"])
    line("cb", x_cross, outer_tracks["c"], inner_tracks["c"])

    # ---- Pairs: two rows in one n-well ----
    # row 1: D Xp Yp Yp Xp Xn Yn Yn Xn D, row 2 the same with X and Y exchanged;
    # gate heads outwards, the ntap strip between the rows (LU.a)
    pair_bottom = chop_top + REGION_GAP
    height = pair.height
    row1 = pair_bottom + TAP + 3.3
    strip_y = row1 + height + 0.8
    row2 = strip_y + TAP + 0.8
    pair_top = row2 + height + 3.3 + TAP
    pair_pitch = pair.width + GAP
    x_dummy = GAP / 2 + 4 * pair_pitch
    pair_half = x_dummy + pair_dummy.width + 1.5 + TAP
    rows = {row1: "XYYX", row2: "YXXY"}                   # each side, from the centre out
    pair_gates = {row1: {"X": row1 - 1.6, "Y": row1 - 2.6},
                  row2: {"X": row2 + height + 1.6, "Y": row2 + height + 2.6}}
    pair_tracks = {r: {"D_X": r + height / 6, "S": r + height / 2, "D_Y": r + 5 * height / 6} for r in rows}
    for r, kinds in rows.items():
        for s in (-1, 1):
            for i, kind in enumerate(kinds):
                x = GAP / 2 + i * pair_pitch
                u = Unit(pair, x if s > 0 else -x - pair.width, r, s > 0, r == row2)
                u.gate(pair_gates[r][kind])
                for j in range(len(pair.strips)):
                    u.drop(j, pair_tracks[r]["S"] if j % 2 == 0 else pair_tracks[r]["D_" + kind])
            u = Unit(pair_dummy, x_dummy if s > 0 else -x_dummy - pair_dummy.width, r, s > 0, r == row2)
            u.tie_strips(s * (pair_half - TAP / 2), r + height / 2)
            u.gate_tie(pair_bottom + TAP / 2 if r == row1 else pair_top - TAP / 2)
        for s, side in ((-1, "p"), (1, "n")):
            inside, outside = s * 0.4, s * (4 * pair_pitch + GAP / 2 - 0.2)
            track("x" + side, inside, outside, pair_gates[r]["X"], GATE_T)
            track("y" + side, inside, outside, pair_gates[r]["Y"], GATE_T)
            track("ntail_" + side, inside, outside, pair_tracks[r]["S"])
            track("d" + side, inside, outside, pair_tracks[r]["D_X"])
            track("n1" + side, inside, outside, pair_tracks[r]["D_Y"])
    ring("ntap1", -pair_half, pair_bottom, pair_half, pair_top, strips=[strip_y])
    rect("NWell", -pair_half - 0.7, pair_bottom - 0.7, pair_half + 0.7, pair_top + 0.7)   # NW.e1
    pin("vdd", "Metal1", 0, pair_bottom + TAP / 2)

    # ---- Mirrors: one row, the rppd above it ----
    # D Dp Op Op Dp Dn On On Dn D; each side's gates on its diode's drain
    mirror_bottom = pair_top + REGION_GAP
    mirror_gate = mirror_bottom + TAP + 2.0
    mirror_y = mirror_gate + 1.3
    mirror_height = mirror.height
    mirror_pitch = mirror.width + GAP
    mirror_tracks = {"s_d": mirror_y + mirror_height / 8, "d_d": mirror_y + 3 * mirror_height / 8,
                     "d_o": mirror_y + 5 * mirror_height / 8, "s_o": mirror_y + 7 * mirror_height / 8}
    res = pcell("rppd", w=RES_W, l=RES_L)
    ends = sorted(b.center().y for b in boxes(res, "Metal1"))
    x_end = (ends[-1] - ends[0]) / 2            # resistor ends at +-x_end
    x_source = {"d": x_end + 1.5, "o": x_end + 1.5 + V3_P}
    x_dummy = GAP / 2 + 4 * mirror_pitch
    mirror_half = max(x_source["o"] + V3_W / 2 + 1.5, x_dummy + mirror_dummy.width + 1.5) + TAP
    res_y = mirror_y + mirror_height + 2.0
    mirror_top = res_y + 6 * RES_P + 1.0 + TAP
    for s in (-1, 1):
        for i, kind in enumerate("dood"):                 # from the centre out
            x = GAP / 2 + i * mirror_pitch
            u = Unit(mirror, x if s > 0 else -x - mirror.width, mirror_y, s > 0)
            u.gate(mirror_gate)
            for j in range(len(mirror.strips)):
                u.drop(j, mirror_tracks["s_" + kind] if j % 2 == 0 else mirror_tracks["d_" + kind])
        u = Unit(mirror_dummy, x_dummy if s > 0 else -x_dummy - mirror_dummy.width, mirror_y, s > 0)
        u.tie_strips(s * (mirror_half - TAP / 2), mirror_y + mirror_height / 2)
        u.gate_tie(mirror_bottom + TAP / 2)
    for s, side in ((-1, "p"), (1, "n")):
        inside, outside = s * 0.4, s * (4 * mirror_pitch + GAP / 2 - 0.2)
        track("d" + side, inside, outside, mirror_gate, GATE_T)
        track("d" + side, inside, outside, mirror_tracks["d_d"])
        track("n1" + side, inside, outside, mirror_tracks["d_o"])
        track("sd" + side, inside, s * max(x_source["d"], abs(outside)), mirror_tracks["s_d"])
        track("so" + side, inside, s * max(x_source["o"], abs(outside)), mirror_tracks["s_o"])
    # rppd, bottom to top: dummy, rdp, rop, ron, rdn, dummy; p ends left, n ends right
    stack = [{}, {-1: "sdp"}, {-1: "sop"}, {1: "son"}, {1: "sdn"}, {}]
    for k, signal in enumerate(stack):
        y = res_y + k * RES_P
        place(res, db.DTrans(1, False, (ends[0] + ends[-1]) / 2, y))
        for s in (-1, 1):
            via("Metal1", "Metal2", s * x_end, y + 0.5, 1, 2)
            net = signal.get(s, "vss")
            if net == "vss":
                rect("Metal2", s * x_end, y + 0.25, s * (mirror_half - TAP / 2), y + 0.75)
                via("Metal1", "Metal2", s * (mirror_half - TAP / 2), y + 0.5, 1, 2)
            else:
                track(net, s * x_end, s * x_source[net[1]], y + 0.5, GATE_T)
    ring("ptap1", -mirror_half, mirror_bottom, mirror_half, mirror_top)
    pin("vss", "Metal1", 0, mirror_bottom + TAP / 2)

    # ---- Bypass caps, 2 x 2 above the mirror ring ----
    # Top plates: TopMetal1 down past the plate's edge to an M5 island and a
    # via stack to M3. Bottom plates: M5 down to the ring, the upper ones
    # through the lower ones.
    cap = pcell("cmim", w=CAP_W, l=CAP_L)
    plate = max(boxes(cap, "Metal5"), key=lambda b: b.area())
    low = mirror_top + 5.0
    high = low + plate.height() + CAP_GAP
    x_plate = CAP_GAP / 2 + plate.width() - 3.0          # top plate's via stack
    # the line nearer the via stack feeds the lower cap, so no M3 jog crosses a line
    near, far = sorted("do", key=lambda kind: abs(x_source[kind] - x_plate))
    for s, side in ((-1, "p"), (1, "n")):
        for y0, kind in ((low, near), (high, far)):
            x0 = CAP_GAP / 2 if s > 0 else -CAP_GAP / 2 - plate.width()
            place(cap, db.DTrans(x0 - plate.left, y0 - plate.bottom))
            x_top, y_via = s * x_plate, y0 - 1.8
            rect("TopMetal1", x_top - 1.05, y_via, x_top + 1.05, y0 + 3.0)
            via("Metal3", "TopMetal1", x_top, y_via, 2, 2, 2)
            x_line = s * x_source[kind]
            rect("Metal3", x_line, y_via - V3_W / 2, x_top, y_via + V3_W / 2)
            line("s" + kind + side, x_line, mirror_tracks["s_" + kind], y_via + V3_W / 2)
            x_bottom = s * (CAP_GAP / 2 + 3.0)
            if y0 == low:
                rect("Metal5", x_bottom - 0.4, mirror_top - TAP / 2, x_bottom + 0.4, y0 + 1.0)
                via("Metal1", "Metal5", x_bottom, mirror_top - TAP / 2, 2, 2)
            else:
                rect("Metal5", x_bottom - 0.4, low + plate.height() - 1.0, x_bottom + 0.4, y0 + 1.0)

    # ---- Lines through the pair array ----
    x_array = x_cross + V3_P
    spans = {"y": (inner_tracks["yp"], pair_gates[row2]["Y"]),
             "x": (pair_gates[row1]["X"], pair_gates[row2]["X"]),
             "ntail_": (pair_tracks[row1]["S"], pair_tracks[row2]["S"]),
             "d": (pair_tracks[row1]["D_X"], mirror_tracks["d_d"]),
             "n1": (pair_tracks[row1]["D_Y"], mirror_tracks["d_o"])}
    for k, (net, (y1, y2)) in enumerate(spans.items()):
        for s, side in ((-1, "p"), (1, "n")):
            x = s * (x_array + k * V3_P)
            line(net + side, x, y1, y2)
            if net != "d":
                pin(net + side, "Metal3", x, strip_y + TAP / 2)

    # ---- vss through the centre, chopper ring to mirror ring ----
    vwire("Metal3", 0, chop_top - TAP / 2, mirror_bottom + TAP / 2, V3_W)
    via("Metal1", "Metal3", 0, chop_top - TAP / 2, 2, 2)
    via("Metal1", "Metal3", 0, mirror_bottom + TAP / 2, 2, 2)

    # ---- Thick oxide over every device region ----
    edge = max(chop_half, pair_half, mirror_half) + 0.5
    rect("ThickGateOx", -edge, chop_bottom - 0.5, edge, mirror_top + 0.5)


def picture(gds, png):
    """The layout as the kit's layer colours show it, 1000 px wide."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    box = LY.top_cell().dbbox()
    view.save_image(png, 1000, int(1000 * box.height() / box.width()))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/core.gds"))
    parser.add_argument("--png")
    args = parser.parse_args()
    draw()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    LY.write(args.out)
    if args.png:
        picture(args.out, args.png)


if __name__ == "__main__":
    main()
