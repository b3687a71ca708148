"""Point list of the supply-dip grid (tools/brownout_grid.py): order and selection."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import brownout_grid  # noqa: E402


def test_deepest_dips_then_slow_ramps_first():
    points = brownout_grid.grid()
    assert len(points) == len(brownout_grid.LEVELS) * len(brownout_grid.HOLDS) + len(brownout_grid.RAMPS)
    holds = len(brownout_grid.HOLDS)
    assert all(point[1] == 0.0 and point[2] == "10n" for point in points[:holds])
    assert [point[0] for point in points[holds:holds + 2]] == ["slow100u", "slow1m"]
    levels = [point[1] for point in points[holds + 2:]]
    assert levels == sorted(levels) and levels[0] > 0.0


def test_order_does_not_follow_the_level_list(monkeypatch):
    monkeypatch.setattr(brownout_grid, "LEVELS", [1.4, 0.6, 0.0])
    labels = [point[0] for point in brownout_grid.grid()]
    assert labels[:6] == ["dip0_hold1u", "dip0_hold10u", "dip0_hold100u", "dip0_hold1m", "slow100u", "slow1m"]
    assert labels[6] == "dip600_hold1u" and labels[-1] == "dip1400_hold1m"


def test_quick_keeps_the_zero_volt_dips_and_ramps():
    labels = [point[0] for point in brownout_grid.grid("quick")]
    assert labels == ["dip0_hold1u", "dip0_hold10u", "dip0_hold100u", "dip0_hold1m", "slow100u", "slow1m"]


def test_points_named_in_both_orders():
    first = brownout_grid.grid("dip600_hold1u,slow1m")
    second = brownout_grid.grid("slow1m,dip600_hold1u")
    assert first == second == [("slow1m", 0.0, "1m", "100u", "1m"), ("dip600_hold1u", 0.6, "10n", "1u", "10n")]


def test_unknown_point_fails():
    with pytest.raises(ValueError, match="dip999_hold1u"):
        brownout_grid.grid("dip600_hold1u,dip999_hold1u")
