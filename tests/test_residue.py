import numpy as np
import pytest

from ringadc.residue import fit_residue_gain, settle_figures, stage1_level
from ringadc.waveform import Waveform, WaveformError


def test_stage1_levels_are_centred_bins():
    assert stage1_level(15) == pytest.approx(-0.75 / 32)
    assert stage1_level(16) == pytest.approx(0.75 / 32)
    assert stage1_level(31) - stage1_level(0) == pytest.approx(31 * 1.5 / 32)


@pytest.mark.parametrize("gain", [15.6, -15.6, 7.8])
def test_gain_and_sign_are_recovered(gain):
    rng = np.random.default_rng(7)
    codes = rng.integers(0, 32, size=12)
    vin = stage1_level(codes) + rng.uniform(-0.023, 0.023, size=12)
    residues = gain * (vin - stage1_level(codes)) + 0.004
    fitted, offset = fit_residue_gain(vin, codes, residues)
    assert fitted == pytest.approx(gain, rel=1e-6)
    assert offset == pytest.approx(0.004, abs=1e-9)


def test_gain_of_a_swapped_pair_is_negative():
    codes = np.array([16, 16, 16])
    vin = stage1_level(codes) + np.array([-0.02, 0.0, 0.02])
    fitted, _ = fit_residue_gain(vin, codes, -16 * (vin - stage1_level(codes)))
    assert fitted < 0


def test_gain_needs_distinct_errors():
    with pytest.raises(WaveformError):
        fit_residue_gain([0.1, 0.1], [16, 16], [0.2, 0.2])


def test_settle_figures_of_a_known_exponential():
    time = np.linspace(0, 20e-9, 20001)
    tau = 2e-9
    volts = 0.75 * (1 - np.exp(-time / tau))
    wave = Waveform(time, {"res": volts})
    error, ripple = settle_figures(wave, "res", 0.0, 15e-9, 17.5e-9)
    expected = 0.75 * (np.exp(-15e-9 / tau) - np.exp(-17.5e-9 / tau)) * 1e3
    assert error == pytest.approx(expected, rel=1e-3)
    assert ripple == pytest.approx(expected, rel=1e-3)


def test_settle_window_sees_a_quarter_of_a_slow_limit_cycle():
    # A 0.6 mV peak-to-peak cycle of 10 ns shows only its falling quarter in the 2.5 ns window.
    time = np.linspace(0, 20e-9, 20001)
    volts = 0.375 + 0.3e-3 * np.sin(2 * np.pi * time / 10e-9)
    wave = Waveform(time, {"res": volts})
    _, ripple = settle_figures(wave, "res", 0.0, 15e-9, 17.5e-9)
    assert ripple == pytest.approx(0.3, abs=0.01)


def test_settle_window_past_the_run_fails():
    wave = Waveform(np.linspace(0, 10e-9, 11), {"res": np.zeros(11)})
    with pytest.raises(WaveformError):
        settle_figures(wave, "res", 0.0, 15e-9, 17.5e-9)


def test_bad_inputs_of_the_residue_code_fail():
    with pytest.raises(ValueError):
        stage1_level([15, np.nan])
    with pytest.raises(WaveformError, match="NaN"):
        fit_residue_gain([0.01, np.nan, 0.02], [16, 16, 16], [0.1, 0.2, 0.3])
    wave = Waveform(np.linspace(0, 20e-9, 21), {"res": np.zeros(21)})
    with pytest.raises(WaveformError, match="finite"):
        settle_figures(wave, "res", np.nan, 15e-9, 17.5e-9)
