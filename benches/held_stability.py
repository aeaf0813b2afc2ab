#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# held_stability.py   phase margins at held codes, saved operating points
# ----------------------------------------------------------------------------
"""Runs a probed composition at codes 0, 63 and 32 held, in each range and
at each Q code given, then prints every phase margin.

Every AC sweep solves its operating point again, and without a starting
guess that takes gmin stepping, some 13 s for betony4 at tt. So each case
first solves its operating point once and saves it, and the probe run of
that case takes it as a nodeset, which cuts an operating point to about
1 s. A nodeset from another code or Q code left the betony4 probe runs as
slow as none, because the trim plates and the unselected branches start
far off.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calibrated import HELD_CODE, BenchError, inline, run_folder, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CODES = (0, 63, HELD_CODE)
RANGES = (1, 0)


def nodeset(folder, case):
    """The saved operating point of one case as .nodeset lines."""
    saved = folder / "operating_point.ic"
    lines = saved.read_text(errors="replace").splitlines() if saved.is_file() else []
    values = [re.sub(r"^\.ic\b", ".nodeset", line) for line in lines if line.startswith(".ic ")]
    if not values:
        raise BenchError(f"the operating point of case {case} was not saved")
    path = folder / f"nodeset_{case}.inc"
    path.write_text("\n".join(values) + "\n")
    saved.unlink()
    return path.name


def schematics(names, folder):
    """Cells that the configuration leaves out of its netlist, read from their schematics."""
    lines = []
    for name in names:
        path = ROOT / "cells" / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"no schematic {path.relative_to(ROOT)}")
        lines += inline(path, folder)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins at held codes from saved operating points")
    parser.add_argument("--op", required=True, help="include file of the operating-point run, under benches/")
    parser.add_argument("--loops", required=True, help="include file of one case's probe run, under benches/")
    parser.add_argument("--otas", type=int, required=True, help="OTAs that the probe run breaks")
    parser.add_argument("--q-codes", default="", help="Q codes, with commas between them, set on qa and qb")
    parser.add_argument("--schematics", default="", help="cells, with commas between them, read from cells/")
    args = parser.parse_args(argv)
    run = run_folder("held_stability")
    if run is None:
        return 2
    folder, header, netlist = run

    q_codes = [int(q) for q in args.q_codes.split(",")] if args.q_codes else [None]
    try:
        cells = schematics([name for name in args.schematics.split(",") if name], folder)
        for hi in RANGES:
            for q in q_codes:
                for code in CODES:
                    keys = [hi, code] if q is None else [hi, q, code]
                    case = "_".join(str(key) for key in keys)
                    held = f".param held_hi={hi} held_code={code}"
                    if q is not None:
                        held += f" qa={q} qb={q}"
                    simulate(f"operating_point_{case}", args.op, folder, header, netlist, f"{cells}\n{held}")
                    start = nodeset(folder, case)
                    simulate(f"probes_{case}", args.loops, folder, header, netlist,
                             f"{cells}\n{held}\n.include {start}")
    except BenchError as error:
        print(f"held_stability: {error}", file=sys.stderr)
        return 1

    post = [sys.executable, "benches/stability_post.py", "--otas", str(args.otas), "--held-code", str(HELD_CODE)]
    if args.q_codes:
        post += ["--q-codes", args.q_codes]
    return subprocess.run(post, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
