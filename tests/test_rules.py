# ============================================================================
# test_rules.py : known layouts through layout/rules.py
# ============================================================================
import json
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (-?[0-9.]+)$")

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

WRITER = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
for name, boxes in spec["cells"].items():
    cell = layout.create_cell(name)
    for layer, datatype, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(spec["path"])
"""


class RulesError(RuntimeError):
    pass


# ---- Layouts and runs -------------------------------------------------------------------
def box(layer, x1, y1, x2, y2):
    return [*layer, x1, y1, x2, y2]


def nplus(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2)]


def tie(x1, y1, x2, y2):
    return [box(ACTIV, x1, y1, x2, y2), box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)]


def write(path, cells):
    spec = {"path": str(path), "cells": cells}
    proc = subprocess.run([PYTHON, "-c", WRITER], input=json.dumps(spec),
                          capture_output=True, text=True, timeout=60)
    if proc.returncode != 0:
        raise RuntimeError(f"cannot write {path}: {proc.stderr[-1000:]}")


def run(path, *args):
    return subprocess.run([PYTHON, str(SCRIPT), str(path), *args],
                          capture_output=True, text=True, timeout=300)


def measure(tmp_path, shapes):
    """Figures and notes of rules.py on a layout of one top cell; any exit
    other than 0 or a line that is neither raises."""
    gds = tmp_path / "case.gds"
    write(gds, {"top": shapes})
    proc = run(gds)
    if proc.returncode != 0:
        raise RulesError(f"exit {proc.returncode}: {proc.stderr[-1000:]}")
    figures, notes = {}, []
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif line.startswith("note: "):
            notes.append(line)
        else:
            raise RulesError(f"unparsed line: {line}")
    return figures, notes


# ---- LU.b -----------------------------------------------------------------------------
@pytest.mark.parametrize("gap", [19, 21, 40])
def test_tie_distance_reads_the_far_edge(tmp_path, gap):
    # the N+ area's far edge lies gap um from the tie
    fig, _ = measure(tmp_path, nplus(0, 0, 4, 2) + tie(gap, 0, gap + 1, 2))
    assert fig["lub_max_um"] == pytest.approx(gap, abs=0.005)


def test_tie_distance_is_euclidean(tmp_path):
    # corner to corner: 13 um across and 17 um up
    fig, _ = measure(tmp_path, nplus(0, 0, 1, 1) + tie(13, 17, 14, 18))
    assert fig["lub_max_um"] == pytest.approx((13 ** 2 + 17 ** 2) ** 0.5, abs=0.005)


@pytest.mark.parametrize("left, right", [(17, 13), (13, 17)])
def test_tie_distance_is_worst_of_both_sides(tmp_path, left, right):
    shapes = (nplus(0, 0, 4, 2) + tie(left, 0, left + 1, 2)
              + nplus(300, 0, 304, 2) + tie(304 - right - 1, 0, 304 - right, 2))
    fig, _ = measure(tmp_path, shapes)
    assert fig["lub_max_um"] == pytest.approx(max(left, right), abs=0.005)


def test_well_shapes_are_neither_tie_nor_n_plus(tmp_path):
    # P+ in an n-well is no substrate tie, and N+ in an n-well no N+ area
    shapes = (nplus(0, 0, 4, 2) + tie(19, 0, 20, 2) + tie(8, 0, 9, 2)
              + nplus(-60, 0, -56, 2) + [box(NWELL, 7, -1, 10, 3), box(NWELL, -61, -1, -55, 3)])
    fig, _ = measure(tmp_path, shapes)
    assert fig["lub_max_um"] == pytest.approx(19, abs=0.005)


def test_abutted_tie_ends_n_plus_at_its_implant(tmp_path):
    # one Activ: the tie's pSD reaches 0.03 um into it, so N+ ends at 3.97 um
    fig, _ = measure(tmp_path, nplus(0, 0, 4, 2) + tie(4, 0, 5, 2))
    assert fig["lub_max_um"] == pytest.approx(3.97, abs=0.005)


def test_no_n_plus_is_a_note_not_a_figure(tmp_path):
    fig, notes = measure(tmp_path, [box(METAL1, 0, 0, 1, 1)])
    assert "lub_max_um" not in fig
    assert any("LU.b not measured" in note for note in notes)


def test_n_plus_without_any_tie_fails(tmp_path):
    with pytest.raises(RulesError):
        measure(tmp_path, nplus(0, 0, 4, 2))


# ---- Wide-metal spacing -------------------------------------------------------------------
def lines(layer, width, space, other=0.2, length=5.0):
    """A line `width` wide and, `space` to its right, one `other` wide."""
    return [box(layer, 0, 0, width, length),
            box(layer, width + space, 0, width + space + other, length)]


@pytest.mark.parametrize("layer, name, width, space, count", [
    (METAL1, "m1_wide", 0.5, 0.21, 1),
    (METAL1, "m1_wide", 0.5, 0.23, 0),
    (METAL2, "mx_wide", 0.5, 0.23, 1),
    (METAL2, "mx_wide", 0.5, 0.25, 0),
    (METAL1, "m1_wide10", 12, 0.59, 1),
    (METAL1, "m1_wide10", 12, 0.61, 0),
    (METAL3, "mx_wide10", 12, 0.59, 1),
    (METAL3, "mx_wide10", 12, 0.61, 0),
])
def test_space_beside_wide_line(tmp_path, layer, name, width, space, count):
    length = 12 if width > 10 else 5
    fig, _ = measure(tmp_path, lines(layer, width, space, length=length))
    assert fig[f"{name}_violations"] == count
    assert fig[f"{name}_min_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("space, count", [(4.9, 1), (5.1, 0)])
def test_topmetal2_space_beside_wide_line(tmp_path, space, count):
    fig, _ = measure(tmp_path, lines(TOPMETAL2, 6, space, other=2, length=60))
    assert fig["tm2_wide_violations"] == count
    assert fig["tm2_wide_min_um"] == pytest.approx(space, abs=0.0005)


def test_topmetal2_short_run_is_not_counted(tmp_path):
    fig, _ = measure(tmp_path, lines(TOPMETAL2, 6, 4.9, other=2, length=40))
    assert fig["tm2_wide_violations"] == 0


def test_wide10_needs_the_long_run(tmp_path):
    # 12 um wide but only 8 um of run: M1.e holds, M1.f does not apply
    fig, _ = measure(tmp_path, lines(METAL1, 12, 0.59, length=8))
    assert fig["m1_wide10_violations"] == 0
    assert fig["m1_wide_violations"] == 0
    assert fig["m1_wide_min_um"] == pytest.approx(0.59, abs=0.0005)


@pytest.mark.parametrize("width", [0.2, 0.3])
def test_narrow_line_is_not_wide(tmp_path, width):
    # 0.3 um is the bound itself, not wider
    fig, notes = measure(tmp_path, lines(METAL1, width, 0.21))
    assert fig["m1_wide_violations"] == 0
    assert "m1_wide_min_um" not in fig
    assert any("no Metal1 line wider than 0.3 um" in note for note in notes)


@pytest.mark.parametrize("run, count", [(0.9, 0), (1.1, 1)])
def test_run_must_pass_one_micron(tmp_path, run, count):
    shapes = [box(METAL1, 0, 0, 0.5, 5), box(METAL1, 0.71, 2, 0.91, 2 + run)]
    fig, _ = measure(tmp_path, shapes)
    assert fig["m1_wide_violations"] == count


def test_two_wide_lines_count_once(tmp_path):
    fig, _ = measure(tmp_path, lines(METAL1, 0.5, 0.21, other=0.5))
    assert fig["m1_wide_violations"] == 1
    assert fig["m1_wide_min_um"] == pytest.approx(0.21, abs=0.0005)


@pytest.mark.parametrize("left, right", [(0.19, 0.21), (0.21, 0.19)])
def test_least_space_is_worst_of_both_sides(tmp_path, left, right):
    shapes = [box(METAL1, 0, 0, 0.2, 5), box(METAL1, 0.2 + left, 0, 0.7 + left, 5),
              box(METAL1, 0.7 + left + right, 0, 0.9 + left + right, 5)]
    fig, _ = measure(tmp_path, shapes)
    assert fig["m1_wide_violations"] == 2
    assert fig["m1_wide_min_um"] == pytest.approx(0.19, abs=0.0005)


def test_far_neighbour_is_a_note_not_a_figure(tmp_path):
    fig, notes = measure(tmp_path, lines(METAL2, 0.5, 8.0))
    assert fig["mx_wide_violations"] == 0
    assert "mx_wide_min_um" not in fig
    assert any(note.startswith("note: mx_wide: no space under") for note in notes)


def test_layers_stay_apart(tmp_path):
    # a Metal2 line under a wide Metal1 line is no neighbour of it
    shapes = [box(METAL1, 0, 0, 0.5, 5), box(METAL2, 0.6, 0, 0.8, 5)]
    fig, _ = measure(tmp_path, shapes)
    assert fig["m1_wide_violations"] == 0
    assert fig["mx_wide_violations"] == 0
    assert "m1_wide_min_um" not in fig


# ---- Same circuit as the netlist -------------------------------------------------------
# one nMOS gate 2 um wide and 0.5 um long, one pMOS gate 3 um by 0.4 um in a well
GATES = [box(ACTIV, 0, 0, 4, 2), box(GATPOLY, 1.5, -0.5, 2, 2.5), box(ACTIV, 0, 10, 4, 13),
         box(PSD, -0.1, 9.9, 4.1, 13.1), box(GATPOLY, 1.8, 9.5, 2.2, 13.5),
         box(NWELL, -1, 9, 5, 14)] + tie(0, 5, 4, 6)


def check_netlist(tmp_path, netlist):
    gds, spice = tmp_path / "gates.gds", tmp_path / "gates.spice"
    write(gds, {"top": GATES})
    spice.write_text(netlist)
    return run(gds, "--netlist", str(spice))


@pytest.mark.parametrize("netlist", [
    "X1 d g s b sg13_hv_nmos w=2u l=0.5u\nX2 d g s b sg13_hv_pmos w=3u l=0.4u\n",
    "M2 d g s b sg13_hv_pmos\n+ w=3e-6 l=400n\nM1 d g s b sg13_hv_nmos w=2u l=500n\n",
])
def test_netlist_of_the_same_gates_passes(tmp_path, netlist):
    proc = check_netlist(tmp_path, netlist)
    assert proc.returncode == 0, proc.stderr
    assert "note: every one of 2 gates as in the netlist" in proc.stdout
    assert "lub_max_um = " in proc.stdout


@pytest.mark.parametrize("netlist", [
    "X1 d g s b sg13_hv_nmos w=4u l=0.5u\nX2 d g s b sg13_hv_pmos w=3u l=0.4u\n",
    "X1 d g s b sg13_hv_pmos w=2u l=0.5u\nX2 d g s b sg13_hv_nmos w=3u l=0.4u\n",
    "X1 d g s b sg13_hv_nmos w=2u l=0.5u\n",
    "X1 d g s b sg13_hv_nmos w=2u l=0.5u m=2\nX2 d g s b sg13_hv_pmos w=3u l=0.4u\n",
    "X1 d g s b sg13_hv_nmos w=2u l=0.5u ng=2\nX2 d g s b sg13_hv_pmos w=3u l=0.4u\n",
    "X1 d g s b sg13_hv_nmos w=2x l=0.5u\nX2 d g s b sg13_hv_pmos w=3u l=0.4u\n",
    "R1 a b 1k\n",
    "",
])
def test_netlist_of_other_gates_fails(tmp_path, netlist):
    proc = check_netlist(tmp_path, netlist)
    assert proc.returncode != 0
    assert proc.stdout.strip() == ""


def test_missing_netlist_fails(tmp_path):
    gds = tmp_path / "gates.gds"
    write(gds, {"top": GATES})
    proc = run(gds, "--netlist", str(tmp_path / "none.spice"))
    assert proc.returncode != 0
    assert proc.stdout.strip() == ""


# ---- Bad input ------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    proc = run(tmp_path / "none.gds")
    assert proc.returncode != 0
    assert not FIGURE.search(proc.stdout)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    proc = run(gds)
    assert proc.returncode != 0
    assert proc.stdout.strip() == ""


def test_empty_layout_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    write(gds, {"top": []})
    proc = run(gds)
    assert proc.returncode != 0
    assert proc.stdout.strip() == ""


def test_missing_top_cell_fails(tmp_path):
    gds = tmp_path / "other.gds"
    write(gds, {"other": nplus(0, 0, 4, 2) + tie(10, 0, 11, 2)})
    assert run(gds, "--top", "other").returncode == 0
    proc = run(gds, "--top", "core")
    assert proc.returncode != 0
    assert proc.stdout.strip() == ""


def test_two_top_cells_need_a_name(tmp_path):
    gds = tmp_path / "two.gds"
    write(gds, {"a": nplus(0, 0, 4, 2) + tie(10, 0, 11, 2), "b": [box(METAL1, 0, 0, 1, 1)]})
    assert run(gds).returncode != 0
    assert run(gds, "--top", "a").returncode == 0
