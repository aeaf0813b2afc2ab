#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# betony4_held.py   section Q of betony4 at a held code
# ----------------------------------------------------------------------------
"""Sweeps both betony4 sections at each Q code in the high range, with the
code held by bench sources and no calibration transient, then prints each
section's dominant-pair figures.

Code 32 is the one that calibration found at tt in the CI run of 7c5644a,
and the held code of stability4. The Q pins reach the branches of both
ranges through one decode, so a code that selects the wrong branch shows in
the high range alone, which also carries the larger Q lift from the OTAs.
The low range is judged by the calibrated betony4 bench.
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from calibrated import HELD_CODE, BenchError, run_folder, simulate  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    run = run_folder("betony4_held")
    if run is None:
        return 2
    folder, header, netlist = run
    try:
        simulate("sections", "betony4_held.inc", folder, header, netlist, f".param held_code={HELD_CODE}")
    except BenchError as error:
        print(f"betony4_held: {error}", file=sys.stderr)
        return 1
    print(f"code = {HELD_CODE}")
    done = subprocess.run([sys.executable, "benches/betony4_post.py", "--range", "high", "--sections-only"],
                          cwd=ROOT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
