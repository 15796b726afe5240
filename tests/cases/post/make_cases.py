#!/usr/bin/env python3
"""Synthetic records for the post-script tests."""
import pathlib
import shutil

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
LSB = 1.5 / 1024
VCM = 0.6
VDD = 1.2
EDGE = 50e-12
RAW1 = [f"v(raw1_{bit})" for bit in range(4, -1, -1)]
RAW2 = [f"v(raw2_{bit})" for bit in range(5, -1, -1)]
CODE = [f"v(code{bit})" for bit in range(9, -1, -1)]


class Record:
    """Piecewise-linear signals, written on the union of their breakpoints."""

    def __init__(self, stop):
        self.stop = stop
        self.signals = {}

    def add(self, name, points):
        times, values = zip(*sorted(points))
        self.signals[name] = (np.array(times), np.array(values, dtype=float))

    def step(self, name, start, changes):
        """A signal that holds each value from its instant on, with 50 ps edges."""
        points = [(0.0, start)]
        level = start
        for instant, value in changes:
            points += [(instant - EDGE / 2, level), (instant + EDGE / 2, value)]
            level = value
        points.append((self.stop, level))
        self.add(name, points)

    def write(self, path, names):
        times = np.unique(np.round(np.concatenate([self.signals[name][0] for name in names]), 15))
        columns = [np.interp(times, *self.signals[name]) for name in names]
        path.parent.mkdir(parents=True, exist_ok=True)
        with open(path, "w") as handle:
            handle.write(" ".join(["time"] + names) + "\n")
            for row, instant in enumerate(times):
                values = [instant] + [column[row] for column in columns]
                handle.write(" ".join(f"{value:.10g}" for value in values) + "\n")


def split(code, overlap):
    """Stage codes of an output code, with D2 in its upper half when overlap is set."""
    raw1 = (code + 16) // 32 - (1 if overlap else 0)
    return raw1, code + 16 - 32 * raw1


def publish(record, results, vectors):
    """Result bits, valid and done for each (instant, valid, raw1, raw2, code)."""
    changes = {name: [] for name in vectors}
    for instant, valid, raw1, raw2, code in results:
        words = [(RAW1, raw1), (RAW2, raw2), (CODE, code), (["v(valid)"], valid)]
        for names, word in words:
            for position, name in enumerate(names):
                changes[name].append((instant - 10e-9, float((word >> (len(names) - 1 - position)) & 1)))
        changes["v(done)"] += [(instant, 1.0), (instant + 2.5e-9, 0.0)]
    for name in vectors:
        record.step(name, 0.0, changes[name])


# Whole sine record as convert.sp writes it

def convert_case(folder, rate, tone, count, flagged=2, delay=150e-12, planted=(), smpe_edges=None,
                 stray=None):
    """Sampling at the falling smpe edges, the input on a local line through each code's level.

    The phase puts the valid samples in pairs of equal code. Each planted error goes with opposite
    signs onto one such pair, whose input is held flat, so the best-fit line and the fitted delay
    stay where they are and the planted errors are the errors that the post script must print.
    """
    period = 1 / rate
    first = 100e-9
    total = count + flagged
    instants = first + period * np.arange(total)
    amplitude = 0.75 * 10 ** (-1 / 20)
    angles = 2 * np.pi * tone * (instants - instants[flagged]) + np.pi / 2 - np.pi / count
    codes = np.round(511.5 + amplitude / LSB * np.sin(angles)).astype(int)
    slopes = amplitude * 2 * np.pi * tone * np.cos(angles)

    # Plant errors on pairs of equal code, earliest pair first
    published = codes.copy()
    valid = list(range(flagged, total))
    pairs = sorted((a, b) for a in valid for b in valid if a < b and codes[a] == codes[b])
    for error, (a, b) in zip(planted, pairs):
        published[a] += error
        published[b] -= error
        slopes[a] = slopes[b] = 0.0

    # Input through each level at the sampling instant plus the delay
    stop = instants[-1] + 40e-9
    record = Record(stop)
    points = []
    for instant, code, slope in zip(instants, codes, slopes):
        level = (code - 511.5) * LSB
        for offset in (-1.2e-9, 1.2e-9):
            points.append((instant + offset, level + slope * (offset - delay)))
    points = [(0.0, points[0][1])] + points + [(stop, points[-1][1])]
    record.add("v(inps)", [(t, VCM + v / 2) for t, v in points])
    record.add("v(inns)", [(t, VCM - v / 2) for t, v in points])

    # Top-plate switch rises 25 ns before each sampling instant
    edges = instants if smpe_edges is None else instants[:smpe_edges]
    changes = []
    for instant in edges:
        changes += [(instant - 25e-9, VDD), (instant, 0.0)]

    # Add one stray pulse, in periods after the first sample
    if stray is not None:
        start = first + stray * period
        changes += [(start, VDD), (start + 2e-9, 0.0)]
        changes.sort()
    record.step("v(xadc.xdac1.smpet)", 0.0, changes)

    # Publish each result 0.6 periods after its sample
    results = []
    for index, (instant, code) in enumerate(zip(instants, published)):
        raw1, raw2 = split(int(code), overlap=index % 2 == 1)
        results.append((instant + 0.6 * period, int(index >= flagged), raw1, raw2, int(code)))
    vectors = ["v(done)", "v(valid)"] + RAW1 + RAW2 + CODE
    publish(record, results, vectors)
    record.write(HERE / folder / "convert.txt",
                 ["v(done)", "v(valid)", "v(inps)", "v(inns)", "v(xadc.xdac1.smpet)"] + RAW1 + RAW2 + CODE)


# DC sweep as dc16.sp writes it

def dc16_case(folder, planted=(), extra=0, undecided=None, gain=1.01):
    """Weight pairs of a true 32, then sixteen inputs on a line of gain 1 / 1.01 code per LSB."""
    tconv = 50e-9
    sweep = np.round(np.linspace(20, 1003, 16)).astype(int)
    inputs, results = [], []

    # Two settling conversions at mid-scale
    for _ in range(2):
        inputs.append(0.0)
        results.append((1, 16, 16, 512))

    # Weight pairs across the boundaries 7/8, 15/16 and 23/24
    for boundary in (7, 15, 23):
        for d2 in (40, 47):
            code = 32 * boundary + d2 - 16
            inputs += [(code - 511.5) * LSB] * 2
            results += [(1, boundary, d2, code), (1, boundary + 1, d2 - 32, code)]

    # Sixteen DC inputs, planted errors in the published codes
    published = sweep.copy()
    for index, error in planted:
        published[index] += error
    for index, (code, shown) in enumerate(zip(sweep, published)):
        inputs.append((code - 511.5) * LSB * gain)
        raw1, raw2 = split(int(shown), overlap=index % 2 == 1)
        results.append((1, raw1, raw2, int(shown)))
    for _ in range(extra):
        inputs.append(0.0)
        results.append((1, 16, 16, 512))
    inputs.append(0.0)

    stop = 10e-9 + len(inputs) * tconv
    record = Record(stop)
    changes = [(10e-9 + index * tconv + 0.5e-9, value) for index, value in enumerate(inputs)]
    record.step("v(inps)", VCM + inputs[0] / 2, [(t, VCM + v / 2) for t, v in changes])
    record.step("v(inns)", VCM - inputs[0] / 2, [(t, VCM - v / 2) for t, v in changes])
    timed = [(10e-9 + index * tconv + 40e-9, *result) for index, result in enumerate(results)]
    vectors = ["v(done)", "v(valid)"] + RAW1 + RAW2 + CODE
    publish(record, timed, vectors)

    # Leave one bit halfway while it is read
    if undecided is not None:
        name = RAW2[0]
        times, values = record.signals[name]
        strobe = timed[undecided][0] + 1e-9
        record.add(name, list(zip(times, values)) + [(strobe - 0.2e-9, 0.5), (strobe + 0.2e-9, 0.5)])
    record.write(HERE / folder / "dc16.txt", vectors[:2] + ["v(inps)", "v(inns)"] + vectors[2:])


def garble(folder, name, line, text):
    path = HERE / folder / name
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


def main():
    for folder in HERE.iterdir():
        if folder.is_dir():
            shutil.rmtree(folder)

    # Convert records
    fast = 20e6 * 7 / 16
    slow = 5e6 * 3 / 8
    print("writing convert cases")
    convert_case("convert_fast", 20e6, fast, 16)
    convert_case("convert_fast_high_first", 20e6, fast, 16, planted=[3, 2])
    convert_case("convert_fast_low_first", 20e6, fast, 16, planted=[2, 3])
    convert_case("convert_slow", 5e6, slow, 8, flagged=1, delay=-250e-12)
    convert_case("convert_extra", 20e6, fast, 17)
    convert_case("convert_few_edges", 20e6, fast, 16, smpe_edges=12)
    convert_case("convert_stray_early", 20e6, fast, 16, stray=-0.9)
    convert_case("convert_stray_late", 20e6, fast, 16, stray=3.2)
    convert_case("convert_garbled", 20e6, fast, 16)
    garble("convert_garbled", "convert.txt", 40, "4.1e-08 0 0 0.6")

    # DC sweeps
    print("writing dc16 cases")
    dc16_case("dc16_clean")
    dc16_case("dc16_high_first", planted=[(4, 3), (12, -2)])
    dc16_case("dc16_low_first", planted=[(4, 2), (12, -3)])
    dc16_case("dc16_extra", extra=1)
    dc16_case("dc16_undecided", undecided=20)
    dc16_case("dc16_garbled")
    garble("dc16_garbled", "dc16.txt", 100, "1.0e-07 nan " + "0 " * 24)

    # Noise logs as the deck prints them
    print("writing noise cases")
    logs = {
        "noise_clean": "az_noise_uv = 120\n",
        "noise_twice": "az_noise_uv = 120\naz_noise_uv = 130\n",
        "noise_nan": "az_noise_uv = nan\n",
        "noise_text": "az_noise_uv = 1.2e+02uV\n",
        "noise_absent": "onoise_total = 1.2e-04\n",
    }
    for folder, text in logs.items():
        (HERE / folder).mkdir()
        (HERE / folder / "run.log").write_text("Input-referred noise estimate\n" + text)


if __name__ == "__main__":
    main()
