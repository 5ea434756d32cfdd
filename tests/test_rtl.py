# ============================================================================
# test_rtl.py : the Icarus benches of the calibration logic
# ============================================================================
import re
import subprocess
import sys

import pytest

from spice import CASES, ROOT

RUNNER = ROOT / "rtl" / "bench" / "rtl_bench.py"
RTL = ROOT / "rtl" / "tsia_cal.sv"
FAULT = ROOT / "tests" / "faults" / "trial_bit_level.patch"
FIGURE = re.compile(r"^(\w+) = (\d+)$")


def run_benches(tmp_path, *args):
    """rtl_bench.py with ARGS: (exit code, figures, error output)."""
    proc = subprocess.run([sys.executable, str(RUNNER), "--work", str(tmp_path / "work"),
                           *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in proc.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    return proc.returncode, figures, proc.stderr


def variant(tmp_path, old, new):
    """A copy of the logic with every OLD replaced by NEW."""
    text = RTL.read_text()
    assert old in text, old
    copy = tmp_path / "tsia_cal.sv"
    copy.write_text(text.replace(old, new))
    return copy


# ---- The logic as it stands -------------------------------------------------
def test_logic_passes(tmp_path):
    proc = subprocess.run(["make", "-s", "rtl-bench", f"RTL_BENCH_DIR={tmp_path}"],
                          cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert "failures = 0" in lines
    assert "unknown_outputs = 0" in lines
    cases = int(next(line for line in lines if line.startswith("cases = ")).split()[-1])
    assert cases >= 600


# ---- Known-bad logic: the self-checking bench must fail ---------------------
def test_stand_in_at_mid_code(tmp_path):
    code, figures, _ = run_benches(tmp_path, "--rtl", CASES / "rtl_mid_code.sv")
    assert code == 0
    assert figures["failures"] > 100


def test_fault_patch(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "tsia_cal.sv").write_text(RTL.read_text())
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True,
                   capture_output=True)
    code, figures, _ = run_benches(tmp_path, "--rtl", tmp_path / "rtl" / "tsia_cal.sv")
    assert code == 0
    assert figures["failures"] > 100


# One slip each; every one must cost at least one failed check.
SLIPS = {
    "kept level swapped":     ("(cmp_q ? trial : 6'b0)", "(cmp_q ? 6'b0 : trial)"),
    "no rounding element":    ("half       <= 1'b1;", "half       <= 1'b0;"),
    "half left on at done":   ("half       <= finish                ? 1'b0",
                               "half       <= finish                ? 1'b1"),
    "half inward at check":   ("? !kept[5]", "? kept[5]"),
    "wait of 31 cycles":      ("WAIT_CYCLES = 6'd32", "WAIT_CYCLES = 6'd31"),
    "no end check":           ("assign checking = trial == 6'b0;",
                               "assign checking = trial == 6'b1;"),
    "span_err never set":     ("finish ? beyond : span_err", "finish ? 1'b0 : span_err"),
    "span_err low end swapped": ("END_LOW  && !cmp_q", "END_LOW  &&  cmp_q"),
    "span_err high end swapped": ("END_HIGH &&  cmp_q", "END_HIGH && !cmp_q"),
    "recal ignored":          ("end else if (recal) begin", "end else if (1'b0) begin"),
    "recal keeps the code":   ("end else if (recal) begin\n            wait_count <= '0;\n"
                               "            trial      <= MID_CODE;\n            trim       <= MID_CODE;",
                               "end else if (recal) begin\n            wait_count <= '0;\n"
                               "            trial      <= MID_CODE;"),
    "cal falls a cycle early": ("cal        <= cal && !finish;",
                                "cal        <= cal && !(decide && trial[0]);"),
}


@pytest.mark.parametrize("slip", SLIPS)
def test_slip_fails(tmp_path, slip):
    old, new = SLIPS[slip]
    code, figures, _ = run_benches(tmp_path, "--rtl", variant(tmp_path, old, new))
    assert code == 0
    assert figures["failures"] > 0


# ---- Reset test: every register left out of the reset shows ------------------
REGISTERS = ["wait_count", "trial", "trim", "cal", "half", "strobe", "done", "span_err"]


def without_reset(tmp_path, register):
    text = RTL.read_text()
    head, rest = text.split("if (!rst_n) begin", 1)
    branch, tail = rest.split("end else if (recal)", 1)
    kept = [line for line in branch.split("\n")
            if not re.match(rf"\s*{register}\s*<=", line)]
    assert len(kept) == branch.count("\n"), register
    copy = tmp_path / "tsia_cal.sv"
    copy.write_text(head + "if (!rst_n) begin" + "\n".join(kept) + "end else if (recal)" + tail)
    return copy


@pytest.mark.parametrize("register", REGISTERS)
def test_register_out_of_reset(tmp_path, register):
    code, figures, _ = run_benches(tmp_path, "--rtl", without_reset(tmp_path, register))
    assert code == 0
    assert figures["unknown_outputs"] > 0


# ---- Benches that cannot run or print garbage must fail ----------------------
@pytest.mark.parametrize("bench, reason", [
    ("rtl_silent_tb.sv", "no cases, checks, metastable, failures in its output"),
    ("rtl_garbled_tb.sv", "not a count"),
    ("rtl_twice_tb.sv", "printed twice"),
    ("rtl_empty_tb.sv", "ran nothing"),
    ("rtl_unfinished_tb.sv", "without \\$finish"),
])
def test_bad_bench_output(tmp_path, bench, reason):
    code, figures, error = run_benches(tmp_path, "--logic-bench", CASES / bench)
    assert code != 0
    assert figures == {}
    assert re.search(reason, error)


def test_cycle_limit(tmp_path):
    code, figures, error = run_benches(tmp_path, "--cycle-limit", 1000)
    assert code != 0
    assert figures == {}
    assert "cycle limit 1000 reached" in error


def test_logic_that_does_not_compile(tmp_path):
    code, figures, error = run_benches(tmp_path, "--rtl", CASES / "rtl_broken.sv")
    assert code != 0
    assert figures == {}
    assert "iverilog logic" in error


def test_missing_bench(tmp_path):
    code, figures, _ = run_benches(tmp_path, "--reset-bench", tmp_path / "absent.sv")
    assert code != 0
    assert figures == {}


def test_missing_simulator(tmp_path):
    proc = subprocess.run([sys.executable, str(RUNNER), "--work", str(tmp_path)],
                          capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "IVERILOG": str(tmp_path / "none")})
    assert proc.returncode != 0
    assert "failures" not in proc.stdout
