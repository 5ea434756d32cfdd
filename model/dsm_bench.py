# ============================================================================
# dsm_bench.py : the converter's model at one corner, fed by the dsmota deck
# ============================================================================
"""Command bench `dsm_loop` of benches/converter.toml (outside CI).

At the corner that signoff sets it writes benches/dsmota.sp (its meas file
inlined) with the corner's header and netlist into SIGNOFF_DIR, runs it in
ngspice (batch, one thread, a few seconds), fills model/dsm_model.py with
the OTA's figures and prints the model's error: the loop with its residue
against the design's u = Cs1 x / (Cr1 vbg), worst over the dsm bench's
range 0.80-1.52 V at N = 160 (loop_err_ppm), and the ratio and offset that
benches/dsm.py's two-level line would read from the model. It does not run
the dsm deck, so it is not the row adc_model (the model against the
transistors' frames), which needs the dsm bench. The comparator's offset is left out: it moves the result's
residue and not mu with the residue (tests/test_dsm_model.py). Any failed
run, error line or missing figure exits 1.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench                      # noqa: E402
import decks                      # noqa: E402
import dsm_model as dm            # noqa: E402

N = 160
LEVELS = (0.80, 1.52)


def dsmota_deck(root, path_header, path_netlist):
    body = decks.inline(root, "benches/dsmota.sp").splitlines()[1:]
    return "\n".join(["* dsm_loop_ota : benches/dsmota.sp at the corner",
                      f".include {path_header}", f".include {path_netlist}"] + body) + "\n"


def main():
    try:
        work = Path(os.environ["SIGNOFF_DIR"])
        hdr = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as err:
        print(f"dsm_loop: corner not set by signoff: {err}", file=sys.stderr)
        return 1
    root = Path(__file__).resolve().parents[1]
    try:
        ota = bench.run(work, "dsm_loop_ota", dsmota_deck(root, hdr, netlist), 300)
        par = dm.params_from_figures(ota)
        err_ppm = dm.model_error_ppm(par, N, *LEVELS)
        ratio_pct, offset_uv = dm.two_level_line(LEVELS, N, par)
    except (bench.BenchError, dm.ModelError, OSError) as err:
        print(f"dsm_loop: {err}", file=sys.stderr)
        return 1
    print(f"# model/dsm_model.py at {temp:g} C fed by the dsmota deck; no dsm run")
    out = [("ota_gain_db", ota["ota_gain_db"]), ("ota_gain_swing_db", ota["ota_gain_swing_db"]),
           ("ota_ugf_mhz", ota["ota_ugf_mhz"]), ("loop_err_ppm", err_ppm),
           ("loop_ratio_pct", ratio_pct), ("loop_offset_uv", offset_uv)]
    return bench.print_figures("dsm_loop", out)


if __name__ == "__main__":
    sys.exit(main())
