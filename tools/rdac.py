#!/usr/bin/env python3
"""Write netlist/rdac.spice, a res_high_po string over a res_xhigh_tc string, sized from the tables."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tables  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BITS = 5
WIDTH = 0.35
GRID = 0.005
SHORTEST = 1.0
SWITCH_LENGTH = 0.15
SWITCH_GRID = 0.01
INVERTER = {"n": (0.42, 0.5), "p": (0.55, 1)}

# ron rises about 5% when the source sits 50 mV up, as the top of the ptat string does
SOURCE_ALLOWANCE = 1.1

# part of the fixed ptat ohms in res_generic_po, whose tc1 of +892 ppm/C raises the whole window
GENERIC = {"model": "sky130_fd_pr__res_generic_po", "fit": "res_generic_po", "node": "q"}

STRINGS = {
    "ptat": {"port": "cp", "model": "sky130_fd_pr__res_high_po", "fit": "res_high_po", "node": "p"},
    "ctat": {"port": "cc", "model": "res_xhigh_tc", "fit": "res_xhigh_tc", "node": "c"},
}


def segment_ohms(r0, fixed, lsb):
    """Ohms of the fixed part and of the segments of bits 0 to 4."""
    if r0 <= 0 or fixed <= 0 or lsb <= 0:
        raise ValueError("r0, the fixed part and the lsb must be positive")
    return r0 * fixed, [r0 * lsb * 2 ** bit for bit in range(BITS)]


def pieces(ohms, fit, longest):
    """(count, length) of equal series devices that make the given ohms, none longer than longest."""
    body = ohms - fit["ends_ohm"]
    count = max(1, math.ceil(body / fit["ohm_per_um"] / longest))
    length = round((ohms / count - fit["ends_ohm"]) / fit["ohm_per_um"] / GRID) * GRID
    if length < SHORTEST:
        raise ValueError(f"{ohms:.0f} ohm needs a length of {length:.3f} um, too short to draw")
    return count, round(length, 3)


def switch_budget(rows):
    """(worst ron times width in ohm um, worst off conductance per um at ff_hot, 70 C) of the widest tabled switch."""
    rows = [row for row in rows if row["l"] == SWITCH_LENGTH]
    if not rows:
        raise ValueError(f"the switch table has no l={SWITCH_LENGTH:g}")
    widest = max(row["w"] for row in rows)
    lowest = min(row["vds"] for row in rows)
    on = [row["ron"] * row["w"] for row in rows if row["w"] == widest and row["vds"] == lowest]
    off = [row["ioff"] / row["vds"] / row["w"] for row in rows
           if row["w"] == widest and row["corner"] == "ff_hot" and row["temp"] == 70]
    if not on or not off:
        raise ValueError("the switch table lacks the widest switch at its lowest vds or at ff_hot, 70 C")
    return max(on) * SOURCE_ALLOWANCE, max(off)


def switch_width(ohms, ron_width, share):
    """Width whose on-resistance is at most share of the segment it bypasses."""
    if not 0 < share < 1:
        raise ValueError("the on-resistance share lies between 0 and 1")
    width = math.ceil(ron_width / (share * ohms) / SWITCH_GRID - 1e-9) * SWITCH_GRID
    return round(max(width, 0.42), 2)


def leakage_share(segments, widths, off_per_um, total):
    """Shift of the total, as a share, with every switch off and leaking in parallel with its segment."""
    return sum(ohms ** 2 * off_per_um * width for ohms, width in zip(segments, widths)) / total


def device(name, top, bottom, model, length):
    body = "" if model == GENERIC["model"] else " vss"
    return f"{name} {top} {bottom}{body} {model} w={WIDTH} l={length:g}"


def generic_lines(ohms, fit, longest, top, bottom):
    count, length = pieces(ohms, fit, longest)
    lines = [f"* res_generic_po part of the fixed ptat ohms, {ohms / 1e3:.1f} k, "
             f"{fit['ohm_per_um']:.1f} ohm/um at tt, 27 C"]
    for index in range(count):
        end = bottom if index == count - 1 else f"{GENERIC['node']}{index + 1}"
        lines.append(device(f"xr{GENERIC['node']}{index}", top, end, GENERIC["model"], length))
        top = end
    return lines


def fixed_lines(string, ohms, fit, longest, top, bottom):
    count, length = pieces(ohms, fit, longest)
    node = STRINGS[string]["node"]
    lines = [f"* fixed part, {ohms / 1e3:.1f} k"]
    for index in range(count):
        end = bottom if index == count - 1 else f"{node}f{index + 1}"
        lines.append(device(f"xr{node}f{index}", top, end, STRINGS[string]["model"], length))
        top = end
    return lines


def segment_lines(string, bit, ohms, width, ron_width, fit, longest, top):
    """One bit: its segment between top and {node}{bit}, bypassed by an nmos that the code inverter drives."""
    port, node, model = STRINGS[string]["port"], STRINGS[string]["node"], STRINGS[string]["model"]
    bottom = f"{node}{bit}"
    count, length = pieces(ohms, fit, longest)
    lines = [f"* {port}{bit}, {ohms / 1e3:.2f} k, switch ron {ron_width / width:.1f} ohm worst"]
    start = top
    for index in range(count):
        end = bottom if index == count - 1 else f"{node}{bit}_{index + 1}"
        lines.append(device(f"xr{node}{bit}" + (f"_{index}" if count > 1 else ""), start, end, model, length))
        start = end
    lines.append(f"xs{node}{bit} {top} g{port}{bit} {bottom} vss sky130_fd_pr__nfet_01v8 "
                 f"w={width:g} l={SWITCH_LENGTH:g} {tables.junctions(width)}")
    return lines


def inverter_lines():
    (wn, ln), (wp, lp) = INVERTER["n"], INVERTER["p"]
    lines = []
    for string in STRINGS.values():
        for bit in range(BITS):
            pin, gate = f"{string['port']}{bit}", f"g{string['port']}{bit}"
            lines.append(f"xn{pin} {gate} {pin} vss vss sky130_fd_pr__nfet_01v8 w={wn:g} l={ln:g} {tables.junctions(wn)}")
            lines.append(f"xp{pin} {gate} {pin} vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l={lp:g} {tables.junctions(wp)}")
    return lines


def netlist(r0, split, share, longest, fits, switch_rows, command, generic=0.0):
    """The netlist text. split maps ptat and ctat to (fixed, lsb) as shares of r0, and generic is the
    share of r0 that the ptat fixed part builds in res_generic_po."""
    if not 0 <= generic < split["ptat"][0]:
        raise ValueError("the res_generic_po share lies between 0 and the ptat fixed part")
    ron_width, off_per_um = switch_budget(switch_rows)
    parts = {string: segment_ohms(r0, *split[string]) for string in STRINGS}
    widths = {string: [switch_width(ohms, ron_width, share) for ohms in parts[string][1]] for string in STRINGS}
    top_total = sum(fixed + sum(segments) for fixed, segments in parts.values())
    leakage = leakage_share([ohms for _, segments in parts.values() for ohms in segments],
                            [width for string in STRINGS for width in widths[string]], off_per_um, top_total)
    if leakage > 5e-4:
        raise ValueError(f"off switches move the top total by {100 * leakage:.3f}%, over 0.05%")
    ports = " ".join(f"{STRINGS[string]['port']}{bit}" for string in STRINGS for bit in range(BITS))

    lines = [f"* written by {command}",
             "* trim resistor, a res_high_po string over a res_xhigh_tc string",
             f".subckt rdac vdd vss rtop {ports}", "",
             f"* Every switch has a ron of at most {100 * share:g}% of its segment at the worst row of",
             f"* build/tables/switches.csv ({ron_width:.0f} ohm um with 10% for a raised source). Ron in",
             "* proportion to the segment only scales the code, so every step stays one lsb.",
             "* l=0.15 leaks less than longer channels for the same ron. With every switch off at",
             f"* ff_hot, 70 C, leakage moves the top total by about {100 * leakage:.4f}%.", ""]
    notes = {
        "ptat": "* res_high_po string, msb at the top, where the switches leak least",
        "ctat": "* res_xhigh_tc string, card tc restored by its wrapper",
    }
    ends = {"ptat": ("rtop", "mid"), "ctat": ("mid", "vss")}
    for string, (top, bottom) in ends.items():
        fit = fits[STRINGS[string]["fit"]]
        fixed, segments = parts[string]
        lines += [notes[string],
                  f"* {fit['ohm_per_um']:.1f} ohm/um and {fit['ends_ohm']:.0f} ohm of ends at tt, 27 C, "
                  "build/tables/resistor_fits.csv", ""]
        node = top
        for bit in reversed(range(BITS)):
            lines += segment_lines(string, bit, segments[bit], widths[string][bit], ron_width, fit, longest, node) + [""]
            node = f"{STRINGS[string]['node']}{bit}"
        if string == "ptat" and generic > 0:
            lines += fixed_lines(string, fixed - r0 * generic, fit, longest, node, f"{GENERIC['node']}0") + [""]
            lines += generic_lines(r0 * generic, fits[GENERIC["fit"]], longest, f"{GENERIC['node']}0", bottom) + [""]
        else:
            lines += fixed_lines(string, fixed, fit, longest, node, bottom) + [""]

    lines += ["* code inverters, static; a high bit opens its switch and inserts the segment",
              "* small sizes in bins that the kit checks without warnings at ss and ff"]
    lines += inverter_lines()
    lines += [".ends rdac", ""]
    return "\n".join(lines)


def parser():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r0", type=float, default=5.4e6, help="ohms of R0 at tt, 27 C")
    parser.add_argument("--ptat", type=float, nargs=2, default=(0.765, 0.0116), metavar=("FIXED", "LSB"),
                        help="fixed part and lsb of the res_high_po string, as shares of R0")
    parser.add_argument("--ctat", type=float, nargs=2, default=(0.005, 0.0062), metavar=("FIXED", "LSB"),
                        help="fixed part and lsb of the res_xhigh_tc string, as shares of R0")
    parser.add_argument("--generic", type=float, default=0.0,
                        help="share of R0 in the ptat fixed part built in res_generic_po")
    parser.add_argument("--ron-share", type=float, default=4e-4, help="largest switch ron as a share of its segment")
    parser.add_argument("--longest", type=float, default=600, help="longest single resistor, um")
    parser.add_argument("--tables", type=Path, default=tables.OUT)
    parser.add_argument("--out", type=Path, default=ROOT / "netlist" / "rdac.spice")
    return parser


def command_line(arguments):
    """The command that the netlist's first line records, less the folders."""
    return (f"tools/rdac.py --r0 {arguments.r0:g} --ptat {arguments.ptat[0]:g} {arguments.ptat[1]:g} "
            f"--ctat {arguments.ctat[0]:g} {arguments.ctat[1]:g} --generic {arguments.generic:g} --ron-share {arguments.ron_share:g} "
            f"--longest {arguments.longest:g}")


def build(arguments):
    fits = {row["resistor"]: row for row in tables.load("resistor_fits.csv", arguments.tables) if row["corner"] == "tt"}
    switches = tables.load("switches.csv", arguments.tables)
    return netlist(arguments.r0, {"ptat": arguments.ptat, "ctat": arguments.ctat}, arguments.ron_share,
                   arguments.longest, fits, switches, command_line(arguments), arguments.generic)


def main():
    arguments = parser().parse_args()
    try:
        text = build(arguments)
    except (FileNotFoundError, KeyError, ValueError) as error:
        print(f"rdac: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
