import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import convergence  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

START = trim.Point(27.0, 1.8, trim.PROBE_CODE)
SHORT = 40e-6
LATER = {
    "hot": trim.Point(70.0, 1.98, (21, 13, 0)),
    "cold": trim.Point(0.0, 1.62, (13, 21, 1)),
}


def kit_section(path, name):
    """The cards of a section of the kit's library, with its includes as whole paths, as signoff writes them."""
    text = Path(path).read_text()
    for line in re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from kit_section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


LIBRARY = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/combined/sky130.lib.spice")


bench_cells = convergence.cells_netlist


def write_header(path, models, *lines):
    path.write_text("\n".join([*models, *lines]) + "\n")
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Header and cell netlist for the mismatch models at typical, as signoff hands them to the command."""
    folder = tmp_path_factory.mktemp("bench")
    models = list(kit_section(LIBRARY, "tt_mm"))

    def header(seed):
        return write_header(folder / f"header_{seed}.spice", models, f".option seed={seed}", ".temp 27", ".param vdd=1.8")

    return header, bench_cells(folder)


def waveforms(bench, folder, seed, later=()):
    """The start point from power-up, the later points in the given order, then the start point again,
    in one session. Returns the probes' waveforms of the first and the last transient."""
    header, netlist = bench
    design = trim.Design.load(header(seed), netlist, ROOT)
    folder.mkdir()
    session = trim.Session(design, folder, "order")
    session.tran("first", START, SHORT, probes=True)
    for name in later:
        session.tran(name, LATER[name], SHORT / 4)
    session.tran("again", START, SHORT, probes=True)
    session.run(timeout=600)
    names = list(design.probes(False).values())
    return [measure.read_wrdata(folder / f"{label}.txt", ["v(clk)", *names]) for label in ("first", "again")]


def test_one_seed_in_two_orders_keeps_its_start_point(bench, tmp_path):
    first, again = waveforms(bench, tmp_path / "forward", 3, ["hot", "cold"])
    other_first, other_again = waveforms(bench, tmp_path / "backward", 3, ["cold", "hot"])
    for name, values in first.items():
        assert again[name] == pytest.approx(values, rel=1e-9, abs=1e-12)
        assert other_first[name] == pytest.approx(values, rel=1e-9, abs=1e-12)
        assert other_again[name] == pytest.approx(values, rel=1e-9, abs=1e-12)


def test_two_seeds_differ_at_the_start_point(bench, tmp_path):
    found = []
    for seed in (3, 4):
        data, _ = waveforms(bench, tmp_path / f"seed{seed}", seed)
        late = data["time"] > SHORT / 2
        found.append({name: float(np.mean(values[late])) for name, values in data.items() if name.startswith("v(x")})
    assert trim.disagreement(*found)


def test_block_session_agrees_with_the_trim_session(bench, tmp_path):
    header, netlist = bench
    design = trim.Design.load(header(3), netlist, ROOT)
    block, iref, phases = trim.block_session(design, tmp_path, {"probe": trim.PROBE_CODE})
    session = trim.Session(design, tmp_path, "main")
    session.tran("start", START, trim.FIRST_STOP, probes=True)
    session.run(timeout=600)
    assert not trim.disagreement(block, trim.start_values(tmp_path, "start", design.probes(False)))
    assert 2e-9 < iref < 50e-9
    # the phases add up to the period of the same transient
    period = 1 / trim.frequency(tmp_path, "block_probe", 1.8)
    lengths = [phases["probe"][name] for name in ("tau_RC", "tau_comp", "tau_buf", "tau_rst")]
    assert sum(lengths) == pytest.approx(period, rel=1e-3)
    assert lengths[0] > 0.7 * period and min(lengths) > 0
    assert 0.05 < phases["probe"]["vref"] < 0.08


def test_reordered_netlist_fails_the_trim(bench, tmp_path):
    header, netlist = bench
    project = tmp_path / "project"
    shutil.copytree(ROOT / "netlist", project / "netlist")
    top = project / "netlist" / "osc32k.spice"
    lines = top.read_text().split("\n")
    core = next(index for index, line in enumerate(lines) if re.match(r"x\S*\s.*\score\s*$", line))
    rdac = next(index for index, line in enumerate(lines) if re.match(r"x\S*\s.*\srdac\s*$", line))
    lines[core], lines[rdac] = lines[rdac], lines[core]
    top.write_text("\n".join(lines))

    environment = os.environ | {
        "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header(3)), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "3",
    }
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py")], cwd=project, env=environment,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode != 0
    assert "same circuit and mismatch draw" in done.stderr
    assert not re.search(r"(?m)^\w+ = ", done.stdout)


def drawn_core(folder, extra=""):
    """A cells file that holds core itself, as the extraction of the drawn core would."""
    cells = folder / "cells_drawn.spice"
    core = (ROOT / "netlist" / "core.spice").read_text()
    cells.write_text(bench_cells(folder, top=["rdac"]).read_text() + "\n" + core + extra)
    header = folder / "header.spice"
    header.write_text(".temp 27\n")
    return header, cells


def test_drawn_core_replaces_its_schematic_level(tmp_path):
    header, cells = drawn_core(tmp_path)
    design = trim.Design.load(header, cells, ROOT)
    assert [path.name for path in design.levels] == ["osc32k.spice"]
    for block in (False, True):
        deck = trim.Session(design, tmp_path, "deck", block=block).deck()
        assert "core.spice" not in deck
        assert ("osc32k.spice" in deck) is not block


def test_schematic_core_keeps_both_levels(tmp_path):
    """A cells file with the rdac alone, as a trim bench that places only the rdac would get."""
    design = trim.Design.load(*drawn_core(tmp_path)[:1], bench_cells(tmp_path, top=["rdac"]), ROOT)
    assert [path.name for path in design.levels] == ["core.spice", "osc32k.spice"]
    assert "core.spice" in trim.Session(design, tmp_path, "deck", block=True).deck()


def test_level_defined_twice_in_part_fails(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "netlist", project / "netlist")
    level = project / "netlist" / "core.spice"
    level.write_text(level.read_text() + "\n.subckt spare a b\nr1 a b 1k\n.ends spare\n")
    header, cells = drawn_core(tmp_path)
    with pytest.raises(trim.TrimError, match="both define core"):
        trim.Design.load(header, cells, project)


# the rdac at a corner

CASES = Path(__file__).parent / "cases"
IDEAL = {"pf": 3.2e6, "pu": 50e3, "tcp": 500e-6, "cf": 20e3, "cu": 27e3, "tcc": -2500e-6,
         "pmsb": 1, "cmsb": 1, "dscale": 0, "dtc1": 0}


def environment(folder, header, netlist, corner, process):
    return os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": process, "SIGNOFF_VDD": "1.8",
                         "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1"}


def test_rdac_of_known_resistors(tmp_path):
    models = list(kit_section(LIBRARY, "tt"))
    header = write_header(tmp_path / "header.spice", models, ".temp 27", ".param vdd=1.8",
                          *(f".param {key}={value:.12g}" for key, value in IDEAL.items()))
    netlist = bench_cells(tmp_path, {"rdac": CASES / "rdac_ideal.spice"})
    rdac = trim.measure_rdac(trim.Design.load(header, netlist, ROOT), tmp_path, "tt")
    for row, temp in enumerate(trim.RDAC_TEMPS):
        high, low = 1 + IDEAL["tcp"] * (temp - 27), 1 + IDEAL["tcc"] * (temp - 27)
        assert rdac.fixed[row] == pytest.approx(IDEAL["pf"] * high + IDEAL["cf"] * low, rel=1e-5)
        assert rdac.segments["cp"][row] == pytest.approx([IDEAL["pu"] * 2 ** bit * high for bit in range(5)], abs=20)
        assert rdac.segments["cc"][row] == pytest.approx([IDEAL["cu"] * 2 ** bit * low for bit in range(5)], abs=20)
    high, low = IDEAL["pf"] + 13 * IDEAL["pu"], IDEAL["cf"] + 21 * IDEAL["cu"]
    assert float(rdac.ohms(13, 21)) == pytest.approx(high + low, rel=1e-5)
    tc = (high * IDEAL["tcp"] + low * IDEAL["tcc"]) / (high + low) * 1e6
    assert float(rdac.compound_tc(13, 21)) == pytest.approx(tc, abs=0.1)


def test_rdac_at_a_corner_of_another_name(tmp_path):
    """A skewed process at a name that the command has never seen: the same resistors as typical."""
    found = {}
    for corner, section in (("sf_mid", "sf"), ("tt", "tt")):
        folder = tmp_path / corner
        folder.mkdir()
        header = write_header(folder / "header.spice", list(kit_section(LIBRARY, section)), ".temp 27", ".param vdd=1.8")
        found[corner] = trim.measure_rdac(trim.Design.load(header, bench_cells(folder), ROOT), folder, corner)
    skewed, typical = found["sf_mid"], found["tt"]
    assert 3.8e6 < float(skewed.ohms(13, 13)) < 4.8e6
    assert float(skewed.ohms(13, 13)) == pytest.approx(float(typical.ohms(13, 13)), rel=1e-3)
    assert float(skewed.compound_tc(0, 31)) < 0 < float(skewed.compound_tc(31, 0))
    assert float(skewed.compound_tc(13, 13)) == pytest.approx(float(typical.compound_tc(13, 13)), abs=2)


def test_corner_without_models_fails_by_name(tmp_path):
    header = write_header(tmp_path / "header.spice", [f'.lib "{LIBRARY.parents[3] / "nokit/libs.tech/combined/sky130.lib.spice"}" sf'],
                          ".temp 27", ".param vdd=1.8")
    netlist = bench_cells(tmp_path)
    with pytest.raises(trim.TrimError, match="sf_nokit"):
        trim.measure_rdac(trim.Design.load(header, netlist, ROOT), tmp_path, "sf_nokit")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "trim.py")], cwd=ROOT, capture_output=True, text=True,
                          env=environment(tmp_path / "run", header, netlist, "sf_nokit", "sf"), timeout=600)
    assert done.returncode != 0
    assert "sf_nokit" in done.stderr
    assert "Traceback" not in done.stderr
    assert not re.search(r"(?m)^\w+ = ", done.stdout)


# the choice, on a made-up oscillator whose period follows the rdac

ALPHA = 250.0
TCS = {"cp": 507e-6, "cc": -2471e-6}


def made_up_rdac():
    """Strings like netlist/rdac.spice at 4.3 Mohm, rounded, with straight-line TCs."""
    fixed = {"cp": 3289.5e3, "cc": 21.5e3}
    lsb = {"cp": 49.88e3, "cc": 26.66e3}
    drift = {name: [1 + tc * (temp - 27) for temp in trim.RDAC_TEMPS] for name, tc in TCS.items()}
    return trim.Rdac([fixed["cp"] * high + fixed["cc"] * low for high, low in zip(drift["cp"], drift["cc"])],
                     {name: [[lsb[name] * 2 ** bit * scale for bit in range(5)] for scale in drift[name]] for name in TCS})


def made_up_model(scale=1.0, alpha=ALPHA):
    """Period 7.4 ps an ohm, 1.2 times that with cr set, and a frequency TC of zero at a compound TC of alpha."""
    table = made_up_rdac().table()
    return trim.Model(table["fixed"], table["cp"], table["cc"], vref=0.064, vref_slope=0.0, probe=(13, 13),
                      c_over_k=7.4e-12, range_ratio=1.2, tau_rc0=0.0, q1=0.0, sw=0.0, comp0=0.0, q_buf=0.0, buf0=0.0,
                      q_rst=0.0, rst0=0.0, scale=scale, tc_offset=-alpha * 1e-6)


def test_made_up_rdac_sums_its_segments():
    rdac = made_up_rdac()
    high, low = 3289.5e3 + 13 * 49.88e3, 21.5e3 + 21 * 26.66e3
    assert float(rdac.ohms(13, 21)) == pytest.approx(high + low, rel=1e-9)
    tc = (high * TCS["cp"] + low * TCS["cc"]) / (high + low) * 1e6
    assert float(rdac.compound_tc(13, 21)) == pytest.approx(tc, rel=1e-9)
    assert rdac.ohms(np.array([0, 31]), np.array([31, 0])) == pytest.approx(
        [3311e3 + 31 * 26.66e3, 3311e3 + 31 * 49.88e3], rel=1e-9)
    assert trim.Rdac.from_table(rdac.table()).table() == rdac.table()


def test_rdac_needs_every_temperature():
    with pytest.raises(trim.TrimError, match="segments"):
        trim.Rdac([1e6, 1e6], {"cp": [[1e3] * 5] * 2, "cc": [[1e3] * 5] * 2})


@pytest.mark.parametrize("alpha", [ALPHA, 400.0])
def test_optimum_tc_of_a_made_up_oscillator(alpha):
    assert trim.optimum_tc(made_up_model(alpha=alpha), 0) == pytest.approx(alpha, abs=3)


def test_choice_meets_frequency_and_tc():
    model = made_up_model()
    chosen = trim.choose(model)
    assert abs(chosen["error_pct"]) < 0.5
    assert abs(chosen["tc_ppm"]) < 20
    assert abs(chosen["frequency"] / trim.TARGET_HZ - 1) == pytest.approx(abs(chosen["error_pct"]) / 100, rel=1e-6)
    assert chosen["window"][0] <= float(model.compound_tc(*chosen["code"][:2])) <= chosen["window"][1]


def test_tc_out_of_reach_keeps_the_frequency():
    chosen = trim.choose(made_up_model(alpha=700.0))
    assert abs(chosen["error_pct"]) <= trim.FREQ_BOUND
    assert chosen["tc_ppm"] > 150
    assert trim.optimum_tc(made_up_model(alpha=700.0), 0) == pytest.approx(700.0, abs=5)


@pytest.mark.parametrize("scale, ranged", [(1.0, 0), (0.85, 1)])
def test_range_segment_goes_to_the_side_with_more_headroom(scale, ranged):
    # both settings of cr reach 32.768 kHz here; at 0.85 the long strings that cr = 0 needs sit
    # high in cp, where the window's bottom rises, so cr = 1 leaves alpha_opt more room
    chosen = trim.choose(made_up_model(scale=scale, alpha=150.0))
    assert chosen["code"][2] == ranged
    assert chosen["alpha_opt_chosen"] == pytest.approx(150.0, abs=3)
    assert chosen["headroom"] == pytest.approx(min(chosen["window"][1] - chosen["alpha_opt_chosen"],
                                                   chosen["alpha_opt_chosen"] - chosen["window"][0]))


def test_fast_corner_takes_the_range_segment():
    chosen = trim.choose(made_up_model(scale=0.7))
    assert chosen["code"][2] == 1
    assert abs(chosen["error_pct"]) < 0.5


@pytest.mark.parametrize("code", [(32, 13, 0), (13, -1, 0), (13, 13, 2), (12.5, 13, 0)])
def test_codes_outside_the_range_fail(code):
    with pytest.raises(trim.TrimError, match="outside"):
        trim.bits(code)


def test_bits_of_a_code():
    levels = trim.bits((13, 21, 1))
    assert [levels[f"cp{bit}"] for bit in range(5)] == [1, 0, 1, 1, 0]
    assert [levels[f"cc{bit}"] for bit in range(5)] == [1, 0, 1, 0, 1]
    assert levels["cr"] == 1


# the frequency of one transient

def write_clock(path, rising, high=1e-6, edge=2e-9, vdd=1.8):
    times, values = [0.0], [0.0]
    for start in rising:
        times += [start, start + edge, start + high, start + high + edge]
        values += [0.0, vdd, vdd, 0.0]
    rows = "\n".join(f" {time:.12e}  {value:.6e}" for time, value in zip(times, values))
    path.write_text(" time            v(clk)\n" + rows + "\n")


def test_frequency_of_a_settled_clock(tmp_path):
    write_clock(tmp_path / "clock.txt", 3e-6 + 30e-6 * np.arange(24))
    assert trim.frequency(tmp_path, "clock", 1.8) == pytest.approx(1 / 30e-6, rel=1e-9)


def test_frequency_waits_for_the_settling_time(tmp_path):
    early = 3e-6 + 25e-6 * np.arange(8)
    write_clock(tmp_path / "clock.txt", np.concatenate([early, trim.SETTLE_TIME + 1e-6 + 30e-6 * np.arange(16)]))
    assert trim.frequency(tmp_path, "clock", 1.8) == pytest.approx(1 / 30e-6, rel=1e-9)


def settling_clock(path, periods):
    """Rising edges from just after the settling time, the given periods apart."""
    rising = trim.SETTLE_TIME + 1e-6 + np.concatenate([[0.0], np.cumsum(periods)])
    write_clock(path, rising)
    return rising


def test_frequency_of_a_clock_that_settles(tmp_path):
    periods = 30e-6 * (1 + 2e-4 * 0.5 ** np.arange(16))
    rising = settling_clock(tmp_path / "clock.txt", periods)
    count = 2 * trim.PERIODS
    assert trim.frequency(tmp_path, "clock", 1.8) == pytest.approx(count / (rising[count] - rising[0]), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_of_a_creeping_clock_fails(tmp_path, sign):
    # each period 50 ppm longer than the one before, so the second window is 50 ppm a period longer
    periods = 30e-6 * (1 + sign * 50e-6 * np.arange(16))
    settling_clock(tmp_path / "clock.txt", periods)
    with pytest.raises(trim.TrimError, match=f"{'[+]' if sign > 0 else '-'}{50 * trim.PERIODS} ppm .* not settled"):
        trim.frequency(tmp_path, "clock", 1.8)


def test_start_values_average_whole_periods(tmp_path):
    period, rising = 30e-6, 3e-6 + 30e-6 * np.arange(24)
    corners = np.concatenate([[0.0], *([start, start + 2e-9, start + 1e-6, start + 1e-6 + 2e-9] for start in rising)])
    levels = np.concatenate([[0.0], *([0.0, 1.8, 1.8, 0.0] for _ in rising)])
    time = np.union1d(np.linspace(0, rising[-1] + period, 40001), corners)
    clock = np.interp(time, corners, levels)
    probe = 0.064 + 0.01 * np.sin(2 * np.pi * time / period + 0.7)
    rows = "\n".join(f" {a:.12e}  {b:.6e}  {c:.9e}" for a, b, c in zip(time, clock, probe))
    (tmp_path / "start.txt").write_text(" time  v(clk)  v(rtop)\n" + rows + "\n")
    assert trim.start_values(tmp_path, "start", {"rtop": "v(rtop)"})["rtop"] == pytest.approx(0.064, rel=1e-4)


def write_phases(path, lengths, count=30, vdd=1.8, edge=2e-9):
    """clk, rsw, vint, cmpo and rtop of a period made of the given tau_RC, tau_comp, tau_buf and tau_rst."""
    ramp, compare, buffer, reset = lengths
    period, vref = sum(lengths), 0.064
    marks, rows = [], []
    for index in range(count):
        start = 3e-6 + index * period
        marks.append((start, start + ramp, start + ramp + compare, start + ramp + compare + buffer))
    time = np.union1d(np.linspace(0, 3e-6 + count * period, 60001),
                      [mark + offset for group in marks for mark in group for offset in (0, edge)])
    clk, rsw, vint, cmpo = (np.zeros_like(time) for _ in range(4))
    for end_of_reset, trip, flip, begin in marks:
        after = time >= end_of_reset
        inside = after & (time < begin + reset)
        slope = vref / ramp
        vint = np.where(inside & (time >= end_of_reset), (time - end_of_reset) * slope, vint)
        cmpo = np.where(inside, np.where(time < flip, vdd, np.where(time < flip + edge, vdd * (1 - (time - flip) / edge), 0.0)), cmpo)
        high = (time >= begin) & (time < begin + reset)
        rsw = np.where(high, np.minimum(1.0, (time - begin) / edge) * vdd, rsw)
        clk = np.where(high, np.minimum(1.0, (time - begin) / edge) * vdd, clk)
    table = np.column_stack([time, clk, np.full_like(time, vref), vint, cmpo, rsw])
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in table)
    path.write_text(" time  v(clk)  v(rtop)  v(vint)  v(cmpo)  v(rsw)\n" + rows + "\n")


NETS = {"rtop": "v(rtop)", "vint": "v(vint)", "cmpo": "v(cmpo)", "rsw": "v(rsw)"}


def test_phases_of_a_known_period(tmp_path):
    lengths = (23.6e-6, 2.7e-6, 0.2e-6, 3.5e-6)
    write_phases(tmp_path / "known.txt", lengths)
    found = trim.phases(tmp_path, "known", 1.8, NETS)
    for name, length in zip(("tau_RC", "tau_comp", "tau_buf", "tau_rst"), lengths):
        assert found[name] == pytest.approx(length, abs=5e-9), name
    assert found["vref"] == pytest.approx(0.064, rel=1e-6)


def test_phases_of_a_period_with_the_delays_swapped(tmp_path):
    lengths = (23.6e-6, 0.2e-6, 2.7e-6, 3.5e-6)
    write_phases(tmp_path / "swapped.txt", lengths)
    found = trim.phases(tmp_path, "swapped", 1.8, NETS)
    assert found["tau_comp"] == pytest.approx(0.2e-6, abs=5e-9)
    assert found["tau_buf"] == pytest.approx(2.7e-6, abs=5e-9)


def test_phases_without_a_comparator_edge_fail(tmp_path):
    write_phases(tmp_path / "stuck.txt", (23.6e-6, 2.7e-6, 0.2e-6, 3.5e-6))
    text = (tmp_path / "stuck.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[4] = "1.8"
    (tmp_path / "stuck.txt").write_text("\n".join([text[0], *(" ".join(row) for row in rows)]) + "\n")
    with pytest.raises(trim.TrimError, match="cmpo|crossing|never"):
        trim.phases(tmp_path, "stuck", 1.8, NETS)


def test_phases_of_a_missing_net_fail(tmp_path):
    write_phases(tmp_path / "known.txt", (23.6e-6, 2.7e-6, 0.2e-6, 3.5e-6))
    with pytest.raises(trim.TrimError):
        trim.phases(tmp_path, "known", 1.8, NETS | {"vint": "v(xcore.vint)"})


def test_frequency_of_a_short_run_fails(tmp_path):
    write_clock(tmp_path / "clock.txt", 3e-6 + 30e-6 * np.arange(12))
    with pytest.raises(trim.TrimError, match="rising edges"):
        trim.frequency(tmp_path, "clock", 1.8)
