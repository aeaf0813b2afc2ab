#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# betony4_post.py   section and cascade figures of betony4
# ----------------------------------------------------------------------------
import argparse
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
SHARED = ("xfront",)
FLICKER = ("flicker", "_1overf", "1/f noise")
SPLIT_TOLERANCE = 0.01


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
    if instance in SHARED:
        return BLOCKS[instance]
    for prefix, name in BLOCKS.items():
        if instance[:-1] == prefix and instance[-1] in "ab":
            return f"section {instance[-1].upper()}, {name}"
    return instance


def densities(path):
    """Frequency and each vector's noise density from a wrdata file with names."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    # Some of the kit's noise sources have spaces in their names, and every
    # name starts with one of these words.
    names = re.split(r"\s+(?=(?:onoise_|inoise_|frequency))", lines[0].strip())
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or names[0] != "frequency":
        raise MeasureError(f"{path}: {len(names)} names do not fit the columns")
    return table[:, 0], dict(zip(names[1:], table[:, 1:].T))


def integrated(frequency, density):
    """rms over the sweep of a noise density, each interval taken as a power law."""
    power = density**2
    low, high = power[:-1], power[1:]
    ratio = frequency[1:] / frequency[:-1]
    trapezoid = (low + high) / 2 * (frequency[1:] - frequency[:-1])
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(high / low) / np.log(ratio)
        law = np.where(np.abs(slope + 1) < 1e-9, low * frequency[:-1] * np.log(ratio),
                       low * frequency[:-1] / (slope + 1) * (ratio ** (slope + 1) - 1))
    area = np.where((low > 0) & (high > 0) & np.isfinite(law), law, trapezoid)
    return float(np.sqrt(np.sum(area)))


def noise_split(folder, total_uvrms):
    """Output noise of each block, total and flicker, from the device densities.

    A device gives its density under its own name and each of its sources
    under that name and a suffix, so a name that extends another name is a
    source. The blocks must add up to the output's density, and its integral
    to the figure ngspice gives.
    """
    frequency, vectors = densities(folder / "noise_density.txt")
    devices = {name[len("onoise_"):]: density for name, density in vectors.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    if "onoise_spectrum" not in vectors or not devices:
        raise MeasureError("the density file holds no output or no device noise")
    power, flicker = {}, {}
    for name, density in devices.items():
        cuts = [index for index, letter in enumerate(name) if letter == "_" and name[:index] in devices]
        if not cuts:
            block = block_of(name)
            power[block] = power.get(block, 0) + density**2
        elif name[cuts[-1]:].endswith(FLICKER):
            block = block_of(name[:cuts[-1]])
            flicker[block] = flicker.get(block, 0) + density**2
    output = vectors["onoise_spectrum"]
    if np.max(np.abs(np.sqrt(sum(power.values())) / output - 1)) > SPLIT_TOLERANCE:
        raise MeasureError("the device densities do not add up to the output's")
    whole = 1e6 * integrated(frequency, output)
    if abs(whole / total_uvrms - 1) > SPLIT_TOLERANCE:
        raise MeasureError(f"the output density integrates to {whole:.2f} uVrms against {total_uvrms:.2f}")
    for block in sorted(power, key=lambda name: integrated(frequency, np.sqrt(power[name])), reverse=True):
        share = 1e6 * integrated(frequency, np.sqrt(power[block]))
        low = 1e6 * integrated(frequency, np.sqrt(flicker.get(block, np.zeros_like(frequency))))
        print(f"noise of {block}: {share:.1f} uVrms, flicker {low:.1f} uVrms")


def total_noise(folder):
    """The output noise figure that the small-signal run printed."""
    log = folder / "small_signal.log"
    found = re.findall(r"(?m)^vn_uvrms = (\S+)$", log.read_text(errors="replace")) if log.is_file() else []
    if len(found) != 1:
        raise MeasureError(f"{log}: no single 'vn_uvrms = number' line")
    return float(found[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="section and cascade figures of betony4")
    parser.add_argument("--range", action="append", choices=[name for name, _ in RANGES.values()],
                        help="read this range alone; may be given twice")
    parser.add_argument("--sections-only", action="store_true", help="no cascade and no noise figures")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        for hi, (name, nominal) in RANGES.items():
            if args.range and name not in args.range:
                continue
            sections(folder, hi, nominal)
            if not args.sections_only:
                cascade(folder, hi)
        if not args.sections_only:
            noise_split(folder, total_noise(folder))
    except MeasureError as error:
        print(f"betony4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
