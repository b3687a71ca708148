import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
F0 = 32768.0


def triangle(periods, rise_share, low=0.0, high=1.8):
    """Piecewise-linear wave, one rising and one falling ramp a period, exact under linear interpolation."""
    times, values, now = [0.0], [low], 0.0
    for period in periods:
        times += [now + rise_share * period, now + period]
        values += [high, low]
        now += period
    return np.array(times), np.array(values)


def pulses(rising, high=5e-6, edge=1e-9, low=0.0, top=1.8):
    """Pulses with linear edges, rising at the given times, so every crossing is exact."""
    times, values = [0.0], [low]
    for start in rising:
        times += [start - edge / 2, start + edge / 2, start + high - edge / 2, start + high + edge / 2]
        values += [low, top, top, low]
    return np.array(times), np.array(values)


def sine(frequency, periods=8.3, points=20000, phase=0.0):
    time = np.linspace(0, periods / frequency, points)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * time + phase)


# crossings

def test_crossings_of_a_triangle_are_exact():
    time, value = triangle([10e-6] * 3, rise_share=0.8)
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([4e-6, 14e-6, 24e-6], rel=1e-12)
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([9e-6, 19e-6, 29e-6], rel=1e-12)


def test_crossings_at_another_level():
    time, value = triangle([10e-6], rise_share=0.8)
    assert measure.crossings(time, value, 0.45, "rise") == pytest.approx([2e-6], rel=1e-12)
    assert measure.crossings(time, value, 0.45, "fall") == pytest.approx([9.5e-6], rel=1e-12)


def test_crossings_of_a_sine_between_samples():
    time, value = sine(F0, points=4001, phase=0.3)
    rising = measure.crossings(time, value, 0.9, "rise")
    expected = (np.arange(1, rising.size + 1) - 0.3 / (2 * np.pi)) / F0
    assert rising == pytest.approx(expected, abs=1e-6 / F0)


def test_crossings_reject_an_unknown_edge():
    time, value = triangle([10e-6], rise_share=0.5)
    with pytest.raises(MeasureError, match="edge"):
        measure.crossings(time, value, 0.9, "up")


# frequency

def test_frequency_of_a_sine():
    time, value = sine(F0)
    assert measure.frequency(time, value, 0.9) == pytest.approx(F0, rel=1e-7)
    assert measure.frequency(time, value, 0.9, edge="fall") == pytest.approx(F0, rel=1e-7)


def test_frequency_counts_at_most_six_periods_from_the_start():
    time, value = triangle([30e-6] * 7 + [15e-6] * 8, rise_share=0.9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(1 / 30e-6, rel=1e-12)
    assert measure.frequency(time, value, 0.9, start=7 * 30e-6) == pytest.approx(1 / 15e-6, rel=1e-12)


def test_frequency_uses_fewer_periods_when_the_run_is_short():
    time, value = pulses([10e-6, 40e-6, 70e-6, 90e-6])
    assert measure.frequency(time, value, 0.9) == pytest.approx(3 / 80e-6, rel=1e-9)
    assert measure.frequency(time, value, 0.9, count=1) == pytest.approx(1 / 30e-6, rel=1e-9)
    assert measure.frequency(time, value, 0.9, edge="fall", count=2) == pytest.approx(2 / 60e-6, rel=1e-9)


def test_periods_after_a_start():
    time, value = pulses([10e-6, 40e-6, 60e-6, 85e-6])
    assert measure.periods(time, value, 0.9, start=20e-6) == pytest.approx([20e-6, 25e-6], rel=1e-9)
    assert measure.periods(time, value, 0.9) == pytest.approx([30e-6, 20e-6, 25e-6], rel=1e-9)


@pytest.mark.parametrize("periods", [[30e-6], []])
def test_frequency_needs_a_whole_period(periods):
    time, value = triangle(periods, rise_share=0.5) if periods else (np.array([0.0, 1e-6]), np.array([0.0, 0.0]))
    with pytest.raises(MeasureError, match="crossing"):
        measure.frequency(time, value, 0.9)


def test_periods_need_two_crossings():
    time, value = pulses([10e-6, 40e-6])
    with pytest.raises(MeasureError, match="crossing"):
        measure.periods(time, value, 0.9, start=20e-6)


def test_frequency_with_no_crossing_after_the_start():
    time, value = triangle([30e-6] * 3, rise_share=0.5)
    with pytest.raises(MeasureError, match="crossing"):
        measure.frequency(time, value, 0.9, start=80e-6)


@pytest.mark.parametrize("change", ["unsorted", "repeated", "nan", "short", "empty", "text"])
def test_frequency_rejects_bad_waveforms(change):
    time, value = sine(F0, points=200)
    if change == "unsorted":
        time[[50, 51]] = time[[51, 50]]
    elif change == "repeated":
        time[51] = time[50]
    elif change == "nan":
        value[80] = math.nan
    elif change == "short":
        value = value[:-1]
    elif change == "empty":
        time, value = [], []
    elif change == "text":
        value = ["high"] * time.size
    with pytest.raises(MeasureError):
        measure.frequency(time, value, 0.9)


# box drift

def test_box_drift_of_a_straight_line():
    temperatures = np.array([0, 17.5, 35, 52.5, 70])
    for slope in (50e-6, -50e-6):
        frequencies = F0 * (1 + slope * (temperatures - 27))
        assert measure.box_drift(temperatures, frequencies) == pytest.approx(50, rel=1e-9)
        assert measure.box_drift(temperatures, frequencies, nominal=F0) == pytest.approx(50, rel=1e-9)


def test_box_drift_of_a_parabola():
    temperatures = np.array([0, 17.5, 35, 52.5, 70])
    frequencies = F0 * (1 + 2e-6 * (temperatures - 35) ** 2)
    f27 = np.interp(27, temperatures, frequencies)
    assert measure.box_drift(temperatures, frequencies) == pytest.approx(2e-6 * 35 ** 2 * F0 / f27 / 70 * 1e6, rel=1e-9)


def test_box_drift_takes_points_in_any_order():
    temperatures = np.array([0, 17.5, 35, 52.5, 70])
    frequencies = F0 * np.array([1.0, 1.001, 1.0015, 0.9995, 0.999])
    expected = 2.5e-3 * F0 / np.interp(27, temperatures, frequencies) / 70 * 1e6
    assert measure.box_drift(temperatures, frequencies) == pytest.approx(expected, rel=1e-9)
    assert measure.box_drift(temperatures[::-1], frequencies[::-1]) == pytest.approx(expected, rel=1e-9)
    order = [3, 0, 4, 1, 2]
    assert measure.box_drift(temperatures[order], frequencies[order]) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temperatures, frequencies, options", [
    ([0, 70], [F0], {}),
    ([0, 0, 70], [F0, F0, F0], {}),
    ([27], [F0], {}),
    ([0, 70], [F0, math.nan], {}),
    ([0, 70], [F0, 0.0], {}),
    ([30, 70], [F0, F0], {}),
    ([0, 70], [F0, F0], {"nominal": math.nan}),
    ([], [], {}),
])
def test_box_drift_rejects_bad_input(temperatures, frequencies, options):
    with pytest.raises(MeasureError):
        measure.box_drift(temperatures, frequencies, **options)


# supply slope

def test_supply_slope():
    low, high = F0 * (1 - 0.005), F0 * (1 + 0.003)
    assert measure.supply_slope(low, F0, high) == pytest.approx(0.8 / 0.36, rel=1e-9)
    assert measure.supply_slope(high, F0, low) == pytest.approx(0.8 / 0.36, rel=1e-9)
    assert measure.supply_slope(low, 2 * F0, high) == pytest.approx(0.4 / 0.36, rel=1e-9)
    assert measure.supply_slope(F0, F0, F0 * 1.001, volts_low=1.7, volts_high=1.9) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("arguments", [(math.nan, F0, F0), (F0, 0.0, F0), (F0, F0, "fast"), (F0, F0, None)])
def test_supply_slope_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        measure.supply_slope(*arguments)


def test_supply_slope_needs_a_span():
    with pytest.raises(MeasureError, match="supply"):
        measure.supply_slope(F0, F0, F0, volts_low=1.98, volts_high=1.62)


# resistor steps

def test_largest_step():
    totals = [100.0, 101.0, 103.0, 103.5]
    assert measure.largest_step(totals) == pytest.approx(200 / 101, rel=1e-12)
    assert measure.largest_step(totals[::-1]) == pytest.approx(200 / 101, rel=1e-12)


def test_largest_step_at_either_end():
    assert measure.largest_step([100.0, 104.0, 105.0, 106.0]) == pytest.approx(4.0, rel=1e-12)
    assert measure.largest_step([100.0, 101.0, 102.0, 106.08]) == pytest.approx(4.0, rel=1e-12)


def test_largest_step_of_a_binary_string():
    fixed, unit = 4.0e6, 50e3
    totals = [fixed + unit * code for code in range(32)]
    assert measure.largest_step(totals) == pytest.approx(100 * unit / fixed, rel=1e-12)


@pytest.mark.parametrize("totals", [[], [5e6], [5e6, math.nan], [5e6, -1.0], [5e6, 0.0]])
def test_largest_step_rejects_bad_input(totals):
    with pytest.raises(MeasureError):
        measure.largest_step(totals)


# ngspice output

RC_TAU = 1e-6


def rc_crossing(level, start=1e-6):
    """v(b) of the rc case after the input ramp, an exact exponential from the meas value at 2 us."""
    at_start = 1.8 - (1.8 - 1.381361) * math.exp(1)
    return start + RC_TAU * math.log((1.8 - at_start) / (1.8 - level))


@pytest.mark.parametrize("name, names", [("rc_wrdata_named.txt", None), ("rc_wrdata_single.txt", None),
                                         ("rc_wrdata_plain.txt", ["v(a)", "v(b)"])])
def test_read_wrdata(name, names):
    data = measure.read_wrdata(CASES / name, names)
    assert set(data) == {"time", "v(a)", "v(b)"}
    assert data["time"].size == 62
    assert data["time"][-1] == pytest.approx(3e-6)
    assert data["v(a)"][-1] == pytest.approx(1.8)
    assert np.interp(2e-6, data["time"], data["v(b)"]) == pytest.approx(1.381361, abs=2e-3)
    assert measure.crossings(data["time"], data["v(b)"], 1.2)[0] == pytest.approx(rc_crossing(1.2), rel=1e-3)


def test_wrdata_layouts_agree_with_the_print_table():
    single = measure.read_wrdata(CASES / "rc_wrdata_single.txt")
    paired = measure.read_wrdata(CASES / "rc_wrdata_named.txt")
    printed = measure.read_print(CASES / "rc_print_table.txt")
    for name in ("time", "v(a)", "v(b)"):
        assert paired[name] == pytest.approx(single[name], rel=1e-12)
        assert printed[name] == pytest.approx(single[name], rel=1e-12)


def test_read_wrdata_checks_the_names():
    with pytest.raises(MeasureError, match="names"):
        measure.read_wrdata(CASES / "rc_wrdata_plain.txt")
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(CASES / "rc_wrdata_plain.txt", ["v(a)", "v(b)", "v(c)"])
    with pytest.raises(MeasureError, match="lacks"):
        measure.read_wrdata(CASES / "rc_wrdata_named.txt", ["v(clk)"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_cut.txt", "differ in length"),
    ("wrdata_word.txt", "not a number"),
    ("wrdata_nan.txt", "not finite"),
    ("wrdata_unsorted.txt", "not strictly increasing"),
    ("wrdata_header_only.txt", "no data"),
    ("empty.txt", "empty"),
    ("absent.txt", "does not exist"),
])
def test_read_wrdata_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name)


FALLING = " v-sweep  i(vd)\n 0.0  1e-9\n -0.5  3e-9\n -1.0  7e-9\n"


def test_read_wrdata_of_a_falling_sweep():
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.parse_wrdata(FALLING)
    data = measure.parse_wrdata(FALLING, order="monotonic")
    assert data["v-sweep"] == pytest.approx([0.0, -0.5, -1.0])
    assert data["time"] == pytest.approx([0.0, -0.5, -1.0])
    assert data["i(vd)"] == pytest.approx([1e-9, 3e-9, 7e-9])


def test_read_wrdata_checks_the_order_of_the_scale():
    unsorted = " v-sweep  i(vd)\n 0.0  1e-9\n -1.0  3e-9\n -0.5  7e-9\n"
    with pytest.raises(MeasureError, match="neither rises nor falls"):
        measure.parse_wrdata(unsorted, order="monotonic")
    assert measure.parse_wrdata(unsorted, order="any")["v-sweep"] == pytest.approx([0.0, -1.0, -0.5])
    with pytest.raises(MeasureError, match="order"):
        measure.parse_wrdata(FALLING, order="falling")
    with pytest.raises(MeasureError, match="repeats"):
        measure.parse_wrdata(" v-sweep  i(vd)  i(vd)\n 0.0  1e-9  2e-9\n")


def test_read_print_values():
    values = measure.read_print(CASES / "rc_log.txt", ["vb_at_2u"])
    assert values["vb_at_2u"] == pytest.approx(1.381361, rel=1e-6)


def test_read_print_table_across_a_page_break():
    table = measure.read_print(CASES / "rc_print_table.txt", ["time", "v(b)"])
    assert table["time"].size == 62
    assert table["v(b)"][55] == pytest.approx(1.5815478856)


@pytest.mark.parametrize("name, names, message", [
    ("rc_log_failed_measure.txt", None, "ngspice reported"),
    ("print_nan.txt", ["vb_at_2u"], "not finite"),
    ("print_cut.txt", None, "values under"),
    ("rc_log.txt", ["vb_at_2u", "tcross"], "tcross"),
    ("empty.txt", None, "empty"),
    ("absent.txt", None, "does not exist"),
])
def test_read_print_rejects_bad_output(name, names, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_print(CASES / name, names)


def test_parse_print_rejects_text_without_values():
    with pytest.raises(MeasureError, match="no printed value"):
        measure.parse_print("Note: Simulation executed from .control section\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.parse_print("z = 0.0e+00,1.0e+00\n")
