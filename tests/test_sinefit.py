import numpy as np
import pytest

from ringadc.sinefit import fit_error_power, fit_sndr_db, sine_fit, sndr_db


def record(count, cycles, rate, amplitude=400.0, offset=511.5, phase=0.3):
    times = np.arange(count) / rate
    frequency = rate * cycles / count
    samples = offset + amplitude * np.sin(2 * np.pi * frequency * times + phase)
    return times, samples, frequency


def error_outside_the_fit(times, frequency, amplitude, phase, seed):
    """Unit-rms error orthogonal to the fit's four directions, so the fit leaves it whole."""
    omega = 2 * np.pi * frequency
    local = times - times[0]
    slope = amplitude * local * np.cos(omega * times + phase)
    directions = np.column_stack([np.cos(omega * local), np.sin(omega * local),
                                  np.ones_like(local), slope])
    error = np.random.default_rng(seed).normal(size=times.size)
    error -= directions @ np.linalg.lstsq(directions, error, rcond=None)[0]
    return error / np.sqrt(np.sum(error ** 2) / (times.size - 4))


@pytest.mark.parametrize("count, cycles, rate", [(16, 7, 20e6), (8, 3, 5e6)])
def test_tone_of_known_sndr(count, cycles, rate):
    # Error power 1 LSB^2 per degree of freedom against 400^2 / 2: 49.03 dB exactly
    times, samples, frequency = record(count, cycles, rate)
    error = error_outside_the_fit(times, frequency, 400.0, 0.3, seed=count)
    assert sndr_db(times, samples + error, frequency) == pytest.approx(10 * np.log10(80000), abs=0.01)
    assert sndr_db(times, samples + 2 * error, frequency) == pytest.approx(10 * np.log10(20000), abs=0.01)


def test_fit_recovers_the_tone_from_an_offset_frequency():
    times, samples, frequency = record(16, 7, 20e6, amplitude=300.0, offset=500.0, phase=-1.1)
    (a, b, c, fitted), residual = sine_fit(times, samples, frequency * 1.002)
    assert fitted == pytest.approx(frequency, rel=1e-9)
    assert np.hypot(a, b) == pytest.approx(300.0, rel=1e-9)
    assert c == pytest.approx(500.0, rel=1e-9)
    assert np.max(np.abs(residual)) < 1e-6


def test_residual_keeps_the_input_order():
    times, samples, frequency = record(16, 7, 20e6)
    samples[3] += 2.0
    samples[12] -= 5.0
    _, forward = sine_fit(times, samples, frequency)
    _, backward = sine_fit(times[::-1], samples[::-1], frequency)
    assert np.argmax(np.abs(forward)) == 12 and forward[12] < 0
    assert np.argmax(np.abs(backward)) == 3 and backward[3] < 0
    assert forward[3] > 0


def test_nan_input_fails():
    times, samples, frequency = record(16, 7, 20e6)
    samples[5] = np.nan
    with pytest.raises(ValueError):
        sndr_db(times, samples, frequency)


def test_short_record_fails():
    times, samples, frequency = record(6, 3, 5e6)
    with pytest.raises(ValueError):
        sndr_db(times, samples, frequency)


def test_mismatched_instants_fail():
    times, samples, frequency = record(16, 7, 20e6)
    with pytest.raises(ValueError):
        sndr_db(times[:-1], samples, frequency)


@pytest.mark.parametrize("residual", [
    [0.1, np.nan, 0.2, -0.1, 0.0, 0.1, -0.2, 0.3],
    [0.1, -0.2, 0.0, 0.1],
    [],
    [[0.1, 0.2], [0.3, 0.4], [0.1, 0.2], [0.3, 0.4]],
], ids=["nan", "four samples", "empty", "two-dimensional"])
def test_fit_figures_of_a_bad_residual_fail(residual):
    with pytest.raises(ValueError):
        fit_error_power(residual)
    with pytest.raises(ValueError):
        fit_sndr_db(300.0, 100.0, residual)


@pytest.mark.parametrize("a, b", [(np.nan, 100.0), (300.0, np.inf)])
def test_fit_sndr_of_a_bad_tone_fails(a, b):
    with pytest.raises(ValueError, match="tone"):
        fit_sndr_db(a, b, np.full(16, 0.5))


def test_fit_sndr_of_a_good_residual_is_unchanged():
    # Tone power 400^2 / 2 over 12 LSB^2 / (16 - 4)
    residual = np.array([1.0, -1.0] * 6 + [0.0] * 4)
    assert fit_sndr_db(400.0, 0.0, residual) == pytest.approx(10 * np.log10(80000), abs=1e-9)


@pytest.mark.parametrize("frequency", [np.nan, np.inf, -1e6])
def test_bad_start_frequency_fails(frequency):
    times, samples, _ = record(16, 7, 20e6)
    with pytest.raises(ValueError, match="frequency"):
        sine_fit(times, samples, frequency)
