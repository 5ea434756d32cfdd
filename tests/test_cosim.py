# ============================================================================
# test_cosim.py : calibration logic inside ngspice through d_cosim
# ============================================================================
import os
import subprocess
import tempfile
from pathlib import Path

import pytest

from spice import ROOT, SpiceError, run_deck

INCLUDE = ROOT / "benches" / "cal_cosim.inc"
IMAGE_REF = "$ROOT/build/tsia_cal.vvp"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
RESET_US = 12
STROBE_US = RESET_US + 32.5          # first strobe: 33rd edge after reset
DONE_US = RESET_US + 45.5            # done: 46th edge
RESET_WORD = 0b10110000000           # cal, th and trim 32; done and span_err low


@pytest.fixture(scope="module")
def image():
    subprocess.run(["make", "-s", "-f", "rtl/Makefile.inc", "rtl"], cwd=ROOT, check=True)
    return ROOT / "build" / "tsia_cal.vvp"


@pytest.fixture
def scratch():
    # ngspice lowers the case of sim_args, so the image is linked under a
    # lower-case path, as signoff does in its run folders.
    with tempfile.TemporaryDirectory(prefix="cosim", dir="/tmp") as work:
        assert work == work.lower()
        yield Path(work)


def include_for(scratch, target):
    """A copy of the include whose d_cosim model loads TARGET."""
    text = INCLUDE.read_text()
    assert IMAGE_REF in text
    link = scratch / "image.vvp"
    link.symlink_to(target)
    copy = scratch / "cal_cosim.inc"
    copy.write_text(text.replace(IMAGE_REF, str(link)).replace("$ROOT", str(ROOT)))
    return copy


def run_case(name, include, extra=None, **kwargs):
    replace = {"$ROOT/benches/cal_cosim.inc": str(include), "$PDK_ROOT": PDK_ROOT}
    return run_deck(name, replace | (extra or {}), **kwargs)


def smoke(scratch, target, offset_lsb, recal_us=None):
    replace = {".param offset_lsb = 21.6": f".param offset_lsb = {offset_lsb}"}
    if recal_us is not None:
        replace |= {".param t_recal    = 1": f".param t_recal    = {recal_us}u",
                    ".param t_stop     = 70u": ".param t_stop     = 110u"}
    return run_case("cosim_smoke.sp", include_for(scratch, target), replace)


# ---- bit order of the bracketed lists --------------------------------------
def pass_word(clk, rst_n, recal, cmp_q):
    """cosim_pass.v with din = {clk, rst_n, recal, cmp_q}, dout MSB first from cal."""
    bits = [clk, rst_n, recal, cmp_q, 1 - clk, 1 - rst_n, 1 - recal, 1 - cmp_q,
            1, clk | rst_n, recal | cmp_q]
    return int("".join(map(str, bits)), 2)


def test_bit_order(scratch):
    image = scratch / "pass.vvp"
    source = ROOT / "tests" / "cases" / "cosim_pass.v"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    figures = run_case("cosim_pass.sp", include_for(scratch, image))
    patterns = [(0, 0, 0, 0), (1, 0, 0, 0), (0, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 1)]
    for index, pattern in enumerate(patterns):
        assert figures[f"word_{index}"] == pass_word(*pattern), pattern


# ---- reset, wait and search ------------------------------------------------
def test_reset_state_and_wait(scratch, image):
    figures = smoke(scratch, image, 21.6)
    assert figures["word_0"] == RESET_WORD
    assert figures["word_1"] == RESET_WORD
    assert figures["mid_levels"] == 0
    assert figures["t_strobe_us"] == pytest.approx(STROBE_US, abs=0.1)


# span_err: below code 0 by more than 1/2 LSB, or above code 63 (half off)
@pytest.mark.parametrize("offset_lsb, code, span_err", [
    (21.6, 22, 0), (21.4, 21, 0),
    (31.6, 32, 0), (31.4, 31, 0),
    (0.6, 1, 0), (0.4, 0, 0),
    (62.6, 63, 0), (62.4, 62, 0),
    (-0.4, 0, 0), (-0.6, 0, 1),
    (62.9, 63, 0), (63.1, 63, 1),
    (70.0, 63, 1), (-3.0, 0, 1),
])
def test_rounded_search(scratch, image, offset_lsb, code, span_err):
    figures = smoke(scratch, image, offset_lsb)
    assert figures["code"] == code
    assert figures["span_err"] == span_err
    assert figures["word_2"] == (code << 2) | 0b10 | span_err
    assert figures["t_done_us"] == pytest.approx(DONE_US, abs=0.1)
    assert figures["t_cal_us"] == pytest.approx(figures["t_done_us"], abs=0.01)
    assert figures["strobes"] == 7
    assert figures["strobe_after_done"] == 0


def test_recal_after_done(scratch, image):
    # recal high 60.2-61.2 us: sampled by the edge at 60.5 us
    figures = smoke(scratch, image, -3.0, recal_us=60.2)
    assert figures["t_done_us"] == pytest.approx(DONE_US, abs=0.1)
    assert figures["t_undone_us"] == pytest.approx(60.5, abs=0.1)
    assert figures["t_redone_us"] == pytest.approx(60.5 + 46, abs=0.1)
    assert figures["strobes"] == 14
    assert figures["word_2"] == (0 << 2) | 0b10 | 1


# ---- broken images must fail -----------------------------------------------
def test_missing_image(scratch):
    with pytest.raises(SpiceError, match="ngspice exit"):
        smoke(scratch, scratch / "absent.vvp", 21.6)


def test_run_past_its_time_out_fails(scratch, image):
    # a run still going at its time-out is a failure, never a pass
    with pytest.raises(SpiceError, match="ran past 0.5 s"):
        run_case("cosim_smoke.sp", include_for(scratch, image), timeout=0.5)


def test_garbled_image(scratch):
    garbled = scratch / "garbled.vvp"
    garbled.write_text("#! /usr/local/bin/vvp\n:ivl_version \"13.0\";\nthis is no netlist\n")
    with pytest.raises(SpiceError, match="ngspice exit"):
        smoke(scratch, garbled, 21.6)


# ---- Whole logic: the vectors of tsia_logic_cosim ----------------------------
LOGIC_IMAGE = ROOT / "build" / "tsia_logic.vvp"
LOGIC_RESET_WORD = 0b10110000000     # cal, th and trim 32
SPAN_ONLY = 0b00000000011            # code 0 with done and span_err


@pytest.fixture(scope="module")
def logic_image():
    subprocess.run(["make", "-s", "-f", "rtl/Makefile.inc", "rtl"], cwd=ROOT, check=True)
    return LOGIC_IMAGE


def logic_case(scratch, name, target):
    link = scratch / "logic.vvp"
    link.symlink_to(target)
    return run_deck(name, {"$IMAGE": str(link)})


def logic_words(figures, index):
    """The 37 output bits at one sample, cal first."""
    parts = [(figures[f"word_{part}_{index}"], width)
             for part, width in (("a", 11), ("b", 4), ("c", 11), ("d", 11))]
    word = 0
    for value, width in parts:
        assert value == int(value) and 0 <= value < 2 ** width
        word = (word << width) | int(value)
    return word


def logic_pass_word(din):
    """cosim_logic_pass.v: {dout, dout_result} for the 8-bit din."""
    bit = [(din >> k) & 1 for k in range(8)]
    rotate_1 = (din >> 1) | ((din & 1) << 7)
    rotate_3 = ((din >> 3) | ((din & 7) << 5)) & 0xFF
    fields = [(din, 8), (~din & 0xFF, 8), (din | rotate_1, 8), (~(din | rotate_3) & 0xFF, 8),
              (1, 1), (0, 1), (bit[0] | bit[2], 1), (bit[1] | bit[3], 1), (bit[2] | bit[4], 1)]
    word = 0
    for value, width in fields:
        word = (word << width) | value
    return word


def test_logic_pass_functions_are_distinct():
    # none high, then clk, rst_n, recal, cmp_q, osr[1], osr[0], ph1o_n, bit alone
    patterns = [0] + [1 << (7 - k) for k in range(8)]
    signatures = [tuple((logic_pass_word(din) >> b) & 1 for din in patterns) for b in range(37)]
    assert len(set(signatures)) == 37


def test_logic_bit_order(scratch):
    image = scratch / "logic_pass.vvp"
    source = ROOT / "tests" / "cases" / "cosim_logic_pass.v"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    figures = logic_case(scratch, "cosim_logic_pass.sp", image)
    patterns = [0] + [1 << (7 - k) for k in range(8)]
    for index, din in enumerate(patterns):
        assert logic_words(figures, index) == logic_pass_word(din), f"din {din:08b}"


def test_logic_reset_search_and_first_frame(scratch, logic_image):
    figures = logic_case(scratch, "cosim_logic_smoke.sp", logic_image)
    # in reset, after done, in the first frame's conv cycle
    assert logic_words(figures, 0) == LOGIC_RESET_WORD << 26
    assert logic_words(figures, 1) == SPAN_ONLY << 26
    assert logic_words(figures, 2) == (SPAN_ONLY << 26) | (0b1000 << 22)
    # the frame's valid with the next frame's conv, then result held
    assert logic_words(figures, 3) == (SPAN_ONLY << 26) | (0b1010 << 22) | 6560
    assert logic_words(figures, 4) == (SPAN_ONLY << 26) | 6560
    # ph1o rises at 50.04 us: conv on the next rising clk edge, valid N later
    assert figures["t_conv_us"] == pytest.approx(50.5, abs=0.01)
    assert figures["t_valid_us"] == pytest.approx(50.5 + 160, abs=0.01)


def test_logic_missing_image(scratch):
    # the outputs never move, so the timing measures fail first; in 1 of 12
    # runs side by side ngspice instead waited for the Icarus process that
    # never started (notes/logic-cosim-missing-image.md): a failure too
    with pytest.raises(SpiceError, match="t_conv|ran past"):
        logic_case(scratch, "cosim_logic_smoke.sp", scratch / "absent.vvp")
