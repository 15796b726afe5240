"""Conversions read back from a whole-converter transient."""
from .backend import combine
from .waveform import WaveformError, crossings

RAW1 = [f"v(raw1_{bit})" for bit in range(4, -1, -1)]
RAW2 = [f"v(raw2_{bit})" for bit in range(5, -1, -1)]
CODE = [f"v(code{bit})" for bit in range(9, -1, -1)]
VECTORS = ["v(done)", "v(valid)"] + RAW1 + RAW2 + CODE


def _word(wave, names, instant):
    bits = [wave.at(name, instant)[0] for name in names]
    if any(0.1 < bit < 0.9 for bit in bits):
        raise WaveformError(f"a result bit is undecided at {instant:.4g} s")
    return int("".join("1" if bit > 0.5 else "0" for bit in bits), 2)


def read_conversions(wave):
    """Every published result: its instant, valid flag, stage codes and the sequencer's code.

    Results are read half a clock after each rising edge of done, and the sequencer's code must
    equal the nominal combination of its raw codes.
    """
    strobes = crossings(wave.time, wave["v(done)"], 0.5, falling=False)
    if strobes.size == 0:
        raise WaveformError("the sequencer published no result")
    results = []
    for strobe in strobes:
        instant = strobe + 1.0e-9
        raw1 = _word(wave, RAW1, instant)
        raw2 = _word(wave, RAW2, instant)
        code = _word(wave, CODE, instant)
        valid = _word(wave, ["v(valid)"], instant)
        if code != int(combine(raw1, raw2)):
            raise WaveformError(f"code {code} at {instant:.4g} s is not 32 x {raw1} + {raw2} - 16")
        results.append({"time": instant, "valid": valid, "raw1": raw1, "raw2": raw2, "code": code})
    return results


def steady_input(wave, start, stop, tolerance=1e-6):
    """Differential input held between two instants, which must not move."""
    first, last = wave.at("v(inps)", [start, stop]) - wave.at("v(inns)", [start, stop])
    if abs(first - last) > tolerance:
        raise WaveformError(f"the input moves between {start:.4g} and {stop:.4g} s")
    return float(last)


def check_count(results, expected):
    """The run must publish exactly the planned number of results."""
    if len(results) != expected:
        raise WaveformError(f"{len(results)} results published, {expected} planned")
