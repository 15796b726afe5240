#!/usr/bin/env python3
"""DC linearity of the whole converter."""
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringadc.backend import LSB, calibrated, endpoint_errors, fit_weight, gain_error_pct, worst  # noqa: E402
from ringadc.conversions import VECTORS, check_count, read_conversions, steady_input  # noqa: E402
from ringadc.waveform import read_wrdata  # noqa: E402

TCONV = 50e-9
PLANNED = 30
SETTLE = range(0, 2)
CAL = range(2, 14)
DC = range(14, 30)


def input_of(wave, index):
    """Input of one conversion, read while it tracks."""
    start = 10e-9 + index * TCONV
    return steady_input(wave, start + 5e-9, start + 13e-9)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "dc16.txt", ["v(inps)", "v(inns)"] + VECTORS)
    results = read_conversions(wave)
    check_count(results, PLANNED)
    print(f"read {len(results)} conversions")

    # Show the conversions taken while the bias settles
    for index in SETTLE:
        result = results[index]
        print(f"settling conversion {index}: input {input_of(wave, index):+.6f} V, "
              f"D1 {result['raw1']} D2 {result['raw2']} code {result['code']}, "
              f"{'valid' if result['valid'] else 'flagged'}")

    # Fit the stage-1 weight
    pairs = []
    for first in CAL[::2]:
        a, b = results[first], results[first + 1]
        if not (a["valid"] and b["valid"]):
            sys.exit(f"weight-fit conversion {first} or {first + 1} is flagged invalid")
        if abs(input_of(wave, first) - input_of(wave, first + 1)) > 1e-6:
            sys.exit(f"conversions {first} and {first + 1} do not share an input")
        pairs.append((a["raw1"], a["raw2"], b["raw1"], b["raw2"]))
        print(f"pair {first}: D1 {a['raw1']} -> D2 {a['raw2']}, D1 {b['raw1']} -> D2 {b['raw2']}")
    weight = fit_weight(pairs)

    # Convert the sixteen inputs
    vin, codes = [], []
    for index in DC:
        result = results[index]
        if not result["valid"]:
            sys.exit(f"DC conversion {index} is flagged invalid")
        vin.append(input_of(wave, index))
        codes.append(float(calibrated(result["raw1"], result["raw2"], weight)))
        print(f"input {vin[-1]:+.6f} V: D1 {result['raw1']:2d} D2 {result['raw2']:2d} "
              f"code {codes[-1]:7.2f} (sequencer {result['code']})")
    errors = endpoint_errors(vin, codes)
    nominal = [float(results[index]["code"]) for index in DC]

    print(f"weight = {weight:.4f}")
    print(f"max_err_lsb = {abs(worst(errors)):.4f}")
    print(f"gain_err_pct = {gain_error_pct(vin, codes):.4f}")
    print(f"code_low = {nominal[0]:.0f}")
    print(f"code_high = {nominal[-1]:.0f}")
    print(f"code_low_ideal = {min(vin) / LSB + 511.5:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"dc16_post: {error}")
