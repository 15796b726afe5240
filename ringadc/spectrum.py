"""SNDR of a coherently sampled tone."""
import numpy as np


def sndr_db(samples, signal_bin=None, leakage=0):
    """SNDR of a record: the tone's bin (and leakage bins either side) over all else but DC."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("an SNDR needs a one-dimensional record of 8 samples or more")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a NaN or an infinite value")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[0] = 0
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    band = slice(max(1, signal_bin - leakage), signal_bin + leakage + 1)
    signal = power[band].sum()
    noise = power.sum() - signal
    if noise <= 0:
        raise ValueError("the record has no noise or distortion to measure")
    return float(10 * np.log10(signal / noise))
