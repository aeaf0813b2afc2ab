# ----------------------------------------------------------------------------
# distortion.py   THD of a sine over whole periods
# ----------------------------------------------------------------------------
"""Reads a transient record (time, value), takes the last whole periods of the
fundamental, resamples them on a uniform grid and prints the total harmonic
distortion in dBc from harmonics 2 to 10."""
import argparse
import sys

import numpy as np

from measure.columns import MeasureError, read

SAMPLES_PER_PERIOD = 256
HARMONICS = 10


def thd(time, value, frequency, periods):
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    span = periods / frequency
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError(f"the record holds less than {periods} periods")
    if np.max(np.diff(time[time >= start])) > 1 / (20 * HARMONICS * frequency):
        raise MeasureError("the record's time step is too coarse for the tenth harmonic")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + span * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) * 2 / count
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    harmonics = spectrum[[periods * order for order in range(2, HARMONICS + 1)]]
    return float(10 * np.log10(np.sum(harmonics**2) / fundamental**2)), float(fundamental)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="wrdata file of time and one value")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=2, help="whole periods at the end of the record")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    try:
        table = read(args.file, 2)
        distortion, amplitude = thd(table[:, 0], table[:, 1], args.frequency, args.periods)
    except MeasureError as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 2
    print(f"{args.prefix}thd_dbc = {distortion:.4f}")
    print(f"{args.prefix}amplitude_v = {amplitude:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
