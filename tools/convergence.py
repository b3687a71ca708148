#!/usr/bin/env python3
"""Period of the whole oscillator against the time step and tolerance of the trim bench's transients."""

import argparse
import concurrent.futures
import json
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import tables  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "convergence"

# name, process, passive corner, temperature and supply
CORNERS = {
    "tt": ("tt", "typical", 27.0, 1.8),
    "ss_cold": ("ss", "high", 0.0, 1.62),
    "ff_hot": ("ff", "low", 70.0, 1.98),
}
REFERENCE = (1e-9, 1e-6)
CASES = [(step, reltol) for step in (10e-9, 20e-9) for reltol in (1e-4, 1e-5, 1e-6)]
STOP = 1.0e-3
LATE_PERIODS = 6
LIMIT_PPM = 100.0


def cells_netlist(folder, replace=None, top=None):
    """The trim bench's cells (or the cells named in top) and the project's cells under them, once
    each, in one file, with any cell's file replaced."""
    replace = replace or {}
    if top is None:
        config = tomllib.loads((ROOT / "signoff" / "osc32k.toml").read_text())
        top = next(entry["cell"] for entry in config["bench"] if entry["name"] == "trim")
    cells = list(top)
    for cell in cells:
        for line in trim.statements((ROOT / "netlist" / f"{cell}.spice").read_text()):
            name = trim.instance(line)[2] if line.lower().startswith("x") else ""
            if name and name not in cells and (ROOT / "netlist" / f"{name}.spice").is_file():
                cells.append(name)
    path = folder / "cells.spice"
    path.write_text("\n".join(Path(replace.get(cell, ROOT / "netlist" / f"{cell}.spice")).read_text() for cell in cells))
    return path


def header(folder, corner):
    process, passive, temp, vdd = CORNERS[corner]
    path = folder / f"header_{corner}.spice"
    lines = [*tables.model_lines(process, passive), ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def label(corner, step, reltol):
    return f"{corner}_{step * 1e9:g}ns_{reltol:g}"


def run_case(folder, corner, step, reltol, cells):
    """Mean periods of the trim's two windows and of the last periods before the stop time."""
    _, _, temp, vdd = CORNERS[corner]
    name = label(corner, step, reltol)
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    design = trim.Design.load(header(work, corner), cells, ROOT)
    session = trim.Session(design, work, "case", options=[f"reltol={reltol:g}"])
    session.tran("clk", trim.Point(temp, vdd, trim.PROBE_CODE), STOP, max_step=step)
    began = time.monotonic()
    session.run()
    seconds = time.monotonic() - began

    data = measure.read_wrdata(work / "clk.txt", ["v(clk)"])
    edges = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    settled = edges[edges >= trim.SETTLE_TIME]
    if settled.size < 2 * trim.PERIODS + 1 or edges.size < LATE_PERIODS + 1:
        raise trim.TrimError(f"{name}: too few rising edges of clk before {STOP * 1e3:g} ms")
    first = (settled[trim.PERIODS] - settled[0]) / trim.PERIODS
    second = (settled[2 * trim.PERIODS] - settled[trim.PERIODS]) / trim.PERIODS
    late = (edges[-1] - edges[-1 - LATE_PERIODS]) / LATE_PERIODS
    return {"corner": corner, "step": step, "reltol": reltol, "seconds": seconds,
            "window": (first + second) / 2, "creep_ppm": (second / first - 1) * 1e6, "late": late}


def table(results):
    lines = ["| corner | max step (ns) | reltol | trim windows (us) | off (ppm) | late (us) | off (ppm) "
             "| window creep (ppm) | run time (s) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        reference = next(row for row in results if row["corner"] == corner and (row["step"], row["reltol"]) == REFERENCE)
        for row in sorted((row for row in results if row["corner"] == corner), key=lambda row: (row["step"], row["reltol"])):
            window_ppm = (row["window"] / reference["window"] - 1) * 1e6
            late_ppm = (row["late"] / reference["late"] - 1) * 1e6
            lines.append(f"| {corner} | {row['step'] * 1e9:g} | {row['reltol']:g} | {row['window'] * 1e6:.4f} "
                         f"| {window_ppm:+.0f} | {row['late'] * 1e6:.4f} | {late_ppm:+.0f} | {row['creep_ppm']:+.0f} "
                         f"| {row['seconds']:.0f} |")
    return "\n".join(lines)


def cheapest(results, cases=CASES):
    """The case of least run time whose periods at every corner lie within LIMIT_PPM of the reference."""
    good = []
    for case in cases:
        rows = [row for row in results if (row["step"], row["reltol"]) == case]
        references = {row["corner"]: row for row in results if (row["step"], row["reltol"]) == REFERENCE}
        if all(abs(row[key] / references[row["corner"]][key] - 1) * 1e6 <= LIMIT_PPM
               for row in rows for key in ("window", "late")):
            good.append((sum(row["seconds"] for row in rows), case))
    return min(good)[1] if good else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--table", action="store_true", help="print the table of the last run again")
    parser.add_argument("--core", type=Path, help="a drawn core's extracted netlist in place of netlist/core.spice")
    parser.add_argument("--case", action="append", default=[], metavar="NS,RELTOL",
                        help="only these cases besides the reference, such as 20,1e-5")
    arguments = parser.parse_args()
    folder = arguments.out.resolve()
    if arguments.table:
        record = json.loads((folder / "results.json").read_text())
        commit, results = record["commit"], record["results"]
        cases = [tuple(case) for case in record.get("cases", CASES)]
    else:
        folder.mkdir(parents=True, exist_ok=True)
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        cells = cells_netlist(folder, {"core": arguments.core.resolve()} if arguments.core else None)
        try:
            cases = [(float(step) * 1e-9, float(reltol)) for step, reltol in (case.split(",") for case in arguments.case)]
        except ValueError:
            print(f"convergence: a case is NS,RELTOL, not {' '.join(arguments.case)}", file=sys.stderr)
            return 2
        cases = cases or CASES

        # the slow reference cases first, so that the pool stays full
        jobs = [(corner, *REFERENCE) for corner in CORNERS] + [(corner, *case) for corner in CORNERS for case in cases]
        try:
            with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
                results = list(pool.map(lambda job: run_case(folder, *job, cells), jobs))
        except (trim.TrimError, measure.MeasureError, OSError) as error:
            print(f"convergence: {error}", file=sys.stderr)
            return 1
        (folder / "results.json").write_text(json.dumps({"commit": commit, "core": str(arguments.core or "schematic"),
                                                         "cases": cases, "results": results}, indent=1))
    print(f"commit {commit}, code {trim.PROBE_CODE}, stop {STOP * 1e3:g} ms, reference {REFERENCE[0] * 1e9:g} ns "
          f"at reltol {REFERENCE[1]:g}")
    print(table(results))
    case = cheapest(results, cases)
    print(f"cheapest case within {LIMIT_PPM:g} ppm at every corner: "
          + (f"{case[0] * 1e9:g} ns at reltol {case[1]:g}" if case else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
