#!/usr/bin/env python3
"""Writes the half-period table of tb/osc_table.sv from a period model file."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.period import BITS, ROOM, TRIM_VDD, Model, ModelError  # noqa: E402

CODES = 2 ** BITS
ENTRIES = 2 * CODES * CODES


def half_periods(model, temp=ROOM, vdd=TRIM_VDD):
    """Half-periods in ps, rounded, in the table's order {cr, cp, cc}."""
    cp, cc = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    periods = np.concatenate([np.asarray(model.period(cp, cc, cr, temp, vdd)).ravel() for cr in (0, 1)])
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ModelError(f"the model gives a period that is not positive at {temp:g} C, {vdd:g} V")
    values = np.rint(periods / 2 * 1e12).astype(np.int64)
    if values.max() >= 2 ** 32:
        raise ModelError("a half-period does not fit the table's 32 bits")
    return values


def write(path, values):
    if len(values) != ENTRIES:
        raise ValueError(f"the table holds {ENTRIES} half-periods, not {len(values)}")
    Path(path).write_text("".join(f"{int(value):x}\n" for value in values))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--temp", type=float, default=ROOM)
    parser.add_argument("--vdd", type=float, default=TRIM_VDD)
    arguments = parser.parse_args()
    try:
        write(arguments.output, half_periods(Model.load(arguments.model), arguments.temp, arguments.vdd))
    except (ValueError, OSError) as error:
        print(f"osc_model_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
