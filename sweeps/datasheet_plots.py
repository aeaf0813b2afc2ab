#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py   AC and calibration plots of the datasheet
# ----------------------------------------------------------------------------
"""Draws doc/ac_response.png from the calibrated ac_high and ac_low runs at
the three corners, and doc/calibration_transient.png from the calibration
trace at tt (make datasheet-plots runs both first)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.columns import complex_columns, read  # noqa: E402
from measure.response import measure  # noqa: E402

CORNERS = {"tt": "tt, 1.2 V, 27 C", "slow_cold": "ss, 1.08 V, -40 C", "fast_hot": "ff, 1.32 V, 85 C"}
RUNS = ROOT / "build/signoff"


def ac_plot():
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, bench, title in zip(axes, ("ac_high", "ac_low"), ("High range", "Low range")):
        for corner, label in CORNERS.items():
            frequency, (gain,) = complex_columns(RUNS / f"betony.sim.{bench}/spec/{bench}/{corner}/response.txt", 1)
            corner_hz = measure(frequency, gain)["fc_hz"]
            axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=f"{label}: {corner_hz / 1e3:.1f} kHz")
        axis.set_title(title, fontsize=10)
        axis.set_xlabel("Frequency (Hz)")
        axis.set_ylim(-60, 5)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("Gain (dB)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/ac_response.png", dpi=90)


def trace_plot():
    table = read(RUNS / "datasheet.sim.calibration_trace/spec/calibration_trace/tt/trace.txt", 4)
    time_us = table[:, 0] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4), sharex=True)
    top.plot(time_us, table[:, 1], linewidth=0.6)
    top.axhline(0.4, color="gray", linewidth=0.5, linestyle="--")
    top.set_ylabel("outp - outn (V)")
    top.grid(True, linewidth=0.3)
    bottom.step(time_us, np.round(table[:, 3]), where="post", linewidth=0.8)
    bottom.set_ylabel("code")
    bottom.set_xlabel("Time (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/calibration_transient.png", dpi=90)


if __name__ == "__main__":
    ac_plot()
    trace_plot()
