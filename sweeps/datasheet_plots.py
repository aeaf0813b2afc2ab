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
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2))
    for column, bench, title, design_hz in ((0, "ac_high", "High range", 1e6), (1, "ac_low", "Low range", 1e5)):
        full, zoom = axes[0][column], axes[1][column]
        for corner, label in CORNERS.items():
            frequency, (gain,) = complex_columns(RUNS / f"betony.sim.{bench}/spec/{bench}/{corner}/response.txt", 1)
            corner_hz = measure(frequency, gain)["fc_hz"]
            magnitude = 20 * np.log10(np.abs(gain))
            full.semilogx(frequency, magnitude, label=f"{label}: {corner_hz / 1e3:.1f} kHz")
            zoom.semilogx(frequency, magnitude)
        full.set_title(title, fontsize=10)
        full.set_ylim(-60, 5)
        full.legend(fontsize=7, loc="lower left")
        zoom.set_xlim(design_hz / 2, design_hz * 2)
        zoom.set_ylim(-8, 1)
        zoom.axhline(-3.0103, color="gray", linewidth=0.5, linestyle="--")
        zoom.set_xlabel("Frequency (Hz)")
        for axis in (full, zoom):
            axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("Gain (dB)")
    axes[1][0].set_ylabel("Gain near the corner (dB)")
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
