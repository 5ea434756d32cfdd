# ============================================================================
# test_conveyor_dc.py : known transfer and margins through conveyor_dc.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "conveyor_dc_known.sp"
ERRORS = ".param ea=5m  eb=-8m"
DRAINS = ".param ka=0.1 kb=0.3"
LOWEST_INPUT = 0.35 - 0.018


@pytest.mark.parametrize("errors", [ERRORS, ".param ea=-8m  eb=5m"])
def test_largest_transfer_error(errors):
    # 0.8 % at CM 1.3 V, then at CM 0.35 V: the worst is kept either way
    fig = run_deck(DECK, {ERRORS: errors})
    assert fig["zx_err_pct"] == pytest.approx(0.8, abs=1e-3)


def test_inverted_transfer_reads_as_error():
    fig = run_deck(DECK, {"v = 1.65 + 5m + 10*": "v = 1.65 + 5m - 10*",
                          "v = 1.65      - 10*": "v = 1.65      + 10*"})
    # |-(1 + e) - 1| is largest at e = +0.5 %
    assert fig["zx_err_pct"] == pytest.approx(200.5, abs=1e-2)


@pytest.mark.parametrize("drains, first_conveyor", [(DRAINS, True),
                                                    (".param ka=0.3 kb=0.1", False)])
def test_least_margin_over_devices_and_cm(drains, first_conveyor):
    fig = run_deck(DECK, {DRAINS: drains})
    ka, kb = (0.1, 0.3) if first_conveyor else (0.3, 0.1)
    # drains ka and kb times the lowest input below vdd
    assert fig["ref_vds_a_mv"] == pytest.approx(ka * LOWEST_INPUT * 1e3, rel=1e-3)
    assert fig["ref_vds_b_mv"] == pytest.approx(kb * LOWEST_INPUT * 1e3, rel=1e-3)
    worst, other = ((fig["ref_a_mv"], fig["ref_b_mv"]) if first_conveyor
                    else (fig["ref_b_mv"], fig["ref_a_mv"]))
    assert worst < other - 50
    assert worst < 0
    assert fig["vds_margin_mv"] == pytest.approx(worst, abs=0.01)


def test_z_source_share_in_triode_is_seen():
    fig = run_deck(DECK, {"xmzpp  da  vss": "xmzpp  pd  pd ",
                          "xmyp   db  vss": "xmyp   pd  pd ",
                          "xmzfp  pd  pd ": "xmzfp  da  vss"})
    assert fig["vds_margin_mv"] < 0


def test_prints_only_its_figures():
    fig = run_deck(DECK)
    assert {name for name in fig if not name.startswith("ref_")} == {"zx_err_pct",
                                                                    "vds_margin_mv"}


def test_missing_device_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"xmzpn  pd  pd  vdd vdd sg13_hv_pmos w=10u l=1u ng=1\n": ""})


def test_missing_z_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"bzn    zn ": "bzn    zx "})


def test_missing_amplitude_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {".csparam cdc_half = 0.018": ""})
