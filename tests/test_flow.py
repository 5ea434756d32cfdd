# ============================================================================
# test_flow.py : flow/figures.py on known routing and timing reports
# ============================================================================
"""The cases are printouts of the flow on tsia_cal: flow_slow.rpt and
flow_fast.rpt from flow/final.tcl, flow_route_clean.log from a clean detailed
routing (its last count 0 after 47, 4 and 7), and flow_drc_dirty.rpt with
flow_route_dirty.log from routing stopped after its first pass (47 entries).
A clean router leaves its DRC report empty.
"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "figures.py"
FIGURE = re.compile(r"^([a-z_]+) = (-?[0-9.]+)$")

SLOW = {"setup": 798.0931, "hold": 0.3705}
FAST = {"setup": 799.0967, "hold": 0.1110}


class FlowError(RuntimeError):
    pass


def case(tmp_path, name, replace=None):
    """A copy of tests/cases/NAME with text replaced; "" is an empty file."""
    text = (CASES / name).read_text() if name else ""
    for old, new in (replace or {}).items():
        assert old in text, f"'{old}' is not in {name}"
        text = text.replace(old, new)
    path = tmp_path / f"{len(list(tmp_path.iterdir()))}_{name or 'empty'}"
    path.write_text(text)
    return path


def figures(*paths):
    proc = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)
    if proc.returncode != 0:
        assert not proc.stdout, "a failed read must print no figure"
        raise FlowError(proc.stderr)
    result = {}
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"unread output line '{line}'"
        result[match.group(1)] = float(match.group(2))
    return result


def clean(tmp_path, slow=None, fast=None):
    return (case(tmp_path, ""), case(tmp_path, "flow_route_clean.log"),
            case(tmp_path, "flow_slow.rpt", slow), case(tmp_path, "flow_fast.rpt", fast))


# ---- Known reports ---------------------------------------------------------------------

def test_clean_layout_reads_its_slacks(tmp_path):
    fig = figures(*clean(tmp_path))
    assert fig == {
        "drc_violations": 0, "antenna_violations": 0, "unrouted_nets": 0, "violations": 0,
        "setup_slack_slow_ns": SLOW["setup"], "setup_slack_fast_ns": FAST["setup"],
        "hold_slack_slow_ns": SLOW["hold"], "hold_slack_fast_ns": FAST["hold"],
    }


def test_dirty_routing_counts_every_entry(tmp_path):
    fig = figures(CASES / "flow_drc_dirty.rpt", CASES / "flow_route_dirty.log",
                  CASES / "flow_slow.rpt", CASES / "flow_fast.rpt")
    assert fig["drc_violations"] == 47
    assert fig["violations"] == 47


@pytest.mark.parametrize("corner, key", [("slow", "hold"), ("fast", "hold"),
                                         ("slow", "setup"), ("fast", "setup")])
def test_negative_slack_keeps_its_sign_and_corner(tmp_path, corner, key):
    known = {"slow": SLOW, "fast": FAST}[corner][key]
    side = "min" if key == "hold" else "max"
    edit = {f"worst slack {side} {known:.4f}": f"worst slack {side} -0.0420"}
    fig = figures(*clean(tmp_path, **{corner: edit}))
    other = "fast" if corner == "slow" else "slow"
    assert fig[f"{key}_slack_{corner}_ns"] == -0.042
    assert fig[f"{key}_slack_{other}_ns"] == {"slow": SLOW, "fast": FAST}[other][key]


@pytest.mark.parametrize("slow_count, fast_count", [(2, 0), (0, 3), (5, 1)])
def test_unrouted_nets_take_the_worse_session(tmp_path, slow_count, fast_count):
    fig = figures(*clean(tmp_path,
                         slow={"unrouted nets 0": f"unrouted nets {slow_count}"},
                         fast={"unrouted nets 0": f"unrouted nets {fast_count}"}))
    assert fig["unrouted_nets"] == max(slow_count, fast_count)
    assert fig["violations"] == max(slow_count, fast_count)


@pytest.mark.parametrize("slow_count, fast_count", [(4, 1), (1, 4)])
def test_antenna_nets_take_the_worse_session(tmp_path, slow_count, fast_count):
    line = "[INFO ANT-0002] Found {} net violations."
    fig = figures(*clean(tmp_path, slow={line.format(0): line.format(slow_count)},
                         fast={line.format(0): line.format(fast_count)}))
    assert fig["antenna_violations"] == 4
    assert fig["violations"] == 4


def test_violations_add_all_three(tmp_path):
    line = "[INFO ANT-0002] Found {} net violations."
    edit = {line.format(0): line.format(2), "unrouted nets 0": "unrouted nets 1"}
    fig = figures(CASES / "flow_drc_dirty.rpt", CASES / "flow_route_dirty.log",
                  case(tmp_path, "flow_slow.rpt", edit), case(tmp_path, "flow_fast.rpt", edit))
    assert fig["violations"] == 47 + 2 + 1


# ---- Cases that must fail ----------------------------------------------------------------

@pytest.mark.parametrize("missing", range(4))
def test_missing_report_fails(tmp_path, missing):
    paths = list(clean(tmp_path))
    paths[missing] = tmp_path / "absent.rpt"
    with pytest.raises(FlowError):
        figures(*paths)


def test_swapped_corners_fail(tmp_path):
    drc, log, slow, fast = clean(tmp_path)
    with pytest.raises(FlowError):
        figures(drc, log, fast, slow)


def test_report_and_router_disagreeing_fails(tmp_path):
    with pytest.raises(FlowError):
        figures(CASES / "flow_drc_dirty.rpt", CASES / "flow_route_clean.log",
                CASES / "flow_slow.rpt", CASES / "flow_fast.rpt")
    with pytest.raises(FlowError):
        figures(case(tmp_path, ""), CASES / "flow_route_dirty.log",
                CASES / "flow_slow.rpt", CASES / "flow_fast.rpt")


@pytest.mark.parametrize("name, old, new", [
    ("flow_drc_dirty.rpt", "\tsrcs: net:wait_count\\[2\\]\n", "\tsrcs net wait_count\n"),
    ("flow_route_dirty.log", "Number of violations = 47.", "Number of violations: 47"),
])
def test_garbled_routing_report_fails(tmp_path, name, old, new):
    drc = case(tmp_path, "flow_drc_dirty.rpt",
               {old: new} if name == "flow_drc_dirty.rpt" else None)
    log = case(tmp_path, "flow_route_dirty.log",
               {old: new} if name == "flow_route_dirty.log" else None)
    with pytest.raises(FlowError):
        figures(drc, log, CASES / "flow_slow.rpt", CASES / "flow_fast.rpt")


@pytest.mark.parametrize("corner", ["slow", "fast"])
@pytest.mark.parametrize("old, new", [
    ("worst slack max {setup:.4f}", "worst slack max INF"),
    ("worst slack min {hold:.4f}", "worst slack min 0.11O"),
    ("worst slack min {hold:.4f}\n", ""),
    ("worst slack max {setup:.4f}", "worst slack max {setup:.4f}\nworst slack max 900.0"),
    (" time 1ns", " time 1ps"),
    ("unrouted nets 0", "unrouted nets -1"),
    ("[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("unrouted nets 0", "[ERROR ORD-0007] 6_final.odb does not exist.\nunrouted nets 0"),
])
def test_garbled_corner_report_fails(tmp_path, corner, old, new):
    known = {"slow": SLOW, "fast": FAST}[corner]
    edit = {old.format(**known): new.format(**known)}
    with pytest.raises(FlowError):
        figures(*clean(tmp_path, **{corner: edit}))


def test_empty_corner_report_fails(tmp_path):
    drc, log, slow, _ = clean(tmp_path)
    with pytest.raises(FlowError):
        figures(drc, log, slow, case(tmp_path, ""))
