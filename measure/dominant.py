# ----------------------------------------------------------------------------
# dominant.py   dominant pole pair of a low-pass section
# ----------------------------------------------------------------------------
"""Reads the AC response H(f) of one low-pass section (frequency, real,
imaginary) and prints the pole frequency, pole Q and DC gain of its dominant
pole pair.

1/H is fitted as a cubic in s, the dominant pair times one extra real pole
that stands for the OTAs. The pair is the quadratic s^2 + b s + c of the two
smallest roots, so that w0 = sqrt(c) and Q = sqrt(c) / b, which also holds
when the pair is two real roots (Q at most 0.5).
"""
import argparse
import sys

import numpy as np

from measure.columns import MeasureError, complex_columns

# Fit up to three times the -90 deg point (about f0). Over that span the OTA
# poles, 60 to 375 times f0, act as one lumped pole: on synthetic responses
# with two of them at 60 f0, the s^4 term left out moves f0 and Q by under
# 0.1%. A second fitted pole, where the response holds one, gets an s^4
# coefficient of either sign and would read as unstable.
FIT_SPAN = 3.0
LEAST_POINTS = 12
LOWEST_SHARE = 1 / 20
START_PHASE_DEG = 30.0
PAIR_TOLERANCE = 1e-6
NO_POLE_SHARE = 1e-4


def quarter_cycle(frequency, response):
    phase = np.degrees(np.unwrap(np.angle(response)))
    if abs(phase[0]) > START_PHASE_DEG:
        raise MeasureError(f"the response starts at {phase[0]:.1f} deg, not as a low-pass of positive gain")
    below = np.nonzero(phase < -90)[0]
    if below.size == 0:
        raise MeasureError("the phase never falls through -90 deg")
    upper = below[0]
    lower = upper - 1
    share = (phase[lower] + 90) / (phase[lower] - phase[upper])
    return float(np.exp(np.log(frequency[lower]) + share * np.log(frequency[upper] / frequency[lower])))


def fit_pair(frequency, response, pivot_hz):
    span = frequency <= FIT_SPAN * pivot_hz
    if np.count_nonzero(span) < LEAST_POINTS:
        raise MeasureError(f"{np.count_nonzero(span)} points up to {FIT_SPAN:g} f0, fewer than {LEAST_POINTS}")

    # Normalised fit
    s = 1j * frequency[span] / pivot_hz
    weight = np.abs(response[span])
    # Rows weighted by |H|, so that each point counts by its relative error
    basis = weight[:, None] * np.stack([np.ones_like(s), s, s**2, s**3], axis=1)
    target = weight / response[span]
    stacked = np.concatenate([basis.real, basis.imag])
    wanted = np.concatenate([target.real, target.imag])
    coefficients, *_ = np.linalg.lstsq(stacked, wanted, rcond=None)
    # Drop an s^3 term under 1e-4 of the s^2 term, a pole beyond 1e4 f0 that
    # moves f0 and Q by under 0.01%. A section with no pole in reach leaves
    # there a term of either sign: about 4e-10 from the nine digits of
    # wrdata, and -3.5e-6 and -1.4e-5 from the model's bilinear integrators
    # (its ideal-OTA responses in the model tests, high and low range).
    if abs(coefficients[3]) < NO_POLE_SHARE * coefficients[2]:
        coefficients[3] = 0.0
    if np.any(coefficients[:3] <= 0) or coefficients[3] < 0:
        listed = ", ".join(f"{value:g}" for value in coefficients)
        raise MeasureError(f"the fit is not a stable low-pass (coefficients {listed}, s^0 first)")

    # Roots and the pair
    roots = np.roots(np.trim_zeros(coefficients[::-1], "f"))
    if np.any(roots.real >= 0):
        raise MeasureError("the fit has a root in the right half plane")
    roots = roots[np.argsort(np.abs(roots))]
    pair = np.poly(roots[:2])
    if np.any(np.abs(pair.imag) > PAIR_TOLERANCE * np.abs(pair.real)):
        raise MeasureError("the two lowest roots are not a pair: an extra pole lies below the complex pair")
    _, linear, constant = pair.real
    extra = abs(roots[2]) if roots.size > 2 else np.inf
    if extra < FIT_SPAN:
        raise MeasureError(f"the extra pole, {extra * pivot_hz:g} Hz, lies inside the fitted span")

    natural_hz = float(np.sqrt(constant) * pivot_hz)
    if frequency[0] > LOWEST_SHARE * natural_hz:
        raise MeasureError(f"the first point, {frequency[0]:g} Hz, is too close to f0")
    return {"f0_hz": natural_hz, "q": float(np.sqrt(constant) / linear),
            "gain_db": float(-20 * np.log10(coefficients[0])), "extra_pole_hz": float(extra * pivot_hz)}


def dominant_pair(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasureError("frequency and response must be arrays of one length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must rise and be positive")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response holds a zero or a value that is not finite")
    return fit_pair(frequency, response, quarter_cycle(frequency, response))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("file", help="wrdata file of one complex vector")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    try:
        frequency, (response,) = complex_columns(args.file, 1)
        figures = dominant_pair(frequency, response)
    except MeasureError as error:
        print(f"dominant: {error}", file=sys.stderr)
        return 2
    for name in ("f0_hz", "q", "gain_db"):
        print(f"{args.prefix}{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
