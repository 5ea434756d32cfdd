# ============================================================================
# rules.py : latch-up tie distance and wide-metal spacing
# ============================================================================
"""Measures two of the kit's rules on the flattened top cell of a GDS and
prints "name = number" lines: LU.b (the farthest any N+ area outside an
n-well lies from a substrate tie) and the spacing beside wide metal lines
(M1.e, M1.f, Mn.e, Mn.f on Metal2 to Metal5, TM2.bR). Run with $PYTHON_EXE,
which has the klayout module.

Layers and derived areas follow the kit's own DRC deck (ihp-sg13g2.drc and
layers_def.drc):
  pwell   layout extent not PWell:block, not NWell, not the DigiSub edge
  N+ area Activ not (pSD or nSD:block), inside pwell     (the deck's nact_fet)
  tie     Activ and pSD, inside pwell                     (the deck's ptap)
The deck's LU.b flags an N+ area only where none of it comes within 20 um
of a tie; here every point of it is held to the distance, which is stricter.
The wide-line rules take the deck's form too: the wide part of a layer is
what survives an opening by half the width, and the layer's spacing to it
counts where the parallel run exceeds the rule's.

With --netlist, every MOS gate of the GDS (kind, width and length) must be
one of the extracted netlist, and the other way round, or nothing is
printed: the figures are then those of the circuit that was extracted.
"""
import argparse
import math
import re
import sys
from collections import Counter

import klayout.db as db

# ---- Kit layers (layer, datatype) -------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell.block": (46, 21), "DigiSub": (60, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

# ---- Rules --------------------------------------------------------------------------
DISK_SIDES = 256        # inscribed polygon: reads at most 0.008 % long

# name, layers, wider than (um), run above (um), least space (um), search (um)
WIDE = [
    ("m1_wide",    ["Metal1"],                               0.30,  1.0, 0.22,  5.0),
    ("m1_wide10",  ["Metal1"],                               10.0, 10.0, 0.60,  5.0),
    ("mx_wide",    ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39,  1.0, 0.24,  5.0),
    ("mx_wide10",  ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60,  5.0),
    ("tm2_wide",   ["TopMetal2"],                            5.00, 50.0, 5.00, 50.0),
]
SCALE = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class RuleError(Exception):
    pass


# ---- Input ----------------------------------------------------------------------------
def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:           # klayout raises RuntimeError on any bad stream
        raise RuleError(f"cannot read {path}: {err}")
    if top_name:
        if not layout.has_cell(top_name):
            raise RuleError(f"{path}: no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: cell {top.name} is empty")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# ---- Same circuit as the netlist -----------------------------------------------------------
def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text.lower())
    if not match:
        raise RuleError(f"unreadable size {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def netlist_gates(path):
    """Gates of the MOS devices of a SPICE netlist: (kind, shorter side,
    longer side) in nm, each as often as it occurs."""
    try:
        text = open(path).read()
    except OSError as err:
        raise RuleError(f"cannot read {path}: {err}")
    gates = Counter()
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or words[0][0].lower() not in "xm":
            continue
        kinds = [kind for kind in "np" for word in words if word.lower().endswith(f"_{kind}mos")]
        if len(kinds) != 1:
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "w" not in sizes or "l" not in sizes or {"nf", "ng"} & set(sizes):
            raise RuleError(f"{path}: not one gate of known w and l: {line.strip()}")
        sides = sorted(round(number(sizes[key]) * 1e9) for key in "wl")
        gates[(kinds[0], *sides)] += int(number(sizes.get("m", "1")))
    if not gates:
        raise RuleError(f"{path}: no MOS device")
    return gates


def drawn_gates(layout, top):
    """The same, from the GDS: GatPoly over Activ, p where pSD and NWell are."""
    gate = region(layout, top, "Activ") & region(layout, top, "GatPoly")
    psd, nwell = region(layout, top, "pSD"), region(layout, top, "NWell")
    nm = layout.dbu * 1000
    gates = Counter()
    for kind, part in (("n", gate - psd - nwell), ("p", gate & psd & nwell)):
        for polygon in part.each():
            box = polygon.bbox()
            if not polygon.is_box():
                raise RuleError(f"gate at {box} is not a rectangle")
            gates[(kind, *sorted(round(side * nm) for side in (box.width(), box.height())))] += 1
    return gates


def same_circuit(layout, top, path):
    drawn, listed = drawn_gates(layout, top), netlist_gates(path)
    if drawn != listed:
        differ = sorted((drawn - listed) + (listed - drawn))[:4]
        raise RuleError(f"the GDS and {path} differ in their gates, for example"
                        f" (kind, nm, nm) {differ}: not the same circuit")
    return f"note: every one of {sum(drawn.values())} gates as in the netlist"


# ---- LU.b ----------------------------------------------------------------------------
def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                       round(radius * math.sin(2 * math.pi * k / DISK_SIDES)))
              for k in range(DISK_SIDES)]
    return db.Polygon(points)


def farthest(area, ties):
    """Largest distance (dbu) from a point of area to the nearest tie, by
    bisection on the ties grown by a disk, to one dbu. The two never
    overlap (pSD parts them), so the answer is at least one dbu."""
    box = area.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        mid = (low + high) // 2
        reach = ties.minkowski_sum(disk(mid)) + ties
        if area.not_(reach).is_empty():
            high = mid
        else:
            low = mid
    return high


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    extent = db.Region(top.bbox())
    pwell = extent - region(layout, top, "PWell.block") - region(layout, top, "NWell")
    digisub = region(layout, top, "DigiSub")
    pwell -= digisub - digisub.sized(-1)
    nplus = (activ - (psd + region(layout, top, "nSD.block"))) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return ["note: no N+ area outside an n-well; LU.b not measured"], True
    if ties.is_empty():
        return ["note: N+ area outside an n-well but no substrate tie; LU.b fails unmeasured"], False
    return [f"lub_max_um = {farthest(nplus, ties) * dbu:.3f}",
            f"lub_ties = {ties.count()}",
            f"lub_nplus_areas = {nplus.count()}"], True


# ---- Wide-metal spacing ---------------------------------------------------------------
def wide_spacing(layout, top, name, layers, width, run, space, search):
    dbu = layout.dbu
    half, run_dbu = round(width / 2 / dbu), round(run / dbu)
    space_dbu, search_dbu = round(space / dbu), round(search / dbu)
    found, least, wide_seen = [], None, False
    for layer in layers:
        metal = region(layout, top, layer)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_seen = True
        # Shielding off: a wide line's own copy in `wide` would hide its
        # neighbour. The run must exceed the rule's by a dbu, as in the deck.
        pairs = metal.separation_check(wide, search_dbu, False, db.Region.Euclidian, None,
                                       run_dbu + 1, None, False)
        for pair in pairs.each():
            d = pair.distance()
            least = d if least is None else min(least, d)
            if d < space_dbu:
                found.append(pair.polygon(0))
    # one count a space: a space between two wide lines is found from both
    count = db.Region(found).merged().count() if found else 0
    lines = [f"{name}_violations = {count}"]
    if not wide_seen:
        lines.append(f"note: {name}: no {'/'.join(layers)} line wider than {width:g} um")
    elif least is None:
        lines.append(f"note: {name}: no space under {search:g} um beside a line wider than"
                     f" {width:g} um over a run above {run:g} um")
    else:
        lines.append(f"{name}_min_um = {least * dbu:.3f}")
    return lines


# ---- Main ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="extracted netlist of the same cell")
    args = parser.parse_args()
    try:
        layout, top = load(args.gds, args.top)
        match = [same_circuit(layout, top, args.netlist)] if args.netlist else []
    except RuleError as err:
        print(f"rules.py: {err}", file=sys.stderr)
        return 2
    lines, ok = latchup(layout, top)
    lines = match + lines
    for rule in WIDE:
        lines += wide_spacing(layout, top, *rule)
    print("\n".join(lines))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
