#!/usr/bin/env python3
"""Counts trim_search output bits that are X or Z after reset, with the inputs at X, Z, 0 and 1."""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset_test.sv"
RTL = ROOT / "rtl" / "trim_search.sv"
PHASES = ("x", "z", "0", "1")
TIMEOUT = 120


class ResetTestError(Exception):
    pass


def parse(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"phase (\S+) unknown (\d+)", line.strip())
        if match:
            if match.group(1) in found:
                raise ResetTestError(f"phase {match.group(1)} reported twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in PHASES if name not in found]
    if missing:
        raise ResetTestError(f"no result for phase {', '.join(missing)}")
    if "reset_test end" not in text:
        raise ResetTestError("simulation did not reach its end")
    return sum(found[name] for name in PHASES)


def run(rtl=RTL, bench=BENCH):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory(prefix="reset_test_") as folder:
        image = Path(folder) / "reset_test.vvp"
        command = ["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(bench), str(rtl)]
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        if result.returncode != 0:
            raise ResetTestError(f"compile failed:\n{result.stdout}{result.stderr}")
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT)
        if result.returncode != 0:
            raise ResetTestError(f"simulation failed:\n{result.stdout}{result.stderr}")
        return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    arguments = parser.parse_args()
    try:
        unknown = run(arguments.rtl)
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 2
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
