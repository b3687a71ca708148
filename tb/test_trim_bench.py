import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc_model_table  # noqa: E402
import trim_bench  # noqa: E402
from model.period import TEMPS, Model  # noqa: E402
from trim_bench import BenchError  # noqa: E402

SCRIPT = Path(trim_bench.__file__)
ROOT = SCRIPT.parent.parent
TT = ROOT / "tests" / "cases" / "model_tt.json"
FAULT = ROOT / "tests" / "faults" / "trim_search_cc_rounds_down.patch"

# counts over the window fall by 4 a cp step and 1 a cc step; the 0.3 keeps every count off an
# integer, so the synchronisation can't change which step is nearer
START = (10, 10, 0)
DIR = 24


def synthetic_table():
    cp, cc = np.meshgrid(np.arange(32), np.arange(32), indexing="ij")
    counts = np.tile((300.3 - 4 * cp - cc).ravel(), 2)
    return 2 ** trim_bench.WINDOW_LOG2 * trim_bench.CLOCK_PS / (2 * counts)


def good_output(cases=2):
    lines = [trim_bench.HEADER]
    for number in range(cases):
        lines.append(f"case {number} cp 2 cc 14 cr 1 count 269 cycles 526851 checks 6 failures 0")
    lines.append(f"trim_bench end cases {cases}")
    return "\n".join(lines) + "\n"


# expected results
def test_code_steps_along_direction():
    # 1.5 cc steps a cp step, halves rounded up
    assert [trim_bench.code_at(START, DIR, step)[1:3] for step in (-2, -1, 0, 1, 2, 3)] == [
        (8, 7), (9, 9), (10, 10), (11, 12), (12, 13), (13, 15)]
    assert trim_bench.code_at((30, 31, 0), DIR, 1) == (31, 31, 31, True)


def test_expected_walks_to_nearest_step():
    found = trim_bench.expected(synthetic_table(), START, DIR, 236)
    assert found.nearest[0] == 3 and found.nearest[1] == pytest.approx(233.3)
    bound = 4 * trim_bench.MEASUREMENT_CYCLES + 1 + trim_bench.DONE_SLACK
    assert found.outcomes == [(13, 15, 233, 234, bound)]
    assert not found.clamped


@pytest.mark.parametrize("target, step, code", [
    (238, 2, (12, 13)),     # heading up, the previous step is nearer
    (235, 3, (13, 15)),     # heading up, the last step is nearer
    (257, -1, (9, 9)),      # heading down, the previous step is nearer
    (260, -2, (8, 7)),      # heading down, the last step is nearer
])
def test_expected_picks_nearer_of_two(target, step, code):
    found = trim_bench.expected(synthetic_table(), START, DIR, target)
    assert found.steps == [step]
    assert found.outcomes[0][:2] == code


def test_tie_goes_to_later_step():
    counts = {0: 250, 1: 244, 2: 240, 3: 234}
    ends = trim_bench.search(START, DIR, 237, lambda step: [counts[step]])
    assert ends == {(3, 234, 4, "crossed")}


def test_expected_stops_at_end_of_cp():
    found = trim_bench.expected(synthetic_table(), (29, 0, 0), 0, 100)
    assert found.outcomes[0][:2] == (31, 0)
    assert found.clamped


def test_count_near_target_gives_both_steps():
    # counts of 240.5 and 235.8 about 238 sum to 475 or 477 once measured
    scale = 2 ** trim_bench.WINDOW_LOG2 * trim_bench.CLOCK_PS / 2
    table = synthetic_table()
    table[(12 << 5) | 13] = scale / 240.5
    table[(13 << 5) | 15] = scale / 235.8
    found = trim_bench.expected(table, START, DIR, 238)
    assert found.steps == [3, 2]
    assert [outcome[:4] for outcome in found.outcomes] == [(13, 15, 235, 236), (12, 13, 240, 241)]


# model variants and tables
def test_bare_xhigh_keeps_ohms_and_takes_ngspice_tc():
    model = Model.load(TT)
    bare = trim_bench.bare_xhigh(model)
    room = TEMPS.index(27.0)
    assert np.allclose(bare.cc[room], model.cc[room])
    slope = (bare.cc[-1] - bare.cc[0]) / (TEMPS[-1] - TEMPS[0]) / bare.cc[room]
    assert np.allclose(slope, trim_bench.BARE_XHIGH_TC)
    assert np.array_equal(bare.fixed, model.fixed) and np.array_equal(bare.cp, model.cp)


def test_table_order_is_cr_cp_cc(tmp_path):
    model = Model.load(TT)
    values = osc_model_table.half_periods(model)
    assert values[(1 << 10) | (7 << 5) | 3] == round(float(model.period(7, 3, 1)) / 2 * 1e12)
    path = tmp_path / "table.hex"
    osc_model_table.write(path, values)
    assert len(path.read_text().split()) == 2048


# bench output
def test_parse_reads_every_case():
    results = trim_bench.parse(good_output(), range(2))
    assert results[1]["count"] == 269 and results[1]["checks"] == 6


@pytest.mark.parametrize("text", [
    "",
    good_output().replace(trim_bench.HEADER, "trim_bench window_log2 20 settle_us 300"),
    good_output().replace("case 1 cp 2", "case 0 cp 2"),
    good_output().replace("trim_bench end cases 2\n", ""),
    good_output().replace("count 269", "count x", 1),
    good_output() + "VCD info: dumpfile opened\n",
    good_output().replace("trim_bench end", "miss 7 code cp 2 cc 14\ntrim_bench end"),
    good_output().replace("failures 0", "failures 7", 1),
    good_output(1),
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(BenchError):
        trim_bench.parse(text, range(2))


def test_missing_model_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "model_none.json")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


def test_crash_raises(tmp_path):
    image = trim_bench.compile_bench(tmp_path, trim_bench.RTL)
    cases = tmp_path / "cases.txt"
    cases.write_text("0 0 2 14\n")
    table = tmp_path / "table.hex"
    osc_model_table.write(table, osc_model_table.half_periods(Model.load(TT)))
    with pytest.raises(BenchError):
        trim_bench.simulate(image, table, cases, range(1))


# simulation
def test_rtl_passes(tmp_path):
    failures, checks, misses = trim_bench.run([TT], tmp_path)
    assert failures == 0 and checks > 0 and misses == []


def test_fault_patch_is_seen(tmp_path):
    (tmp_path / "rtl").mkdir()
    rtl = tmp_path / "rtl" / "trim_search.sv"
    rtl.write_text(trim_bench.RTL.read_text())
    subprocess.run(["git", "apply", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    failures, _, misses = trim_bench.run([TT], tmp_path, rtl)
    assert failures > 0 and misses
