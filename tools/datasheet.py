#!/usr/bin/env python3
"""Plots and the figure table of the datasheet, from a sign-off run of osc32k."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))
from measure import read_wrdata  # noqa: E402

TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)
SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMP, TRIM_VDD = 27.0, 1.8
TARGET_HZ = 32768.0
DRIFT_CLIP = 300.0
RAMPS = {"10u": ("10 us ramp", 400e-6), "1m": ("1 ms ramp", 1.4e-3)}
EXTRACTED = "* core, extracted by Magic"
MAX_BYTES = 80_000

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})


class DatasheetError(Exception):
    pass


class Run:
    def __init__(self, folder, config=None, commit=""):
        self.folder = Path(folder).resolve()
        self.spec = self.folder / "spec"
        self.commit = commit
        if not self.spec.is_dir():
            raise DatasheetError(f"{self.spec} is missing")
        config = Path(config) if config else self.folder.parent.parent.parent / "signoff" / f"{self.folder.name}.toml"
        self.corners, self.rows = read_config(config)
        if not self.corners:
            raise DatasheetError(f"{config} names no [[corner]]")

    def title(self, text):
        return f"{text} ({self.commit})" if self.commit else text


# inputs

def read_config(path):
    """Corners and [[spec]] rows of a sign-off configuration and the files it includes."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    corners, rows = [], []
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = record.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(path.parent.parent / name)
        corners += more_corners
        rows += more_rows
    corners += record.get("corner", [])
    rows += record.get("spec", [])
    for corner in corners:
        if not {"name", "vdd", "temp"} <= set(corner):
            raise DatasheetError(f"a [[corner]] in {path} lacks its name, vdd or temp")
    return corners, rows


def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_trim(path):
    record = read_json(path)
    for name in ("frequencies", "cp", "cc", "cr"):
        if name not in record:
            raise DatasheetError(f"{path} has no {name}")
    return record


def frequencies(record, path):
    """trim.json's frequencies as {(temp, vdd): Hz}."""
    found = {}
    for key, value in record["frequencies"].items():
        match = re.fullmatch(r"\s*(-?[\d.]+) C ([\d.]+) V\s*", key)
        if not match or not isinstance(value, (int, float)) or not value > 0:
            raise DatasheetError(f"{path}: frequencies holds {key!r}: {value!r}")
        found[round(float(match[1]), 3), round(float(match[2]), 3)] = float(value)
    return found


def pick(found, temp, vdd, path):
    key = (round(temp, 3), round(vdd, 3))
    if key not in found:
        raise DatasheetError(f"{path}: frequencies has no '{temp:g} C {vdd:g} V'")
    return found[key]


def temperature_curve(found, vdd, path="trim.json"):
    """ppm from the trim point (27 C, 1.8 V) at TEMPS and the given supply."""
    reference = pick(found, TRIM_TEMP, TRIM_VDD, path)
    return np.array([(pick(found, temp, vdd, path) / reference - 1) * 1e6 for temp in TEMPS])


def supply_curve(found, temp, path="trim.json"):
    """% from 1.8 V at SUPPLIES and the given temperature."""
    reference = pick(found, temp, TRIM_VDD, path)
    return np.array([(pick(found, temp, vdd, path) / reference - 1) * 100 for vdd in SUPPLIES])


def load_model(path):
    from model.period import Model

    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return Model.load(path)


def read_values(path):
    """values.csv as {row: [(where, value, unit)]}, in the run's order."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    groups = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not begin with row,where,value,unit,netlist")
    for number, line in enumerate(lines[1:], 2):
        try:
            name, where, value, unit, _ = line
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path} line {number} is garbled: {','.join(line)}") from None
        if not name or not where or not np.isfinite(value):
            raise DatasheetError(f"{path} line {number} is garbled: {','.join(line)}")
        groups.setdefault(name, []).append((where, value, unit))
    return groups


def read_table(path):
    """table.md as a list of {column: text}."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    columns = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    rows = []
    for number, line in enumerate(lines, 1):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if number == 1 and cells == columns or number == 2 and set(line) <= set("|-"):
            continue
        if not line.startswith("|") or len(cells) != len(columns):
            raise DatasheetError(f"{path} line {number} is garbled: {line}")
        rows.append(dict(zip(columns, cells)))
    return rows


# run folders

def folder_name(where):
    return re.sub(r"[^\w.+-]", "_", where)


def run_folders(spec, bench, where):
    """The run folders behind one value: one corner, or every sample of a statistic."""
    statistic = re.fullmatch(r"(.+), \w+ of (\d+) samples", where)
    if statistic:
        folders = sorted((spec / bench).glob(folder_name(statistic[1]) + "_sample_*"))
        if len(folders) != int(statistic[2]):
            raise DatasheetError(f"{spec / bench} holds {len(folders)} sample folders for '{where}'")
        return folders
    return [spec / bench / folder_name(where)]


def netlist_kind(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines()]
    if EXTRACTED in lines:
        return "extracted"
    if any(re.match(r"\.subckt\s+core\b", line, re.I) for line in lines):
        return "schematic"
    # benches of the rdac and res_xhigh_tc hold only cells that have no layout
    if any(line.lower().startswith(".subckt") for line in lines):
        return "schematic"
    raise DatasheetError(f"{path} holds no subcircuit")


def source(spec, bench, quantity, where):
    if bench == "logic":
        return "Icarus"
    if bench == "flow":
        return "OpenROAD"
    if bench == "model" or quantity.startswith("model_"):
        return "model against " + source(spec, bench, "", where)

    # values.csv says schematic whenever one cell of the bench (the rdac) has no layout, even with
    # the core extracted, so the netlist that was simulated is read from the run's cells.spice
    kinds = {netlist_kind(folder / "cells.spice") for folder in run_folders(spec, bench, where)}
    if len(kinds) != 1:
        raise DatasheetError(f"the runs of {bench} at '{where}' mix {' and '.join(sorted(kinds))} netlists")
    return kinds.pop()


def worst_startup(groups):
    """The startup folder of the longest first cycle in values.csv."""
    if not groups.get("startup"):
        raise DatasheetError("values.csv has no startup row")
    where, _, _ = max(groups["startup"], key=lambda line: line[1])
    return where, "startup/" + folder_name(where)


# plots

def figure(columns=1):
    return plt.subplots(1, columns, figsize=(5, 3.2), dpi=100, layout="constrained", squeeze=False)


def save(fig, path):
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)
    if path.stat().st_size > MAX_BYTES:
        path.unlink()
        raise DatasheetError(f"{path.name} came out over {MAX_BYTES // 1000} kB")


def trim_corners(run):
    """(corner, trim.json path, record, frequencies) for every corner of the configuration."""
    found = []
    for corner in run.corners:
        path = run.spec / "trim" / corner["name"] / "trim.json"
        record = read_trim(path)
        found.append((corner, path, record, frequencies(record, path)))
    return found


def plot_temperature(run, path):
    fig, ((axes,),) = figure()
    modelled = False
    for corner, trim_path, record, found in trim_corners(run):
        vdd = float(corner["vdd"])
        line, = axes.plot(TEMPS, temperature_curve(found, vdd, trim_path), "o-", label=f"{corner['name']}, {vdd:g} V")
        model_path = trim_path.parent / "model.json"
        if model_path.is_file():
            model = load_model(model_path)
            code = (record["cp"], record["cc"], record["cr"])
            reference = model.frequency(*code, TRIM_TEMP, TRIM_VDD)
            predicted = [(model.frequency(*code, temp, vdd) / reference - 1) * 1e6 for temp in TEMPS]
            axes.plot(TEMPS, predicted, "--", color=line.get_color())
            modelled = True
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("frequency from 27 C, 1.8 V (ppm)")
    axes.set_title(run.title("Frequency after trim against temperature"))
    axes.grid(alpha=0.3)
    if modelled:
        axes.plot([], [], "--", color="gray", label="period model")
    axes.legend()
    save(fig, path)


def plot_supply(run, path):
    fig, ((axes,),) = figure()
    for corner, trim_path, _, found in trim_corners(run):
        temp = float(corner["temp"])
        axes.plot(SUPPLIES, supply_curve(found, temp, trim_path), "o-", label=f"{corner['name']}, {temp:g} C")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("frequency from 1.8 V (%)")
    axes.set_title(run.title("Frequency after trim against supply"))
    axes.grid(alpha=0.3)
    axes.legend()
    save(fig, path)


def plot_startup(run, path):
    where, folder = worst_startup(read_values(run.spec / "values.csv"))
    fig, axes = figure(len(RAMPS))
    for axis, (ramp, (label, span)) in zip(axes[0], RAMPS.items()):
        data = read_wrdata(run.spec / folder / f"startup_{ramp}.txt", ["v(vdd)", "v(clk)", "v(xosc.rtop)"])
        shown = data["time"] <= span
        if shown.sum() < 2:
            raise DatasheetError(f"{folder}/startup_{ramp}.txt holds nothing in its first {span * 1e6:g} us")
        time = data["time"][shown] * 1e6
        axis.plot(time, data["v(vdd)"][shown], label="vdd")
        axis.plot(time, data["v(clk)"][shown], linewidth=0.6, label="clk")
        axis.set_xlabel("time (us)")
        axis.set_title(label)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("voltage (V)")
    axes[0][0].legend(loc="lower right")
    fig.suptitle(run.title(f"Start-up at {where}"), fontsize=9)
    save(fig, path)


def plot_trim_map(run, path):
    fig, axes = figure(len(run.corners))
    for axis, (corner, trim_path, record, _) in zip(axes[0], trim_corners(run)):
        model = load_model(trim_path.parent / "model.json")
        codes = np.arange(2 ** len(model.cp[0]))
        cp, cc = np.meshgrid(codes, codes, indexing="ij")
        drift = np.minimum(model.drift(cp, cc, record["cr"], TEMPS), DRIFT_CLIP)
        frequency = model.frequency(cp, cc, record["cr"], TRIM_TEMP, TRIM_VDD)
        image = axis.pcolormesh(codes, codes, drift.T, vmin=0, vmax=DRIFT_CLIP, cmap="viridis", shading="nearest")
        axis.contour(codes, codes, frequency.T, levels=[TARGET_HZ], colors="white", linewidths=0.8)
        axis.plot(record["cp"], record["cc"], "x", color="red", markersize=7)
        axis.set_title(f"{corner['name']}, cr = {record['cr']}")
        axis.set_xlabel("cp")
    axes[0][0].set_ylabel("cc")
    fig.colorbar(image, ax=axes[0].tolist(), label=f"model drift (ppm/C, clipped at {DRIFT_CLIP:g})")
    fig.suptitle(run.title("Model drift over the trim codes"), fontsize=9)
    save(fig, path)


def plot_samples(run, path):
    for corner in run.corners:
        folders = list((run.spec / "trim").glob(f"{corner['name']}_sample_*"))
        if folders:
            break
    else:
        raise DatasheetError(f"{run.spec / 'trim'} holds no sample folders")
    folders.sort(key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    numbers = [int(folder.name.rsplit("_", 1)[1]) for folder in folders]
    values = {"alpha_opt": [], "drift_ppm_per_c": []}
    for folder in folders:
        record = read_json(folder / "trim.json")
        for name, found in values.items():
            if not isinstance(record.get(name), (int, float)):
                raise DatasheetError(f"{folder / 'trim.json'} has no {name}")
            found.append(record[name])
    fig, axes = figure(2)
    for axis, found, label in zip(axes[0], values.values(), ("alpha_opt", "drift after trim")):
        axis.bar(numbers, found)
        axis.set_xticks(numbers)
        axis.set_xlabel("sample")
        axis.set_ylabel(f"{label} (ppm/C)")
        axis.grid(axis="y", alpha=0.3)
    fig.suptitle(run.title(f"Mismatch samples at {corner['name']}"), fontsize=9)
    save(fig, path)


# figure table

def escape(text):
    return re.sub(r"([\\*`|])", r"\\\1", text)


def status(text):
    """signoff's status without "on the schematic", which it writes whenever the rdac has no
    layout; the Source column names the netlist."""
    return re.sub(r"\s+on the schematic", "", text)


def figure_rows(run):
    """One list-table line per value, the row's name, description, limit and status on its first."""
    groups = read_values(run.spec / "values.csv")
    table = read_table(run.spec / "table.md")
    config = {row.get("about", row.get("name")): row for row in run.rows}
    lines, seen = [], set()
    for entry in table:
        row = config.get(entry["Row"])
        if row is None:
            raise DatasheetError(f"table.md row '{entry['Row']}' is no [[spec]] row of the configuration")
        name, group = row["name"], groups.get(row["name"], [])
        bench, _, quantity = row.get("figure", "").partition(".")
        seen.add(name)
        worst = [index for index, (where, value, _) in enumerate(group)
                 if where == entry["Where"] and f"{value:.5g}" == entry["Worst"]]
        if group and not worst or entry["Worst"] and not group:
            raise DatasheetError(f"table.md and values.csv disagree on the worst value of {name}")
        head = [f"``{name}``", escape(entry["Row"]), escape(entry["Limit"])]
        if not group:
            known = source(run.spec, bench, quantity, "") if bench in ("logic", "flow", "model") else ""
            lines.append(head + ["", entry["Unit"], "", known, status(entry["Status"])])
        for index, (where, value, unit) in enumerate(group):
            text = f"**{value:.5g}**" if index == worst[0] else f"{value:.5g}"
            lines.append((head if index == 0 else ["", "", ""])
                         + [text, unit, escape(where), source(run.spec, bench, quantity, where), status(entry["Status"]) if index == 0 else ""])
    if stray := [name for name in groups if name not in seen]:
        raise DatasheetError(f"values.csv holds {', '.join(stray)}, which table.md lacks")
    return lines


def write_figures(run, path, label):
    rows = [["Row", "Description", "Limit", "Value", "Unit", "Where", "Source", "Status"]] + figure_rows(run)
    text = [f".. generated by tools/datasheet.py from {label}, do not edit", "",
            ".. list-table:: Figures of the sign-off run (the worst value of each row in bold)",
            "   :header-rows: 1", "   :widths: 14 34 12 8 6 12 8 10", ""]
    for row in rows:
        text += [f"   * - {row[0]}".rstrip()] + [f"     - {item}".rstrip() for item in row[1:]]
    path.write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/osc32k")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--config", type=Path, help="sign-off configuration; default RUN/../../../signoff/NAME.toml")
    parser.add_argument("--commit", default="", help="commit of the run, for the plot titles")
    arguments = parser.parse_args(argv)

    try:
        run = Run(arguments.run, arguments.config, arguments.commit)
        (arguments.out / "plots").mkdir(parents=True, exist_ok=True)
    except (DatasheetError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    label = run.folder.relative_to(ROOT) if run.folder.is_relative_to(ROOT) else run.folder
    if arguments.commit:
        label = f"the sign-off run at commit {arguments.commit} ({run.folder.name})"

    # a failed part leaves no file, so an old plot is never taken for this run's
    parts = {"plots/freq_vs_temp.png": plot_temperature, "plots/freq_vs_supply.png": plot_supply,
             "plots/startup.png": plot_startup, "plots/trim_map.png": plot_trim_map,
             "plots/samples.png": plot_samples,
             "datasheet_figures.rst": lambda run, path: write_figures(run, path, label)}
    failed = 0
    for name, make in parts.items():
        path = arguments.out / name
        path.unlink(missing_ok=True)
        try:
            make(run, path)
        except (DatasheetError, ValueError, OSError) as error:
            path.unlink(missing_ok=True)
            print(f"datasheet: {name} not written: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {path}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
