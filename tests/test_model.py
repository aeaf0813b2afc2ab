# ----------------------------------------------------------------------------
# test_model.py   tests of the model bench's fits and of the biquad model
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from calibrated import BenchError  # noqa: E402

FREQUENCY = np.logspace(3, 9, 121)


def two_pole(a0, ft_hz, fp2_hz):
    s = 2j * np.pi * FREQUENCY
    p1 = 2 * np.pi * ft_hz / a0
    return a0 / ((1 + s / p1) * (1 + s / (2 * np.pi * fp2_hz)))


# ============================================================================
# OTA fit
# ============================================================================
@pytest.mark.parametrize("a0, ft_hz, fp2_hz", [(1700, 137e6, 99e6), (900, 45e6, 15e6), (2000, 140e6, 280e6)])
def test_ota_fit_finds_known_poles(a0, ft_hz, fp2_hz):
    fit = model.ota_fit(FREQUENCY, two_pole(a0, ft_hz, fp2_hz), 1e6)
    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["ft_hz"] == pytest.approx(ft_hz, rel=5e-3)
    assert fit["fp2_hz"] == pytest.approx(fp2_hz, rel=2e-2)


def test_ota_fit_tells_the_poles_apart():
    fit = model.ota_fit(FREQUENCY, two_pole(1700, 137e6, 2 * 99e6), 1e6)
    assert fit["fp2_hz"] == pytest.approx(198e6, rel=2e-2)


def test_ota_fit_rejects_an_inverted_gain():
    with pytest.raises(BenchError):
        model.ota_fit(FREQUENCY, -two_pole(1700, 137e6, 99e6), 1e6)


def test_ota_fit_rejects_a_gain_with_no_second_pole():
    # a rising gain has a negative s^2 term
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(BenchError):
        model.ota_fit(FREQUENCY, 1700 * (1 + s / 2e8) / (1 + s / 5e5), 1e6)


def test_input_capacitance_of_a_known_capacitor():
    # the bench's vector is half the admittance of one side
    admittance = 2j * np.pi * FREQUENCY * 0.6e-12 / 2
    assert model.input_capacitance(FREQUENCY, admittance, 1e6) == pytest.approx(0.6e-12, rel=1e-9)


@pytest.mark.parametrize("high, low, worse", [(0.3, -1.2, "low"), (-1.2, 0.3, "high"), (1.5, 0.2, "high")])
def test_worse_range_in_both_orders(high, low, worse):
    assert model.worse_range({"fc_high": high, "fc_low": low}, "fc") == worse


# ============================================================================
# Biquad model against its own equations
# ============================================================================
# OTAs near ideal: the corner is 1/(2 pi R C), the pole Q is R1/R and the
# gain is 1, in both ranges.
IDEAL = {"A0_1_HIGH": 1e6, "FT_1_HIGH": 1e11, "FP2_1_HIGH": 1e12, "CIN_1_HIGH": 0.0,
         "A0_2_HIGH": 1e6, "FT_2_HIGH": 1e11, "FP2_2_HIGH": 1e12, "CIN_2_HIGH": 0.0,
         "A0_1_LOW": 1e6, "FT_1_LOW": 1e11, "FP2_1_LOW": 1e12, "CIN_1_LOW": 0.0,
         "A0_2_LOW": 1e6, "FT_2_LOW": 1e11, "FP2_2_LOW": 1e12, "CIN_2_LOW": 0.0,
         "R_HIGH": 15e3, "R1_HIGH": 9e3, "R_LOW": 160e3, "R1_LOW": 128e3,
         "C_FIXED": 10e-12 - 32 * model.C_UNIT - model.C_ROUND}


@pytest.mark.parametrize("high, resistance, quality", [(1, 15e3, 0.6), (0, 160e3, 0.8)])
def test_model_of_ideal_otas(tmp_path, high, resistance, quality):
    figures = model.model_response(tmp_path, IDEAL | {"STEP": model.SINE_STEP[high]}, high)
    assert figures["f0_hz"] == pytest.approx(1 / (2 * np.pi * resistance * 10e-12), rel=2e-3)
    assert figures["q"] == pytest.approx(quality, rel=2e-3)
    assert abs(figures["gain_db"]) < 0.01


def test_model_run_fails_on_a_bad_parameter(tmp_path):
    with pytest.raises(BenchError):
        model.model_response(tmp_path, IDEAL | {"NO_SUCH_PARAMETER": 1.0}, 1)


# ============================================================================
# Output impedance from two excitations
# ============================================================================
def drive(gain, impedance, x, current):
    values = [np.array([x]), np.array([gain * x - impedance * current]), np.array([current])]
    return values + values


def test_output_resistance_of_a_known_ota():
    first = drive(1700, 3.2e3, 1e-3, 1e-6)
    second = drive(1700, 3.2e3, 2e-4, 4e-5)
    assert model.output_resistance(first, second) == pytest.approx([3.2e3, 3.2e3], rel=1e-9)


def test_output_resistance_of_dependent_excitations_fails():
    first = drive(1700, 3.2e3, 1e-3, 1e-6)
    with pytest.raises(BenchError):
        model.output_resistance(first, drive(1700, 3.2e3, 2e-3, 2e-6))
