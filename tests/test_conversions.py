# Code-reading helper

import numpy as np
import pytest

from planted import ROOT, assert_fails, load, planted_copy

EDGE = 50e-12


# Bit names spelled out here, so that the helper's own lists are what is tested
STAGE_WORDS = [("raw1_", 5), ("raw2_", 6), ("code", 10)]


def bit_levels(valid, raw1, raw2, code):
    levels = {"v(valid)": float(valid)}
    for (prefix, width), word in zip(STAGE_WORDS, (raw1, raw2, code)):
        for bit in range(width):
            levels[f"v({prefix}{bit})"] = float((word >> bit) & 1)
    return levels


def record(tree, words, undecided=None):
    """A waveform that publishes each (valid, raw1, raw2, code), done rising every 20 ns."""
    waveform = load(tree, "waveform")
    rows = []
    levels = bit_levels(0, 0, 0, 0)
    rows.append((0.0, 0.0, dict(levels)))
    for index, word in enumerate(words):
        strobe = 20e-9 * (index + 1)

        # Set the word 5 ns ahead, then raise done for 2 ns
        rows.append((strobe - 5e-9, 0.0, dict(levels)))
        levels = bit_levels(*word)
        if undecided is not None and undecided[0] == index:
            levels[undecided[1]] = 0.5
        rows.append((strobe - 5e-9 + EDGE, 0.0, dict(levels)))
        rows.append((strobe - EDGE / 2, 0.0, dict(levels)))
        rows.append((strobe + EDGE / 2, 1.0, dict(levels)))
        rows.append((strobe + 2e-9, 1.0, dict(levels)))
        rows.append((strobe + 2e-9 + EDGE, 0.0, dict(levels)))
    rows.append((rows[-1][0] + 10e-9, 0.0, dict(levels)))

    times = [row[0] for row in rows]
    columns = {"v(done)": [row[1] for row in rows]}
    for name in levels:
        columns[name] = [row[2][name] for row in rows]
    columns["v(inps)"] = np.full(len(rows), 0.6)
    columns["v(inns)"] = np.full(len(rows), 0.6)
    return waveform.Waveform(times, columns)


KNOWN = [(1, 0b00001, 0b100110, 54), (0, 0b10110, 0b000011, 691), (1, 0b01111, 0b010001, 481),
         (1, 0b11111, 0b111111, 1023)]


def check_known_words(tree):
    conversions = load(tree, "conversions")
    results = conversions.read_conversions(record(tree, KNOWN))
    read = [(r["valid"], r["raw1"], r["raw2"], r["code"]) for r in results]
    assert read == KNOWN
    assert [r["time"] for r in results] == pytest.approx([21e-9, 41e-9, 61e-9, 81e-9])


def test_known_words_read_back():
    check_known_words(ROOT)


def test_reversed_raw2_bits_are_caught(tmp_path):
    assert_fails(check_known_words, planted_copy(tmp_path, "raw2_order"))


def test_raw2_bit_order_one_bit_at_a_time():
    # Each stage-2 bit alone, so any swap of two bits shows
    conversions = load(ROOT, "conversions")
    words = [(1, 16, 1 << bit, 32 * 16 + (1 << bit) - 16) for bit in range(6)]
    results = conversions.read_conversions(record(ROOT, words))
    assert [r["raw2"] for r in results] == [1, 2, 4, 8, 16, 32]


def test_code_that_disagrees_with_its_stage_codes_fails():
    conversions = load(ROOT, "conversions")
    with pytest.raises(conversions.WaveformError, match="is not 32 x"):
        conversions.read_conversions(record(ROOT, [(1, 1, 38, 55)]))


def test_undecided_bit_fails():
    conversions = load(ROOT, "conversions")
    with pytest.raises(conversions.WaveformError, match="undecided"):
        conversions.read_conversions(record(ROOT, KNOWN, undecided=(2, "v(raw2_3)")))


def test_record_without_done_fails():
    conversions = load(ROOT, "conversions")
    wave = record(ROOT, KNOWN)
    wave.vectors["v(done)"] = np.zeros_like(wave.time)
    with pytest.raises(conversions.WaveformError, match="no result"):
        conversions.read_conversions(wave)


@pytest.mark.parametrize("planned", [3, 5])
def test_count_must_match_the_plan(planned):
    conversions = load(ROOT, "conversions")
    results = conversions.read_conversions(record(ROOT, KNOWN))
    conversions.check_count(results, 4)
    with pytest.raises(conversions.WaveformError, match=f"4 results published, {planned} planned"):
        conversions.check_count(results, planned)


def test_input_that_moves_fails():
    conversions = load(ROOT, "conversions")
    wave = record(ROOT, KNOWN)
    assert conversions.steady_input(wave, 10e-9, 30e-9) == pytest.approx(0.0)
    wave.vectors["v(inps)"] = 0.6 + 1e-3 * wave.time / wave.time[-1]
    with pytest.raises(conversions.WaveformError, match="moves"):
        conversions.steady_input(wave, 10e-9, 30e-9)
