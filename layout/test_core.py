import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("core_layout", Path(__file__).with_name("core.py"))
core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core)

NETLIST = """* core, extracted by Magic
.subckt core vdd vss rtop vbp_amp vbp cr clk
X0 voutp vbn vint vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
Cw0 voutp vss 4f
Cw1 rtop voutp 3e-17
Cw2 vint vbn 1.5e-15
Cw3 voutp vbn 0.002p
Cw4 vint rtop 20a
Cw5 vint vss 7e-15
"""
# every other net of the budget at 1 fF
NETLIST += "".join(f"Cb{k} {net} vss 1f\n" for k, (net, other, _) in enumerate(core.BUDGET)
                   if other is None and net not in ("voutp", "vint"))
NETLIST += ".ends core\n"


def rows_of(tmp_path, text):
    netlist = tmp_path / "core.spice"
    netlist.write_text(text)
    return {(net, other): (value, verdict) for net, other, value, _, verdict in core.budget_table(netlist)}


def test_known_answer(tmp_path):
    rows = rows_of(tmp_path, NETLIST)
    assert rows["voutp", "all"][0] == pytest.approx(6.03)
    assert rows["voutp", "rtop"][0] == pytest.approx(0.03)
    assert rows["voutp", "vbn"][0] == pytest.approx(2.0)
    assert rows["vint", "all"][0] == pytest.approx(8.52)
    assert rows["vint", "rtop"][0] == pytest.approx(0.02)
    assert rows["voutp", "all"][1] == "met"
    assert rows["voutp", "rtop"][1] == "met"


def test_pair_in_both_orders_adds_up(tmp_path):
    text = NETLIST.replace("Cw4 vint rtop 20a", "Cw4 voutp rtop 0.03f")
    assert rows_of(tmp_path, text)["voutp", "rtop"] == (pytest.approx(0.06), "missed")


def test_total_over_budget(tmp_path):
    text = NETLIST.replace("Cw0 voutp vss 4f", "Cw0 voutp vss 9f")
    assert rows_of(tmp_path, text)["voutp", "all"] == (pytest.approx(11.03), "missed")


def test_missing_net_fails(tmp_path):
    with pytest.raises(ValueError, match="vint"):
        rows_of(tmp_path, NETLIST.replace("vint", "vx"))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number"):
        rows_of(tmp_path, NETLIST.replace("3e-17", "3e-1x7"))


def test_short_line_fails(tmp_path):
    with pytest.raises(ValueError, match="short"):
        rows_of(tmp_path, NETLIST.replace("Cw5 vint vss 7e-15", "Cw5 vint vss"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        core.budget_table(tmp_path / "absent.spice")


def test_buffer_nets_in_table(tmp_path):
    rows = rows_of(tmp_path, NETLIST)
    assert rows["xbuf_s1", "all"] == (pytest.approx(1.0), "met")
    assert rows["rst", "all"] == (pytest.approx(1.0), "met")
    assert rows["xbuf_p1", "all"] == (pytest.approx(1.0), "met")
    assert rows["cmpo", "all"] == (pytest.approx(1.0), "met")


def test_buffer_net_over_aim(tmp_path):
    text = NETLIST.replace("xbuf_s2 vss 1f", "xbuf_s2 vss 6f")
    assert rows_of(tmp_path, text)["xbuf_s2", "all"] == (pytest.approx(6.0), "missed")


def test_shared_nodes_are_the_string_middles():
    assert core.SHARED == {f"{device}{name}" for device, names in (("m3", "ab"), ("m4", "ab"), ("m5", "abcd"))
                           for name in names}


def test_every_shield_is_drawn():
    for kind, units, above, below, rail in core.ROWS:
        tracks, _ = core.mos_row(core.gdstk.Cell("row"), 0, 0, kind, units, above, below, rail, local=core.LOCAL)
        for net in set(above + below) - core.LOCAL:
            assert len(tracks[net]) == (above + below).count(net), net
