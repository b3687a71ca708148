#!/usr/bin/env python3
"""Supply-dip grid of the running oscillator at one corner, as a signoff command bench.

Each grid point is one ngspice run of benches/brownout.sp with its case list replaced by
that point. Results go to build/brownout_grid/CORNER.csv.
"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "brownout.sp"
# deepest first, so that a run cut short has the worst cases
LEVELS = [0.0, 0.3, 0.6, 0.8, 1.0, 1.2, 1.4]
HOLDS = ["1u", "10u", "100u", "1m"]
RAMPS = ["100u", "1m"]
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"
FAILURE = re.compile(r"^(Error|.*Timestep too small|.*simulation\(s\) aborted)", re.M)


def grid(select=""):
    """(label, vlow, tfall, hold, trise) of every point, the 0 V dips and the slow falls and rises
    first; select "quick" keeps those, a comma-separated list of labels keeps the points named."""
    def dips(levels):
        return [(f"dip{round(level * 1000)}_hold{hold}", level, "10n", hold, "10n")
                for level in levels for hold in HOLDS]
    slow = [(f"slow{ramp}", 0.0, ramp, "100u", ramp) for ramp in RAMPS]
    deepest = min(LEVELS)
    points = dips([deepest]) + slow + dips(sorted(level for level in LEVELS if level != deepest))
    if select == "quick":
        return [point for point in points if point[1] == 0.0]
    if select:
        labels = select.split(",")
        unknown = sorted(set(labels) - {point[0] for point in points})
        if unknown:
            raise ValueError(f"no grid point named {', '.join(unknown)}")
        return [point for point in points if point[0] in labels]
    return points


def case_block(label, vlow, tfall, hold, trise):
    return "\n".join([
        "foreach case 1",
        f"  let vlow = {vlow}",
        "  let tdip = 1m",
        f"  let tfall = {tfall}",
        f"  let hold = {hold}",
        f"  let trise = {trise}",
        "  let held = 0",
        "  let vheld = 0.5",
        "  let midrail = 0",
        "  let tmid = 20u",
        f"  set name = {label}",
        ""])


def deck(header, cells, vdd, point, schematic):
    text = DECK.read_text()
    body = text[text.index(".param vdd="):]
    body = re.sub(r"^foreach case .*?(?=^  alterparam vlow)", case_block(*point), body, flags=re.M | re.S)
    if schematic:
        body = body.replace("xcore.xref_", "xcore.xref.").replace("xcore.xbuf_", "xcore.xbuf.")
    includes = [header, cells, ROOT / "netlist" / "osc32k.spice"]
    return "\n".join([f"* osc32k brownout grid, {point[0]}", *(f'.include "{path}"' for path in includes),
                      body.replace(".end\n", f".param vdd={vdd}\n.end\n")])


def run(folder, header, cells, vdd, point, schematic):
    label = point[0]
    path, log = folder / f"{label}.sp", folder / f"{label}.log"
    path.write_text(deck(header, cells, vdd, point, schematic))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, env=environment, check=False)
    text = log.read_text(errors="replace")
    if FAILURE.search(text):
        return label, "", "", "simulation failed"
    recovery = re.search(r"^brownout_recovery_us = (\S+)", text, re.M)
    settle = re.search(r"^rtop_settle_pct = (\S+)", text, re.M)
    return (label, recovery[1] if recovery else "", settle[1] if settle else "",
            "" if recovery else "no steady clk")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    arguments = parser.parse_args()
    # BROWNOUT_GRID=quick keeps the dips to 0 V and the slow ramps, BROWNOUT_GRID=a,b the points named
    try:
        points = grid(os.environ.get("BROWNOUT_GRID", ""))
    except ValueError as error:
        print(f"brownout_grid: {error}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, vdd = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_VDD"]
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"brownout_grid: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    (folder / ".spiceinit").write_text(SPICEINIT)
    schematic = re.search(r"^\.subckt ref\b", cells.read_text(), re.M | re.I) is not None

    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(lambda point: run(folder, header, cells, vdd, point, schematic), points))

    out = ROOT / "build" / "brownout_grid"
    out.mkdir(parents=True, exist_ok=True)
    name = corner if len(points) == len(grid()) else f"{corner}_part"
    with open(out / f"{name}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["case", "vlow_v", "tfall", "hold", "trise", "recovery_us", "rtop_settle_pct", "note"])
        for point, row in zip(points, rows):
            writer.writerow([row[0], *point[1:], *row[1:]])

    recovered = [float(row[1]) for row in rows if row[1]]
    failed = len(rows) - len(recovered)
    print(f"grid_points = {len(rows)}")
    print(f"grid_failures = {failed}")
    if recovered and not failed:
        print(f"grid_recovery_us = {max(recovered):g}")
    return 1 if any(row[3] == "simulation failed" for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
