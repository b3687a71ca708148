#!/usr/bin/env python3
"""Sizing tables from ngspice sweeps of SKY130 devices: gm/ID, poly resistors, NMOS switches and starved-inverter delay."""

import argparse
import bisect
import concurrent.futures
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"

# process section, supply, temperature and passive corner of each sign-off corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "typical"),
    "ss_cold": ("ss", 1.62, 0, "high"),
    "ff_hot": ("ff", 1.98, 70, "low"),
}
TEMPS = (0, 27, 70)

MOS_DEVICES = {
    "nfet_01v8": (1, (0.15, 0.5, 1, 2, 4, 8)),
    "pfet_01v8": (-1, (0.15, 0.5, 1, 2, 4, 8)),
    "nfet_01v8_lvt": (1, (0.15, 0.5, 1, 2, 4, 8)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1, 2, 4, 8)),
}
MOS_WIDTH = 1.0
MOS_VDS = (0.2, 0.9)
MOS_STEP = 0.01

# subcircuit, width and two lengths that separate the body from the ends
RESISTORS = {
    "res_high_po": ("sky130_fd_pr__res_high_po", 0.35, (20, 60)),
    "res_xhigh_po": ("sky130_fd_pr__res_xhigh_po", 0.35, (5, 15)),
    "res_xhigh_tc": ("res_xhigh_tc", 0.35, (5, 15)),
    "res_generic_po": ("sky130_fd_pr__res_generic_po", 0.35, (100, 300)),
}
RES_TEMPS = (0, 17.5, 27, 35, 52.5, 70)
RES_CURRENT = 10e-9

SWITCH_WIDTHS = (0.42, 1, 2, 4)
SWITCH_LENGTH = 0.15
SWITCH_VDS = (0.002, 0.01, 0.054)

DELAY_CURRENTS = (2e-9, 5e-9, 10e-9, 20e-9, 50e-9)
DELAY_LOADS = (5e-15, 10e-15, 20e-15)
DELAY_SUPPLIES = (1.62, 1.8, 1.98)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class SimulationError(RuntimeError):
    pass


def junctions(width):
    """Drain and source areas and perimeters in um, since the kit scales instance sizes by 1e-6."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


# running ngspice

def model_lines(process, passive):
    """The kit's library section of a process corner with its passive corner swapped in.

    The kit pairs its res and cap corners with typical transistors only, so the section is read
    and its includes renamed, which is how sign-off builds the same corner.
    """
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), os.environ.get("PDK", "sky130A"),
                   "libs.tech/combined/sky130.lib.spice")
    if not library.is_file():
        raise SimulationError(f"no SKY130 model library at {library} (set PDK_ROOT)")
    lines = list(_section(library, process))
    if passive != "typical":
        text = "\n".join(lines).replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        lines = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}").split("\n")
    return lines


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SimulationError(f"{path.name} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(corner, temp, title):
    process, _, _, passive = CORNERS[corner]
    return "\n".join([title, *model_lines(process, passive), f".temp {temp}",
                      f'.include "{ROOT / "netlist" / "res_xhigh_tc.spice"}"'])


def control(outputs):
    """A control block that runs the deck's analysis and writes each file from its vectors."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "run"]
    lines += [f"wrdata {name} {' '.join(vectors)}" for name, vectors in outputs.items()]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(deck, outputs=()):
    """Run a deck in batch mode. Returns ({file: columns}, {measure: value}); any ngspice error fails."""
    with tempfile.TemporaryDirectory(prefix="tables-") as work:
        work = Path(work)
        (work / ".spiceinit").write_text(SPICEINIT)
        (work / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(work)}, timeout=1800)
        log = done.stdout + done.stderr
        errors = [line.strip() for line in log.splitlines() if re.match(r"\s*(Error|Fatal)\b", line, re.I)]
        if done.returncode or errors:
            raise SimulationError("ngspice failed: " + "; ".join(errors[:3] or [f"exit code {done.returncode}"]))
        return {name: read_columns(work / name) for name in outputs}, read_measures(log)


def read_columns(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, under their own names.

    A dc sweep's scale may fall (pfet gates), so the scale need only be monotonic.
    """
    try:
        columns = measure.read_wrdata(path, order="monotonic")
    except measure.MeasureError as error:
        raise SimulationError(f"{Path(path).name}: {error}") from None
    if next(iter(columns)) != "time":
        columns.pop("time")
    return {name: values.tolist() for name, values in columns.items()}


def column(columns, name):
    if name not in columns:
        raise SimulationError(f"ngspice wrote no vector {name}")
    return columns[name]


def read_measures(log):
    """{name: value} of the 'name = value' lines that .meas prints. A failed measure is None."""
    found = {}
    for line in log.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = None
    return found


# gm/ID

def mos_deck(device, corner, temp):
    sign, lengths = MOS_DEVICES[device]
    model, lines, saved = f"sky130_fd_pr__{device}", [], []
    for index, length in enumerate(lengths):
        for vds in MOS_VDS:
            tag = f"{index}_{round(vds * 1000)}"
            lines += [f"vd{tag} d{tag} 0 {sign * vds}",
                      f"x{tag} d{tag} g 0 0 {model} w={MOS_WIDTH} l={length} {junctions(MOS_WIDTH)}"]
            saved += [f"@m.x{tag}.m{model}[{quantity}]" for quantity in ("id", "gm", "gds", "cgg", "vth")]
    deck = [header(corner, temp, f"gm/ID sweep of {device}"), "vg g 0 0", *lines, f".save v(g) {' '.join(saved)}",
            f".dc vg 0 {sign * 1.8} {sign * MOS_STEP}"]
    return "\n".join(deck) + "\n" + control({"mos.txt": ["v(g)", *saved]})


def mos_rows(device, corner, temp, columns):
    """Rows from the gm/ID peak up. Below it the device is in its leakage floor, where gm/ID falls again."""
    sign, lengths = MOS_DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    for index, length in enumerate(lengths):
        for vds in MOS_VDS:
            tag = f"{index}_{round(vds * 1000)}"
            quantities = [column(columns, f"@m.x{tag}.m{model}[{name}]") for name in ("id", "gm", "gds", "cgg", "vth")]
            points = [(abs(vgs), abs(current), gm, gds, abs(cgg), abs(vth))
                      for vgs, current, gm, gds, cgg, vth in zip(column(columns, "v(g)"), *quantities) if current and gm > 0]
            if not points:
                raise SimulationError(f"{device} L = {length} conducts nowhere")
            peak = max(range(len(points)), key=lambda point: points[point][2] / points[point][1])
            for vgs, current, gm, gds, cgg, vth in points[peak:]:
                yield {"device": device, "corner": corner, "temp": temp, "l": length, "w": MOS_WIDTH, "vds": vds,
                       "vgs": round(vgs, 6), "id": current, "gm": gm, "gds": gds, "cgg": cgg, "vth": vth,
                       **figures_of_merit(current, gm, gds, cgg, MOS_WIDTH)}


def figures_of_merit(current, gm, gds, cgg, width):
    if current <= 0 or width <= 0:
        raise ValueError("figures of merit need a positive current and width")
    return {"gm_id": gm / current, "id_w": current / width, "gm_gds": gm / gds if gds > 0 else math.inf,
            "ft": gm / (2 * math.pi * cgg) if cgg > 0 else math.inf}


# poly resistors

def resistor_deck(corner):
    lines, saved = [], []
    for name, (model, width, lengths) in RESISTORS.items():
        for length in lengths:
            node = f"{name}_{length}"
            body = "" if name == "res_generic_po" else " 0"
            lines += [f"i{node} 0 {node} {RES_CURRENT}", f"x{node} {node} 0{body} {model} w={width} l={length}"]
            saved.append(f"v({node})")
    # a temperature sweep keeps one operating point a step, so a false one shows as a jump
    deck = [header(corner, 27, "poly resistors against temperature"), *lines, ".dc temp -1 71 0.5"]
    return "\n".join(deck) + "\n" + control({"res.txt": saved})


def resistor_rows(corner, columns):
    sweep = column(columns, "temp-sweep")
    for temp in RES_TEMPS:
        point = min(range(len(sweep)), key=lambda index: abs(sweep[index] - temp))
        if abs(sweep[point] - temp) > 1e-6:
            raise SimulationError(f"the resistor sweep has no point at {temp} C")
        for name, (_, width, lengths) in RESISTORS.items():
            for length in lengths:
                yield {"corner": corner, "resistor": name, "w": width, "l": length, "temp": temp,
                       "r": column(columns, f"v({name}_{length})")[point] / RES_CURRENT}


def resistor_fits(rows):
    """Per resistor and corner: body ohms per um and end ohms at 27 C, and TC1 and TC2 of each about 27 C."""
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["resistor"], row["w"]), {}).setdefault(row["temp"], {})[row["l"]] = row["r"]
    for (corner, resistor, width), by_temp in groups.items():
        body, ends = {}, {}
        for temp, by_length in by_temp.items():
            body[temp], ends[temp] = split_ends(by_length)
        tc1, tc2 = temperature_coefficients(body, 27)
        # a resistor without heads leaves rounding in place of its ends, which has no TC worth printing
        ends_tc1 = temperature_coefficients(ends, 27)[0] * 1e6 if abs(ends[27]) > 1e-3 * body[27] else ""
        yield {"corner": corner, "resistor": resistor, "w": width, "ohm_per_um": body[27], "ends_ohm": ends[27],
               "tc1_ppm": tc1 * 1e6, "tc2_ppm": tc2 * 1e6, "ends_tc1_ppm": ends_tc1}


def split_ends(by_length):
    """(ohms per um of body, ohms at zero length) from a resistor at two lengths."""
    if len(by_length) != 2:
        raise ValueError("the end and body split needs exactly two lengths")
    (short, r_short), (long, r_long) = sorted(by_length.items())
    if long == short:
        raise ValueError("the two lengths are equal")
    slope = (r_long - r_short) / (long - short)
    return slope, r_short - slope * short


def temperature_coefficients(values, reference):
    """Least-squares fit of R(T) = R0 (1 + tc1 dT + tc2 dT^2) about the reference. Returns (tc1, tc2)."""
    if reference not in values or len(values) < 3:
        raise ValueError("a TC fit needs the reference temperature and at least three points")
    base = values[reference]
    if not base:
        raise ValueError("no resistance at the reference temperature")
    points = [(temp - reference, value / base - 1) for temp, value in values.items()]
    s2, s3, s4 = (sum(x ** power for x, _ in points) for power in (2, 3, 4))
    b1, b2 = (sum(x ** power * y for x, y in points) for power in (1, 2))
    determinant = s2 * s4 - s3 * s3
    if not determinant:
        raise ValueError("the temperatures do not fix a quadratic")
    return (b1 * s4 - b2 * s3) / determinant, (s2 * b2 - s3 * b1) / determinant


# nmos switches

def switch_deck(corner, temp):
    vdd = CORNERS[corner][1]
    lines, saved = [f"vg g 0 {vdd}", "vd d 0 0"], []
    for width in SWITCH_WIDTHS:
        tag = round(width * 100)
        for state, gate in (("on", "g"), ("off", "0")):
            lines += [f"v{state}{tag} d {state}{tag} 0",
                      f"x{state}{tag} {state}{tag} {gate} 0 0 sky130_fd_pr__nfet_01v8 w={width} l={SWITCH_LENGTH} {junctions(width)}"]
            saved.append(f"i(v{state}{tag})")
    deck = [header(corner, temp, "nmos switch on and off"), *lines, f".dc vd 0 {max(SWITCH_VDS)} 0.001"]
    return "\n".join(deck) + "\n" + control({"switch.txt": ["v(d)", *saved]})


def switch_rows(corner, temp, columns):
    sweep = column(columns, "v(d)")
    for width in SWITCH_WIDTHS:
        tag = round(width * 100)
        for vds in SWITCH_VDS:
            point = min(range(len(sweep)), key=lambda index: abs(sweep[index] - vds))
            on, off = column(columns, f"i(von{tag})")[point], column(columns, f"i(voff{tag})")[point]
            if on <= 0:
                raise SimulationError(f"switch {width} um carries no current at {vds} V")
            yield {"corner": corner, "temp": temp, "vdd": CORNERS[corner][1], "w": width, "l": SWITCH_LENGTH,
                   "vds": vds, "ron": sweep[point] / on, "ioff": abs(off)}


# starved-inverter delay

def delay_deck(corner, temp, vdd):
    """One current-starved inverter a current and load, each biased by its own diode pair and loaded by the next gate."""
    lines = [f"vdd vdd 0 {vdd}", f"vin in 0 pwl(0 0 1u 0 1.1u {vdd} 61u {vdd} 61.1u 0)"]
    measures = []
    for i, current in enumerate(DELAY_CURRENTS):
        for j, load in enumerate(DELAY_LOADS):
            tag = f"{i}_{j}"
            lines += [
                f"ib{tag} vdd nb{tag} {current}",
                f"xnb{tag} nb{tag} nb{tag} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 {junctions(1)}",
                f"xnm{tag} pb{tag} nb{tag} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 {junctions(1)}",
                f"xpb{tag} pb{tag} pb{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 {junctions(1)}",
                f"xps{tag} ps{tag} pb{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 {junctions(1)}",
                f"xpi{tag} out{tag} in ps{tag} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {junctions(0.42)}",
                f"xni{tag} out{tag} in ns{tag} 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}",
                f"xns{tag} ns{tag} nb{tag} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 {junctions(1)}",
                f"xpl{tag} next{tag} out{tag} vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {junctions(0.42)}",
                f"xnl{tag} next{tag} out{tag} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 {junctions(0.42)}",
                f"cl{tag} out{tag} 0 {load}",
            ]
            half = vdd / 2
            measures += [f".meas tran fall{tag} trig v(in) val={half} rise=1 targ v(out{tag}) val={half} fall=1",
                         f".meas tran rise{tag} trig v(in) val={half} fall=1 targ v(out{tag}) val={half} rise=1"]
    deck = [header(corner, temp, "current-starved inverter delay"), *lines, *measures,
            ".tran 20n 120u", ".control", "run", ".endc", ".end", ""]
    return "\n".join(deck)


def delay_rows(corner, temp, vdd, measures):
    for i, current in enumerate(DELAY_CURRENTS):
        for j, load in enumerate(DELAY_LOADS):
            for edge in ("fall", "rise"):
                value = measures.get(f"{edge}{i}_{j}")
                if value is None or value <= 0:
                    raise SimulationError(f"{edge} delay at {current:g} A and {load:g} F was not measured")
                yield {"corner": corner, "temp": temp, "vdd": vdd, "current": current, "load": load, "edge": edge,
                       "delay": value, "k": value * current / (load * vdd)}


# jobs

def jobs(kinds):
    for corner in CORNERS:
        if "res" in kinds:
            yield "res", (corner,)
        for temp in TEMPS:
            if "mos" in kinds:
                yield from (("mos", (device, corner, temp)) for device in MOS_DEVICES)
            if "switch" in kinds:
                yield "switch", (corner, temp)
            if "delay" in kinds:
                yield from (("delay", (corner, temp, vdd)) for vdd in DELAY_SUPPLIES)


def run_job(job):
    kind, arguments = job
    if kind == "mos":
        files, _ = simulate(mos_deck(*arguments), ["mos.txt"])
        return kind, list(mos_rows(*arguments, files["mos.txt"]))
    if kind == "res":
        files, _ = simulate(resistor_deck(*arguments), ["res.txt"])
        return kind, list(resistor_rows(*arguments, files["res.txt"]))
    if kind == "switch":
        files, _ = simulate(switch_deck(*arguments), ["switch.txt"])
        return kind, list(switch_rows(*arguments, files["switch.txt"]))
    _, measures = simulate(delay_deck(*arguments))
    return kind, list(delay_rows(*arguments, measures))


def write(path, rows):
    if not rows:
        raise SimulationError(f"no rows for {path.name}")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def build(kinds, out, workers):
    results = {kind: [] for kind in kinds}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        for kind, rows in pool.map(run_job, jobs(kinds)):
            results[kind] += rows
    names = {"mos": "mos.csv", "res": "resistors.csv", "switch": "switches.csv", "delay": "delay.csv"}
    for kind, rows in results.items():
        write(out / names[kind], rows)
    if "res" in results:
        write(out / "resistor_fits.csv", list(resistor_fits(results["res"])))


# reading the tables

def load(name, folder=OUT):
    """Rows of one table, numbers as floats. A missing table is an error: run make tables."""
    path = Path(folder) / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make tables")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} is empty")
    for row in rows:
        for key, value in row.items():
            try:
                row[key] = float(value)
            except (TypeError, ValueError):
                pass
    return rows


def interpolate(points, x):
    """Linear interpolation in (x, y) pairs. Outside their range is an error."""
    points = sorted(points)
    if not points or not points[0][0] <= x <= points[-1][0]:
        raise ValueError(f"{x} lies outside the table")
    index = bisect.bisect_left([point[0] for point in points], x)
    if points[index][0] == x:
        return points[index][1]
    (x0, y0), (x1, y1) = points[index - 1], points[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def lookup(rows, given, want, value, **where):
    """want where given = value, among the rows that match where (in table order), e.g. id_w at gm_id = 20.

    given must be strictly monotonic over those rows, as gm/ID is over VGS above its peak.
    """
    chosen = [row for row in rows if all(row.get(key) == target for key, target in where.items())]
    if len(chosen) < 2:
        raise ValueError(f"fewer than two rows match {where}")
    steps = [later[given] - earlier[given] for earlier, later in zip(chosen, chosen[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise ValueError(f"{given} is not monotonic over the rows that match {where}; narrow them")
    return interpolate([(row[given], row[want]) for row in chosen], value)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="mos,res,switch,delay", help="comma-separated: mos res switch delay")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args()
    kinds = [kind.strip() for kind in arguments.only.split(",") if kind.strip()]
    if unknown := set(kinds) - {"mos", "res", "switch", "delay"}:
        parser.error(f"unknown tables: {', '.join(sorted(unknown))}")
    try:
        build(kinds, arguments.out, arguments.jobs)
    except (SimulationError, ValueError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
