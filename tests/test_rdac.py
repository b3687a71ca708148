import itertools
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import rdac  # noqa: E402
import tables  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "rdac_ideal.spice"
WRAPPER = ROOT / "netlist" / "res_xhigh_tc.spice"
PORTS = ".subckt rdac vdd vss rtop cp0 cp1 cp2 cp3 cp4 cc0 cc1 cc2 cc3 cc4\n"

FITS = {"res_high_po": {"ohm_per_um": 1000.0, "ends_ohm": 1000.0},
        "res_xhigh_tc": {"ohm_per_um": 7000.0, "ends_ohm": -200.0},
        "res_generic_po": {"ohm_per_um": 160.0, "ends_ohm": 50.0}}
SWITCHES = [{"corner": corner, "temp": temp, "w": width, "l": 0.15, "vds": vds,
             "ron": 800 * scale / width, "ioff": 1e-13 * width * vds / 0.01 * (10 if corner == "ff_hot" else 1)}
            for corner, scale in (("tt", 1.0), ("ss_cold", 1.25), ("ff_hot", 0.9))
            for temp in (0, 27, 70) for width in (1, 4) for vds in (0.002, 0.01)]

DESIGN = {"pf": 4.131e6, "pu": 62.64e3, "tcp": 500e-6, "cf": 27e3, "cu": 33.48e3, "tcc": -2500e-6,
          "pmsb": 1, "cmsb": 1, "dscale": 0, "dtc1": 0}


def run(name, includes, **changes):
    """A bench as sign-off runs it at typical: models, temperature, cells, parameters, then the deck less its title."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    lines = [f"{name} under test", *tables.model_lines("tt", "typical"), ".temp 27"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [f".param {key}={value:.12g}" for key, value in (DESIGN | changes).items()]
    return tables.simulate("\n".join(lines) + "\n" + deck)[1]


# arithmetic of the rdac bench on the ideal stand-in, at 27 C

def string_ohms(fixed, lsb, msb, code):
    return fixed + sum(lsb * 2 ** bit * (msb if bit == 4 else 1) for bit in range(5) if code >> bit & 1)


def expected(pf, pu, tcp, cf, cu, tcc, pmsb, cmsb, **_):
    def ptat(code):
        return string_ohms(pf, pu, pmsb, code)

    def ctat(code):
        return string_ohms(cf, cu, cmsb, code)

    runs = [[ptat(code) + ctat(other) for code in range(32)] for other in (0, 31)]
    runs += [[ptat(other) + ctat(code) for code in range(32)] for other in (0, 31)]
    step = max(abs(upper - lower) / min(upper, lower) for run in runs for lower, upper in zip(run, run[1:]))
    totals = [total for run in runs for total in run]
    nominal = ptat(26) + ctat(13)

    def tc(p, c):
        return 1e6 * (ptat(p) * tcp + ctat(c) * tcc) / (ptat(p) + ctat(c))

    window = [tc(p, c) for p, c in itertools.product(range(32), repeat=2) if abs((ptat(p) + ctat(c)) / nominal - 1) <= 0.02]
    return {"step_pct": 100 * step, "span": max(totals) / min(totals), "r_nominal_mohm": nominal / 1e6,
            "tc_nominal_ppm": tc(26, 13), "tc_window_lo": min(window), "tc_window_hi": max(window)}


def assert_figures(found, want):
    # gmin on every node shunts the string by a few parts in 1e5
    for name, value in want.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=0.05), name


def test_rdac_known_answers():
    found = run("rdac", [IDEAL])
    want = expected(**DESIGN)
    assert want["step_pct"] == pytest.approx(100 * 62.64e3 / (4.131e6 + 27e3), rel=1e-9)
    assert want["tc_window_lo"] < 0 < want["tc_nominal_ppm"] < want["tc_window_hi"]
    assert_figures(found, want)


def test_rdac_factor_of_two():
    # doubled lsbs double every step and widen the span, the nominal tc follows the ctat share
    found = run("rdac", [IDEAL], pu=2 * DESIGN["pu"], cu=2 * DESIGN["cu"])
    want = expected(**DESIGN | {"pu": 2 * DESIGN["pu"], "cu": 2 * DESIGN["cu"]})
    assert want["step_pct"] == pytest.approx(100 * 2 * 62.64e3 / (4.131e6 + 27e3), rel=1e-9)
    assert_figures(found, want)


def test_rdac_swapped_signs():
    plain = run("rdac", [IDEAL])
    swapped = run("rdac", [IDEAL], tcp=-DESIGN["tcp"], tcc=-DESIGN["tcc"])
    assert swapped["tc_nominal_ppm"] == pytest.approx(-plain["tc_nominal_ppm"], abs=0.1)
    assert swapped["tc_window_lo"] == pytest.approx(-plain["tc_window_hi"], abs=0.1)
    assert swapped["tc_window_hi"] == pytest.approx(-plain["tc_window_lo"], abs=0.1)
    assert swapped["step_pct"] == pytest.approx(plain["step_pct"], rel=1e-4)
    assert_figures(swapped, expected(**DESIGN | {"tcp": -DESIGN["tcp"], "tcc": -DESIGN["tcc"]}))


@pytest.mark.parametrize("pmsb, cmsb", [(1.25, 1), (1, 1.25), (0.5, 1), (1, 0.5)])
def test_rdac_worst_step_in_either_string(pmsb, cmsb):
    # a long msb makes code 15 to 16 jump by 5 lsbs, a short one fall by 7; either string, either sign
    found = run("rdac", [IDEAL], pmsb=pmsb, cmsb=cmsb)
    want = expected(**DESIGN | {"pmsb": pmsb, "cmsb": cmsb})
    lsb = DESIGN["pu"] if pmsb != 1 else DESIGN["cu"]
    assert want["step_pct"] > 100 * 4.5 * lsb / 6e6
    assert_figures(found, want)


@pytest.mark.parametrize("changes", [{"cf": -1e6}, {"pf": 1e9}], ids=["node below ground", "mirror starved"])
def test_rdac_false_operating_point_fails(changes):
    with pytest.raises(tables.SimulationError, match="false operating point"):
        run("rdac", [IDEAL], **changes)


def test_rdac_missing_cell_fails():
    with pytest.raises(tables.SimulationError):
        run("rdac", [])


# arithmetic of the rtc bench. The kit's heads keep a tc of their own, so even the project's
# wrapper reads -5.18 ppm/C from the card at 3.71 um and -0.26 ppm/C at 73 um (tt).

CARD_TC1, CARD_TC2 = -2.47e-3, 2.7e-6
HEADS = (-5.18, -0.26)


def card_slope(tc1):
    """Box slope in ppm/C from 0 to 70 C against 27 C of a resistor with tc1 and tc2 about 25 C."""
    return 1e6 * (tc1 * 70 + CARD_TC2 * (45 ** 2 - 25 ** 2)) / (70 * (1 + 2 * tc1 + 4 * CARD_TC2))


def test_rtc_project_wrapper_matches_card():
    found = run("rtc", [WRAPPER])
    assert found["card_tc_error_ppm"] == pytest.approx(-min(HEADS), abs=0.3)
    assert 0 <= found["rel_error_25_ppm"] < 0.1


@pytest.mark.parametrize("dtc1", [100e-6, -100e-6, 200e-6])
def test_rtc_tc_error(dtc1):
    found = run("rtc", [IDEAL], dtc1=dtc1)
    shift = card_slope(CARD_TC1 + dtc1) - card_slope(CARD_TC1)
    assert abs(shift) == pytest.approx(1e6 * abs(dtc1), rel=0.02)
    assert found["card_tc_error_ppm"] == pytest.approx(max(abs(shift + head) for head in HEADS), abs=0.3)
    assert found["rel_error_25_ppm"] < 0.1


@pytest.mark.parametrize("dscale", [1e-4, -2e-4])
def test_rtc_scale_error(dscale):
    found = run("rtc", [IDEAL], dscale=dscale)
    assert found["rel_error_25_ppm"] == pytest.approx(1e6 * abs(dscale), rel=1e-4)


def test_rtc_missing_wrapper_fails():
    with pytest.raises(tables.SimulationError):
        run("rtc", [])


# sizing

def test_segment_ohms():
    fixed, segments = rdac.segment_ohms(5.4e6, 0.765, 0.0116)
    assert fixed == pytest.approx(4.131e6)
    assert segments == pytest.approx([62.64e3 * 2 ** bit for bit in range(5)])
    with pytest.raises(ValueError):
        rdac.segment_ohms(5.4e6, 0.765, -0.0116)


def test_pieces():
    # 1000 ohm/um with 1000 ohm of ends: 61 k is 60 um, 1.2 M is two of 599 um
    assert rdac.pieces(61e3, FITS["res_high_po"], 600) == (1, 60.0)
    assert rdac.pieces(1.2e6, FITS["res_high_po"], 600) == (2, 599.0)
    assert rdac.pieces(27e3, FITS["res_xhigh_tc"], 600) == (1, 3.885)
    with pytest.raises(ValueError):
        rdac.pieces(1.5e3, FITS["res_high_po"], 600)


def test_switch_budget_and_width():
    ron_width, off_per_um = rdac.switch_budget(SWITCHES)
    assert ron_width == pytest.approx(1000 * rdac.SOURCE_ALLOWANCE)
    assert off_per_um == pytest.approx(1e-10)
    # 1100 ohm um at 0.04% of 33.48 k is 82.14 um, rounded up
    assert rdac.switch_width(33.48e3, ron_width, 4e-4) == pytest.approx(82.14)
    assert rdac.switch_width(1e9, ron_width, 4e-4) == pytest.approx(0.42)
    with pytest.raises(ValueError):
        rdac.switch_budget([row for row in SWITCHES if row["corner"] != "ff_hot"])


def test_leakage_share():
    assert rdac.leakage_share([1e6, 2e6], [1.0, 0.5], 1e-12, 4e6) == pytest.approx((1e12 * 1e-12 + 4e12 * 0.5e-12) / 4e6)


def test_netlist_structure():
    split = {"ptat": (0.765, 0.0116), "ctat": (0.005, 0.0062)}
    text = rdac.netlist(5.4e6, split, 4e-4, 600, FITS, SWITCHES, "tools/rdac.py --test")
    assert text.startswith("* written by tools/rdac.py --test\n")
    assert PORTS in text
    assert len(re.findall(r"(?m)^xs[pc]\d ", text)) == 10
    assert len(re.findall(r"(?m)^x[np]c[pc]\d ", text)) == 20
    assert len(re.findall(r"(?m)^xrc\w* .* res_xhigh_tc ", text)) == 6
    assert not re.search(r"(?m)^x.*sky130_fd_pr__res_xhigh_po", text)
    assert not re.search(r"(?m)^x.*\bm\s*=", text)
    # the kit runs at scale 1e-6, so junction sizes are plain numbers in um and um2
    assert not re.search(r"\b[ap][ds]=[\d.]+[a-z]", text)
    with pytest.raises(ValueError):
        rdac.netlist(5.4e6, split, 4e-4, 600, FITS, [row | {"ioff": row["ioff"] * 1e4} for row in SWITCHES], "")


def test_generic_part_of_the_ptat_string():
    split = {"ptat": (0.765, 0.0116), "ctat": (0.005, 0.0062)}
    plain = rdac.netlist(4e6, split, 4e-4, 600, FITS, SWITCHES, "")
    text = rdac.netlist(4e6, split, 4e-4, 600, FITS, SWITCHES, "", generic=0.25)
    generic = re.findall(r"(?m)^xrq\d+ (\S+) (\S+) sky130_fd_pr__res_generic_po w=0.35 l=([\d.]+)$", text)
    assert generic and generic[-1][1] == "mid"
    ohms = sum(160.0 * float(length) + 50.0 for _, _, length in generic)
    assert ohms == pytest.approx(1e6, rel=1e-3)

    # the res_high_po fixed part gives up exactly what res_generic_po takes
    def high_fixed(netlist):
        return sum(1000.0 * float(length) + 1000.0
                   for length in re.findall(r"(?m)^xrpf\d+ .* sky130_fd_pr__res_high_po w=0.35 l=([\d.]+)$", netlist))
    assert high_fixed(plain) - high_fixed(text) == pytest.approx(1e6, rel=1e-3)
    assert "res_generic_po" not in plain
    for share in (-0.1, 0.765, 0.9):
        with pytest.raises(ValueError):
            rdac.netlist(4e6, split, 4e-4, 600, FITS, SWITCHES, "", generic=share)


def test_committed_netlist_matches_tables():
    for name in ("resistor_fits.csv", "switches.csv"):
        assert (tables.OUT / name).is_file(), f"build/tables/{name} is missing: make builds it before pytest"
    text = (ROOT / "netlist" / "rdac.spice").read_text()
    command = text.split("\n", 1)[0].removeprefix("* written by ")
    assert command.startswith("tools/rdac.py ")
    assert rdac.build(rdac.parser().parse_args(command.split()[1:])) == text
