# ----------------------------------------------------------------------------
# loop.py   loop gain and phase margin from a Tian probe
# ----------------------------------------------------------------------------
"""Combines the two injections of a Tian probe into the loop gain and prints
its phase margin.

The voltage run gives vx (driver side) and vy (load side) of the probe, the
current run ix (current from the node into the driver) and iy (current from
the node into the load). Then Tv = -vx / vy, Ti = ix / iy and the loop gain is
T = (Tv Ti - 1) / (Tv + Ti + 2). The margin is 180 degrees plus the phase of T
where |T| first falls through 1, with the phase unwrapped from the lowest
frequency, where a negative-feedback loop sits near 0 degrees.
"""
import argparse
import sys

import numpy as np

from measure.columns import MeasureError, complex_columns


def loop_gain(vx, vy, ix, iy):
    voltage_gain = -vx / vy
    current_gain = ix / iy
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the first frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to 1")
    upper = below[0]
    lower = upper - 1
    share = np.log(magnitude[lower]) / np.log(magnitude[lower] / magnitude[upper])
    crossing = np.exp(np.log(frequency[lower]) + share * np.log(frequency[upper] / frequency[lower]))
    return float(180 + phase[lower] + share * (phase[upper] - phase[lower])), float(crossing)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("voltage", help="wrdata file of vx and vy")
    parser.add_argument("current", help="wrdata file of ix and iy")
    parser.add_argument("--name", required=True, help="figure name of the margin")
    parser.add_argument("--crossing", help="figure name of the unity-gain frequency, if wanted")
    args = parser.parse_args(argv)
    try:
        frequency, (vx, vy) = complex_columns(args.voltage, 2)
        other, (ix, iy) = complex_columns(args.current, 2)
        if other.shape != frequency.shape or not np.allclose(other, frequency, rtol=1e-9):
            raise MeasureError("the two runs have other frequencies")
        margin, crossing = phase_margin(frequency, loop_gain(vx, vy, ix, iy))
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    print(f"{args.name} = {margin:.3f}")
    if args.crossing:
        print(f"{args.crossing} = {crossing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
