import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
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


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Header and cell netlist for the mismatch models at typical, as signoff hands them to the command."""
    folder = tmp_path_factory.mktemp("bench")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    models = list(kit_section(library, "tt_mm"))

    def header(seed):
        path = folder / f"header_{seed}.spice"
        path.write_text("\n".join([*models, f".option seed={seed}", ".temp 27", ".param vdd=1.8"]) + "\n")
        return path

    # the bench's cells and the project's cells under them, once each
    config = tomllib.loads((ROOT / "signoff/osc32k.toml").read_text())
    cells = list(next(entry["cell"] for entry in config["bench"] if entry["name"] == "trim"))
    for cell in cells:
        for line in trim.statements((ROOT / "netlist" / f"{cell}.spice").read_text()):
            name = trim.instance(line)[2] if line.lower().startswith("x") else ""
            if name and name not in cells and (ROOT / "netlist" / f"{name}.spice").is_file():
                cells.append(name)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in cells))
    return header, netlist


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
    block, iref = trim.block_session(design, tmp_path, START)
    session = trim.Session(design, tmp_path, "main")
    session.tran("start", START, trim.FIRST_STOP, probes=True)
    session.run(timeout=600)
    assert not trim.disagreement(block, trim.start_values(tmp_path, "start", design.probes(False)))
    assert 2e-9 < iref < 50e-9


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


# the rdac and the fit, on a made-up oscillator whose period follows the rdac

CASES = Path(__file__).parent / "cases"
ALPHA = 250.0


def made_up_rdac():
    """The strings of netlist/rdac.spice at 4.3 Mohm, rounded."""
    return trim.Rdac({"cp": (3289.5e3, [49.88e3 * 2 ** bit for bit in range(5)], "sky130_fd_pr__res_high_po"),
                      "cc": (21.5e3, [26.66e3 * 2 ** bit for bit in range(5)], "res_xhigh_tc")}, "tt")


def made_up_periods(rdac, scale=1.0, alpha=ALPHA):
    periods = {}
    for temp in trim.PROBE_TEMPS:
        for cp, cc, cr in trim.PROBE_CODES:
            ohms = rdac.ohms("cp", cp) + rdac.ohms("cc", cc)
            drift = (float(rdac.compound_tc(cp, cc)) - alpha) * 1e-6 * (temp - 27)
            periods[temp, (cp, cc, cr)] = scale * 7.4e-12 * ohms * (1.2 if cr else 1.0) * (1 + drift)
    return periods


def test_rdac_strings_of_a_small_netlist():
    body = trim.subcircuits((CASES / "rdac_small.spice").read_text())["rdac"][1]
    rdac = trim.Rdac.from_netlist(body, "tt")
    fixed, segments, resistor = rdac.strings["cp"]
    assert resistor == "sky130_fd_pr__res_high_po"
    assert fixed == pytest.approx(100e3, rel=1e-5)
    assert segments == pytest.approx([10e3, 20e3, 40e3, 80e3, 160e3], rel=1e-5)
    fixed, segments, resistor = rdac.strings["cc"]
    assert resistor == "res_xhigh_tc"
    assert fixed == pytest.approx(20e3, rel=1e-5)
    assert segments == pytest.approx([5e3, 10e3, 20e3, 40e3, 80e3], rel=1e-5)
    assert float(rdac.ohms("cp", 13)) == pytest.approx(230e3, rel=1e-5)
    tc = (230e3 * 507.46 - 2471.38 * 125e3) / 355e3
    assert float(rdac.compound_tc(13, 21)) == pytest.approx(tc, rel=1e-5)


def test_rdac_strings_follow_the_corner():
    body = trim.subcircuits((CASES / "rdac_small.spice").read_text())["rdac"][1]
    typical, slow = (trim.Rdac.from_netlist(body, corner) for corner in ("tt", "ss_cold"))
    assert float(slow.ohms("cc", 0) / typical.ohms("cc", 0)) == pytest.approx(1.15, abs=0.005)
    assert float(slow.compound_tc(0, 0)) < float(typical.compound_tc(0, 0))


def test_rdac_of_the_project_is_binary():
    body = trim.subcircuits((ROOT / "netlist" / "rdac.spice").read_text())["rdac"][1]
    rdac = trim.Rdac.from_netlist(body, "tt")
    for name in ("cp", "cc"):
        fixed, segments, _ = rdac.strings[name]
        assert fixed > 0
        assert segments == pytest.approx([segments[0] * 2 ** bit for bit in range(5)], rel=0.01)


def test_optimum_tc_of_a_made_up_oscillator():
    rdac = made_up_rdac()
    assert trim.optimum_tc(made_up_periods(rdac), rdac) == pytest.approx(ALPHA, abs=0.5)


def test_choice_meets_frequency_and_tc():
    rdac = made_up_rdac()
    chosen = trim.choose(trim.Fit(made_up_periods(rdac)), rdac)
    assert abs(chosen["error_pct"]) < 0.5
    assert abs(chosen["tc_ppm"]) < 20
    assert abs(chosen["frequency"] / trim.TARGET_HZ - 1) == pytest.approx(abs(chosen["error_pct"]) / 100, rel=1e-6)
    assert chosen["window"][0] <= float(rdac.compound_tc(*chosen["code"][:2])) <= chosen["window"][1]


def test_tc_out_of_reach_keeps_the_frequency():
    rdac = made_up_rdac()
    chosen = trim.choose(trim.Fit(made_up_periods(rdac, alpha=700.0)), rdac)
    assert abs(chosen["error_pct"]) <= trim.FREQ_BOUND
    assert chosen["tc_ppm"] > 150
    assert trim.optimum_tc(made_up_periods(rdac, alpha=700.0), rdac) == pytest.approx(700.0, abs=1)


def test_fast_corner_takes_the_range_segment():
    rdac = made_up_rdac()
    chosen = trim.choose(trim.Fit(made_up_periods(rdac, scale=0.7)), rdac)
    assert chosen["code"][2] == 1
    assert abs(chosen["error_pct"]) < 0.5


def test_fit_reproduces_its_probes():
    rdac = made_up_rdac()
    periods = made_up_periods(rdac)
    fit = trim.Fit(periods)
    for (temp, code), period in periods.items():
        assert float(fit.period(temp, *code)) == pytest.approx(period, rel=1e-9)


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
    write_clock(tmp_path / "clock.txt", 3e-6 + 30e-6 * np.arange(16))
    assert trim.frequency(tmp_path, "clock", 1.8) == pytest.approx(1 / 30e-6, rel=1e-9)


def test_frequency_waits_for_the_settling_time(tmp_path):
    early = 3e-6 + 25e-6 * np.arange(8)
    write_clock(tmp_path / "clock.txt", np.concatenate([early, trim.SETTLE_TIME + 1e-6 + 30e-6 * np.arange(8)]))
    assert trim.frequency(tmp_path, "clock", 1.8) == pytest.approx(1 / 30e-6, rel=1e-9)


def test_frequency_of_an_unsettled_clock_fails(tmp_path):
    write_clock(tmp_path / "clock.txt", trim.SETTLE_TIME + np.cumsum(30e-6 * (1 + 0.004 * np.arange(10))))
    with pytest.raises(trim.TrimError, match="settled"):
        trim.frequency(tmp_path, "clock", 1.8)


def test_start_values_average_whole_periods(tmp_path):
    period, rising = 30e-6, 3e-6 + 30e-6 * np.arange(16)
    time = np.linspace(0, rising[-1] + period, 40001)
    clock = np.where(np.any([(time >= start) & (time < start + 1e-6) for start in rising], axis=0), 1.8, 0.0)
    probe = 0.064 + 0.01 * np.sin(2 * np.pi * time / period + 0.7)
    rows = "\n".join(f" {a:.12e}  {b:.6e}  {c:.9e}" for a, b, c in zip(time, clock, probe))
    (tmp_path / "start.txt").write_text(" time  v(clk)  v(rtop)\n" + rows + "\n")
    assert trim.start_values(tmp_path, "start", {"rtop": "v(rtop)"})["rtop"] == pytest.approx(0.064, rel=1e-4)


def test_frequency_of_a_short_run_fails(tmp_path):
    write_clock(tmp_path / "clock.txt", 3e-6 + 30e-6 * np.arange(12))
    with pytest.raises(trim.TrimError, match="rising edges"):
        trim.frequency(tmp_path, "clock", 1.8)
