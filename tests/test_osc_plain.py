import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import osc  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def kit(tmp_path):
    """A models file with an empty tt section, so ngspice starts in a second."""
    library = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* empty corner\n.lib tt\n.endl tt\n")
    return tmp_path / "pdk"


def test_deck_order(kit):
    text = osc.deck("title line\n.include ../netlist/core.spice\nvdd vdd 0 1.8\n.end\n", kit, corner="tt", temp=27)
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == f'.lib "{kit}/sky130A/libs.tech/combined/sky130.lib.spice" tt'
    assert lines[2] == ".temp 27"
    includes = [line for line in lines if line.startswith(".include")]
    assert [Path(line.split('"')[1]).stem for line in includes] == osc.NETLISTS
    assert lines[-2:] == ["vdd vdd 0 1.8", ".end"]


def test_known_figures(kit, tmp_path):
    values = osc.run(CASES / "osc_figures.sp", tmp_path / "run", kit)
    assert values["freq_khz"] == pytest.approx(32.768)
    assert values["power_nw"] == pytest.approx(3240.0)


def test_unknown_cell_fails(kit, tmp_path):
    with pytest.raises(osc.RunError, match="exited"):
        osc.run(CASES / "osc_unknown_cell.sp", tmp_path / "run", kit)


def test_missing_figure_fails(kit, tmp_path):
    with pytest.raises(osc.RunError, match="power_nw"):
        osc.run(CASES / "osc_one_figure.sp", tmp_path / "run", kit)


def test_missing_models_fail(tmp_path):
    with pytest.raises(osc.RunError, match="no sky130A models"):
        osc.deck("title\n.end\n", tmp_path)


def test_missing_title_fails(kit):
    with pytest.raises(osc.RunError, match="title"):
        osc.deck("", kit)


def test_main_exit_status(kit, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(sys, "argv", ["osc.py", "--bench", str(CASES / "osc_unknown_cell.sp"), "--out", str(tmp_path / "bad")])
    assert osc.main() == 1
    monkeypatch.setattr(sys, "argv", ["osc.py", "--bench", str(CASES / "osc_figures.sp"), "--out", str(tmp_path / "good")])
    assert osc.main() == 0
    assert "power_nw = 3240" in capsys.readouterr().out
