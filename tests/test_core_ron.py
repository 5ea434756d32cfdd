# ============================================================================
# test_core_ron.py : known switch resistances through core_ron.meas
# ============================================================================
import pytest

from spice import SpiceError, run_deck

DECK = "core_ron_known.sp"
VALUES = ".param r_so1a=150 r_so1b=180 r_so2a=210 r_so2b=240"
NAMES = ("so1a", "so1b", "so2a", "so2b")


def values(*ohms):
    return " ".join(f"r_{name}={r}" for name, r in zip(NAMES, ohms))


def test_each_switch_alone():
    fig = run_deck(DECK)
    for name, r in zip(NAMES, (150, 180, 210, 240)):
        # the stand-in's ideal switch adds 1 mohm
        assert fig[f"ron_{name}_ohm"] == pytest.approx(r, abs=0.01)


@pytest.mark.parametrize("ohms", [(150, 180, 210, 240), (240, 210, 180, 150),
                                  (150, 300, 210, 240), (150, 180, 300, 240)])
def test_worst_of_four_in_any_order(ohms):
    fig = run_deck(DECK, {VALUES: ".param " + values(*ohms)})
    assert fig["ron_ohm"] == pytest.approx(max(ohms), abs=0.01)


def test_inner_switch_is_not_counted():
    fig = run_deck(DECK, {".param r_si=100": ".param r_si=1000"})
    assert fig["ron_so1a_ohm"] == pytest.approx(150, abs=0.01)
    assert fig["ron_ohm"] == pytest.approx(240, abs=0.01)


def test_smaller_step_same_resistance():
    fig = run_deck(DECK, {"ron_dv=5m": "ron_dv=2.5m"})
    assert fig["ron_ohm"] == pytest.approx(240, abs=0.01)


def test_prints_only_its_figures():
    assert set(run_deck(DECK)) == {f"ron_{name}_ohm" for name in NAMES} | {"ron_ohm"}


def test_open_switch_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {"xa     inpa inna hi  lo": "xa     inpa inna lo  lo"})


def test_missing_node_fails():
    with pytest.raises(SpiceError):
        run_deck(DECK, {" ca ": " cx "})
