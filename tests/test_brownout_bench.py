"""The brownout bench's measurement on a behavioural oscillator whose restart is known.

The bench's control script is run as written, with the oscillator replaced by
tests/cases/brownout_fake_osc.spice and only some of its cases, so each run takes seconds."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "brownout.sp"
FAKE = ROOT / "tests" / "cases" / "brownout_fake_osc.spice"
INCLUDES = ".include ../netlist/core.spice\n.include ../netlist/osc32k.spice\n"
CASES = "foreach case 1 2 3 4 5 6 7 8"
PERIOD = 31.25e-6

# nominal return of the supply to vdd in cases 1 and 6 of the bench, and the time at which it
# crosses 1.618 V, from which the bench counts
RETURN_DIP600 = 400e-6 + 10e-9 + 200e-6 + 10e-9
CROSS_DIP600 = 400e-6 + 10e-9 + 200e-6 + 10e-9 * (1.618 - 0.6) / (1.8 - 0.6)
RETURN_SLOW = 400e-6 + 500e-6 + 100e-6 + 500e-6
CROSS_SLOW = 400e-6 + 500e-6 + 100e-6 + 500e-6 * 1.618 / 1.8


def run(tmp_path, cases="1 6", before=PERIOD, after=PERIOD, delay="100u", burst=0, rtop_after=0.06, follow=0,
        fake=FAKE, rtop=0.06):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = BENCH.read_text()
    assert INCLUDES in text and CASES in text, "the bench's includes or case list changed"
    params = (f".param fake_before={before} fake_after={after} fake_delay={delay} fake_burst={burst} fake_follow={follow}\n"
              f".param fake_rtop={rtop} fake_rtop_after={rtop_after}\n")
    text = text.replace(INCLUDES, f".include {fake}\n" + params).replace(CASES, f"foreach case {cases}")
    deck = tmp_path / "brownout.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def test_known_restart(tmp_path):
    result, figures = run(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["recovery_dip600"] == pytest.approx((RETURN_DIP600 + 100e-6 - CROSS_DIP600) * 1e6, abs=0.1)
    assert figures["recovery_slow"] == pytest.approx((RETURN_SLOW + 100e-6 - CROSS_SLOW) * 1e6, abs=0.1)
    assert figures["brownout_recovery_us"] == pytest.approx(figures["recovery_slow"])
    assert figures["rtop_settle_pct"] == pytest.approx(0.0, abs=1e-6)


def test_clock_following_the_supply_at_the_return(tmp_path):
    """clk rises with vdd just before the return: that edge is no restart."""
    result, figures = run(tmp_path, cases="1", follow=1)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["recovery_dip600"] == pytest.approx((RETURN_DIP600 + 100e-6 - CROSS_DIP600) * 1e6, abs=0.1)


def test_burst_before_the_restart_is_not_a_restart(tmp_path):
    """Edges 5 us apart 20 to 40 us after the return come before the steady clock at 150 us."""
    result, figures = run(tmp_path, cases="1", delay="150u", burst=1)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["recovery_dip600"] == pytest.approx((RETURN_DIP600 + 150e-6 - CROSS_DIP600) * 1e6, abs=0.1)


@pytest.mark.parametrize("first, second", [("100u", "300u"), ("300u", "100u")])
def test_worst_case_in_either_order(tmp_path, first, second):
    """The slow case (tfall = 500 us) restarts after `second`, the dip to 0.6 V after `first`."""
    result, figures = run(tmp_path, delay=f"'tfall > 1u ? {second} : {first}'")
    assert result.returncode == 0, result.stdout[-2000:]
    dip = figures["recovery_dip600"]
    slow = figures["recovery_slow"]
    assert dip == pytest.approx((RETURN_DIP600 + float(first[:-1]) * 1e-6 - CROSS_DIP600) * 1e6, abs=0.1)
    assert slow == pytest.approx((RETURN_SLOW + float(second[:-1]) * 1e-6 - CROSS_SLOW) * 1e6, abs=0.1)
    assert figures["brownout_recovery_us"] == pytest.approx(max(dip, slow))


def test_rtop_settle(tmp_path):
    result, figures = run(tmp_path, cases="1", rtop_after=0.0618)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["rtop_settle_pct"] == pytest.approx(3.0, abs=0.01)


def test_rtop_settle_to_ten_ppm(tmp_path):
    """rtop before the dip with more digits than a control-script string keeps: rounded to six
    digits it would read 0.00108%."""
    before = 0.06123455
    result, figures = run(tmp_path, cases="1", rtop=before, rtop_after=before * 1.00001)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["rtop_settle_pct"] == pytest.approx(0.001, abs=1e-5)


def test_clock_at_twice_the_period_is_no_restart(tmp_path):
    result, figures = run(tmp_path, cases="1", after=2 * PERIOD)
    assert "brownout_recovery_us" not in figures
    assert "recovery_dip600: no steady clk" in result.stdout


def test_dead_clock_is_no_restart(tmp_path):
    result, figures = run(tmp_path, cases="1", delay="10m")
    assert "brownout_recovery_us" not in figures


def test_missing_rtop_fails(tmp_path):
    """A stand-in without the rtop net: ngspice stops, and no figure is printed."""
    broken = tmp_path / "fake.spice"
    broken.write_text(FAKE.read_text().replace("rtop", "rtopx"))
    result, figures = run(tmp_path, cases="1", fake=broken)
    assert "brownout_recovery_us" not in figures and "rtop_settle_pct" not in figures
