#!/usr/bin/env python3
"""Self-checking testbench of trim_search on the period model, run by signoff as the command bench "logic"."""

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tools"))
import osc_model_table  # noqa: E402
import reset_test  # noqa: E402
import trim  # noqa: E402
from model.period import ROOM, TARGET_HZ, TEMPS, TRIM_VDD, Model, ModelError  # noqa: E402
from reset_test import ResetTestError  # noqa: E402

BENCH = ROOT / "tb" / "trim_bench.sv"
OSC_TABLE = ROOT / "tb" / "osc_table.sv"
RTL = ROOT / "rtl" / "trim_search.sv"
MODELS = "tests/cases/model_*.json"
JOBS = 2
COMPILE_TIMEOUT = 60
TIMEOUT = 150

# passed to the bench, whose comment gives the reason for the short window
WINDOW_LOG2 = 18
SETTLE_US = 40
REF_HZ = 32_000_000
CLOCK_PS = 31_250
SETTLE_CYCLES = REF_HZ // 1_000_000 * SETTLE_US
MEASUREMENT_CYCLES = SETTLE_CYCLES + 2 ** WINDOW_LOG2 + 1
DONE_SLACK = 8
TOP = 31
DIR_FRACTION = 4
OUTCOMES = 4

# cases
OFF_TARGET_STEPS = 4
CLAMP_START = 2
CLAMP_MARGIN = 0.05

# The start code and the walk back to the trim code round cc once each, so the end can lie a
# whole cc step off the trim code's compound TC. The tolerance is 1.5 cc steps for that and
# for the plane fit of the direction.
TC_TOLERANCE_STEPS = 1.5

# ngspice turns the kit's res_xhigh_po into a behavioural resistor without its card TC, and
# reads about -1 ppm/C from the heads alone
BARE_XHIGH_TC = -1e-6

KINDS = {"plain": 0, "reset": 1, "restart": 2}
CASE_LINE = re.compile(r"case (\d+) cp (-?\d+) cc (-?\d+) cr (-?\d+) count (-?\d+) cycles (-?\d+) "
                       r"checks (\d+) failures (\d+)")
MISS_LINE = re.compile(r"miss (\d+) (\w+) (.*)")
HEADER = f"trim_bench window_log2 {WINDOW_LOG2} settle_us {SETTLE_US}"
END_LINE = re.compile(r"trim_bench end cases (\d+)")


class BenchError(Exception):
    pass


# model variants

def bare_xhigh(model):
    """The model with ngspice's TC for the bare res_xhigh_po in place of the card's.

    Every cc segment keeps its ohms at 27 C and takes BARE_XHIGH_TC, linear about 27 C, at the
    other rdac temperatures. The fixed part lumps the res_high_po and res_generic_po ohms with
    the short res_xhigh_po tail of the cc string, and the model file can't split it, so only
    the cc segments change. The tail stays at the card TC, which lowers the compound TC of
    every code alike, by about 11 ppm/C at tt.
    """
    room = TEMPS.index(ROOM)
    segments = np.array([model.cc[room] * (1 + BARE_XHIGH_TC * (temp - ROOM)) for temp in TEMPS])
    return dataclasses.replace(model, cc=segments, notes=dict(model.notes))


def variants(model):
    return {"card": model, "bare": bare_xhigh(model)}


# trim code and direction

def trim_code(model):
    """The code that the two-point trim takes from the model."""
    return trim.choose(model)["code"]


def tc_slopes(model, code):
    """Compound TC in ppm/C a cp step and a cc step, from a plane through the codes within two steps."""
    rows = [(cp, cc) for cp in range(code[0] - 2, code[0] + 3) for cc in range(code[1] - 2, code[1] + 3)
            if 0 <= cp <= TOP and 0 <= cc <= TOP]
    cp, cc = np.array(rows).T
    matrix = np.column_stack([np.ones(len(rows)), cp, cc])
    _, per_cp, per_cc = np.linalg.lstsq(matrix, model.compound_tc(cp, cc), rcond=None)[0]
    return float(per_cp), float(per_cc)


def direction(model, code):
    """cc steps a cp step that hold the compound TC, and its value in the dir format."""
    per_cp, per_cc = tc_slopes(model, code)
    steps = -per_cp / per_cc if per_cc else math.copysign(math.inf, -per_cp)
    return steps, int(np.clip(np.round(steps * 2 ** DIR_FRACTION), -128, 127))


# search along the direction

def code_at(start, fixed, step):
    """(cp sum, cp, cc, cc clamped) at a step from the start code."""
    cp_sum = start[0] + step
    cc_sum = start[1] + (step * fixed + 2 ** (DIR_FRACTION - 1)) // 2 ** DIR_FRACTION
    return cp_sum, min(max(cp_sum, 0), TOP), min(max(cc_sum, 0), TOP), not 0 <= cc_sum <= TOP


def window_count(table, cp, cc, cr):
    """Rising edges over the window at the table's period, not rounded."""
    return 2 ** WINDOW_LOG2 * CLOCK_PS / (2 * table[(cr << 10) | (cp << 5) | cc])


def search(start, fixed, target, measure):
    """Ends the search can reach, as {(step, count, measurements, reason)}.

    measure(step) lists the counts that a measurement at that step can give, so the set holds
    every end that the phase of osc at each window can bring about.
    """
    @lru_cache(maxsize=None)
    def visit(step, first, upward, previous, measurements):
        ends = set()
        for count in measure(step):
            over, under = count > target, count < target
            heading = over if first else upward
            cp_sum = start[0] + step
            if first and not over and not under:
                ends.add((step, count, measurements, "equal"))
            elif not first and (not over if upward else not under):
                pair = previous + count
                if (pair < 2 * target) if upward else (pair > 2 * target):
                    ends.add((step - 1 if upward else step + 1, previous, measurements, "crossed"))
                else:
                    ends.add((step, count, measurements, "crossed"))
            elif cp_sum == (TOP if heading else 0):
                ends.add((step, count, measurements, "limit"))
            else:
                ends |= visit(step + (1 if heading else -1), False, heading, count, measurements + 1)
        return frozenset(ends)

    return set(visit(0, True, False, None, 1))


# The window opens at any phase of osc and the synchroniser moves every edge to a clock, so a
# count lies within one edge of the window over the period, and either integer about it can come out.
def counts_within_one(value):
    return [count for count in (math.floor(value), math.ceil(value)) if abs(count - value) < 1] or [round(value)]


@dataclasses.dataclass
class Expected:
    nearest: tuple           # (step, ideal count, reason) from the table's counts without rounding
    outcomes: list           # (cp, cc, lowest count, highest count, cycle bound), one a step
    steps: list
    clamped: bool


def expected(table, start, fixed, target):
    """Ends of a search from start, with the count bounds and the cycles to done."""
    def ideal(step):
        _, cp, cc, _ = code_at(start, fixed, step)
        return window_count(table, cp, cc, start[2])

    nearest = search(start, fixed, target, lambda step: [ideal(step)])
    if len(nearest) != 1:
        raise BenchError("the search without rounding has more than one end")
    near_step, near_count, _, near_reason = next(iter(nearest))
    ends = search(start, fixed, target, lambda step: counts_within_one(ideal(step)))
    by_step = {}
    for step, _, measurements, reason in ends:
        by_step.setdefault(step, []).append((measurements, reason))
    if near_step not in by_step:
        raise BenchError(f"the search without rounding ends at step {near_step}, which no rounding of the counts reaches")
    steps = sorted(by_step, key=lambda step: (step != near_step, abs(step - near_step), step))
    if len(steps) > OUTCOMES:
        raise BenchError(f"the search can end at {len(steps)} steps, over the bench's {OUTCOMES}")
    outcomes = []
    for step in steps:
        _, cp, cc, _ = code_at(start, fixed, step)
        value = ideal(step)
        bound = max(measurements for measurements, _ in by_step[step]) * MEASUREMENT_CYCLES + 1 + DONE_SLACK
        outcomes.append((cp, cc, math.ceil(value - 1), math.floor(value + 1), bound))
    walked = range(min(steps + [0]), max(steps + [0]) + 1)
    clamped = (any(code_at(start, fixed, step)[3] for step in walked)
               or any(reason == "limit" for step in steps for _, reason in by_step[step]))
    return Expected((near_step, near_count, near_reason), outcomes, steps, clamped)


# cases

@dataclasses.dataclass
class Case:
    name: str
    kind: str
    inputs: tuple            # (cp_trim, cc_trim, cr_trim, dir, target)
    expected: Expected
    before: tuple = (0, 0, 0, 0, 0)
    before_cycles: int = 0


def along(trim, fixed, steps):
    _, cp, cc, clamped = code_at(trim, fixed, steps)
    return (cp, cc, trim[2]), clamped


def build_cases(model, table):
    """The cases of one table, and the trim code with its direction and target."""
    trim = trim_code(model)
    _, fixed = direction(model, trim)
    target = round(TARGET_HZ * 2 ** WINDOW_LOG2 / REF_HZ)

    # a start that is itself clamped lies off the trim code's TC
    def plain(name, start, goal):
        code, clamped = start
        found = expected(table, code, fixed, goal)
        found.clamped |= clamped
        return Case(name, "plain", (*code, fixed, goal), found)

    high_start = along(trim, fixed, TOP - CLAMP_START - trim[0])
    low_start = along(trim, fixed, CLAMP_START - trim[0])
    high_end = window_count(table, *along(high_start[0], fixed, CLAMP_START)[0])
    low_end = window_count(table, *along(low_start[0], fixed, -CLAMP_START)[0])
    cases = [plain("trim", (trim, False), target),
             plain("above", along(trim, fixed, min(OFF_TARGET_STEPS, TOP - trim[0])), target),
             plain("below", along(trim, fixed, -min(OFF_TARGET_STEPS, trim[0])), target),
             plain("clamp_high", high_start, math.floor(high_end * (1 - CLAMP_MARGIN))),
             plain("clamp_low", low_start, math.ceil(low_end * (1 + CLAMP_MARGIN)))]
    named = {case.name: case for case in cases}

    # a reset and a restart in the second measurement of a search that would end elsewhere
    interrupt_at = MEASUREMENT_CYCLES + SETTLE_CYCLES + 2 ** (WINDOW_LOG2 - 1)
    for name, kind, before, after in (("reset", "reset", "clamp_high", "below"),
                                      ("restart", "restart", "clamp_low", "above")):
        cases.append(dataclasses.replace(named[after], name=name, kind=kind, before=named[before].inputs,
                                         before_cycles=interrupt_at))
    return cases, trim, fixed, target


def case_line(number, case):
    fields = [number, KINDS[case.kind], *case.inputs, *case.before, case.before_cycles]
    outcomes = list(case.expected.outcomes) + [(-1, -1, -1, -1, -1)] * (OUTCOMES - len(case.expected.outcomes))
    return " ".join(str(int(value)) for value in fields + [value for outcome in outcomes for value in outcome])


# simulation

def parse(text, numbers):
    """{case number: result} from the bench's output, which must hold every case and nothing else."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != HEADER:
        raise BenchError(f"the bench does not start with '{HEADER}'")
    results, misses, end = {}, {}, None
    for line in lines[1:]:
        if end is not None:
            raise BenchError(f"output after the end line: {line}")
        if match := CASE_LINE.fullmatch(line):
            number = int(match.group(1))
            if number in results:
                raise BenchError(f"case {number} reported twice")
            cp, cc, cr, count, cycles, checks, failures = (int(value) for value in match.groups()[1:])
            if failures > checks:
                raise BenchError(f"case {number} has more failures than checks")
            results[number] = {"cp": cp, "cc": cc, "cr": cr, "count": count, "cycles": cycles,
                               "checks": checks, "failures": failures, "misses": misses.pop(number, [])}
        elif match := MISS_LINE.fullmatch(line):
            misses.setdefault(int(match.group(1)), []).append(f"{match.group(2)}: {match.group(3)}")
        elif match := END_LINE.fullmatch(line):
            end = int(match.group(1))
        else:
            raise BenchError(f"unparsed bench output: {line}")
    if end is None:
        raise BenchError("the bench did not reach its end")
    if misses:
        raise BenchError(f"misses of case {', '.join(map(str, misses))} without a case result")
    if set(results) != set(numbers) or end != len(numbers):
        missing = sorted(set(numbers) - set(results))
        raise BenchError(f"the bench reported {end} cases and no result for case {missing}" if missing
                         else f"the bench reported cases {sorted(results)}, not {sorted(numbers)}")
    for number, result in results.items():
        if result["checks"] == 0:
            raise BenchError(f"case {number} made no check")
    return results


def compile_bench(folder, rtl):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = Path(folder) / "trim_bench.vvp"
    command = ["iverilog", "-g2012", "-s", "trim_bench", f"-Ptrim_bench.WINDOW_LOG2={WINDOW_LOG2}",
               f"-Ptrim_bench.SETTLE_US={SETTLE_US}", "-o", str(image), str(BENCH), str(OSC_TABLE), str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"compile failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, table_path, cases_path, numbers):
    command = ["vvp", "-n", str(image), f"+osc_table={table_path}", f"+cases={cases_path}"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{cases_path.name}: the simulation ran over {TIMEOUT} s") from None
    if result.returncode != 0 or result.stderr.strip():
        raise BenchError(f"{cases_path.name}: the simulation failed:\n{result.stdout}{result.stderr}")
    try:
        return parse(result.stdout, numbers)
    except BenchError as error:
        raise BenchError(f"{cases_path.name}: {error}") from None


def model_paths(names):
    if names:
        paths = [Path(name) for name in names]
    else:
        paths = sorted(ROOT.glob(MODELS))
        if not paths:
            raise BenchError(f"no model file matches {MODELS}")
    for path in paths:
        if not path.is_file():
            raise BenchError(f"model file {path} is missing")
    return paths


def prepare(paths, folder):
    """Writes the table and the case file of every model and TC variant."""
    runs = []
    for path in paths:
        try:
            model = Model.load(path)
        except ModelError as error:
            raise BenchError(str(error)) from None
        corner = path.stem.removeprefix("model_")
        for variant, varied in variants(model).items():
            label = f"{corner}_{variant}"
            values = osc_model_table.half_periods(varied, ROOM, TRIM_VDD)
            if values.max() >= SETTLE_US * 1e6:
                raise BenchError(f"{label}: a half period of {values.max() / 1e6:.1f} us outlasts the "
                                 f"settle of {SETTLE_US} us")
            table_path = Path(folder) / f"osc_{label}.hex"
            osc_model_table.write(table_path, values)
            cases, trim, fixed, target = build_cases(varied, values)
            cases_path = Path(folder) / f"cases_{label}.txt"
            cases_path.write_text("".join(case_line(number, case) + "\n" for number, case in enumerate(cases)))
            runs.append({"label": label, "model": varied, "trim": trim, "dir": fixed, "target": target,
                         "cases": cases, "table_path": table_path, "cases_path": cases_path})
    return runs


def tc_check(run, case, result):
    """Compound TC of the found code against the trim code's, or None where a clamp is expected."""
    if case.expected.clamped:
        return None
    model = run["model"]
    _, per_cc = tc_slopes(model, run["trim"])
    tolerance = TC_TOLERANCE_STEPS * abs(per_cc)
    if result["cp"] < 0 or result["cc"] < 0:
        return math.nan, tolerance
    shift = float(model.compound_tc(result["cp"], result["cc"]) - model.compound_tc(*run["trim"][:2]))
    return shift, tolerance


def report(runs):
    """Case table rows and the bench's totals with the TC checks added."""
    rows, failures, checks, misses = [], 0, 0, []
    for run in runs:
        for number, case in enumerate(run["cases"]):
            result = run["results"][number]
            failures += result["failures"]
            checks += result["checks"]
            notes = list(result["misses"])
            tc = tc_check(run, case, result)
            if tc is not None:
                checks += 1
                if not abs(tc[0]) <= tc[1]:
                    failures += 1
                    notes.append("tc: the found code is unknown" if math.isnan(tc[0])
                                 else f"tc: compound TC moved {tc[0]:+.1f} ppm/C, tolerance {tc[1]:.1f}")
            misses += [f"{run['label']} {case.name}: {note}" for note in notes]
            start = case.inputs
            expected_codes = " or ".join(f"{cp},{cc}" for cp, cc, *_ in case.expected.outcomes)
            rows.append([run["label"], case.name, f"{start[0]},{start[1]},{start[2]}", f"{start[3] & 0xFF:02X}",
                         str(start[4]), expected_codes, f"{case.expected.nearest[1]:.2f}",
                         f"{result['cp']},{result['cc']}", str(result["count"]),
                         "-" if tc is None else f"{tc[0]:+.1f}", "miss" if notes else "pass"])
    return rows, failures, checks, misses


def write_table(path, runs, rows):
    header = ["table", "case", "start", "dir", "target", "expected", "ideal", "found", "count", "tc_shift", "result"]
    widths = [max(len(row[column]) for row in rows + [header]) for column in range(len(header))]
    lines = [f"{run['label']}: trim code {run['trim']}, dir {run['dir'] / 2 ** DIR_FRACTION:+.4f} "
             f"(8'h{run['dir'] & 0xFF:02X}), target {run['target']}" for run in runs]
    lines.append("")
    lines += ["  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip() for row in [header] + rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run(paths, folder, rtl=RTL):
    image = compile_bench(folder, rtl)
    runs = prepare(paths, folder)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [pool.submit(simulate, image, item["table_path"], item["cases_path"], range(len(item["cases"])))
                   for item in runs]
        for item, future in zip(runs, futures):
            item["results"] = future.result()
    rows, failures, checks, misses = report(runs)
    write_table(Path(folder) / "trim_cases.txt", runs, rows)
    return failures, checks, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("models", nargs="*", help=f"period model files, {MODELS} when none is given")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--folder", type=Path, help="run folder, SIGNOFF_DIR or a temporary folder when not given")
    arguments = parser.parse_args()
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        paths = model_paths(arguments.models)
        if folder is None:
            with tempfile.TemporaryDirectory(prefix="trim_bench_") as temporary:
                failures, checks, misses = run(paths, Path(temporary), arguments.rtl)
        else:
            folder.mkdir(parents=True, exist_ok=True)
            failures, checks, misses = run(paths, folder, arguments.rtl)
        unknown = reset_test.run(arguments.rtl)
    except (BenchError, ResetTestError, ModelError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim_bench: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"trim_bench: {miss}", file=sys.stderr)
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
