#!/usr/bin/env python3
"""Reachable (R, compound TC) set of the rdac at one corner, with res_xhigh_po at its model card's
TC and at the TC that ngspice gives the bare device, and the period model's drift over the whole
trim space.

As a signoff command bench (tools/trim_map.toml) it measures the rdac at the corner both ways and
writes build/trim_map/reach_CORNER.csv. With --plot it reads those tables and the trim runs of a
sign-off run (model.json and trim.json of each corner) and writes the drift tables,
doc/plots/reach.png and doc/plots/trim_map.png.
"""

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
import trim  # noqa: E402
from model.period import Model, ModelError  # noqa: E402

OUT = ROOT / "build" / "trim_map"
NOMINAL_CODE = (26, 13)
DRIFT_TEMPS = trim.DRIFT_TEMPS
CARD_PARAMETERS = ("tc1card", "tc2card")


class MapError(RuntimeError):
    pass


def bare_netlist(cells, folder):
    """A copy of the cell netlist whose res_xhigh_tc keeps the kit's body but not the card's TC."""
    text = Path(cells).read_text()
    body = re.search(r"^\.subckt res_xhigh_tc\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise MapError(f"{cells} has no subcircuit res_xhigh_tc")
    inner = body[0]
    for name in CARD_PARAMETERS:
        inner, count = re.subn(rf"^\.param {name}\s*=.*$", f".param {name} = 0", inner, flags=re.M)
        if count != 1:
            raise MapError(f"res_xhigh_tc in {cells} sets {name} {count} times, not once")
    path = Path(folder) / "cells_bare_tc.spice"
    path.write_text(text[:body.start()] + inner + text[body.end():])
    return path


def reach(rdac):
    """Rows (cp, cc, ohms at 27 C, compound TC) of every code."""
    cp, cc = (grid.ravel() for grid in np.meshgrid(np.arange(32), np.arange(32), indexing="ij"))
    return np.column_stack([cp, cc, rdac.ohms(cp, cc), rdac.compound_tc(cp, cc)])


def window(rows, share=0.01):
    """Compound TC range of the codes within share of the nominal code's resistance."""
    nominal = rows[(rows[:, 0] == NOMINAL_CODE[0]) & (rows[:, 1] == NOMINAL_CODE[1]), 2][0]
    near = np.abs(rows[:, 2] / nominal - 1) <= share
    return float(rows[near, 3].min()), float(rows[near, 3].max())


def measure_corner():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        header, cells = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        print(f"trim_map: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        folder.mkdir(parents=True, exist_ok=True)
        tables = {}
        for variant, netlist in (("card", cells), ("bare", bare_netlist(cells, folder))):
            design = trim.Design.load(header.resolve(), Path(netlist).resolve(), ROOT)
            place = folder / variant
            place.mkdir(exist_ok=True)
            tables[variant] = reach(trim.measure_rdac(design, place, corner))
    except (MapError, trim.TrimError, OSError) as error:
        print(f"trim_map: {error}", file=sys.stderr)
        return 1

    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / f"reach_{corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cp", "cc", "variant", "ohms_27c", "compound_tc_ppm"])
        for variant, rows in tables.items():
            for row in rows:
                writer.writerow([int(row[0]), int(row[1]), variant, f"{row[2]:.6g}", f"{row[3]:.6g}"])
    for variant, rows in tables.items():
        low, high = window(rows)
        print(f"{variant}_tc_window_lo = {low:.6g}")
        print(f"{variant}_tc_window_hi = {high:.6g}")
        print(f"{variant}_ohms_lo_mohm = {rows[:, 2].min() / 1e6:.6g}")
        print(f"{variant}_ohms_hi_mohm = {rows[:, 2].max() / 1e6:.6g}")
    return 0


# drift over the trim space and the plot

def drift_table(model):
    """Rows (cp, cc, cr, frequency at 27 C and 1.8 V, box drift) of every code."""
    cp, cc, cr = trim.all_codes()
    frequency = model.frequency(cp, cc, cr)
    drift = model.drift(cp, cc, cr, DRIFT_TEMPS)
    return np.column_stack([cp, cc, cr, frequency, drift])


def plot(run, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import datasheet

    models = {}
    for path in sorted(Path(run).glob("spec/trim/*/model.json")):
        corner = path.parent.name
        if "_sample_" not in corner:
            models[corner] = Model.load(path)
    if not models:
        raise MapError(f"{run} holds no model.json of a corner's trim run; run the trim bench first "
                       "(signoff run or signoff sim signoff/osc32k.toml trim)")
    OUT.mkdir(parents=True, exist_ok=True)
    summary = []
    for corner, model in models.items():
        rows = drift_table(model)
        np.savetxt(OUT / f"drift_{corner}.csv", rows, delimiter=",", fmt="%.6g",
                   header="cp,cc,cr,frequency_hz,drift_ppm_per_c", comments="")
        near = np.abs(rows[:, 3] / trim.TARGET_HZ - 1) <= 0.01
        if not near.any():
            raise MapError(f"{corner}: the model reaches no code within 1% of 32.768 kHz")
        best = rows[near][np.argmin(rows[near, 4])]
        summary.append((corner, int(near.sum()), int((rows[near, 4] <= 150).sum()), best))
        print(f"{corner}: {int(near.sum())} codes within 1% of 32.768 kHz, {int((rows[near, 4] <= 150).sum())} of them "
              f"predicted within 150 ppm/C; least predicted drift {best[4]:.1f} ppm/C at cp = {int(best[0])}, "
              f"cc = {int(best[1])}, cr = {int(best[2])}")

    tables = {}
    for path in sorted(OUT.glob("reach_*.csv")):
        with open(path) as stream:
            tables[path.stem[len("reach_"):]] = list(csv.DictReader(stream))
    if not tables:
        raise MapError(f"no reach table in {OUT}; run make trim-map, which measures the rdac at each corner")
    figure, axes = plt.subplots(1, len(tables), figsize=(2.6 * len(tables), 3.2), dpi=100, sharey=True, squeeze=False)
    for axis, (corner, rows) in zip(axes[0], sorted(tables.items())):
        for variant, colour in (("card", "tab:blue"), ("bare", "tab:orange")):
            chosen = [row for row in rows if row["variant"] == variant]
            if not chosen:
                raise MapError(f"the reach table of {corner} has no rows of the {variant} TC")
            axis.scatter([float(row["ohms_27c"]) / 1e6 for row in chosen],
                         [float(row["compound_tc_ppm"]) for row in chosen], s=1, color=colour,
                         label="card TC" if variant == "card" else "ngspice TC")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("R at 27 C (Mohm)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0][0].set_ylabel("compound TC (ppm/C)", fontsize=8)
    axes[0][0].legend(fontsize=7, markerscale=6)
    figure.tight_layout()
    Path(out).mkdir(parents=True, exist_ok=True)
    figure.savefig(Path(out) / "reach.png", metadata={"Software": None})
    plt.close(figure)

    try:
        datasheet.plot_trim_map(datasheet.Run(run, ROOT / "signoff" / "osc32k.toml"), Path(out) / "trim_map.png")
    except datasheet.DatasheetError as error:
        raise MapError(f"the trim map can't be drawn: {error}") from None
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help="draw from the reach tables and the trim runs' models")
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "osc32k"),
                        help="sign-off run whose trim runs give the models")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    arguments = parser.parse_args()
    if not arguments.plot:
        return measure_corner()
    try:
        plot(arguments.run, arguments.out)
    except (MapError, ModelError, OSError) as error:
        print(f"trim_map: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
