#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# calibrated.py   calibration transient, then a small-signal run
# ----------------------------------------------------------------------------
"""Runs a bench in two ngspice runs at one corner and sample.

The first run powers betony up and lets the logic calibrate it. ngspice's
digital models give 0 at every operating point that follows a transient, so
the small-signal run (AC, .noise) is a second ngspice run, in which the logic
is held in reset with code_load = 1 and the calibrated code, as bench sources
(benches/hold.inc). Both runs use the same header, seed and netlist order, so
they draw the same mismatch. The second run checks that by comparing three
mismatch-dependent DC voltages with the end of the first.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = re.compile(r"libs\.tech/ngspice|\$PDK_ROOT|/models/")
SAME_VOLTS = 50e-6
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


HELD_CODE = 32


class BenchError(Exception):
    pass


def run_folder(name):
    """The run's folder, header and netlist from signoff, or None once the missing one is named."""
    try:
        return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{name}: {missing} is not set; run it from signoff", file=sys.stderr)
        return None


def inline(path, folder, seen=()):
    """A project file with its .include lines read in, $ROOT filled in and the cosim path linked."""
    path = path.resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if match and not KIT.search(match[1]):
            lines += inline(path.parent / match[1], folder, (*seen, path))
            continue
        # ngspice lowers the case of a sim_args path, so it gets a link of its own
        cosim = re.search(r'sim_args\s*=\s*\[\s*"([^"]+)"', line)
        if cosim:
            link = folder / "cosim.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(Path(cosim[1]).resolve())
            line = line.replace(cosim[1], "cosim.vvp")
        lines.append(line)
    return lines


def simulate(name, body, folder, header, netlist, params="", transient=False):
    deck = folder / f"{name}.sp"
    text = [f"* betony {name}", f".include {header}", f".include {netlist}",
            *inline(ROOT / "benches" / body, folder), params, ".end"]
    deck.write_text("\n".join(text) + "\n")
    # Messages go to their own file, so that none lands inside a printed figure
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(messages, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace") + messages.read_text(errors="replace")
    # A transient starts from zero supply, so ngspice's transient fallback for
    # its first point is harmless there. In a small-signal run it is not.
    patterns = r"^Error\b|\bfatal\b|no such vector|not converge|[Tt]imestep too small"
    failure = re.compile(patterns if transient else patterns + "|Transient op started")
    if done.returncode != 0 or any(failure.search(line) for line in text.splitlines()):
        bad = [line for line in text.splitlines() if failure.search(line)][:2]
        raise BenchError(f"{name} run failed: {' '.join(bad) or 'ngspice exit ' + str(done.returncode)}")
    return text


def value(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*({NUMBER})\s*$", text)
    if not found:
        raise BenchError(f"no line '{name} = number' in the run")
    return float(found[-1])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("body", help="include file of the second run, under benches/")
    parser.add_argument("--first", default="calibrate.inc", help="include file of the calibration run, under benches/")
    parser.add_argument("--post", default="", help="command run in the run folder after the second run")
    args = parser.parse_args(argv)
    run = run_folder("calibrated")
    if run is None:
        return 2
    folder, header, netlist = run
    try:
        first = simulate("calibrate", args.first, folder, header, netlist, transient=True)
        if value(first, "cal_done") != 1:
            raise BenchError("calibration did not finish")
        code = int(value(first, "code"))
        print(f"code = {code}")
        print(f"cal_error = {value(first, 'cal_error'):g}")
        second = simulate("small_signal", args.body, folder, header, netlist, f".param held_code={code}")
        for name in ("check_out", "check_bp", "check_vcm"):
            if abs(value(first, name) - value(second, name)) > SAME_VOLTS:
                raise BenchError(f"{name} differs between the runs, so the mismatch draws differ")
        for line in second.splitlines():
            if re.match(rf"^\w+ = {NUMBER}$", line.strip()) and not line.startswith("check_"):
                print(line.strip())
    except BenchError as error:
        print(f"calibrated: {error}", file=sys.stderr)
        return 1
    if args.post:
        done = subprocess.run(args.post, shell=True, cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(folder), "BETONY_CODE": str(code)})
        return done.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
