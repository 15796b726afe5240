import pathlib

import numpy as np
import pytest

from ringadc.waveform import Waveform, WaveformError, crossings, read_wrdata

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = ["v(xadc.outp)", "v(xadc.outn)"]


def test_reads_columns_by_name():
    wave = read_wrdata(CASES / "wave_good.txt", NAMES)
    assert wave.at("v(xadc.outp)", 1.5e-9)[0] == pytest.approx(0.75)
    assert wave.at("v(xadc.outn)", 1.5e-9)[0] == pytest.approx(0.45)


def test_instant_after_the_end_fails():
    wave = read_wrdata(CASES / "wave_good.txt", NAMES)
    with pytest.raises(WaveformError, match="cut short"):
        wave.at("v(xadc.outp)", 5e-9)


@pytest.mark.parametrize("case", ["wave_truncated.txt", "wave_garbled.txt", "wave_backwards.txt"])
def test_damaged_file_fails(case):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / case, NAMES)


def test_missing_vector_and_file_fail(tmp_path):
    with pytest.raises(WaveformError, match="lacks"):
        read_wrdata(CASES / "wave_good.txt", ["v(smpe)"])
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_crossings_find_each_falling_edge_only():
    time = np.linspace(0, 10e-9, 1001)
    square = np.where((time % 4e-9) < 2e-9, 1.2, 0.0)
    falls = crossings(time, square, 0.6, falling=True)
    rises = crossings(time, square, 0.6, falling=False)
    assert falls == pytest.approx([2e-9, 6e-9, 10e-9][: len(falls)], abs=2e-11)
    assert rises == pytest.approx([4e-9, 8e-9], abs=2e-11)


def test_waveform_of_bad_vectors_fails():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(WaveformError, match="res"):
        Waveform(time, {"res": [0.0, 0.1, np.nan, 0.2, 0.3]})
    with pytest.raises(WaveformError, match="4 points"):
        Waveform(time, {"res": [0.0, 0.1, 0.2, 0.3]})
    with pytest.raises(WaveformError, match="time"):
        Waveform([0.0, np.nan, 1e-9], {"res": [0.0, 0.1, 0.2]})
    wave = Waveform(time, {"res": np.zeros(5)})
    with pytest.raises(WaveformError, match="NaN"):
        wave.at("res", [0.5e-9, np.nan])


def test_crossings_of_bad_input_fail():
    time = np.linspace(0, 1e-9, 5)
    with pytest.raises(WaveformError):
        crossings(time, [0.0, 1.0, np.nan, 1.0, 0.0], 0.5)
    with pytest.raises(WaveformError):
        crossings(time, [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(WaveformError):
        crossings(time, [0.0, 1.0, 0.0, 1.0, 0.0], np.nan)
