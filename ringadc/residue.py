"""Residue extraction and the residue gain of stage 1."""
import numpy as np

from .backend import finite
from .waveform import WaveformError

FULL_SCALE = 1.5
STAGE1_BITS = 5


def stage1_level(code):
    """Differential stage-1 DAC level of a code, with the half-step dummy at VCM."""
    return (2 * finite(code, "a stage-1 code") - 31) * FULL_SCALE / 2 / 2 ** STAGE1_BITS


def settle_figures(wave, name, start, settle=15e-9, stop=None):
    """Error 15 ns after a phase starts against its end value, and the ripple after that, in mV."""
    if stop is None or not np.all(np.isfinite([start, settle, stop])):
        raise WaveformError("a phase needs a finite start, settling time and stop")
    if stop <= start + settle:
        raise WaveformError("the phase ends before its settling instant")
    at_settle, at_end = wave.at(name, [start + settle, stop])
    tail = wave.window(name, start + settle, stop)
    return abs(at_settle - at_end) * 1e3, (tail.max() - tail.min()) * 1e3


def fit_residue_gain(vin, codes, residues):
    """Gain and offset of residue = gain * (vin - level(code)) + offset, by least squares.

    The sign of the gain is kept, so a swapped output pair shows as a negative gain.
    """
    try:
        vin = finite(vin, "an input")
        residues = finite(residues, "a residue")
    except ValueError as error:
        raise WaveformError(str(error)) from error
    if vin.shape != residues.shape or vin.size < 2:
        raise WaveformError("residues and inputs must pair up, two at least")
    error = vin - stage1_level(codes)
    if np.ptp(error) == 0:
        raise WaveformError("every input sits at the same stage-1 error, so no gain can be fitted")
    gain, offset = np.polyfit(error, residues, 1)
    return gain, offset
