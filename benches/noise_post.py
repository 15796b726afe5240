#!/usr/bin/env python3
"""Input-referred noise estimate."""
import math
import os
import pathlib
import re
import sys

BOLTZMANN = 1.380649e-23
CU = 30e-15
SAMPLING = 32 * CU
FEEDBACK = 2 * CU
TOP_PARASITIC = 0.1e-12
STAGE2 = 64 * 5e-15
GAIN = 16
COMPARATOR2_BUDGET = 0.9e-3


def figure(log, name):
    """A figure that the deck printed, which must be there exactly once."""
    found = re.findall(rf"^{name} = (\S+)$", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the deck printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"the deck printed {name} = {found[0]}, which is not a number") from None
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(f"the deck printed {name} = {found[0]}, not a finite noise figure")
    return value


def temperature():
    """Die temperature in kelvin, from the corner's setting."""
    if "SIGNOFF_TEMP" not in os.environ:
        raise ValueError("SIGNOFF_TEMP is not set")
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"SIGNOFF_TEMP = {os.environ['SIGNOFF_TEMP']} is not a temperature")
    return kelvin


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = (folder / "run.log").read_text()
    kt = BOLTZMANN * temperature()
    total = SAMPLING + FEEDBACK + TOP_PARASITIC
    referral = total / SAMPLING
    auto_zero = (figure(log, "az_noise_uv") * 1e-6 * referral) ** 2

    # Differential terms referred to the input, in V^2
    terms = {
        "sampling kT/C": 2 * kt / SAMPLING * referral,
        "auto-zero on CC (.noise)": auto_zero,
        "amplification, taken equal to the auto-zero term": auto_zero,
        "stage-2 kT/C": 2 * kt / STAGE2 / GAIN ** 2,
        "stage-2 comparator, budget value, not simulated": (COMPARATOR2_BUDGET / GAIN) ** 2,
    }
    for name, value in terms.items():
        print(f"{name}: {math.sqrt(value) * 1e6:.1f} uV rms")
    print(f"input_uv = {math.sqrt(sum(terms.values())) * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_post: {error}")
