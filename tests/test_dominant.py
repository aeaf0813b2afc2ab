# ----------------------------------------------------------------------------
# test_dominant.py   tests of the dominant pole pair fit
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import dominant, response
from measure.columns import MeasureError, complex_columns

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

Q_CODES = [0.5000, 0.5412, 0.7071, 1.3066]
HIGH_OTA_POLES = [[60e6], [150e6], [60e6, 150e6]]


def run(*args):
    return subprocess.run([sys.executable, "-m", "measure.dominant", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def sweep(natural_hz):
    return natural_hz * np.logspace(-3, 2, 201)


def section(frequency, natural_hz, quality, extra_poles_hz=(), gain=1.0):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * natural_hz
    value = gain * w0**2 / (s**2 + s * w0 / quality + w0**2)
    for pole_hz in extra_poles_hz:
        value = value / (1 + s / (2 * np.pi * pole_hz))
    return value


def write_ac(path, frequency, value):
    np.savetxt(path, np.stack([frequency, value.real, value.imag], axis=1), fmt="%.8e")


# ============================================================================
# Known pairs
# ============================================================================
@pytest.mark.parametrize("poles_hz", HIGH_OTA_POLES)
@pytest.mark.parametrize("quality", Q_CODES)
@pytest.mark.parametrize("natural_hz, share", [(1e6, 1.0), (100e3, 0.25)])
def test_dominant_known_pair(natural_hz, share, quality, poles_hz):
    grid = sweep(natural_hz)
    found = dominant.dominant_pair(grid, section(grid, natural_hz, quality, [share * p for p in poles_hz]))
    assert found["f0_hz"] == pytest.approx(natural_hz, rel=2e-3)
    assert found["q"] == pytest.approx(quality, rel=2e-3)
    assert found["gain_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("quality", Q_CODES)
def test_dominant_ideal_section_in_wrdata_digits(tmp_path, quality):
    grid = sweep(1e6)
    write_ac(tmp_path / "h.txt", grid, section(grid, 1e6, quality))
    frequency, (value,) = complex_columns(tmp_path / "h.txt", 1)
    found = dominant.dominant_pair(frequency, value)
    assert found["f0_hz"] == pytest.approx(1e6, rel=2e-3)
    assert found["q"] == pytest.approx(quality, rel=2e-3)


@pytest.mark.parametrize("quality", [0.6, 1.3066])
def test_dominant_reads_bilinear_integrators(quality):
    grid = sweep(1e6)
    step = 2e-9
    warped = 2 / step * np.tanh(1j * np.pi * grid * step)
    w0 = 2 * np.pi * 1e6
    found = dominant.dominant_pair(grid, w0**2 / (warped**2 + warped * w0 / quality + w0**2))
    assert found["f0_hz"] == pytest.approx(1e6, rel=2e-3)
    assert found["q"] == pytest.approx(quality, rel=2e-3)


def test_dominant_gain_below_one():
    grid = sweep(1e6)
    found = dominant.dominant_pair(grid, section(grid, 1e6, 0.7071, [80e6], gain=0.9))
    assert found["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)


def test_dominant_tells_q_codes_apart():
    grid = sweep(1e6)
    low, high = (dominant.dominant_pair(grid, section(grid, 1e6, q, [60e6, 150e6]))["q"] for q in (0.5, 0.5412))
    assert low == pytest.approx(0.5, abs=1e-3) and high == pytest.approx(0.5412, abs=1e-3)


def test_dominant_reads_what_plain_fit_misses():
    grid = sweep(1e6)
    value = section(grid, 1e6, 1.3066, [60e6, 150e6])
    _, plain_q, _ = response.pole_fit(grid, value, response.corner(grid, value))
    assert plain_q / 1.3066 - 1 > 0.05
    assert dominant.dominant_pair(grid, value)["q"] == pytest.approx(1.3066, rel=2e-3)


# ============================================================================
# Responses that are not a low-pass section
# ============================================================================
@pytest.mark.parametrize("quality", Q_CODES)
def test_dominant_refuses_conjugate(quality):
    grid = sweep(1e6)
    value = np.conj(section(grid, 1e6, quality, [60e6, 150e6]))
    with pytest.raises(MeasureError):
        dominant.dominant_pair(grid, value)
    with pytest.raises(MeasureError):
        dominant.fit_pair(grid, value, 1e6)


def test_dominant_refuses_inverted_sign():
    grid = sweep(1e6)
    with pytest.raises(MeasureError):
        dominant.dominant_pair(grid, -section(grid, 1e6, 0.7071, [60e6]))


def test_fit_refuses_right_half_plane_pair():
    grid = sweep(1e6)
    s = 1j * grid / 1e6
    with pytest.raises(MeasureError, match="right half plane"):
        dominant.fit_pair(grid, 1 / ((s**2 - 0.005 * s + 1) * (1 + s / 60)), 1e6)


def test_dominant_refuses_pole_below_pair():
    grid = sweep(1e6)
    with pytest.raises(MeasureError, match="not a pair"):
        dominant.dominant_pair(grid, section(grid, 1.3e6, 1.3066, [0.4e6, 60e6]))


def test_dominant_refuses_third_order():
    grid = sweep(1e6)
    with pytest.raises(MeasureError, match="inside the fitted span"):
        dominant.dominant_pair(grid, section(grid, 1e6, 0.7071, [2e6]))


@pytest.mark.parametrize("kind", ["high-pass", "band-pass"])
def test_dominant_refuses_other_shapes(kind):
    grid = sweep(1e6)
    s = 1j * grid / 1e6
    numerator = s**2 if kind == "high-pass" else s / 0.7071
    with pytest.raises(MeasureError):
        dominant.dominant_pair(grid, numerator * section(grid, 1e6, 0.7071, [60e6]))


def test_dominant_refuses_few_points():
    grid = 1e6 * np.logspace(-3, 2, 11)
    with pytest.raises(MeasureError, match="fewer than"):
        dominant.dominant_pair(grid, section(grid, 1e6, 0.7071, [60e6]))


def test_dominant_refuses_start_near_f0():
    grid = 1e6 * np.logspace(np.log10(0.2), 2, 120)
    with pytest.raises(MeasureError, match="too close"):
        dominant.dominant_pair(grid, section(grid, 1e6, 0.7071, [60e6]))


# ============================================================================
# Command line
# ============================================================================
def test_dominant_command(tmp_path):
    grid = sweep(100e3)
    write_ac(tmp_path / "h.txt", grid, section(grid, 100e3, 1.3066, [15e6, 37.5e6]))
    done = run(tmp_path / "h.txt", "--prefix", "b_")
    assert done.returncode == 0
    found = figures(done.stdout)
    assert set(found) == {"b_f0_hz", "b_q", "b_gain_db"}
    assert found["b_f0_hz"] == pytest.approx(100e3, rel=2e-3)
    assert found["b_q"] == pytest.approx(1.3066, rel=2e-3)


@pytest.mark.parametrize("name", ["absent.txt", "garbled_ac.txt", "two_vector_ac.txt"])
def test_dominant_bad_file_fails(name):
    done = run(CASES / name)
    assert done.returncode == 2 and "=" not in done.stdout


def test_dominant_command_refuses_high_pass(tmp_path):
    grid = sweep(1e6)
    s = 1j * grid / 1e6
    write_ac(tmp_path / "h.txt", grid, s**2 * section(grid, 1e6, 0.7071, [60e6]))
    done = run(tmp_path / "h.txt")
    assert done.returncode == 2 and "=" not in done.stdout
