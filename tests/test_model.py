import math
import pathlib

import numpy as np
import pytest

from ringadc import model
from ringadc.backend import LSB

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CDAC1 = (ROOT / "cells/cdac1.spice").read_text()
SEEDS = range(1, 5)
RECORD = 1024
CYCLES = 509
MSB_UNIT = "XC4P3 xp bp4 cap_cmim w=4.472u l=4.472u"


@pytest.fixture(scope="module")
def array():
    return model.read_cdac1(CDAC1)


def parameters(**changes):
    values = dict(temperature=100.0, offset_capacitor=0.5e-12, stage2_capacitor=0.35e-12,
                  amplifier_noise=150e-6, gain_error=0.04, residue_offset=3e-3,
                  static_points=(-0.72, 0.0, 0.72), static_errors=(0.5e-3, -1e-3, 0.5e-3),
                  ripple=2e-3, slope_delay=0.3e-9)
    values.update(changes)
    return model.Parameters(**values)


def alone(array, term, **changes):
    print(f"term alone: {term}")
    return model.term_rms(array, parameters(**changes), term, SEEDS, RECORD, CYCLES)


def test_cdac1_reads_as_drawn(array):
    unit = model.AREA_CAP * 4.472 ** 2 + model.PERIMETER_CAP * 4 * 4.472
    for side in "pn":
        assert array.nominal(side) / unit == pytest.approx([16, 8, 4, 2, 1, 1, 2])
        assert array.fixed[side] == pytest.approx(15e-15)
    assert array.sigma["p"][0] == pytest.approx(0.01 / 4.472)


def test_ideal_quantizer_gives_the_textbook_figure(array):
    print("ideal 10-bit quantizer, full-scale sine")
    sndr = model.sndr_db(array, parameters(), ["quantization"], SEEDS, 4096, 2039, 0.7499)
    assert np.mean(sndr) == pytest.approx(6.02 * 10 + 1.76, abs=0.3)


def test_quantization_alone_is_one_over_root_twelve(array):
    assert alone(array, "quantization") == pytest.approx(1 / math.sqrt(12), rel=0.03)


def test_sampling_noise_matches_kt_over_c(array):
    kt = model.BOLTZMANN * 373.15
    total = array.nominal("p").sum() + array.fixed["p"]
    sampled = array.nominal("p")[:model.DUMMY + 1].sum()
    expected = math.sqrt(2 * kt * total) / sampled
    assert alone(array, "sampling kT/C") == pytest.approx(expected / LSB, rel=0.05)
    assert alone(array, "sampling kT/C", temperature=-273.15 + 373.15 / 4) == pytest.approx(expected / 2 / LSB, rel=0.05)


def test_auto_zero_noise_matches_kt_over_cc(array):
    kt = model.BOLTZMANN * 373.15
    referral = (array.nominal("p").sum() + array.fixed["p"]) / array.nominal("p")[:model.DUMMY + 1].sum()
    expected = math.sqrt(2 * kt / 0.5e-12) * referral
    assert alone(array, "auto-zero kT/CC") == pytest.approx(expected / LSB, rel=0.05)
    assert alone(array, "auto-zero kT/CC", offset_capacitor=2e-12) == pytest.approx(expected / 2 / LSB, rel=0.05)


def test_amplifier_noise_is_referred_like_the_auto_zero(array):
    referral = (array.nominal("p").sum() + array.fixed["p"]) / array.nominal("p")[:model.DUMMY + 1].sum()
    assert alone(array, "ring-amplifier noise") == pytest.approx(150e-6 * referral / LSB, rel=0.05)


def test_stage2_terms_are_divided_by_the_gain(array):
    kt = model.BOLTZMANN * 373.15
    assert alone(array, "stage-2 kT/C") == pytest.approx(math.sqrt(2 * kt / 0.35e-12) / model.STAGE2_STEP, rel=0.05)
    assert alone(array, "stage-2 comparator noise") == pytest.approx(0.9e-3 / model.STAGE2_STEP, rel=0.05)
    assert alone(array, "incomplete settling") == pytest.approx(2e-3 / (2 * math.sqrt(2)) / model.STAGE2_STEP, rel=0.05)


def test_errors_inside_the_overlap_are_corrected(array):
    assert alone(array, "stage-1 comparator noise") < 1e-6
    assert alone(array, "comparator offsets", comparator_offset=5e-3) < 1e-6
    assert alone(array, "input slope at the sampling instant") < 1e-6


def test_slope_beyond_the_overlap_clips_stage2(array):
    # Peak slope of the record's sine, and the top-plate offset that uses the whole overlap
    peak = model.AMPLITUDE * 2 * np.pi * CYCLES / RECORD * model.SAMPLE_RATE
    total = array.nominal("p").sum() + array.fixed["p"]
    limit = model.STAGE1_STEP / 2 * array.nominal("p")[:model.DUMMY + 1].sum() / total / peak
    assert alone(array, "input slope at the sampling instant", slope_delay=0.85 * limit) < 1e-6
    assert alone(array, "input slope at the sampling instant", slope_delay=1.3 * limit) > 0.5


def test_weight_fit_removes_the_gain_error(array):
    converter = model.Converter(array, parameters(gain_error=0.05), ["finite ring-amplifier gain"], 1)
    assert converter.fit_weight() == pytest.approx(32 * 0.95, abs=0.01)
    assert alone(array, "finite ring-amplifier gain", gain_error=0.05) < 0.01


def test_static_error_beyond_a_line_remains(array):
    assert alone(array, "dead-zone static error", static_errors=(-2e-3, 0.0, 2e-3)) < 0.01
    assert alone(array, "dead-zone static error", static_errors=(0.0, 5e-3, 0.0)) > 0.02


def test_mismatch_draws_differ_by_seed(array):
    values = [model.term_rms(array, parameters(), "stage-1 capacitor mismatch", [seed], RECORD, CYCLES)
              for seed in SEEDS]
    assert 0.01 < np.mean(values) < 0.3
    assert np.ptp(values) > 0


def test_mistyped_msb_unit_lowers_the_sndr(array):
    mistyped = model.read_cdac1(CDAC1.replace(MSB_UNIT, "XC4P3 xp bp4 cap_cmim w=4.742u l=4.742u"))
    assert mistyped.nominal("p")[0] > array.nominal("p")[0]
    clean = np.mean(model.sndr_db(array, parameters(), seeds=SEEDS, record=RECORD, cycles=CYCLES))
    faulty = np.mean(model.sndr_db(mistyped, parameters(), seeds=SEEDS, record=RECORD, cycles=CYCLES))
    print(f"clean {clean:.2f} dB, mistyped MSB unit {faulty:.2f} dB")
    assert clean - faulty > 2


def test_missing_cdac1_fails():
    with pytest.raises(model.NetlistError, match="no subcircuit cdac1"):
        model.read_cdac1((CASES / "model_no_cdac1.spice").read_text())


def test_garbled_cdac1_fails():
    with pytest.raises(model.NetlistError, match="is not a number"):
        model.read_cdac1((CASES / "model_garbled_cdac1.spice").read_text())


def test_unended_cdac1_fails():
    with pytest.raises(model.NetlistError, match="no .ends"):
        model.read_cdac1(CDAC1.replace(".ends cdac1", ""))


def test_missing_bit_fails():
    lines = [line for line in CDAC1.splitlines() if not line.startswith("XC0N0 ")]
    with pytest.raises(model.NetlistError, match="slot"):
        model.read_cdac1("\n".join(lines))


def test_unknown_top_plate_capacitor_fails():
    with pytest.raises(model.NetlistError, match="no cdac1 slot"):
        model.read_cdac1(CDAC1.replace("XCDP xp bpd", "XCDP xp in_p"))


def test_offset_and_stage2_capacitors_read_from_the_cells():
    offset = model.read_offset_capacitor((ROOT / "cells/ramp_core.spice").read_text())
    assert offset == pytest.approx(model.AREA_CAP * 18.3 ** 2 + model.PERIMETER_CAP * 4 * 18.3)
    stage2 = model.read_top_capacitance((ROOT / "cells/cdac2.spice").read_text(), "cdac2", "xp")
    assert stage2 == pytest.approx(65 * (model.AREA_CAP * 1.826 ** 2 + model.PERIMETER_CAP * 4 * 1.826))
