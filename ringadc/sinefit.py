"""Four-parameter sine fit and the SNDR of a short record."""
import numpy as np

PARAMETERS = 4
MIN_SAMPLES = 2 * PARAMETERS


def _checked(times, samples):
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.ndim != 1 or times.shape != samples.shape:
        raise ValueError("a sine fit needs one instant for each sample")
    if samples.size < MIN_SAMPLES:
        raise ValueError(f"a sine fit needs {MIN_SAMPLES} samples or more, got {samples.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise ValueError("the record holds a NaN or an infinite value")
    return times, samples


def _linear_fit(times, samples, omega):
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    return np.linalg.lstsq(basis, samples, rcond=None)[0]


def sine_fit(times, samples, frequency, iterations=50, tolerance=1e-12):
    """Fit a cos(wt) + b sin(wt) + c with w free, starting at the given frequency.

    Returns (a, b, c, frequency) and the residual of every sample, in input order.
    """
    times, samples = _checked(times, samples)
    if not (np.isfinite(frequency) and frequency > 0):
        raise ValueError("the start frequency must be positive and finite")

    # Fit from the first instant, so that w t stays small
    local = times - times[0]
    omega = 2 * np.pi * frequency
    a, b, c = _linear_fit(local, samples, omega)

    # Refine the frequency by Gauss-Newton
    for _ in range(iterations):
        cos, sin = np.cos(omega * local), np.sin(omega * local)
        slope = local * (b * cos - a * sin)
        jacobian = np.column_stack([cos, sin, np.ones_like(local), slope])
        a, b, c, step = np.linalg.lstsq(jacobian, samples, rcond=None)[0]
        omega += step
        if abs(step) <= tolerance * omega:
            break
    else:
        raise ValueError("the sine fit did not converge")

    a, b, c = _linear_fit(local, samples, omega)
    model = a * np.cos(omega * local) + b * np.sin(omega * local) + c
    return (float(a), float(b), float(c), float(omega / (2 * np.pi))), samples - model


def sndr_db(times, samples, frequency):
    """SNDR: the fitted tone's power over the error power per degree of freedom.

    The error power is divided by N - 4 rather than N, because the four fitted parameters absorb
    part of the error; dividing by N reads 1.2 dB high at 16 samples and 3 dB at 8.
    """
    (a, b, _, _), residual = sine_fit(times, samples, frequency)
    return fit_sndr_db(a, b, residual)


def fit_error_power(residual):
    """Error power of a fit's residual per degree of freedom."""
    residual = np.asarray(residual, dtype=float)
    if residual.ndim != 1 or residual.size < MIN_SAMPLES:
        raise ValueError(f"a residual needs {MIN_SAMPLES} samples or more, got {residual.size}")
    if not np.all(np.isfinite(residual)):
        raise ValueError("the residual holds a NaN or an infinite value")
    return float(np.sum(residual ** 2)) / (residual.size - PARAMETERS)


def fit_sndr_db(a, b, residual):
    """SNDR of a fit already made: (a, b) of the tone and the residual of every sample."""
    if not (np.isfinite(a) and np.isfinite(b)):
        raise ValueError("the fitted tone holds a NaN or an infinite value")
    error = fit_error_power(residual)
    if error <= 0:
        raise ValueError("the record has no error to measure")
    return float(10 * np.log10((a * a + b * b) / 2 / error))
