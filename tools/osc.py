#!/usr/bin/env python3
"""The whole oscillator in plain ngspice with the kit's models, as an integrator runs it."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_print  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ["res_xhigh_tc", "rdac", "ref", "chg", "cmp", "buf", "core", "osc32k"]
FIGURES = ["freq_khz", "power_nw"]
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class RunError(RuntimeError):
    pass


def deck(bench_text, pdk_root, corner="tt", temp=27.0, netlists=None):
    """The bench with the kit's models and every netlist in place of its own includes."""
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RunError(f"no sky130A models at {library}")
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip():
        raise RunError("the bench has no title line")
    paths = netlists or [ROOT / "netlist" / f"{name}.spice" for name in NETLISTS]
    if missing := [str(path) for path in paths if not Path(path).is_file()]:
        raise RunError(f"missing netlist {', '.join(missing)}")
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], f'.lib "{library}" {corner}', f".temp {temp:g}",
                      *(f'.include "{path}"' for path in paths), *body]) + "\n"


def run(bench, folder, pdk_root, figures=FIGURES, timeout=600):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck(Path(bench).read_text(), pdk_root))
    log = folder / "run.log"
    try:
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise RunError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise RunError(f"ngspice ran past {timeout} s") from None
    if done.returncode != 0:
        raise RunError(f"ngspice exited with {done.returncode} (see {log})")
    try:
        return read_print(log, figures)
    except MeasureError as error:
        raise RunError(f"{error} (see {log})") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", default=str(ROOT / "benches" / "osc.sp"))
    parser.add_argument("--out", default=str(ROOT / "build" / "osc"))
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("osc: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        values = run(arguments.bench, Path(arguments.out), pdk_root)
    except (RunError, OSError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
