import numpy as np
import pytest

from ringadc.backend import (LSB, bestfit_errors, bestfit_with_delay, calibrated, combine,
                             endpoint_errors, fit_weight, gain_error_pct, worst)


def ideal_conversion(vin, weight=32.0, d1=None):
    """Stage codes of an ideal converter whose stage 1 has the given true weight."""
    code = np.floor(vin / LSB + 512)
    if d1 is None:
        d1 = np.clip(np.floor((code + 16) / 32), 0, 31)
    d2 = np.clip(np.floor(vin / LSB + 512 + 16 - weight * d1), 0, 63)
    return d1, d2


def test_combine_and_clip():
    assert combine(16, 32) == 528
    assert combine(0, 0) == 0
    assert combine(31, 63) == 1023
    assert combine(16, 32, weight=31.5) == pytest.approx(520)


def test_calibrated_code_keeps_full_scale():
    assert calibrated(16, 32, 32.0) == combine(16, 32)
    assert calibrated(31, 40, 38.0) == pytest.approx((38 * 31 + 24) * 32 / 38)
    assert calibrated(31, 63, 38.0) == 1023
    assert calibrated(0, 0, 38.0) == 0


def test_calibrated_code_is_linear_for_a_small_stage2_step():
    # Stage-2 steps 16% short of nominal: the fitted weight makes the sweep straight again.
    alpha = 0.84
    vin = np.linspace(-0.72, 0.72, 41)
    d1 = np.clip(np.floor(vin / (32 * LSB) + 16), 0, 31)
    residue = vin - (d1 - 15.5) * 32 * LSB
    d2 = np.clip(np.floor(residue / (LSB * alpha) + 32), 0, 63)
    codes = calibrated(d1, d2, 32 / alpha)
    assert np.max(np.abs(endpoint_errors(vin, codes))) < 1.5
    assert np.max(np.abs(endpoint_errors(vin, calibrated(d1, d2, 32.0)))) > 3


def test_weight_fit_recovers_a_true_weight():
    true_weight = 31.37
    pairs = []
    for boundary in (7, 15, 23):
        for level in (0.0, 0.5):
            vin = (true_weight * (boundary + 1) - 512 + level) * LSB
            d1a, d2a = ideal_conversion(vin, true_weight, boundary)
            d1b, d2b = ideal_conversion(vin, true_weight, boundary + 1)
            pairs.append((d1a, d2a, d1b, d2b))
    assert fit_weight(pairs) == pytest.approx(true_weight, abs=0.5)
    assert abs(fit_weight(pairs) - 32) > 0.3


def test_weight_fit_is_independent_of_pair_order():
    pairs = [(7, 40, 8, 9), (15, 41, 16, 8), (23, 39, 24, 8)]
    swapped = [(b1, b2, a1, a2) for a1, a2, b1, b2 in pairs]
    assert fit_weight(pairs) == pytest.approx(fit_weight(swapped))
    assert fit_weight(pairs) == pytest.approx(95 / 3)


def test_weight_fit_rejects_a_repeated_code():
    with pytest.raises(ValueError):
        fit_weight([(7, 40, 7, 9)])


def test_endpoint_line_errors_in_both_orders():
    vin = np.linspace(-0.72, 0.72, 16)
    codes = vin / LSB + 511.5
    codes[5] += 2.5
    codes[11] -= 1.5
    forward = endpoint_errors(vin, codes)
    backward = endpoint_errors(vin[::-1], codes[::-1])
    assert worst(forward) == pytest.approx(2.5, abs=1e-9)
    assert worst(backward) == pytest.approx(2.5, abs=1e-9)
    codes[11] -= 2.0
    assert worst(endpoint_errors(vin, codes)) == pytest.approx(-3.5, abs=1e-9)
    assert worst(endpoint_errors(vin[::-1], codes[::-1])) == pytest.approx(-3.5, abs=1e-9)


def test_bestfit_line_ignores_gain_and_offset():
    vin = np.linspace(-0.6, 0.6, 16)
    codes = 0.97 * vin / LSB + 500
    assert np.max(np.abs(bestfit_errors(vin, codes))) < 1e-9


def test_gain_error_catches_a_wrong_reference():
    vin = np.array([-0.72, 0.0, 0.72])
    assert gain_error_pct(vin, vin / LSB + 511.5) == pytest.approx(0, abs=1e-9)
    assert gain_error_pct(vin, 0.9 * vin / LSB + 511.5) == pytest.approx(-10, abs=1e-6)


def test_linearity_needs_matching_inputs():
    with pytest.raises(ValueError):
        endpoint_errors([0.1, 0.2], [1, 2, 3])


@pytest.mark.parametrize("delay", [-0.3e-9, 0.3e-9])
def test_aperture_delay_is_found_in_either_direction(delay):
    frequency = 20e6 * 7 / 16
    instants = 5e-9 + np.arange(16) / 20e6

    def level_at(times):
        return 0.668 * np.sin(2 * np.pi * frequency * times + 0.3)

    codes = np.round(level_at(instants + delay) / LSB + 511.5)
    fitted, errors = bestfit_with_delay(instants, level_at, codes)
    assert fitted == pytest.approx(delay, abs=20e-12)
    assert np.max(np.abs(errors)) < 1.0
    assert np.max(np.abs(bestfit_errors(level_at(instants), codes))) > 5


def test_errors_come_back_in_input_order():
    vin = np.array([0.3, -0.6, 0.6, 0.0, -0.3])
    codes = vin / LSB + 511.5
    codes[0] += 2.0
    codes[3] -= 1.0
    for errors in (endpoint_errors(vin, codes), bestfit_errors(vin, codes)):
        assert np.argmax(errors) == 0
        assert np.argmin(errors) == 3
    reversed_errors = endpoint_errors(vin[::-1], codes[::-1])
    assert np.argmax(reversed_errors) == 4


@pytest.mark.parametrize("errors", [[0.5, np.nan, -2.0], [], ["0.5", "x"]], ids=["nan", "empty", "text"])
def test_worst_of_a_bad_list_fails(errors):
    with pytest.raises(ValueError):
        worst(errors)


def test_worst_keeps_its_sign_in_either_order():
    assert worst([0.5, -2.0, 1.5]) == -2.0
    assert worst([1.5, -2.0, 0.5]) == -2.0
    assert worst([2.5, -2.0]) == 2.5
    assert worst([-2.0, 2.5]) == 2.5


def test_codes_of_bad_stage_codes_fail():
    with pytest.raises(ValueError, match="D1"):
        combine(np.nan, 32)
    with pytest.raises(ValueError, match="D2"):
        calibrated(16, [32, np.inf], 32.0)
    for weight in (0.0, -32.0, np.nan):
        with pytest.raises(ValueError, match="weight"):
            calibrated(16, 32, weight)
    with pytest.raises(ValueError, match="pair"):
        fit_weight([(7, 40, 8, np.nan)])


def test_linearity_of_bad_sweeps_fails():
    vin = np.linspace(-0.7, 0.7, 5)
    codes = vin / LSB + 511.5
    for function in (endpoint_errors, bestfit_errors, gain_error_pct):
        with pytest.raises(ValueError, match="NaN"):
            function(np.where(vin > 0.6, np.nan, vin), codes)
        with pytest.raises(ValueError, match="NaN"):
            function(vin, np.where(vin > 0.6, np.nan, codes))
        with pytest.raises(ValueError, match="same"):
            function(np.full(5, 0.1), codes)


def test_delay_fit_of_a_bad_input_fails():
    instants = 5e-9 + np.arange(16) / 20e6
    codes = np.arange(16.0)
    with pytest.raises(ValueError, match="NaN"):
        bestfit_with_delay(instants, lambda times: np.full(times.shape, np.nan), codes)
    with pytest.raises(ValueError, match="instant"):
        bestfit_with_delay(np.where(codes > 3, np.nan, instants), lambda times: times, codes)
