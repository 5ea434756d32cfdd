#!/usr/bin/env python3
# ============================================================================
# rtl_bench.py : run the logic bench and reset test in Icarus
# ============================================================================
"""Compile and run both Icarus benches of tsia_logic and print their figures.

Prints cases, checks, metastable (decisions taken at random) and failures of
the self-checking bench, and samples and unknown_outputs of the reset test,
one "name = number" a line. Exits non-zero when iverilog or vvp fails, a
bench stops at its cycle limit or ends without $finish, or a figure is
missing, repeated or not a whole number.

--quick cal or --quick dec runs the logic bench's subset of that part
(+quick=PART) for the slip tests, and --only runs one of the two benches.
Both images are compiled before either runs.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

# ---- Benches: top module, figures it must print ------------------------------
BENCHES = {
    "logic": ("tsia_logic_tb", ("cases", "checks", "metastable", "failures")),
    "reset": ("tsia_logic_reset_tb", ("samples", "unknown_outputs")),
}
COUNTS = ("cases", "checks", "samples")      # must be above zero
RTL = [ROOT / "rtl" / name for name in ("tsia_cal.sv", "tsia_dec.sv", "tsia_logic.sv")]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
FINISH = re.compile(r"\$finish called at")


class BenchError(RuntimeError):
    pass


def run(command, what):
    try:
        proc = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}") from error
    log = proc.stdout + proc.stderr
    if proc.returncode != 0:
        raise BenchError(f"{what}: exit {proc.returncode}\n{log[-3000:]}")
    return log


def read_figures(log, names, what):
    """The named figures, each printed once as a whole number."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise BenchError(f"{what}: {name} printed twice")
        if not re.fullmatch(r"\d+", text):
            raise BenchError(f"{what}: {name} is not a count: '{text}'")
        found[name] = int(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: no {', '.join(missing)} in its output")
    for name in COUNTS:
        if found.get(name, 1) == 0:
            raise BenchError(f"{what}: {name} = 0, the bench ran nothing")
    return found


def compile_bench(kind, source, rtl, work, cycle_limit):
    top, _ = BENCHES[kind]
    image = work / f"{top}.vvp"
    command = [IVERILOG, "-g2012", "-Wall", "-s", top, "-o", str(image)]
    if cycle_limit:
        command.append(f"-P{top}.CYCLE_LIMIT={cycle_limit}")
    run(command + [str(source)] + [str(path) for path in rtl], f"iverilog {kind}")
    return image


def bench(kind, image, work, plusargs=()):
    top, names = BENCHES[kind]
    log = run([VVP, "-n", str(image), *plusargs], f"vvp {kind}")
    (work / f"{top}.log").write_text(log)
    if not FINISH.search(log):
        raise BenchError(f"{kind}: bench ended without $finish\n{log[-3000:]}")
    for line in log.splitlines():
        if line.startswith("FAIL") or "unknown output bits" in line:
            print(line, file=sys.stderr)
    return read_figures(log, names, kind)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL)
    parser.add_argument("--logic-bench", type=Path,
                        default=ROOT / "rtl" / "bench" / "tsia_logic_tb.sv")
    parser.add_argument("--reset-bench", type=Path,
                        default=ROOT / "rtl" / "bench" / "tsia_logic_reset_tb.sv")
    parser.add_argument("--work", type=Path, default=None,
                        help="folder for images and logs (default: $SIGNOFF_DIR or a temporary one)")
    parser.add_argument("--cycle-limit", type=int, default=0,
                        help="override the benches' cycle limits")
    parser.add_argument("--quick", choices=("cal", "dec"),
                        help="the logic bench's subset of one part (+quick=PART), for the slip tests")
    parser.add_argument("--only", choices=sorted(BENCHES),
                        help="run one bench only")
    args = parser.parse_args(argv)

    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    with tempfile.TemporaryDirectory(prefix="rtl_bench") as scratch:
        work = work or Path(scratch)
        work.mkdir(parents=True, exist_ok=True)
        sources = {"logic": args.logic_bench, "reset": args.reset_bench}
        kinds = [args.only] if args.only else list(BENCHES)
        plusargs = {"logic": [f"+quick={args.quick}"] if args.quick else []}
        figures = {}
        try:
            images = {kind: compile_bench(kind, sources[kind], args.rtl, work, args.cycle_limit)
                      for kind in kinds}
            for kind in kinds:
                figures |= bench(kind, images[kind], work, plusargs.get(kind, ()))
        except BenchError as error:
            print(f"rtl_bench: {error}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
