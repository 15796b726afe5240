import numpy as np
import pytest

from planted import ROOT, assert_fails, load, planted_copy
from ringadc.spectrum import sndr_db


def test_tone_of_known_sndr():
    count = 4096
    cycles = 1021
    index = np.arange(count)
    tone = 0.5 * np.sin(2 * np.pi * cycles * index / count)
    noise = np.random.default_rng(3).normal(0, 0.5 / np.sqrt(2) * 10 ** (-60 / 20), count)
    assert sndr_db(tone + noise) == pytest.approx(60, abs=0.3)


def test_quantized_tone_gives_the_textbook_figure():
    count = 8192
    index = np.arange(count)
    tone = 511.5 * np.sin(2 * np.pi * 2039 * index / count) + 511.5
    assert sndr_db(np.round(tone)) == pytest.approx(6.02 * 10 + 1.76, abs=0.5)


def test_halved_noise_moves_by_six_db():
    count = 2048
    index = np.arange(count)
    tone = np.sin(2 * np.pi * 101 * index / count)
    noise = np.random.default_rng(5).normal(0, 1e-3, count)
    assert sndr_db(tone + noise / 2) - sndr_db(tone + noise) == pytest.approx(6.02, abs=0.3)


def test_short_record_fails():
    with pytest.raises(ValueError):
        sndr_db([1.0, 2.0])


def test_nan_input_fails():
    samples = np.sin(2 * np.pi * 5 * np.arange(64) / 64)
    samples[7] = np.nan
    with pytest.raises(ValueError):
        sndr_db(samples)


def check_nyquist_error(tree):
    # A unit tone in bin 13 and 0.01 alternating at Nyquist: 10 log(0.5 / 1e-4) dB
    spectrum = load(tree, "spectrum")
    index = np.arange(64)
    samples = np.sin(2 * np.pi * 13 * index / 64) + 0.01 * (-1.0) ** index
    assert spectrum.sndr_db(samples) == pytest.approx(10 * np.log10(5000), abs=1e-9)


def test_error_at_nyquist_counts_once():
    check_nyquist_error(ROOT)


def test_zeroed_nyquist_bin_is_caught(tmp_path):
    assert_fails(check_nyquist_error, planted_copy(tmp_path, "nyquist_bin"))


def test_odd_record_has_no_nyquist_bin():
    # The top bin of 63 samples is an ordinary one: 10 log(1 / 0.01^2) dB
    index = np.arange(63)
    samples = np.sin(2 * np.pi * 10 * index / 63) + 0.01 * np.sin(2 * np.pi * 31 * index / 63 + 0.2)
    assert sndr_db(samples) == pytest.approx(40, abs=1e-9)


@pytest.mark.parametrize("signal_bin, leakage", [(0, 0), (33, 0), (40, 0), (5, -1), (5, 0.5)])
def test_tone_bin_outside_the_record_fails(signal_bin, leakage):
    samples = np.sin(2 * np.pi * 5 * np.arange(64) / 64) + 1e-3 * np.cos(np.arange(64))
    with pytest.raises(ValueError):
        sndr_db(samples, signal_bin=signal_bin, leakage=leakage)
