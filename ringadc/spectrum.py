"""SNDR of a coherently sampled tone."""
import numpy as np


def sndr_db(samples, signal_bin=None, leakage=0):
    """SNDR of a record: the tone's bin (and leakage bins either side) over all else but DC.

    Every bin of the one-sided spectrum but DC and Nyquist stands for two frequencies, so the
    Nyquist bin of an even record counts half.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("an SNDR needs a one-dimensional record of 8 samples or more")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a NaN or an infinite value")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0
    if samples.size % 2 == 0:
        power[-1] /= 2
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not (0 < signal_bin < power.size and float(signal_bin).is_integer()):
        raise ValueError(f"tone bin {signal_bin} is not in the {samples.size}-sample record")
    if not (leakage >= 0 and float(leakage).is_integer()):
        raise ValueError(f"leakage must be a whole number of bins, got {leakage}")
    signal_bin, leakage = int(signal_bin), int(leakage)
    band = slice(max(1, signal_bin - leakage), signal_bin + leakage + 1)
    signal = power[band].sum()
    noise = power.sum() - signal
    if noise <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    return float(10 * np.log10(signal / noise))
