#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability_post.py   phase margins from the stability probe files
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.columns import MeasureError, complex_columns  # noqa: E402
from measure.loop import loop_gain, phase_margin  # noqa: E402

RANGES = {"1": "high", "0": "low"}


def held_code(folder):
    """The calibrated code from the two-run driver, or the code a plain deck held."""
    if "BETONY_CODE" in os.environ:
        return os.environ["BETONY_CODE"]
    log = folder / "run.log"
    found = re.findall(r"(?m)^held_code = (\d+)\s*$", log.read_text(errors="replace")) if log.exists() else []
    if not found:
        raise MeasureError("no calibrated or held code: BETONY_CODE is unset and run.log has no held_code line")
    return found[-1]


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
            calibrated = held_code(folder)
        except MeasureError as error:
            print(f"stability: {error}", file=sys.stderr)
            return 1
        codes = {"0": "code 0", "63": "code 63", calibrated: f"calibrated code {calibrated}"}
    q_codes = {q: f", Q code {int(q):02b}" for q in args.q_codes.split(",")} if args.q_codes else {None: ""}
    failed = 0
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
                            margin, crossing = phase_margin(frequency, loop_gain(vx, vy, ix, iy))
                        except MeasureError as error:
                            print(f"stability: {where}: {error}", file=sys.stderr)
                            failed += 1
                            continue
                        print(f"{where}: {margin:.1f} deg at {crossing / 1e6:.1f} MHz")
                        print(f"pm_{mode}_deg = {margin:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
