# ----------------------------------------------------------------------------
# test_measure.py   tests of the bench measurements
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import distortion, loop, response
from measure.columns import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def run(module, *args):
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


# ============================================================================
# Low-pass response
# ============================================================================
def lowpass(frequency, natural_hz, quality, gain, extra_pole_hz=None):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * natural_hz
    value = gain * w0**2 / (s**2 + s * w0 / quality + w0**2)
    if extra_pole_hz:
        value = value / (1 + s / (2 * np.pi * extra_pole_hz))
    return value


def corner_of(natural_hz, quality):
    term = 1 / quality**2 - 2
    return natural_hz * np.sqrt((-term + np.sqrt(term**2 + 4)) / 2)


def write_ac(path, frequency, value):
    np.savetxt(path, np.stack([frequency, value.real, value.imag], axis=1))


GRID = np.logspace(3, 8, 201)


@pytest.mark.parametrize("natural_hz, quality, gain", [(1.3e6, 0.6, 0.9), (95e3, 0.75, 1.05), (1.0e6, 0.7071, 1.0)])
def test_response_known_corner(natural_hz, quality, gain):
    found = response.measure(GRID, lowpass(GRID, natural_hz, quality, gain))
    assert found["fc_hz"] == pytest.approx(corner_of(natural_hz, quality), rel=2e-3)
    assert found["q"] == pytest.approx(quality, rel=3e-3)
    assert found["f0_hz"] == pytest.approx(natural_hz, rel=3e-3)
    assert found["gain_db"] == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_response_far_pole_moves_q_little():
    found = response.measure(GRID, lowpass(GRID, 1e6, 0.707, 1, extra_pole_hz=400e6))
    assert found["q"] == pytest.approx(0.707, rel=5e-3)


def test_response_tells_q_apart():
    low = response.measure(GRID, lowpass(GRID, 1e6, 0.69, 1))["q"]
    high = response.measure(GRID, lowpass(GRID, 1e6, 0.72, 1))["q"]
    assert low == pytest.approx(0.69, abs=1e-3) and high == pytest.approx(0.72, abs=1e-3)


def test_response_gain_of_two_is_six_db():
    assert response.measure(GRID, lowpass(GRID, 1e6, 0.707, 2))["gain_db"] == pytest.approx(6.0206, abs=0.01)


def test_response_refuses_inverted_sign():
    with pytest.raises(MeasureError):
        response.measure(GRID, -lowpass(GRID, 1e6, 0.707, 1))


def test_response_refuses_start_near_corner():
    grid = np.logspace(5.5, 7, 50)
    with pytest.raises(MeasureError):
        response.measure(grid, lowpass(grid, 1e6, 0.707, 1))


def test_response_command(tmp_path):
    write_ac(tmp_path / "h.txt", GRID, lowpass(GRID, 1.02e6, 0.707, 1))
    done = run("response", tmp_path / "h.txt")
    assert done.returncode == 0
    assert figures(done.stdout)["fc_hz"] == pytest.approx(corner_of(1.02e6, 0.707), rel=2e-3)


def test_response_prints_dominant_pair_beside_plain_fit(tmp_path):
    value = lowpass(GRID, 1e6, 1.3066, 1, extra_pole_hz=60e6) / (1 + 1j * GRID / 150e6)
    write_ac(tmp_path / "h.txt", GRID, value)
    done = run("response", tmp_path / "h.txt")
    assert done.returncode == 0
    names = [line.split("=")[0].strip() for line in done.stdout.splitlines()]
    assert names == ["fc_hz", "gain_db", "q", "f0_hz", "q_dominant", "f0_dominant_hz"]
    found = figures(done.stdout)
    assert found["q"] / 1.3066 - 1 > 0.05
    assert found["q_dominant"] == pytest.approx(1.3066, rel=2e-3)
    assert found["f0_dominant_hz"] == pytest.approx(1e6, rel=2e-3)


def test_response_plain_figures_kept(tmp_path):
    value = lowpass(GRID, 95e3, 0.75, 1.05, extra_pole_hz=15e6)
    assert list(response.measure(GRID, value)) == ["fc_hz", "gain_db", "q", "f0_hz"]
    write_ac(tmp_path / "h.txt", GRID, value)
    done = run("response", tmp_path / "h.txt")
    # Printed by response.py of a9b8ce8, before the dominant pair was added
    assert done.stdout.splitlines()[:4] == ["fc_hz = 100392", "gain_db = 0.423893", "q = 0.757957", "f0_hz = 94601.4"]


@pytest.mark.parametrize("name", ["garbled_ac.txt", "absent.txt"])
def test_response_bad_input_fails(name):
    done = run("response", CASES / name)
    assert done.returncode != 0 and "=" not in done.stdout


# ============================================================================
# Harmonic distortion
# ============================================================================
def sine_record(frequency, harmonics, step=5e-9, length=35e-6):
    time = np.arange(0, length, step)
    value = 0.25 * np.sin(2 * np.pi * frequency * time) + 0.02 * np.exp(-time / 1e-6)
    for order, level_dbc in harmonics.items():
        value += 0.25 * 10 ** (level_dbc / 20) * np.sin(2 * np.pi * order * frequency * time + 0.3 * order)
    return time, value


def test_distortion_planted_harmonics():
    time, value = sine_record(100e3, {2: -60, 3: -65})
    found, amplitude = distortion.thd(time, value, 100e3, 2)
    assert found == pytest.approx(10 * np.log10(10**-6 + 10**-6.5), abs=0.05)
    assert amplitude == pytest.approx(0.25, rel=1e-3)


def test_distortion_level_is_power_not_amplitude():
    time, value = sine_record(100e3, {2: -40})
    assert distortion.thd(time, value, 100e3, 2)[0] == pytest.approx(-40, abs=0.05)


def test_distortion_orders_of_harmonics():
    low = distortion.thd(*sine_record(100e3, {2: -70, 5: -50}), 100e3, 2)[0]
    high = distortion.thd(*sine_record(100e3, {2: -50, 5: -70}), 100e3, 2)[0]
    assert low == pytest.approx(high, abs=0.05) and low == pytest.approx(-49.96, abs=0.05)


def test_distortion_refuses_short_record():
    time, value = sine_record(100e3, {}, length=15e-6)
    with pytest.raises(MeasureError):
        distortion.thd(time, value, 100e3, 2)


def test_distortion_refuses_coarse_step():
    time, value = sine_record(100e3, {}, step=200e-9)
    with pytest.raises(MeasureError):
        distortion.thd(time, value, 100e3, 2)


def test_distortion_command(tmp_path):
    time, value = sine_record(100e3, {3: -72})
    np.savetxt(tmp_path / "t.txt", np.stack([time, value], axis=1))
    done = run("distortion", tmp_path / "t.txt", "--frequency", 100e3)
    assert done.returncode == 0
    assert figures(done.stdout)["thd_dbc"] == pytest.approx(-72, abs=0.05)


@pytest.mark.parametrize("name", ["short_row_tran.txt", "garbled_ac.txt", "absent.txt"])
def test_distortion_bad_input_fails(name):
    done = run("distortion", CASES / name, "--frequency", 100e3)
    assert done.returncode != 0 and "=" not in done.stdout


# ============================================================================
# Loop gain by Tian probe
# ============================================================================
LOOP_GRID = np.logspace(3, 10, 400)


def driver_and_load(frequency, dc_gain, first_pole_hz, second_pole_hz):
    """A driver E = -H vy with source impedance Zs into a load Zl; the true loop gain is H Zl / (Zs + Zl)."""
    s = 2j * np.pi * frequency
    gain = dc_gain / ((1 + s / (2 * np.pi * first_pole_hz)) * (1 + s / (2 * np.pi * second_pole_hz)))
    source = 300 + s * 1e-9
    load = 1 / (1 / 20e3 + s * 2e-12)
    ratio = source / load
    vy = 1 / (1 + gain + ratio)
    vx = vy - 1
    node = 1 / (1 / load + (gain + 1) / source)
    ix = node * (1 + gain) / source
    iy = node / load
    return (vx, vy, ix, iy), gain * load / (source + load)


def margin_of(frequency, gain):
    fine = np.logspace(np.log10(frequency[0]), np.log10(frequency[-1]), 200001)
    magnitude = np.interp(np.log(fine), np.log(frequency), np.abs(gain))
    phase = np.interp(np.log(fine), np.log(frequency), np.degrees(np.unwrap(np.angle(gain))))
    return 180 + phase[np.argmax(magnitude < 1)]


@pytest.mark.parametrize("second_pole_hz", [150e6, 400e6])
def test_loop_known_margin(second_pole_hz):
    probes, true_gain = driver_and_load(LOOP_GRID, 1000, 100e3, second_pole_hz)
    assert np.allclose(loop.loop_gain(*probes), true_gain, rtol=1e-9)
    found, _ = loop.phase_margin(LOOP_GRID, loop.loop_gain(*probes))
    assert found == pytest.approx(margin_of(LOOP_GRID, true_gain), abs=0.3)


def test_loop_margins_differ_by_pole():
    near = loop.phase_margin(LOOP_GRID, loop.loop_gain(*driver_and_load(LOOP_GRID, 1000, 100e3, 100e6)[0]))[0]
    far = loop.phase_margin(LOOP_GRID, loop.loop_gain(*driver_and_load(LOOP_GRID, 1000, 100e3, 1e9)[0]))[0]
    assert far - near > 20


def test_loop_swapped_current_probe_is_wrong():
    (vx, vy, ix, iy), true_gain = driver_and_load(LOOP_GRID, 1000, 100e3, 300e6)
    assert not np.allclose(loop.loop_gain(vx, vy, -ix, iy), true_gain, rtol=1e-3)


def test_loop_refuses_gain_below_one():
    probes, _ = driver_and_load(LOOP_GRID, 0.5, 100e3, 300e6)
    with pytest.raises(MeasureError):
        loop.phase_margin(LOOP_GRID, loop.loop_gain(*probes))


def test_loop_command(tmp_path):
    (vx, vy, ix, iy), true_gain = driver_and_load(LOOP_GRID, 1000, 100e3, 300e6)
    np.savetxt(tmp_path / "v.txt", np.stack([LOOP_GRID, vx.real, vx.imag, LOOP_GRID, vy.real, vy.imag], axis=1))
    np.savetxt(tmp_path / "i.txt", np.stack([LOOP_GRID, ix.real, ix.imag, LOOP_GRID, iy.real, iy.imag], axis=1))
    done = run("loop", tmp_path / "v.txt", tmp_path / "i.txt", "--name", "pm_dm_deg")
    assert done.returncode == 0
    assert figures(done.stdout)["pm_dm_deg"] == pytest.approx(margin_of(LOOP_GRID, true_gain), abs=0.3)


def test_loop_bad_input_fails(tmp_path):
    done = run("loop", CASES / "garbled_ac.txt", CASES / "garbled_ac.txt", "--name", "pm_dm_deg")
    assert done.returncode != 0 and "=" not in done.stdout


# ============================================================================
# Gain at a given frequency
# ============================================================================
def butterworth4(frequency, corner_hz):
    return 1 / np.sqrt(1 + (frequency / corner_hz) ** 8)


def test_gain_at_ten_times_the_corner():
    grid = np.logspace(3, 8, 201)
    assert response.gain_at(grid, butterworth4(grid, 1e6), 10e6) == pytest.approx(-80.0, abs=0.05)
    assert response.gain_at(grid, butterworth4(grid, 1e6), 5e6) == pytest.approx(-55.9, abs=0.1)


def test_gain_at_interpolates_in_log_frequency():
    # Five points a decade: on the -80 dB/decade skirt the gain is straight in
    # log frequency, and a straight line in frequency reads about 1 dB high
    grid = np.logspace(3, 8, 26)
    assert response.gain_at(grid, butterworth4(grid, 1e6), 5e6) == pytest.approx(-55.9, abs=0.1)


def test_gain_at_outside_the_sweep_fails():
    grid = np.logspace(3, 7, 161)
    with pytest.raises(MeasureError):
        response.gain_at(grid, butterworth4(grid, 1e6), 2e7)
