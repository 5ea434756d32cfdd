# ============================================================================
# test_rtl.py : the Icarus benches of the calibration and converter logic
# ============================================================================
import re
import subprocess
import sys

import pytest

from spice import CASES, ROOT

RUNNER = ROOT / "rtl" / "bench" / "rtl_bench.py"
RTL = ROOT / "rtl" / "tsia_cal.sv"
DEC = ROOT / "rtl" / "tsia_dec.sv"
TOP = ROOT / "rtl" / "tsia_logic.sv"
FAULT = ROOT / "tests" / "faults" / "trial_bit_level.patch"
DEC_FAULT = ROOT / "tests" / "faults" / "dec_last_bit.patch"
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


def sources(cal=RTL, dec=DEC):
    """The --rtl list of the logic top with CAL or DEC in place of its own."""
    return ["--rtl", cal, dec, TOP]


def variant(tmp_path, old, new, source=RTL):
    """A copy of SOURCE with every OLD replaced by NEW."""
    text = source.read_text()
    assert old in text, old
    copy = tmp_path / source.name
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


# The known-bad logic below runs a part of the bench's quick subset
# (+quick=cal or +quick=dec), which must pass on the logic as it stands.
@pytest.mark.parametrize("part", ["cal", "dec"])
def test_quick_subset_passes(tmp_path, part):
    code, figures, error = run_benches(tmp_path, "--quick", part, "--only", "logic")
    assert code == 0, error
    assert figures["failures"] == 0
    assert figures["cases"] >= 40
    if part == "cal":
        assert figures["metastable"] > 0


# ---- Known-bad logic: the self-checking bench must fail ---------------------
def test_stand_in_at_mid_code(tmp_path):
    code, figures, _ = run_benches(tmp_path, "--quick", "cal", "--only", "logic",
                                   *sources(cal=CASES / "rtl_mid_code.sv"))
    assert code == 0
    assert figures["failures"] > 100


def run_patched(tmp_path, part, source, patch):
    """The quick subset of PART on a copy of SOURCE with the planted PATCH applied."""
    copy = tmp_path / "rtl" / source.name
    copy.parent.mkdir()
    copy.write_text(source.read_text())
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True,
                   capture_output=True)
    code, figures, _ = run_benches(tmp_path, "--quick", part, "--only", "logic",
                                   *sources(**{part: copy}))
    return code, figures


def test_fault_patch(tmp_path):
    code, figures = run_patched(tmp_path, "cal", RTL, FAULT)
    assert code == 0
    assert figures["failures"] > 100


def test_decimator_fault_patch(tmp_path):
    code, figures = run_patched(tmp_path, "dec", DEC, DEC_FAULT)
    assert code == 0
    assert figures["failures"] > 0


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
    code, figures, _ = run_benches(tmp_path, "--quick", "cal", "--only", "logic",
                                   *sources(cal=variant(tmp_path, old, new)))
    assert code == 0
    assert figures["failures"] > 0


DEC_SLIPS = {
    "weights N - m":            ("frame_cycles(osr) + 12'd1", "frame_cycles(osr)"),
    "bit taken a cycle late":   ("(bit_in ? {10'd0, weight}", "(bit_last ? {10'd0, weight}"),
    "chop a cycle late":        ("weight_of >= 12'd42  && weight_of <= 12'd121",
                                 "weight_of >= 12'd41  && weight_of <= 12'd120"),
    "chop inverted":            ("!last && chop_at(size, weight_next)",
                                 "!last && !chop_at(size, weight_next)"),
    "osr read through a frame": ("size       <= start ? osr : size;", "size       <= osr;"),
    "osr 3 read as 160":        ("2'd0:    frame_cycles = 12'd160;",
                                 "2'd0, 2'd3: frame_cycles = 12'd160;"),
    "conv a cycle early":       ("OUTER_LOAD   = 6'd2;", "OUTER_LOAD   = 6'd3;"),
    "conv a cycle late":        ("OUTER_LOAD   = 6'd2;", "OUTER_LOAD   = 6'd1;"),
    "frames on ph1o falls":     ("ph1o_seen && !ph1o_sync2", "!ph1o_seen && ph1o_sync2"),
    "a gap between frames":     ("(!frame || last)", "!frame"),
    "valid held":               ("valid      <= !clear && ends && good;",
                                 "valid      <= !clear && (ends && good || valid);"),
    "low limit exclusive":      ("sum_of >= 22'd1908 ", "sum_of > 22'd1908 "),
    "high limit exclusive":     ("sum_of <= 22'd2784192", "sum_of < 22'd2784192"),
    "no high flag at 160":      ("sum_of >= 22'd1908   && sum_of <= 22'd10812",
                                 "sum_of >= 22'd1908"),
    "no low flag at 640":       ("sum_of >= 22'd30672  && sum_of <= 22'd173808",
                                 "sum_of <= 22'd173808"),
    "run limit 17":             ("RUN_LIMIT    = 16;", "RUN_LIMIT    = 17;"),
    "run limit 15":             ("RUN_LIMIT    = 16;", "RUN_LIMIT    = 15;"),
    "last bit out of the run":  ("assign good        = !stuck_next", "assign good        = !stuck"),
    "stuck kept to the next frame": ("assign stuck_next  = !conv && stuck ||",
                                     "assign stuck_next  = stuck ||"),
    "result taken on range_err": ("result     <= !clear && ends && good ? sum : result;",
                                  "result     <= !clear && ends ? sum : result;"),
    "recal ignored by the frame": ("assign clear       = recal || !enabled;",
                                   "assign clear       = !enabled;"),
    "frames while cal is high": ("assign enabled     = done && !cal;", "assign enabled     = 1'b1;"),
}


@pytest.mark.parametrize("slip", DEC_SLIPS)
def test_decimator_slip_fails(tmp_path, slip):
    old, new = DEC_SLIPS[slip]
    code, figures, _ = run_benches(tmp_path, "--quick", "dec", "--only", "logic",
                                   *sources(dec=variant(tmp_path, old, new, DEC)))
    assert code == 0
    assert figures["failures"] > 0


# ---- Reset test: every register left out of the reset shows ------------------
# The reset bench alone: the logic bench has no part in these.
REGISTERS = ["wait_count", "trial", "trim", "cal", "half", "strobe", "done", "span_err"]


# The decimator's outputs; its other registers are loaded before their first
# use (at a frame's start, or within the first outer period) and read known
# even when left out of the reset.
DEC_REGISTERS = ["conv", "chop", "valid", "range_err", "result"]


def without_reset(tmp_path, register, source=RTL, rest_of_reset="end else if (recal)"):
    text = source.read_text()
    head, rest = text.split("if (!rst_n) begin", 1)
    branch, tail = rest.split(rest_of_reset, 1)
    kept = [line for line in branch.split("\n")
            if not re.match(rf"\s*{register}\s*<=", line)]
    assert len(kept) == branch.count("\n"), register
    copy = tmp_path / source.name
    copy.write_text(head + "if (!rst_n) begin" + "\n".join(kept) + rest_of_reset + tail)
    return copy


@pytest.mark.parametrize("register", REGISTERS)
def test_register_out_of_reset(tmp_path, register):
    code, figures, _ = run_benches(tmp_path, "--only", "reset",
                                   *sources(cal=without_reset(tmp_path, register)))
    assert code == 0
    assert figures["unknown_outputs"] > 0


@pytest.mark.parametrize("register", DEC_REGISTERS)
def test_decimator_register_out_of_reset(tmp_path, register):
    copy = without_reset(tmp_path, register, DEC, "end else begin")
    code, figures, _ = run_benches(tmp_path, "--only", "reset", *sources(dec=copy))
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
    code, figures, error = run_benches(tmp_path, *sources(cal=CASES / "rtl_broken.sv"))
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
