#!/usr/bin/env python3
"""Runs the controller's Icarus cases and prints their failures and unknown outputs as figures."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl/hesfir_ctrl.sv", ROOT / "tests/ctrl/hesfir_ctrl_tb.sv"]

# reset released 0.1 ns either side of a CLK edge, FRAME skewed either way, one CLK runt
CASES = {
    "plain": [],
    "release_early": ["+release=149.9"],
    "release_late": ["+release=150.1"],
    "frame_early": ["+skew=-0.5"],
    "frame_late": ["+skew=0.5"],
    "runt": ["+runt=6"],
}


def figures(text):
    found = dict(re.findall(r"(?m)^(checks|failures|unknown_outputs) = (\d+)$", text))
    if set(found) != {"checks", "failures", "unknown_outputs"}:
        raise RuntimeError("the testbench did not print checks, failures and unknown_outputs")
    return {name: int(value) for name, value in found.items()}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="ctrlsim."))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "hesfir_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], check=True)
    failures = unknown = checks = 0
    for name, arguments in CASES.items():
        done = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=300)
        (folder / f"{name}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise RuntimeError(f"case {name}: vvp exited {done.returncode}")
        result = figures(done.stdout)
        if result["checks"] < 100:
            raise RuntimeError(f"case {name}: only {result['checks']} checks ran")
        print(f"case {name}: {result['checks']} checks, {result['failures']} failed, {result['unknown_outputs']} unknown")
        checks += result["checks"]
        failures += result["failures"]
        unknown += result["unknown_outputs"]
    print(f"schedule_checks = {checks}")
    print(f"schedule_failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"ctrlsim: {error}", file=sys.stderr)
        sys.exit(1)
