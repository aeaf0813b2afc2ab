# ----------------------------------------------------------------------------
# response.py   corner, gain and pole Q of a low-pass response
# ----------------------------------------------------------------------------
"""Reads the AC response H(f) of the filter (frequency, real, imaginary) and
prints the -3 dB corner, the low-frequency gain and the pole Q.

The corner is where |H| first falls 3.0103 dB below its low-frequency value,
interpolated in log frequency. The pole Q and the natural frequency come from
a least-squares fit of 1/H = a s^2 + b s + c up to twice the corner, so that
Q = sqrt(a c) / b and w0 = sqrt(c / a). That fit reads the phase of the OTA
poles as extra Q, so the Q and frequency of the dominant pole pair, from a fit
that carries an extra pole, are printed beside it (q_dominant, f0_dominant_hz).
"""
import argparse
import sys

import numpy as np

from measure.columns import MeasureError, complex_columns
from measure.dominant import dominant_pair

FIT_SPAN = 2.0
LOWEST_SHARE = 1 / 20


def corner(frequency, response):
    magnitude = 20 * np.log10(np.abs(response))
    target = magnitude[0] - 10 * np.log10(2)
    below = np.nonzero(magnitude < target)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the response never falls 3 dB below its first point")
    upper = below[0]
    lower = upper - 1
    share = (magnitude[lower] - target) / (magnitude[lower] - magnitude[upper])
    return float(np.exp(np.log(frequency[lower]) + share * np.log(frequency[upper] / frequency[lower])))


def gain_at(frequency, response, target_hz):
    """|H| in dB at target_hz, interpolated in log frequency."""
    if not frequency[0] <= target_hz <= frequency[-1]:
        raise MeasureError(f"{target_hz:g} Hz lies outside the sweep")
    magnitude = 20 * np.log10(np.abs(response))
    return float(np.interp(np.log(target_hz), np.log(frequency), magnitude))


def pole_fit(frequency, response, corner_hz):
    span = frequency <= FIT_SPAN * corner_hz
    if np.count_nonzero(span) < 5:
        raise MeasureError("fewer than five points up to twice the corner")
    # Frequency normalised to the corner, to keep the fit well conditioned
    scale = 2 * np.pi * corner_hz
    s = 1j * frequency[span] / corner_hz
    basis = np.stack([s**2, s, np.ones_like(s)], axis=1)
    target = 1 / response[span]
    stacked = np.concatenate([basis.real, basis.imag])
    wanted = np.concatenate([target.real, target.imag])
    (a, b, c), *_ = np.linalg.lstsq(stacked, wanted, rcond=None)
    if a <= 0 or b <= 0 or c <= 0:
        raise MeasureError(f"the fit is not a stable low-pass (a={a:g}, b={b:g}, c={c:g})")
    return float(scale * np.sqrt(c / a) / (2 * np.pi)), float(np.sqrt(a * c) / b), float(1 / c)


def measure(frequency, response):
    corner_hz = corner(frequency, response)
    if frequency[0] > LOWEST_SHARE * corner_hz:
        raise MeasureError(f"the first point, {frequency[0]:g} Hz, is too close to the corner")
    natural_hz, quality, _ = pole_fit(frequency, response, corner_hz)
    return {"fc_hz": corner_hz, "gain_db": float(20 * np.log10(np.abs(response[0]))),
            "q": quality, "f0_hz": natural_hz}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="wrdata file of one complex vector")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    try:
        frequency, (response,) = complex_columns(args.file, 1)
        figures = measure(frequency, response)
        pair = dominant_pair(frequency, response)
        figures |= {"q_dominant": pair["q"], "f0_dominant_hz": pair["f0_hz"]}
    except MeasureError as error:
        print(f"response: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{args.prefix}{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
