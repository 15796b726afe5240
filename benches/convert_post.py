#!/usr/bin/env python3
"""Sine conversion against the best-fit line."""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringadc.backend import bestfit_with_delay, worst  # noqa: E402
from ringadc.conversions import VECTORS, read_conversions  # noqa: E402
from ringadc.sinefit import fit_error_power, fit_sndr_db, sine_fit  # noqa: E402
from ringadc.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

SMPE = "v(xadc.xdac1.smpet)"
FAST_TONE = 20e6 * 7 / 16
SLOW_TONE = 5e6 * 3 / 8


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    low_power = float(os.environ.get("SIGNOFF_LP", "0")) > 0.5
    wanted = 8 if low_power else 16
    wave = read_wrdata(folder / "convert.txt", ["v(inps)", "v(inns)", SMPE] + VECTORS)

    # Pair each result with its sampling instant, the falling edge of the top-plate switch
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    instants = crossings(wave.time, wave[SMPE], vdd / 2, falling=True)
    results = read_conversions(wave)
    paired = []
    for result in results:
        before = instants[instants < result["time"]]
        if before.size == 0:
            raise WaveformError(f"the result at {result['time'] * 1e9:.2f} ns has no sampling instant before it")
        paired.append(float(before[-1]))

    # Check the latency, which the sequencer fixes, so a stray or missing edge cannot shift a pair
    latency = np.array([result["time"] for result in results]) - np.array(paired)
    if np.ptp(latency) > 1e-9 or len(set(paired)) != len(paired):
        raise WaveformError(f"sampling-to-result latency spreads from {latency.min() * 1e9:.2f} "
                            f"to {latency.max() * 1e9:.2f} ns")
    print(f"read {len(results)} conversions at {'5' if low_power else '20'} MS/s")

    def level_at(times):
        return wave.at("v(inps)", times) - wave.at("v(inns)", times)

    taken, codes = [], []
    for index, result in enumerate(results):
        if not result["valid"]:
            print(f"conversion {index} flagged invalid, skipped")
            continue
        taken.append(paired[index])
        codes.append(float(result["code"]))
    if len(taken) != wanted:
        raise WaveformError(f"{len(taken)} valid samples, {wanted} planned")

    # Fit the aperture delay, then the line
    delay, errors = bestfit_with_delay(taken, level_at, codes)
    levels = level_at(np.array(taken) + delay)

    # Fit a sine to the codes alone
    tone = SLOW_TONE if low_power else FAST_TONE
    (a, b, offset, fitted), residual = sine_fit(taken, codes, tone)
    sndr = fit_sndr_db(a, b, residual)

    # Print the samples, then every figure
    for instant, level, code, error in zip(taken, levels, codes, errors):
        print(f"sample at {instant * 1e9:8.3f} ns: input {level:+.5f} V, code {code:4.0f}, error {error:+.2f} LSB")
    print(f"sine fit: amplitude {np.hypot(a, b):.2f} LSB, offset {offset:.2f}, "
          f"frequency {fitted / 1e6:.4f} MHz")
    for instant, code, error in zip(taken, codes, residual):
        print(f"sample at {instant * 1e9:8.3f} ns: code {code:4.0f}, sine-fit error {error:+.2f} LSB")
    print(f"aperture_ps = {delay * 1e12:.1f}")
    print(f"max_err_lsb = {abs(worst(errors)):.4f}")
    print(f"fit_rms_lsb = {np.sqrt(fit_error_power(residual)):.4f}")
    print(f"sndr_db = {sndr:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"convert_post: {error}")
