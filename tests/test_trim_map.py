import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import trim  # noqa: E402
import trim_map  # noqa: E402

WRAPPER = (ROOT / "netlist" / "res_xhigh_tc.spice").read_text()


def test_bare_netlist_drops_only_the_card_tc(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n.subckt other a b\n.param tc1card = 5\n.ends\n" + WRAPPER)
    bare = trim_map.bare_netlist(cells, tmp_path).read_text()
    wrapper = bare[bare.index(".subckt res_xhigh_tc"):]
    assert ".param tc1card = 0" in wrapper and ".param tc2card = 0" in wrapper
    assert "-1.47e-3" not in wrapper
    # another subcircuit's parameter of the same name stays
    assert ".subckt other a b\n.param tc1card = 5\n" in bare
    assert "xbody r0 mid sub sky130_fd_pr__res_xhigh_po" in wrapper


@pytest.mark.parametrize("text", ["* no wrapper\n", WRAPPER.replace(".param tc2card = 2.7e-6\n", "")])
def test_bare_netlist_without_the_card_parameters_fails(tmp_path, text):
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    with pytest.raises(trim_map.MapError):
        trim_map.bare_netlist(cells, tmp_path)


def made_up_rdac():
    """1 Mohm fixed at +500 ppm/C, cp lsb 10 kohm at +500 ppm/C, cc lsb 20 kohm at -2500 ppm/C."""
    drift = {"cp": 500e-6, "cc": -2500e-6}
    scale = {name: [1 + tc * (temp - 27) for temp in trim.RDAC_TEMPS] for name, tc in drift.items()}
    return trim.Rdac([1e6 * value for value in scale["cp"]],
                     {"cp": [[1e4 * 2 ** bit * value for bit in range(5)] for value in scale["cp"]],
                      "cc": [[2e4 * 2 ** bit * value for bit in range(5)] for value in scale["cc"]]})


def test_reach_of_a_known_rdac():
    rows = trim_map.reach(made_up_rdac())
    assert rows.shape == (1024, 4)
    row = rows[(rows[:, 0] == 3) & (rows[:, 1] == 5)][0]
    high, low = 1e6 + 3e4, 5 * 2e4
    assert row[2] == pytest.approx(high + low, rel=1e-9)
    assert row[3] == pytest.approx((high * 500 - low * 2500) / (high + low), rel=1e-6)
    # more cc lowers the compound TC, more cp raises it
    assert rows[(rows[:, 0] == 0) & (rows[:, 1] == 31), 3][0] < rows[(rows[:, 0] == 31) & (rows[:, 1] == 0), 3][0]


def test_window_takes_the_codes_near_the_nominal_resistance():
    rows = trim_map.reach(made_up_rdac())
    nominal = 1e6 + 26 * 1e4 + 13 * 2e4
    near = np.abs(rows[:, 2] / nominal - 1) <= 0.01
    low, high = trim_map.window(rows)
    assert low == pytest.approx(rows[near, 3].min())
    assert high == pytest.approx(rows[near, 3].max())
    assert low < high
