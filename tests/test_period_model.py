import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.period import Model, ModelError  # noqa: E402

TEMPS = (0.0, 27.0, 70.0)
TCS = {"cp": 507e-6, "cc": -2471e-6}


def rdac_table():
    """Strings like netlist/rdac.spice at 4.3 Mohm, rounded, with straight-line TCs."""
    fixed = {"cp": 3289.5e3, "cc": 21.5e3}
    lsb = {"cp": 49.88e3, "cc": 26.66e3}
    drift = {name: [1 + tc * (temp - 27) for temp in TEMPS] for name, tc in TCS.items()}
    return {"fixed": [fixed["cp"] * high + fixed["cc"] * low for high, low in zip(drift["cp"], drift["cc"])],
            **{name: [[lsb[name] * 2 ** bit * scale for bit in range(5)] for scale in drift[name]] for name in TCS}}


PARAMETERS = dict(vref=0.064, vref_slope=-0.03, probe=(13, 13), c_over_k=5.44e-12, range_ratio=1.3,
                  tau_rc0=230e-9, q1=2.7e-14, sw=0.025, comp0=300e-9, q_buf=2e-15, buf0=25e-9, q_rst=1e-14,
                  rst0=17e-9)


def model(**changes):
    table = rdac_table()
    return Model(table["fixed"], table["cp"], table["cc"], **(PARAMETERS | changes))


# terms

def test_resistance_sums_the_segments_and_follows_temperature():
    found = model()
    high, low = 3289.5e3 + 13 * 49.88e3, 21.5e3 + 21 * 26.66e3
    assert float(found.resistance(13, 21)) == pytest.approx(high + low, rel=1e-12)
    hot = high * (1 + TCS["cp"] * 43) + low * (1 + TCS["cc"] * 43)
    assert float(found.resistance(13, 21, 70.0)) == pytest.approx(hot, rel=1e-12)
    # straight lines stay straight between the rdac's temperatures
    middle = high * (1 + TCS["cp"] * 8) + low * (1 + TCS["cc"] * 8)
    assert float(found.resistance(13, 21, 35.0)) == pytest.approx(middle, rel=1e-12)
    assert float(found.compound_tc(13, 21)) == pytest.approx((high * TCS["cp"] + low * TCS["cc"]) / (high + low) * 1e6)


def test_reference_is_ptat_and_pulled_by_the_current_level():
    found = model()
    assert float(found.vref_at(13, 13)) == pytest.approx(0.064)
    assert float(found.vref_at(13, 13, 70.0)) == pytest.approx(0.064 * 343.15 / 300.15)
    ratio = float(found.resistance(21, 13) / found.resistance(13, 13))
    assert float(found.vref_at(21, 13)) == pytest.approx(0.064 * ratio ** -0.03)
    assert float(found.iref(13, 13)) == pytest.approx(0.064 / float(found.resistance(13, 13)))


def test_each_term_of_a_known_model():
    found = model()
    ohms = float(found.resistance(13, 13))
    current = 0.064 / ohms
    terms = found.terms(13, 13, 0)
    assert float(terms["tau_RC"]) == pytest.approx(5.44e-12 * ohms + 230e-9)
    assert float(found.terms(13, 13, 1)["tau_RC"]) == pytest.approx(5.44e-12 * 1.3 * ohms + 230e-9)
    tau1 = 2.7e-14 / current
    kappa = 1 - math.exp(-(5.44e-12 * ohms + 230e-9) / tau1)
    assert float(terms["kappa tau1"]) == pytest.approx(kappa * tau1)
    assert float(terms["tau_SW"]) == pytest.approx(0.025 * 5.44e-12 * ohms + 300e-9)
    assert float(terms["tau_buf"]) == pytest.approx(2e-15 / current + 25e-9)
    assert float(found.terms(13, 13, 0, vdd=1.98)["tau_buf"]) == pytest.approx(2e-15 * 1.1 / current + 25e-9)
    assert float(terms["tau_rst"]) == pytest.approx(1e-14 / current + 17e-9)
    assert float(found.period(13, 13, 0)) == pytest.approx(sum(float(value) for value in terms.values()))


def test_kappa_falls_when_tau1_approaches_the_ramp():
    slow = model(q1=2.7e-12)
    ohms = float(slow.resistance(13, 13))
    tau1, ramp = 2.7e-12 * ohms / 0.064, 5.44e-12 * ohms + 230e-9
    assert float(slow.kappa(13, 13, 0)) == pytest.approx(1 - math.exp(-ramp / tau1))
    assert float(slow.kappa(13, 13, 0)) < 0.9


def test_codes_broadcast_and_stay_in_range():
    found = model()
    grid = found.period(np.array([0, 13, 31]), 13, 0)
    assert grid.shape == (3,)
    assert grid[0] < grid[1] < grid[2]
    with pytest.raises(ModelError):
        found.resistance(32, 0)
    with pytest.raises(ModelError):
        found.resistance(0, 0, np.array([0.0, 70.0]))


# two-point correction

def test_correction_recovers_a_known_scale_and_tc():
    found = model()
    truth = {temp: float(found.period(13, 13, 0, temp, corrected=False)) * 1.02 * (1 + 80e-6 * (temp - 27))
             for temp in (0.0, 70.0)}
    scale, offset = found.correct(truth[0.0], truth[70.0], (13, 13, 0))
    assert scale == pytest.approx(1.02, rel=1e-12)
    assert offset == pytest.approx(80e-6, rel=1e-9)
    for temp, period in truth.items():
        assert float(found.period(13, 13, 0, temp)) == pytest.approx(period, rel=1e-12)


def test_correction_takes_its_temperatures_in_either_order():
    found, again = model(), model()
    low, high = (float(found.period(13, 13, 0, temp, corrected=False)) * (1 + 1e-4 * (temp - 27)) for temp in (0.0, 70.0))
    first = found.correct(low, high, (13, 13, 0), temps=(0.0, 70.0))
    second = again.correct(high, low, (13, 13, 0), temps=(70.0, 0.0))
    assert first == pytest.approx(second, rel=1e-12)
    assert first[1] == pytest.approx(1e-4, rel=1e-9)


def test_drift_is_the_box_in_either_order():
    found = model(tc_offset=-300e-6)
    temps = (0.0, 17.5, 35.0, 52.5, 70.0)
    forward = float(found.drift(13, 13, 0, temps))
    backward = float(found.drift(13, 13, 0, temps[::-1]))
    values = [float(found.frequency(13, 13, 0, temp)) for temp in temps]
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx((max(values) - min(values)) / float(found.frequency(13, 13, 0)) / 70 * 1e6)
    assert forward > 50


# parameters from block measurements

def blocks_of(truth):
    found = {}
    for name, code in (("probe", (13, 13, 0)), ("second", (21, 13, 0)), ("range", (13, 13, 1))):
        terms = truth.terms(*code)
        found[name] = {"code": list(code), "tau_RC": float(terms["tau_RC"]),
                       "tau_comp": float(terms["kappa tau1"] + terms["tau_SW"]), "tau_buf": float(terms["tau_buf"]),
                       "tau_rst": float(terms["tau_rst"]), "vref": float(truth.vref_at(*code[:2]))}
    return found


def test_blocks_give_back_the_model_that_made_them():
    truth = model()
    found = Model.from_blocks(rdac_table(), blocks_of(truth))
    for name, value in PARAMETERS.items():
        if name != "probe":
            assert getattr(found, name) == pytest.approx(value, rel=1e-6), name
    for code in ((0, 0, 0), (31, 31, 1), (5, 27, 0)):
        for temp in (0.0, 35.0, 70.0):
            assert float(found.period(*code, temp)) == pytest.approx(float(truth.period(*code, temp)), rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "garbled", "same_codes", "no_range"])
def test_damaged_blocks_fail(damage):
    blocks = blocks_of(model())
    if damage == "missing":
        del blocks["range"]["tau_rst"]
    elif damage == "garbled":
        blocks["second"]["tau_RC"] = "12.x"
    elif damage == "same_codes":
        blocks["second"]["code"] = [13, 13, 0]
    else:
        blocks["range"]["tau_RC"] = blocks["probe"]["tau_RC"]
    with pytest.raises(ModelError):
        Model.from_blocks(rdac_table(), blocks)


def test_model_file_round_trip_and_damage(tmp_path):
    found = model(scale=1.01, tc_offset=2e-5)
    found.save(tmp_path / "model.json")
    again = Model.load(tmp_path / "model.json")
    assert float(again.period(7, 19, 1, 52.5, 1.62)) == pytest.approx(float(found.period(7, 19, 1, 52.5, 1.62)), rel=1e-12)

    record = json.loads((tmp_path / "model.json").read_text())
    del record["q1"]
    (tmp_path / "missing.json").write_text(json.dumps(record))
    with pytest.raises(ModelError, match="q1"):
        Model.load(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text((tmp_path / "model.json").read_text()[:-40])
    with pytest.raises(ModelError):
        Model.load(tmp_path / "garbled.json")
    record = json.loads((tmp_path / "model.json").read_text()) | {"vref": float("nan")}
    (tmp_path / "nan.json").write_text(json.dumps(record))
    with pytest.raises(ModelError):
        Model.load(tmp_path / "nan.json")
