#!/usr/bin/env python3
"""Settling margin, codes and read-back of the stage-1 SAR loop."""
import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringadc.waveform import WaveformError, crossings, read_wrdata  # noqa: E402

PLANNED = 5
DECISIONS = 5
BAND = 1e-3
STEP = 0.046875
EDGE_TOLERANCE = 1.5 / 1024
READ_BEFORE_NEXT = 50e-12
BITS = [4, 3, 2, 1, 0]

READBACK = [f"v(d{bit})" for bit in BITS]
PLATE_P = [f"v(xdac.bp{bit})" for bit in BITS]
PLATE_N = [f"v(xdac.bn{bit})" for bit in BITS]
CAL_WORD = [f"v(cw{bit})" for bit in BITS]
VECTORS = (["v(xp)", "v(xn)", "v(ckraw)", "v(smpraw)", "v(inps)", "v(inns)", "v(cal)",
            "v(shortc)", "v(holdc)", "v(vcm)"] + CAL_WORD + READBACK + PLATE_P + PLATE_N)


def level(wave, name, instant, vdd):
    """Logic level of a node, or None between 30% and 70% of the supply."""
    value = wave.at(name, instant)[0]
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return None


def applied_bit(wave, bit, instant, vcm):
    """Bit that the bottom-plate drivers apply, or None if the two sides do not agree."""
    plate_p = wave.at(PLATE_P[bit], instant)[0] - vcm
    plate_n = wave.at(PLATE_N[bit], instant)[0] - vcm
    if plate_p > 0.1 and plate_n < -0.1:
        return 1
    if plate_p < -0.1 and plate_n > 0.1:
        return 0
    return None


def word(bits):
    return "".join("x" if bit is None else str(bit) for bit in bits)


def value(bits):
    if any(bit is None for bit in bits):
        return None
    return int(word(bits), 2)


def last_excursion(time, difference, start, stop, final):
    """Last instant in (start, stop) at which the difference is BAND or more from its final value."""
    keep = (time > start) & (time < stop)
    times = time[keep]
    away = np.abs(difference[keep] - final) >= BAND
    if not away.any():
        return None
    index = np.nonzero(away)[0][-1]
    if index + 1 >= times.size:
        return times[index]
    first = abs(difference[keep][index] - final) - BAND
    second = abs(difference[keep][index + 1] - final) - BAND
    fraction = first / (first - second) if first != second else 0.0
    return times[index] + fraction * (times[index + 1] - times[index])


def expected_codes(input_volts):
    """Stage-1 codes that an ideal loop may give; both neighbours at a bin edge."""
    position = input_volts / STEP
    codes = {min(31, max(0, math.floor(position) + 16))}
    nearest = round(position)
    if abs(position - nearest) * STEP < EDGE_TOLERANCE:
        codes |= {min(31, max(0, nearest + 15)), min(31, max(0, nearest + 16))}
    return codes


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = read_wrdata(folder / "sarloop.txt", VECTORS)
    time = wave.time
    vcm = float(np.median(wave["v(vcm)"]))
    vdd = 2 * vcm
    difference = wave["v(xp)"] - wave["v(xn)"]
    print(f"read {time.size} points to {time[-1] * 1e9:.2f} ns, vdd {vdd:.3f} V")

    # Find the edges of the ideal sequencer outputs
    starts = crossings(time, wave["v(smpraw)"], vcm, falling=False)
    wakes = crossings(time, wave["v(smpraw)"], vcm, falling=True)
    fires = crossings(time, wave["v(ckraw)"], 0.1 * vdd, falling=False)
    if starts.size != PLANNED or wakes.size != PLANNED or fires.size != PLANNED * DECISIONS:
        raise WaveformError(f"found {starts.size} conversions, {wakes.size} sampling instants and "
                            f"{fires.size} comparator edges, planned {PLANNED}, {PLANNED} and "
                            f"{PLANNED * DECISIONS}")

    wake_margins, decision_margins, loop_times = [], [], []
    readback_errors = 0
    code_errors = 0
    ends = list(starts[1:]) + [time[-1]]
    for index, start in enumerate(starts):
        read = ends[index] - READ_BEFORE_NEXT
        wake = wakes[index]
        edges = fires[index * DECISIONS:(index + 1) * DECISIONS]
        if not (start < wake < edges[0] and edges[-1] < read):
            raise WaveformError(f"conversion {index}: its edges are out of order")
        shorted = wave.at("v(shortc)", wake)[0] > 0.5
        held = wave.at("v(holdc)", wake)[0] > 0.5
        cal = wave.at("v(cal)", wake)[0] > vcm

        # Compare the read-back word with the applied one
        readback = [level(wave, name, read, vdd) for name in READBACK]
        applied = [applied_bit(wave, bit, read, vcm) for bit in range(len(BITS))]
        differing = sum(1 for got, put in zip(readback, applied)
                        if got is None or put is None or got != put)
        readback_errors += differing

        # Check the code
        input_volts = wave.at("v(inps)", start + 2e-9)[0] - wave.at("v(inns)", start + 2e-9)[0]
        if shorted:
            allowed = None
        elif held:
            allowed = {31}
        elif cal:
            cal_word = value([level(wave, name, read, vdd) for name in CAL_WORD])
            if cal_word is None:
                raise WaveformError(f"conversion {index}: the cal word is undecided")
            allowed = {cal_word}
        else:
            allowed = expected_codes(input_volts)
        if allowed is not None and value(applied) not in allowed:
            code_errors += 1

        # Time each DAC step against the next comparator edge
        margins = []
        if not (shorted or held):
            windows = [(wake, edges[0])] + list(zip(edges[:-1], edges[1:]))
            for number, (begin, end) in enumerate(windows):
                final = wave.at("v(xp)", end)[0] - wave.at("v(xn)", end)[0]
                moved = last_excursion(time, difference, begin, end, final)
                if moved is None:
                    raise WaveformError(f"conversion {index}: no DAC step before edge {number}")
                margins.append(end - moved)
                if number:
                    loop_times.append(moved - begin)
            wake_margins.append(margins[0])
            decision_margins.extend(margins[1:])

        mode = "shorted" if shorted else "held" if held else "cal" if cal else "normal"
        allowed_text = "any" if allowed is None else "/".join(str(code) for code in sorted(allowed))
        margin_text = " ".join(f"{margin * 1e9:.3f}" for margin in margins) or "not timed"
        print(f"conversion {index} ({mode}): input {input_volts:+.6f} V, applied {word(applied)}, "
              f"read back {word(readback)}, allowed {allowed_text}, margins {margin_text} ns")

    if not wake_margins or not decision_margins:
        raise WaveformError("no conversion was timed")
    print(f"wake_margin_ns = {min(wake_margins) * 1e9:.4f}")
    print(f"decision_margin_ns = {min(decision_margins) * 1e9:.4f}")
    print(f"loop_ns = {max(loop_times) * 1e9:.4f}")
    print(f"margin_ns = {min(wake_margins + decision_margins) * 1e9:.4f}")
    print(f"code_errors = {code_errors}")
    print(f"readback_errors = {readback_errors}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        sys.exit(f"sarloop_post: {error}")
