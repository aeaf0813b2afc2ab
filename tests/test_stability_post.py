# ----------------------------------------------------------------------------
# test_stability_post.py   tests of the phase margins from probe files
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches/stability_post.py"
GRID = np.logspace(5, 9.5, 91)
CODES = ("0", "63", "32")


def write_case(stem, dc_gain):
    """Probe files whose combined loop gain is two poles, at 1 kHz and 300 MHz."""
    s = 2j * np.pi * GRID
    gain = dc_gain / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 300e6)))
    # With Tv = Ti = t the probe formula gives (t - 1) / 2
    both = 2 * gain + 1
    one = np.ones_like(both)
    for suffix, first, second in (("v", -both, one), ("i", both, one)):
        columns = [GRID, first.real, first.imag, GRID, second.real, second.imag]
        np.savetxt(f"{stem}_{suffix}.txt", np.stack(columns, axis=1))
    return 20 * np.log10(abs(gain[0]))


def make_folder(folder, weakest="0_63_2_cm"):
    """Two OTAs, both ranges, three codes; one case with a tenth of the gain."""
    for hi in ("1", "0"):
        for code in CODES:
            for ota in ("1", "2"):
                for mode in ("dm", "cm"):
                    key = f"{hi}_{code}_{ota}_{mode}"
                    write_case(folder / f"loop_{key}", 1e4 if key == weakest else 1e5)


def run(folder, *options):
    return subprocess.run([sys.executable, SCRIPT, "--otas", "2", "--held-code", "32", *options],
                          capture_output=True, text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def test_every_case_printed(tmp_path):
    make_folder(tmp_path)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert len(re.findall(r"(?m)^pm_dm_deg = ", done.stdout)) == 12
    assert len(re.findall(r"(?m)^pm_cm_deg = ", done.stdout)) == 12


def test_least_start_gain_names_its_case(tmp_path):
    make_folder(tmp_path)
    done = run(tmp_path)
    line = re.search(r"(?m)^least loop gain at the first frequency: (\S+) dB at 100 kHz, (.*)$", done.stdout)
    assert line, done.stdout
    assert float(line[1]) == pytest.approx(20 * np.log10(1e4 / abs(1 + 100e3j / 1e3)), abs=0.05)
    assert line[2] == "OTA2 cm, low range, code 63"


def test_missing_probe_file_fails(tmp_path):
    make_folder(tmp_path)
    (tmp_path / "loop_1_32_2_dm_i.txt").unlink()
    done = run(tmp_path)
    assert done.returncode == 1
    assert "OTA2 dm, high range, code 32" in done.stderr
    assert done.stderr.splitlines()[-1] == "stability: 1 of 24 cases gave no margin"


def test_no_code_fails(tmp_path):
    make_folder(tmp_path)
    environment = {name: value for name, value in os.environ.items() if name != "BETONY_CODE"}
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                          env=environment | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode == 1 and "=" not in done.stdout
