#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability_post.py   phase margins from the stability probe files
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.columns import MeasureError, complex_columns  # noqa: E402
from measure.loop import loop_gain, phase_margin  # noqa: E402

RANGES = {"1": "high", "0": "low"}


def calibrated_code():
    """The code that benches/calibrated.py found, from its --post environment."""
    if "BETONY_CODE" not in os.environ:
        raise MeasureError("no held or calibrated code: --held-code is not given and BETONY_CODE is unset")
    return os.environ["BETONY_CODE"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins from the stability probe files")
    parser.add_argument("--otas", type=int, default=2, help="OTAs probed, two per section")
    parser.add_argument("--q-codes", default="", help="Q codes swept, with commas between them")
    parser.add_argument("--held-code", type=int, help="the third code, held by the bench, in place of the calibrated one")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    if args.held_code is not None:
        codes = {"0": "code 0", "63": "code 63", str(args.held_code): f"code {args.held_code}"}
    else:
        try:
            calibrated = calibrated_code()
        except MeasureError as error:
            print(f"stability: {error}", file=sys.stderr)
            return 1
        codes = {"0": "code 0", "63": "code 63", calibrated: f"calibrated code {calibrated}"}
    q_codes = {q: f", Q code {int(q):02b}" for q in args.q_codes.split(",")} if args.q_codes else {None: ""}
    cases = 2 * len(q_codes) * len(codes) * args.otas * 2
    failed = 0
    least = None
    for hi, range_name in RANGES.items():
        for q, q_name in q_codes.items():
            for index, code_name in codes.items():
                for ota in range(1, args.otas + 1):
                    name = f"OTA{ota}" if args.otas == 2 else f"section {'AB'[(ota - 1) // 2]} OTA{(ota - 1) % 2 + 1}"
                    for mode in ("dm", "cm"):
                        keys = [hi, q, index, str(ota), mode] if q is not None else [hi, index, str(ota), mode]
                        stem = folder / f"loop_{'_'.join(keys)}"
                        where = f"{name} {mode}, {range_name} range{q_name}, {code_name}"
                        try:
                            frequency, (vx, vy) = complex_columns(f"{stem}_v.txt", 2)
                            _, (ix, iy) = complex_columns(f"{stem}_i.txt", 2)
                            gain = loop_gain(vx, vy, ix, iy)
                            margin, crossing = phase_margin(frequency, gain)
                        except MeasureError as error:
                            print(f"stability: {where}: {error}", file=sys.stderr)
                            failed += 1
                            continue
                        print(f"{where}: {margin:.1f} deg at {crossing / 1e6:.1f} MHz")
                        print(f"pm_{mode}_deg = {margin:.3f}")
                        start_db = 20 * np.log10(abs(gain[0]))
                        if least is None or start_db < least[0]:
                            least = (start_db, frequency[0], where)
    if least:
        print(f"least loop gain at the first frequency: {least[0]:.1f} dB at {least[1] / 1e3:.0f} kHz, {least[2]}",
              flush=True)
    if failed:
        print(f"stability: {failed} of {cases} cases gave no margin", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
