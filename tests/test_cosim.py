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
DONE_US = 12 + 44
RESET_WORD = 0b1011000000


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


def run_case(name, include, extra=None):
    replace = {"$ROOT/benches/cal_cosim.inc": str(include), "$PDK_ROOT": PDK_ROOT}
    return run_deck(name, replace | (extra or {}))


def smoke(scratch, target, offset_lsb):
    line = ".param offset_lsb = 21.6"
    return run_case("cosim_smoke.sp", include_for(scratch, target),
                    {line: f".param offset_lsb = {offset_lsb}"})


# ---- bit order of the bracketed lists --------------------------------------
def pass_word(clk, rst_n, cmp_q):
    """cosim_pass.v with din = {clk, rst_n, cmp_q}, dout MSB first from cal."""
    bits = [clk, rst_n, cmp_q, 1 - clk, 1 - rst_n, 1 - cmp_q,
            1, 0, clk | rst_n, rst_n | cmp_q]
    return int("".join(map(str, bits)), 2)


def test_bit_order(scratch):
    image = scratch / "pass.vvp"
    source = ROOT / "tests" / "cases" / "cosim_pass.v"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(source)], check=True)
    figures = run_case("cosim_pass.sp", include_for(scratch, image))
    patterns = [(0, 0, 0), (1, 0, 0), (0, 1, 0), (0, 0, 1)]
    for index, pattern in enumerate(patterns):
        assert figures[f"word_{index}"] == pass_word(*pattern), pattern


# ---- reset, wait and search ------------------------------------------------
def test_reset_state_and_wait(scratch, image):
    figures = smoke(scratch, image, 21.6)
    assert figures["word_0"] == RESET_WORD
    assert figures["word_1"] == RESET_WORD
    assert figures["mid_levels"] == 0
    assert figures["t_strobe_us"] == pytest.approx(DONE_US - 11.5, abs=0.1)


@pytest.mark.parametrize("offset_lsb, code", [
    (21.6, 22), (21.4, 21),
    (31.6, 32), (31.4, 31),
    (0.6, 1), (0.4, 0),
    (62.6, 63), (62.4, 62),
    (70.0, 63), (-3.0, 0),
])
def test_rounded_search(scratch, image, offset_lsb, code):
    figures = smoke(scratch, image, offset_lsb)
    assert figures["code"] == code
    assert figures["word_2"] == (code << 1) | 1
    assert abs(figures["t_done_us"] - DONE_US) <= 1.0
    assert figures["t_cal_us"] == pytest.approx(figures["t_done_us"], abs=0.01)
    assert figures["strobes"] == 6
    assert figures["strobe_after_done"] == 0


# ---- broken images must fail -----------------------------------------------
def test_missing_image(scratch):
    with pytest.raises(SpiceError, match="ngspice exit"):
        smoke(scratch, scratch / "absent.vvp", 21.6)


def test_garbled_image(scratch):
    garbled = scratch / "garbled.vvp"
    garbled.write_text("#! /usr/local/bin/vvp\n:ivl_version \"13.0\";\nthis is no netlist\n")
    with pytest.raises(SpiceError, match="ngspice exit"):
        smoke(scratch, garbled, 21.6)
