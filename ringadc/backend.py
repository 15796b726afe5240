"""Backend combination, weight fit and linearity figures."""
import numpy as np

LSB = 1.5 / 1024
NOMINAL_WEIGHT = 32.0


def finite(values, what):
    """Values as floats, every one of them finite."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not numeric: {error}") from error
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} holds a NaN or an infinite value")
    return values


def _weight(weight):
    weight = float(finite(weight, "the stage-1 weight"))
    if weight <= 0:
        raise ValueError(f"the stage-1 weight must be positive, got {weight}")
    return weight


def combine(d1, d2, weight=NOMINAL_WEIGHT):
    """Output code W * D1 + D2 - 16, real-valued, clipped to 0..1023."""
    code = _weight(weight) * finite(d1, "D1") + finite(d2, "D2") - 16
    return np.clip(code, 0, 1023)


def calibrated(d1, d2, weight):
    """Output code with a fitted weight, scaled so that full scale stays 1024 codes.

    A weight above 32 means that a stage-2 step is smaller than its nominal 23.4 mV at the
    ring-amplifier output, so W * D1 + D2 counts in those smaller steps and is scaled by 32 / W.
    """
    weight = _weight(weight)
    code = (weight * finite(d1, "D1") + finite(d2, "D2") - 16) * NOMINAL_WEIGHT / weight
    return np.clip(code, 0, 1023)


def fit_weight(pairs):
    """Least-squares stage-1 weight from conversions of one input under two injected codes.

    Each pair is (d1_a, d2_a, d1_b, d2_b) for the same input, so W * (d1_b - d1_a) = d2_a - d2_b.
    """
    pairs = finite(pairs, "a weight-fit pair")
    if pairs.ndim != 2 or pairs.shape[1] != 4 or pairs.shape[0] < 1:
        raise ValueError("weight fit needs rows of (d1_a, d2_a, d1_b, d2_b)")
    step = pairs[:, 2] - pairs[:, 0]
    if np.any(step == 0):
        raise ValueError("a pair injects the same stage-1 code twice")
    return float(np.sum(step * (pairs[:, 1] - pairs[:, 3])) / np.sum(step * step))


def _paired(vin, codes):
    vin = finite(vin, "an input")
    codes = finite(codes, "a code")
    if vin.ndim != 1 or vin.shape != codes.shape or vin.size < 3:
        raise ValueError("linearity needs three inputs or more, each with its code")
    if np.ptp(vin) == 0:
        raise ValueError("every input is the same, so no line can be drawn")
    return vin, codes


def endpoint_errors(vin, codes):
    """Code errors in LSB from the line through the lowest and highest input, in input order."""
    vin, codes = _paired(vin, codes)
    low, high = np.argmin(vin), np.argmax(vin)
    slope = (codes[high] - codes[low]) / (vin[high] - vin[low])
    return codes - (codes[low] + slope * (vin - vin[low]))


def bestfit_errors(vin, codes):
    """Code errors in LSB from the least-squares line, in input order."""
    vin, codes = _paired(vin, codes)
    slope, offset = np.polyfit(vin, codes, 1)
    return codes - (slope * vin + offset)


def bestfit_with_delay(instants, level_at, codes, span=1e-9, step=5e-12):
    """Best-fit errors with the input read one fitted delay after each given instant.

    A switch opens before its gate's 50% point, so the true sampling instants sit a fixed delay
    from the measured edges. The delay that gives the smallest rms error is returned with them.
    """
    instants = finite(instants, "a sampling instant")
    best = None
    for delay in np.arange(-span, span + step / 2, step):
        errors = bestfit_errors(level_at(instants + delay), codes)
        rms = float(np.sqrt(np.mean(errors ** 2)))
        if best is None or rms < best[0]:
            best = (rms, float(delay), errors)
    return best[1], best[2]


def worst(errors):
    """Largest error magnitude, with its sign."""
    errors = finite(errors, "an error")
    if errors.size == 0:
        raise ValueError("there is no error to pick the worst of")
    return float(errors.flat[np.argmax(np.abs(errors))])


def gain_error_pct(vin, codes):
    """Full-scale gain error: endpoint slope against 1 code per LSB."""
    vin, codes = _paired(vin, codes)
    low, high = np.argmin(vin), np.argmax(vin)
    return float(((codes[high] - codes[low]) / (vin[high] - vin[low]) * LSB - 1) * 100)
