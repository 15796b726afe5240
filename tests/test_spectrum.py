import numpy as np
import pytest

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
