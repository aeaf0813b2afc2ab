#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability4.py   phase margins of the four betony4 OTAs
# ----------------------------------------------------------------------------
"""Runs the probed betony4 at codes 0, 63 and 32 held, Q codes 00 and 11, in
each range, then prints every phase margin.

Every AC sweep solves its operating point again, and without a starting
guess that takes gmin stepping, some 13 s on this circuit at tt. So each
case first solves its operating point once and saves it, and the probe run
of that case takes it as a nodeset, which cuts an operating point to about
1 s. A nodeset from another code or Q code left the probe runs as slow as
none, because the trim plates and the unselected branches start far off.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calibrated import BenchError, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
HELD_CODE = 32
CODES = (0, 63, HELD_CODE)
Q_CODES = (0, 3)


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


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"stability4: {missing} is not set; run it from signoff", file=sys.stderr)
        return 2
    try:
        for hi in (1, 0):
            for q in Q_CODES:
                for code in CODES:
                    case = f"{hi}_{q}_{code}"
                    held = f".param held_hi={hi} held_code={code} qa={q} qb={q}"
                    simulate(f"operating_point_{case}", "stability4_op.inc", folder, header, netlist, held)
                    start = nodeset(folder, case)
                    simulate(f"probes_{case}", "stability4_loops.inc", folder, header, netlist,
                             f"{held}\n.include {start}")
    except BenchError as error:
        print(f"stability4: {error}", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, "benches/stability_post.py", "--otas", "4", "--q-codes", "0,3",
                           "--held-code", str(HELD_CODE)], cwd=ROOT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
