#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stability_post.py   phase margins from the stability probe files
# ----------------------------------------------------------------------------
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        calibrated = held_code(folder)
    except MeasureError as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    codes = {"0": "code 0", "63": "code 63", calibrated: f"calibrated code {calibrated}"}
    failed = 0
    for hi, range_name in RANGES.items():
        for index, code_name in codes.items():
            for ota in ("1", "2"):
                for mode in ("dm", "cm"):
                    stem = folder / f"loop_{hi}_{index}_{ota}_{mode}"
                    try:
                        frequency, (vx, vy) = complex_columns(f"{stem}_v.txt", 2)
                        _, (ix, iy) = complex_columns(f"{stem}_i.txt", 2)
                        margin, crossing = phase_margin(frequency, loop_gain(vx, vy, ix, iy))
                    except MeasureError as error:
                        print(f"stability: OTA{ota} {mode} {range_name} range {code_name}: {error}", file=sys.stderr)
                        failed += 1
                        continue
                    print(f"OTA{ota} {mode}, {range_name} range, {code_name}: {margin:.1f} deg at {crossing / 1e6:.1f} MHz")
                    print(f"pm_{mode}_deg = {margin:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
