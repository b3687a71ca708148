import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import jitter  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCY = np.logspace(0, 8, 161)


def white(density):
    return np.full(FREQUENCY.shape, density)


# known answers on white noise

def test_window_of_white_noise_is_half_over_the_width():
    assert jitter.window_power(FREQUENCY, white(1e-6), 10e-6) == pytest.approx(1e-12 / (2 * 10e-6), rel=0.01)


def test_comparator_term():
    # 200 nV/rtHz over a 2 us delay is 100 uV rms, 40 ns on 2.5 mV/us
    sigma = jitter.comparator_jitter(FREQUENCY, white(200e-9), 2e-6, 2.5e3)
    assert sigma == pytest.approx(40e-9, rel=0.01)


def test_ramp_term():
    # shot noise of 26 nA over 25 us: the charge variance is q I T
    current, ramp = 26e-9, 25e-6
    density = math.sqrt(2 * 1.602176634e-19 * current)
    expected = math.sqrt(1.602176634e-19 * current * ramp) / current
    assert jitter.ramp_jitter(FREQUENCY, white(density), ramp, current) == pytest.approx(expected, rel=0.01)


def test_reset_term():
    # kT/C of 10 pF at 300 K is 20.35 uV, 8.14 ns on 2.5 mV/us
    assert jitter.reset_jitter(300, 10e-12, 2.5e3) == pytest.approx(8.14e-9, rel=0.002)


def test_terms_add_in_quadrature():
    assert jitter.quadrature(3e-9, 4e-9, 12e-9) == pytest.approx(13e-9)


def test_flicker_counts_down_to_the_lowest_frequency():
    density = 1e-6 / np.sqrt(FREQUENCY)
    assert jitter.window_power(FREQUENCY, density, 1e-6, lowest=10) < jitter.window_power(FREQUENCY, density, 1e-6, lowest=1)


# refusals

@pytest.mark.parametrize("density", [white(-1e-7), white(0.0), np.where(FREQUENCY > 1e3, np.nan, 1e-7)])
def test_bad_spectrum_raises(density):
    with pytest.raises(MeasureError):
        jitter.window_power(FREQUENCY, density, 1e-6)


@pytest.mark.parametrize("slope", [0.0, -2.5e3])
def test_slope_must_be_positive(slope):
    with pytest.raises(MeasureError):
        jitter.comparator_jitter(FREQUENCY, white(1e-7), 1e-6, slope)


def test_negative_term_raises():
    with pytest.raises(MeasureError):
        jitter.quadrature(1e-9, -1e-9)


def test_missing_spectrum_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_spectra(tmp_path / "trip_noise.txt")


def test_garbled_spectrum_file_raises(tmp_path):
    path = tmp_path / "trip_noise.txt"
    path.write_text("frequency frequency inoise_spectrum onoise_spectrum\n1 1 2e-7 1e-3\n10 10 nan 1e-3\n")
    with pytest.raises(MeasureError):
        jitter.read_spectra(path)


def test_spectrum_file_without_output_noise_raises(tmp_path):
    path = tmp_path / "trip_noise.txt"
    path.write_text("frequency frequency inoise_spectrum\n1 1 2e-7\n10 10 1e-7\n")
    with pytest.raises(MeasureError):
        jitter.read_spectra(path)


def test_spectrum_file_with_repeated_scale_reads(tmp_path):
    path = tmp_path / "trip_noise.txt"
    path.write_text("frequency frequency inoise_spectrum onoise_spectrum\n1 1 2e-7 1e-3\n10 10 1e-7 5e-4\n")
    spectra = jitter.read_spectra(path)
    assert list(spectra["onoise_spectrum"]) == [1e-3, 5e-4]


def test_missing_figure_in_the_log_raises(tmp_path):
    (tmp_path / "run.log").write_text("vref_v = 6.4e-02\niref_na = 1.29e+01\n")
    with pytest.raises(MeasureError):
        jitter.read_print(tmp_path / "run.log", jitter.PRINTED)


def test_reference_off_raises():
    values = {"iref_na": 0.01, "ramp_charge_na": 0.02, "trip_charge_na": 0.02, "cint_pf": 10.3, "vdd_v": 1.8,
              "trip_cmpo_v": 1.35, "tau_cmp_ns": 2800, "high_noise_ratio": 1, "generic_noise_ratio": 1,
              "xhigh_noise_ratio": 0.02}
    with pytest.raises(jitter.JitterError):
        jitter.check_operating_point(values)


def test_noisy_xhigh_body_raises():
    values = {"iref_na": 13, "ramp_charge_na": 26, "trip_charge_na": 26, "cint_pf": 10.3, "vdd_v": 1.8,
              "trip_cmpo_v": 1.35, "tau_cmp_ns": 2800, "high_noise_ratio": 1, "generic_noise_ratio": 1,
              "xhigh_noise_ratio": 1}
    with pytest.raises(jitter.JitterError):
        jitter.check_operating_point(values)


def test_error_glued_to_a_progress_line_is_caught():
    line = " Reference value :  1.00000e+00Error: RHS \"onoise_spectrum[0]\" invalid"
    assert jitter.FAILURE.search(line)
