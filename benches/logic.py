#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   calibration logic against the model, RTL and gate level
# ----------------------------------------------------------------------------
"""Synthesises cal_logic onto the kit's cells with Yosys, then runs the
self-checking bench tb/logic_bench.sv around the biquad model twice in
Icarus: on the RTL and on that gate-level netlist. Prints the checks, the
failures and the unknown outputs of both runs together, and of each, and the
share of noisy calibrations that set cal_error in the worse run."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = KIT / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS = [KIT / "verilog/sg13g2_stdcell.v", KIT / "verilog/sg13g2_udp.v"]
MODEL = [ROOT / "tb/logic_bench.sv", ROOT / "model/betony_rnm.sv", ROOT / "model/biquad_rnm.sv"]
FIGURES = ("checks", "failures", "unknown_outputs")
COUNTS = FIGURES + ("noisy_calibrations", "noisy_errors")


class BenchError(Exception):
    pass


def run(command, log, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed, see {log}")
    return done.stdout


def synthesise(folder):
    netlist = folder / "cal_logic_gates.v"
    script = (f"read_liberty -lib {LIBERTY}; read_slang -D BETONY_CELLS {ROOT / 'rtl/cal_logic.sv'}; "
              f"synth -top cal_logic -flatten; dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; "
              f"opt_clean; check -assert; write_verilog -noattr {netlist}")
    run(["yosys", "-q", "-p", script], folder / "yosys.log", folder)
    text = netlist.read_text()
    if "sg13g2_dllr_1" not in text or re.search(r"\$_", text):
        raise BenchError("the netlist lacks the kit's latch or keeps an unmapped cell")
    return netlist


def start(name, sources, folder):
    vvp = folder / f"logic_{name}.vvp"
    run(["iverilog", "-g2012", "-s", "logic_bench", "-o", str(vvp), *map(str, sources)],
        folder / f"iverilog_{name}.log", folder)
    log = open(folder / f"logic_{name}.log", "w")
    return subprocess.Popen(["vvp", "-n", str(vvp)], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def figures(name, folder):
    log = folder / f"logic_{name}.log"
    if not log.is_file():
        raise BenchError(f"the {name} run left no log")
    text = log.read_text(errors="replace")
    found = {}
    for figure in COUNTS:
        match = re.findall(rf"(?m)^{figure} = (\d+)$", text)
        if len(match) != 1:
            raise BenchError(f"{name} run printed no single '{figure} = N'")
        found[figure] = int(match[0])
    if found["noisy_calibrations"] == 0:
        raise BenchError(f"the {name} run made no noisy calibration")
    found["noisy_error_pct"] = 100.0 * found["noisy_errors"] / found["noisy_calibrations"]
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"{name}: {line}", file=sys.stderr)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not LIBERTY.is_file():
            raise BenchError(f"no kit Liberty at {LIBERTY}")
        netlist = synthesise(folder)
        runs = {"rtl": start("rtl", [*MODEL, ROOT / "rtl/cal_logic.sv"], folder),
                "gates": start("gates", [*MODEL, netlist, *CELLS], folder)}
        for name, (process, log) in runs.items():
            if process.wait() != 0:
                raise BenchError(f"the {name} run exited {process.returncode}")
            log.close()
        results = {name: figures(name, folder) for name in runs}
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {sum(result[figure] for result in results.values())}")
    print(f"noisy_error_pct = {max(result['noisy_error_pct'] for result in results.values()):.2f}")
    for name, result in results.items():
        for figure in COUNTS:
            print(f"{figure}_{name} = {result[figure]}")
        print(f"noisy_error_pct_{name} = {result['noisy_error_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
