#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py   block benches, biquad model and transistor AC at one corner
# ----------------------------------------------------------------------------
"""Measures the model's parameters on the blocks at the corner under test,
runs the real-number model on a set of sines in both ranges, and compares its
corner, pole frequency and pole Q with the transistor AC at the same code.

OTA gain, bandwidth, second pole and input capacitance are taken in place,
from the filter's own AC run: the ratio of each OTA's output to its summing
node, and the current into its inputs. The OTA's output impedance acts
through that ratio, since its load in the filter is the network itself; it
is printed from a second AC run that drives current into the outputs.
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from calibrated import HELD_CODE, BenchError, run_folder, simulate  # noqa: E402
from measure.columns import MeasureError, complex_columns  # noqa: E402
from measure.response import measure  # noqa: E402

# design corners of the ranges; the OTA fit spans ten times each
CORNER_HZ = {1: 1e6, 0: 1e5}
RANGE_NAME = {1: "high", 0: "low"}
SINE_STEP = {1: 2e-9, 0: 20e-9}
SINE_SETTLE = {1: 3e-6, 0: 30e-6}
# capbank.sp's design values of the trim and rounding units, not measured;
# every model run here is given them, so that C_FIXED below and the model
# use the same ones
C_UNIT = 84e-15
C_ROUND = 42e-15


def ota_fit(frequency, gain, corner_hz):
    """A0 at the lowest point, then p1 and p2 from a fit of 1/A up to ten corners."""
    a0 = abs(gain[0])
    if gain[0].real <= 0:
        raise BenchError("the OTA's in-place gain is not positive at its lowest frequency")
    span = frequency <= 10 * corner_hz
    s = 2j * np.pi * frequency[span]
    # 1/A = 1/A0 + c1 s + c2 s^2, weighted to relative error
    target = 1 / gain[span] - 1 / a0
    weight = np.abs(gain[span])
    basis = np.stack([s, s**2], axis=1) * weight[:, None]
    stacked = np.concatenate([basis.real, basis.imag])
    wanted = np.concatenate([(target * weight).real, (target * weight).imag])
    (c1, c2), *_ = np.linalg.lstsq(stacked, wanted, rcond=None)
    roots = np.roots([c2, c1, 1 / a0])
    if c1 <= 0 or c2 <= 0 or np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise BenchError(f"the OTA's in-place gain is not two real poles (c1={c1:g}, c2={c2:g})")
    p1, p2 = sorted(-roots.real)
    return {"a0": a0, "ft_hz": a0 * p1 / (2 * np.pi), "fp2_hz": p2 / (2 * np.pi)}


def input_capacitance(frequency, admittance, corner_hz):
    index = int(np.argmin(np.abs(frequency - corner_hz)))
    # the wrdata vector is half the admittance of one side
    return 2 * admittance[index].imag / (2 * np.pi * frequency[index])


def output_resistance(input_drive, output_drive):
    """Each OTA's gain A and output impedance Z from v = A x - Z i under two
    excitations (the filter input, and current into the outputs), taken at
    the lowest frequency; returns the real part of Z per OTA."""
    found = []
    for first in (0, 3):
        x_a, v_a, i_a = input_drive[first:first + 3]
        x_b, v_b, i_b = output_drive[first:first + 3]
        determinant = -x_a[0] * i_b[0] + x_b[0] * i_a[0]
        if abs(determinant) <= 1e-9 * (abs(x_a[0] * i_b[0]) + abs(x_b[0] * i_a[0])):
            raise BenchError("the two excitations of the output impedance are not independent")
        impedance = (x_a[0] * v_b[0] - x_b[0] * v_a[0]) / determinant
        found.append(float(impedance.real))
    return found


def worse_range(errors, key):
    """The range whose error of this figure is larger in size."""
    return max(("high", "low"), key=lambda name: abs(errors[f"{key}_{name}"]))


def blocks(folder):
    """R and R1 per range, and C at the held code, from the block two-ports."""
    figures = {}
    for high in (1, 0):
        frequency, (r_in, r_out, r1_in, r1_out, c_in, c_out) = complex_columns(folder / f"blocks_{high}.txt", 6)
        index = int(np.argmin(np.abs(frequency - 1e6)))
        figures[f"r_{RANGE_NAME[high]}_ohm"] = 1 / r_out[index].real
        figures[f"r1_{RANGE_NAME[high]}_ohm"] = 1 / r1_out[index].real
        figures["c_pf"] = c_out[index].imag / (2 * np.pi * frequency[index]) * 1e12
    return figures


def model_response(folder, parameters, high, name="model"):
    parameters = {"C_UNIT": C_UNIT, "C_ROUND": C_ROUND} | parameters
    overrides = ", ".join(f".{key}({value:.9g})" for key, value in parameters.items())
    (folder / "model_parameters.svh").write_text(f"`define MODEL_PARAMETERS {overrides}\n")
    vvp = folder / f"{name}_sines_{high}.vvp"
    response = folder / f"{name}_{high}.txt"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-DMODEL_PARAMETER_FILE", "-I", str(folder), "-I", str(ROOT / "tb"),
         "-o", str(vvp), str(ROOT / "model/biquad_rnm.sv"), str(ROOT / "benches/model_sines.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"model compile failed: {compile_run.stderr.strip()[:300]}")
    corner = CORNER_HZ[high]
    run = subprocess.run(
        ["vvp", "-n", str(vvp), f"+start={corner / 30:g}", f"+stop={corner * 3:g}", "+points=41",
         f"+settle={SINE_SETTLE[high]:g}", f"+step={SINE_STEP[high]:g}", f"+code={HELD_CODE}",
         f"+high={high}", f"+out={response}"],
        capture_output=True, text=True, cwd=folder)
    if run.returncode != 0 or "model_sines:" in run.stdout:
        raise BenchError(f"model run failed: {(run.stdout + run.stderr).strip()[:300]}")
    frequency, (gain,) = complex_columns(response, 1)
    return measure(frequency, gain)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)
    run = run_folder("model")
    if run is None:
        return 2
    folder, header, netlist = run
    held = f".param held_code={HELD_CODE}"
    try:
        simulate("blocks", "model_blocks.inc", folder, header, netlist, held)
        simulate("filter", "model_filter.inc", folder, header, netlist, held)
        figures = blocks(folder)
        parameters = {}
        for high in (1, 0):
            name = RANGE_NAME[high].upper()
            frequency, (_, gain_1, gain_2, input_1, input_2) = complex_columns(folder / f"filter_{high}.txt", 5)
            for ota, gain, admittance in ((1, gain_1, input_1), (2, gain_2, input_2)):
                fit = ota_fit(frequency, gain, CORNER_HZ[high])
                cin = input_capacitance(frequency, admittance, CORNER_HZ[high])
                parameters |= {f"A0_{ota}_{name}": fit["a0"], f"FT_{ota}_{name}": fit["ft_hz"],
                               f"FP2_{ota}_{name}": fit["fp2_hz"], f"CIN_{ota}_{name}": cin}
                label = f"ota{ota}_{RANGE_NAME[high]}"
                figures |= {f"{label}_a0_db": 20 * np.log10(fit["a0"]), f"{label}_ft_mhz": fit["ft_hz"] / 1e6,
                            f"{label}_fp2_mhz": fit["fp2_hz"] / 1e6, f"{label}_cin_ff": cin * 1e15}
            _, input_drive = complex_columns(folder / f"drive_{high}_input.txt", 6)
            _, output_drive = complex_columns(folder / f"drive_{high}_output.txt", 6)
            for ota, resistance in zip((1, 2), output_resistance(input_drive, output_drive)):
                figures[f"ota{ota}_{RANGE_NAME[high]}_rout_kohm"] = resistance / 1e3
            parameters[f"R_{name}"] = figures[f"r_{RANGE_NAME[high]}_ohm"]
            parameters[f"R1_{name}"] = figures[f"r1_{RANGE_NAME[high]}_ohm"]
        c_held = figures["c_pf"] * 1e-12
        parameters["C_FIXED"] = c_held - HELD_CODE * C_UNIT - C_ROUND

        errors = {}
        for high in (1, 0):
            frequency, (transistor, *_) = complex_columns(folder / f"filter_{high}.txt", 5)
            span = frequency <= 20 * CORNER_HZ[high]
            reference = measure(frequency[span], transistor[span])
            model = model_response(folder, parameters | {"STEP": SINE_STEP[high]}, high)
            label = RANGE_NAME[high]
            figures[f"fc_model_{label}_hz"] = model["fc_hz"]
            figures[f"fc_transistor_{label}_hz"] = reference["fc_hz"]
            for key in ("fc", "f0"):
                errors[f"{key}_{label}"] = 100 * (model[f"{key}_hz"] / reference[f"{key}_hz"] - 1)
            errors[f"q_{label}"] = 100 * (model["q"] / reference["q"] - 1)
            figures[f"q_model_{label}"] = model["q"]
            figures[f"q_transistor_{label}"] = reference["q"]

            # the same model with single-pole OTAs and no input capacitance
            single = {key: (1e15 if key.startswith("FP2") else 0.0) if key[:3] in ("FP2", "CIN") else value
                      for key, value in parameters.items()}
            plain = model_response(folder, single | {"STEP": SINE_STEP[high]}, high, "single_pole")
            figures[f"f0_single_pole_{label}_error_pct"] = 100 * (plain["f0_hz"] / reference["f0_hz"] - 1)
            figures[f"q_single_pole_{label}_error_pct"] = 100 * (plain["q"] / reference["q"] - 1)
        for key, value in errors.items():
            figures[f"{key}_error_signed_pct"] = value
        worse = worse_range(errors, "fc")
        figures["fc_model_hz"] = figures[f"fc_model_{worse}_hz"]
        figures["fc_transistor_hz"] = figures[f"fc_transistor_{worse}_hz"]
        for key in ("fc", "f0", "q"):
            figures[f"{key}_error_pct"] = abs(errors[f"{key}_{worse_range(errors, key)}"])
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
