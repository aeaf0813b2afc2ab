# ----------------------------------------------------------------------------
# test_logic_figures.py   tests of the logic bench's reading of its runs
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

import logic  # noqa: E402


def write(folder, text):
    (folder / "logic_rtl.log").write_text(text)


NOISY = "noisy_calibrations = 64\nnoisy_errors = 8\n"


def test_figures_of_a_whole_run(tmp_path):
    write(tmp_path, "FAIL rc 1.0: code 3 against 7 to 7\nchecks = 515\nfailures = 1\nunknown_outputs = 4\n"
          + NOISY)
    assert logic.figures("rtl", tmp_path) == {"checks": 515, "failures": 1, "unknown_outputs": 4,
                                               "noisy_calibrations": 64, "noisy_errors": 8,
                                               "noisy_error_pct": 12.5}


@pytest.mark.parametrize("text", [
    "checks = 515\nfailures = 0\n" + NOISY,
    "checks = 515\nfailures = 0\nfailures = 2\nunknown_outputs = 0\n" + NOISY,
    "checks = 515\nfailures = none\nunknown_outputs = 0\n" + NOISY,
    "checks = 515\nfailures = 0\nunknown_outputs = 0\nnoisy_calibrations = 64\n",
    "checks = 515\nfailures = 0\nunknown_outputs = 0\nnoisy_calibrations = 0\nnoisy_errors = 0\n",
    "",
])
def test_figures_of_a_cut_or_garbled_run_fail(tmp_path, text):
    write(tmp_path, text)
    with pytest.raises(logic.BenchError):
        logic.figures("rtl", tmp_path)


def test_figures_of_a_missing_run_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.figures("gates", tmp_path)
