#!/usr/bin/env python3
# Converter model at one corner

import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ringadc import model  # noqa: E402

CHAIN = ROOT / "benches/model_chain.sp"
NOISE = ROOT / "benches/noise.sp"
RESIDUES = (0.75, -0.75, 0.0)
STAGE1_CODE = 16


def deck(template, title):
    """A block deck with signoff's header and netlist in place of its own title line."""
    body = template.read_text().splitlines()[1:]
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(lines + body).replace("$ROOT", str(ROOT)) + "\n"


def simulate(name, template, title):
    """Run one deck in its own folder and return its output."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(template, title))
    print(f"{name}: ngspice on {template.relative_to(ROOT)}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode:
        sys.exit(f"{name}: ngspice exited {result.returncode}, see {folder / 'run.log'}")

    # Refuse an error line and the transient fallback of a failed operating point
    # A failed meas keeps its last value, so an error can leave a plausible figure behind.
    trouble = re.findall(r"^.*(?:error|transient op).*$", log, flags=re.M | re.I)
    if trouble:
        sys.exit(f"{name}: ngspice reported '{trouble[0].strip()}', see {folder / 'run.log'}")
    return log, folder


def number(log, pattern, folder):
    found = re.findall(pattern, log, flags=re.M)
    if len(found) != 1:
        sys.exit(f"{pattern!r} found {len(found)} times in {folder / 'run.log'}")
    return float(found[0])


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ["SIGNOFF_CORNER"]
    temperature = float(os.environ["SIGNOFF_TEMP"])
    cap_corner = os.environ.get("SIGNOFF_CAP", "typ")
    scale = model.CAP_CORNERS[cap_corner]

    # Read the arrays from the netlist
    text = netlist.read_text()
    try:
        array = model.read_cdac1(text, scale)
        offset_capacitor = model.read_offset_capacitor(text, scale)
        stage2_capacitor = model.read_top_capacitance(text, "cdac2", "xp", scale)
    except model.NetlistError as error:
        sys.exit(f"netlist {netlist}: {error}")
    for side in "pn":
        units = ", ".join(f"{value * 1e15:.2f}" for value in array.nominal(side))
        print(f"cdac1 {side} side, bits 4 to 0, dummy, feedback (fF): {units}", flush=True)

    # Sample on a ramp and amplify three residues
    log, chain = simulate("chain", CHAIN, f"Converter model chain run, {corner}")
    slope = number(log, r"^slope_mv_per_ns (\S+)$", chain) * 1e6
    top_ramp = number(log, r"^top_ramp_mv (\S+)$", chain) * 1e-3
    top_static = number(log, r"^top_static_mv (\S+)$", chain) * 1e-3
    ends = np.array([number(log, rf"^residue {index} end_mv (\S+) ", chain) for index in range(3)]) * 1e-3
    ripples = np.array([number(log, rf"^residue {index} end_mv \S+ ripple_mv (\S+)$", chain)
                        for index in range(3)]) * 1e-3

    # Integrate the auto-zero noise
    log, noise = simulate("noise", NOISE, f"Converter model noise run, {corner}")
    auto_zero = number(log, r"^az_noise_uv = (\S+)$", noise) * 1e-6

    # Fit the ring amplifier against the ideal residues of the same arrays
    ideal_converter = model.Converter(array, model.Parameters(), [], 0)
    levels = np.array([(2 * STAGE1_CODE - 31) * model.STAGE1_STEP / 2 + residue / 16 for residue in RESIDUES])
    ideal = ideal_converter.residue(levels, np.full(levels.size, STAGE1_CODE))
    gain, intercept = np.polyfit(ideal, ends, 1)
    order = np.argsort(ideal)
    static = ends - (gain * ideal + intercept)
    for target, value, end, ripple in zip(RESIDUES, ideal, ends, ripples):
        print(f"residue {target:+.3f} V: ideal {value * 1e3:+.2f} mV, end {end * 1e3:+.2f} mV, "
              f"ripple {ripple * 1e3:.3f} mV", flush=True)

    # Ring-amplifier noise beyond kT/CC, once in the auto-zero and once in amplification
    kt = model.BOLTZMANN * (temperature + 273.15)
    excess = max(auto_zero ** 2 - 2 * kt / offset_capacitor, 0.0)

    parameters = model.Parameters(
        temperature=temperature, cap_corner=cap_corner, offset_capacitor=offset_capacitor,
        stage2_capacitor=stage2_capacitor, amplifier_noise=math.sqrt(2 * excess),
        gain_error=float(1 - gain), residue_offset=float(intercept),
        static_points=tuple(float(value) for value in ideal[order]),
        static_errors=tuple(float(value) for value in static[order]),
        ripple=float(ripples.max()), slope_delay=(top_ramp - top_static) / slope)
    record = {"corner": corner, "netlist": os.path.relpath(netlist, folder),
              "parameters": dataclasses.asdict(parameters)}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"parameters written to {folder / 'parameters.json'}", flush=True)

    # Run the model over the seeds
    results = model.sndr_db(array, parameters)
    for seed, value in zip(model.SEEDS, results):
        print(f"seed {seed}: {value:.2f} dB")
    print(f"slope_delay_ps = {parameters.slope_delay * 1e12:.1f}")
    print(f"gain_error_pct = {parameters.gain_error * 100:.3f}")
    print(f"auto_zero_uv = {auto_zero * 1e6:.1f}")
    print(f"amplifier_noise_uv = {parameters.amplifier_noise * 1e6:.1f}")
    print(f"worst_seed_sndr_db = {min(results):.2f}")
    print(f"sndr_db = {np.mean(results):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
