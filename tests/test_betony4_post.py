# ----------------------------------------------------------------------------
# test_betony4_post.py   tests of the betony4 figures
# ----------------------------------------------------------------------------
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.columns import MeasureError

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches/betony4_post.py"
spec = importlib.util.spec_from_file_location("betony4_post", SCRIPT)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

Q_CODES = (0.5000, 0.5412, 0.7071, 1.3066)


def section(frequency, natural_hz, quality, extra_hz):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * natural_hz
    return w0**2 / (s**2 + s * w0 / quality + w0**2) / (1 + s / (2 * np.pi * extra_hz))


def write(path, frequency, *vectors):
    columns = []
    for vector in vectors:
        columns += [frequency, vector.real, vector.imag]
    np.savetxt(path, np.stack(columns, axis=1))


def make_folder(folder, qualities=Q_CODES, noise=True):
    """Section and cascade files of an ideal betony4 with OTA poles at 100 f0."""
    for hi, natural_hz, start in (("1", 1e6, 3), ("0", 100e3, 2)):
        grid = np.logspace(start, start + 5, 201)
        for code, quality in enumerate(qualities):
            write(folder / f"section_{hi}_{code}.txt", grid,
                  section(grid, natural_hz, quality, 100 * natural_hz),
                  section(grid, natural_hz * 1.01, quality, 100 * natural_hz))
        cascade = section(grid, natural_hz, 1.3066, 100 * natural_hz) * section(grid, natural_hz, 0.5412, 100 * natural_hz)
        write(folder / f"cascade_{hi}.txt", grid, cascade)
    if noise:
        write_noise(folder)


def write_noise(folder, scale=1.0):
    """Flat densities of known size from 1 kHz to 1 MHz: A's OTA 60 and 80 uVrms
    (30 of it flicker), one resistor of A 20 uVrms, the comparator 1 uVrms."""
    grid = np.logspace(3, 6, 61)
    band = np.sqrt(grid[-1] - grid[0])
    names = {"onoise_m.xdut.xbiquad.xcorea.xm1.nsg13_lv_pmos": 60e-6,
             "onoise_m.xdut.xbiquad.xcorea.xm1.nsg13_lv_pmos_flicker": 30e-6,
             "onoise_m.xdut.xbiquad.xcorea.xm1.nsg13_lv_pmos_idid": 52e-6,
             "onoise_m.xdut.xbiquad.xcorea.xm2.nsg13_lv_nmos": 80e-6,
             "onoise_n.xdut.xbiquad.xseca.xr2p.xrhigh.nr1": 20e-6,
             "onoise_n.xdut.xbiquad.xseca.xr2p.xrhigh.nr1_body thermal noise": 20e-6,
             "onoise_m.xdut.xbiquad.xfront.xcomp.xm1.nsg13_lv_nmos": 1e-6}
    whole = np.sqrt(60e-6**2 + 80e-6**2 + 20e-6**2 + 1e-6**2)
    columns = [grid, np.full_like(grid, whole / band)]
    header = "frequency inoise_spectrum " + " ".join(names) + " onoise_spectrum"
    columns += [np.full_like(grid, value / band) for value in names.values()]
    columns.append(np.full_like(grid, scale * whole / band))
    table = np.stack(columns, axis=1)
    np.savetxt(folder / "noise_density.txt", table, header=header, comments="")
    (folder / "small_signal.log").write_text(f"vn_uvrms = {1e6 * whole:.4f}\n")


def run(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})


def values(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]


def test_ideal_sections_read_their_codes(tmp_path):
    make_folder(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    q_errors = values(done.stdout, "q_error_pct")
    f0_errors = values(done.stdout, "f0_error_pct")
    assert len(q_errors) == len(f0_errors) == 16
    assert max(abs(error) for error in q_errors) < 0.2
    # section A sits on 1 MHz, section B 1% above
    assert sorted(round(error) for error in f0_errors) == [0] * 8 + [1] * 8
    assert values(done.stdout, "fc_high_hz")[0] == pytest.approx(1e6, rel=3e-3)
    assert values(done.stdout, "fc_low_hz")[0] == pytest.approx(100e3, rel=3e-3)
    assert all(abs(gain) < 0.01 for gain in values(done.stdout, "gain_db"))
    assert all(stop == pytest.approx(-80, abs=1) for stop in values(done.stdout, "stop_db"))


def test_swapped_q_codes_are_seen(tmp_path):
    make_folder(tmp_path, qualities=(0.5000, 0.7071, 0.5412, 1.3066))
    done = run(tmp_path)
    q_errors = values(done.stdout, "q_error_pct")
    assert max(q_errors) == pytest.approx(100 * (0.7071 / 0.5412 - 1), abs=0.3)
    assert min(q_errors) == pytest.approx(100 * (0.5412 / 0.7071 - 1), abs=0.3)


def test_noise_split_by_block(tmp_path, capsys):
    make_folder(tmp_path)
    post.noise_split(tmp_path, post.total_noise(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "noise of section A, OTAs and bias: 100.0 uVrms, flicker 30.0 uVrms"
    assert "noise of section A, R2, R3, R4, banks and switches: 20.0 uVrms, flicker 0.0 uVrms" in lines
    assert "noise of ladder and comparator: 1.0 uVrms, flicker 0.0 uVrms" in lines
    assert len(lines) == 3
    assert not any("=" in line for line in lines)


def test_missing_noise_file_fails(tmp_path):
    make_folder(tmp_path, noise=False)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "small_signal.log" in done.stderr or "noise_density.txt" in done.stderr


def test_noise_split_that_does_not_add_up_fails(tmp_path):
    write_noise(tmp_path, scale=1.1)
    with pytest.raises(MeasureError):
        post.noise_split(tmp_path, post.total_noise(tmp_path))


def test_noise_split_against_another_total_fails(tmp_path):
    write_noise(tmp_path)
    with pytest.raises(MeasureError):
        post.noise_split(tmp_path, 2 * post.total_noise(tmp_path))


def test_garbled_noise_file_fails(tmp_path):
    write_noise(tmp_path)
    path = tmp_path / "noise_density.txt"
    path.write_text(path.read_text().replace("onoise_spectrum", "onoise_spectrum extra"))
    with pytest.raises(MeasureError):
        post.noise_split(tmp_path, post.total_noise(tmp_path))


def test_missing_section_file_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "section_0_2.txt").unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert "section_0_2.txt" in done.stderr


def test_q_error_has_its_sign(tmp_path):
    make_folder(tmp_path, qualities=[1.02 * quality for quality in Q_CODES])
    done = run(tmp_path)
    assert all(error == pytest.approx(2.0, abs=0.1) for error in values(done.stdout, "q_error_pct"))


def test_integrated_flicker_and_rising_densities():
    grid = np.logspace(3, 6, 61)
    assert post.integrated(grid, np.sqrt(1 / grid)) ** 2 == pytest.approx(np.log(1000), rel=1e-6)
    assert post.integrated(grid, np.sqrt(grid)) ** 2 == pytest.approx((1e12 - 1e6) / 2, rel=1e-6)
    assert post.integrated(grid, np.zeros_like(grid)) == 0


def test_shared_blocks_are_named():
    assert post.block_of("m.xdut.xbiquad.xfront.xcomp.xm1.nsg13_lv_nmos") == "ladder and comparator"
    assert post.block_of("m.xdut.xbiquad.xcoreb.xm1.nsg13_lv_nmos") == "section B, OTAs and bias"


# ============================================================================
# Held code, high-range sections alone
# ============================================================================
HELD = ("--range", "high", "--sections-only")


def held_folder(folder, qualities=Q_CODES):
    """The high-range section files alone, as the held-code bench writes them."""
    make_folder(folder, qualities=qualities, noise=False)
    for path in [*folder.glob("section_0_*.txt"), *folder.glob("cascade_*.txt")]:
        path.unlink()


def test_held_sections_read_the_high_range_alone(tmp_path):
    held_folder(tmp_path)
    done = run(tmp_path, *HELD)
    assert done.returncode == 0, done.stderr
    q_errors = values(done.stdout, "q_error_pct")
    assert len(q_errors) == len(values(done.stdout, "f0_error_pct")) == 8
    assert max(abs(error) for error in q_errors) < 0.2
    assert "low range" not in done.stdout
    assert not values(done.stdout, "fc_high_hz") and not values(done.stdout, "gain_db")


def test_held_sections_see_swapped_q_codes(tmp_path):
    held_folder(tmp_path, qualities=(0.5000, 0.7071, 0.5412, 1.3066))
    done = run(tmp_path, *HELD)
    assert done.returncode == 0, done.stderr
    q_errors = values(done.stdout, "q_error_pct")
    assert max(q_errors) == pytest.approx(100 * (0.7071 / 0.5412 - 1), abs=0.3)
    assert min(q_errors) == pytest.approx(100 * (0.5412 / 0.7071 - 1), abs=0.3)


def test_held_sections_missing_file_fails(tmp_path):
    held_folder(tmp_path)
    (tmp_path / "section_1_3.txt").unlink()
    done = run(tmp_path, *HELD)
    assert done.returncode != 0
    assert "section_1_3.txt" in done.stderr


def test_full_run_still_needs_every_file(tmp_path):
    held_folder(tmp_path)
    done = run(tmp_path)
    assert done.returncode != 0
    assert "section_0_0.txt" in done.stderr or "cascade_1.txt" in done.stderr


def test_unknown_range_fails(tmp_path):
    held_folder(tmp_path)
    assert run(tmp_path, "--range", "middle").returncode != 0
