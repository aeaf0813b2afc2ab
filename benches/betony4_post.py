#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# betony4_post.py   section and cascade figures of betony4
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.columns import MeasureError, complex_columns  # noqa: E402
from measure.dominant import dominant_pair  # noqa: E402
from measure.response import corner, gain_at  # noqa: E402

Q_CODES = (0.5000, 0.5412, 0.7071, 1.3066)
RANGES = {"1": ("high", 1e6), "0": ("low", 100e3)}
STOPBAND_RATIO = 10
BLOCKS = {"xcore": "OTAs and bias", "xsec": "R2, R3, R4, banks and switches", "xr1": "R1",
          "xfront": "ladder and comparator"}
NOISE_LINE = re.compile(r"^onoise_total_(\S+?)(_1overf|_thermal)? = (\S+)$")


def sections(folder, hi, nominal):
    name, _ = RANGES[hi]
    for code, quality in enumerate(Q_CODES):
        frequency, (section_a, section_b) = complex_columns(folder / f"section_{hi}_{code}.txt", 2)
        for section, response in (("A", section_a), ("B", section_b)):
            fit = dominant_pair(frequency, response)
            q_error = 100 * (fit["q"] / quality - 1)
            f0_error = 100 * (fit["f0_hz"] / nominal - 1)
            print(f"section {section}, {name} range, Q code {code:02b}: "
                  f"Q {fit['q']:.4f} ({q_error:+.2f}%), f0 {fit['f0_hz'] / 1e3:.2f} kHz ({f0_error:+.2f}%)")
            print(f"q_error_pct = {q_error:.4f}")
            print(f"f0_error_pct = {f0_error:.4f}")


def cascade(folder, hi):
    name, _ = RANGES[hi]
    frequency, (response,) = complex_columns(folder / f"cascade_{hi}.txt", 1)
    fc = corner(frequency, response)
    gain = float(20 * np.log10(np.abs(response[0])))
    stop = gain_at(frequency, response, STOPBAND_RATIO * fc)
    print(f"Butterworth pair, {name} range: corner {fc / 1e3:.2f} kHz, gain {gain:+.3f} dB, "
          f"{stop:.1f} dB at {STOPBAND_RATIO} times the corner")
    print(f"fc_{name}_hz = {fc:.6g}")
    print(f"gain_db = {gain:.4f}")
    print(f"stop_db = {stop:.3f}")


def block_of(device):
    """Section and block of a device from its instance path, or the bench."""
    path = device.split(".")
    if "xbiquad" not in path or path.index("xbiquad") + 1 >= len(path):
        return "bench"
    instance = path[path.index("xbiquad") + 1]
    if instance == "xfront":
        return BLOCKS["xfront"]
    for prefix, name in BLOCKS.items():
        if instance[:-1] == prefix and instance[-1] in "ab":
            return f"section {instance[-1].upper()}, {name}"
    return instance


def noise_split(folder):
    """Integrated output noise of each block, total and flicker, from .noise."""
    path = folder / "noise_split.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    power, flicker = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        match = NOISE_LINE.match(line.strip())
        if not match:
            continue
        block = block_of(match[1])
        value = float(match[3]) ** 2
        if match[2] is None:
            power[block] = power.get(block, 0) + value
        elif match[2] == "_1overf":
            flicker[block] = flicker.get(block, 0) + value
    if not power:
        raise MeasureError(f"{path}: no device noise")
    for block in sorted(power, key=power.get, reverse=True):
        print(f"noise of {block}: {1e6 * np.sqrt(power[block]):.1f} uVrms, "
              f"flicker {1e6 * np.sqrt(flicker.get(block, 0)):.1f} uVrms")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        for hi, (_, nominal) in RANGES.items():
            sections(folder, hi, nominal)
            cascade(folder, hi)
        noise_split(folder)
    except MeasureError as error:
        print(f"betony4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
