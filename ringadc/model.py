"""Converter model."""
import argparse
import dataclasses
import json
import math
import pathlib
import re
import sys

import numpy as np

from .backend import LSB, calibrated, fit_weight

BOLTZMANN = 1.380649e-23
REFERENCE = 0.75
STAGE1_BITS = 5
STAGE2_BITS = 6
STAGE1_STEP = 32 * LSB
STAGE2_STEP = 2 * REFERENCE / 2 ** STAGE2_BITS
SAMPLE_RATE = 20e6
RECORD = 4096
CYCLES = 2039
AMPLITUDE = REFERENCE * 10 ** (-1 / 20)
SEEDS = range(1, 21)

# cap_cmim in the kit's capacitors_mod_mismatch.lib: CJ = cap_carea (1.5 fF/um2 at typical, 0.9x at
# bcs and 1.1x at wcs in cornerCAP.lib), CJSW = 40 aF/um, and a mismatch factor agauss(1, 0.01, 1)
# scaled by 1/sqrt(area in um2), so sigma(C)/C = 1% / sqrt(W L / um2)
AREA_CAP = 1.5e-15
PERIMETER_CAP = 40e-18
MISMATCH = 0.01
CAP_CORNERS = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# Comparator offset sigma of the six-sample run at tt in the StrongARM note, section Results
# (schematic). The noise is the cell's 0.9 mV rms budget, because the note's own estimate leaves out
# the latch and is a lower bound.
COMPARATOR_OFFSET = 1.93e-3
COMPARATOR_NOISE = 0.9e-3

SLOTS = 7
DUMMY = 5
FEEDBACK = 6


class NetlistError(ValueError):
    """A subcircuit is missing from the netlist or cannot be read."""


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix, such as 4.472u or 15f."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not found:
        raise NetlistError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def subcircuit(text, name):
    """Lines of one subcircuit, continuation lines joined and comments removed."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if found:
                raise NetlistError(f"the netlist defines {name} twice")
            inside = found = True
            lines = [line]
        elif words[0].lower() == ".ends" and inside:
            return lines[1:]
        elif inside:
            lines.append(line)
    if found:
        raise NetlistError(f"subcircuit {name} has no .ends")
    raise NetlistError(f"the netlist has no subcircuit {name}")


def capacitors(lines, scale=1.0):
    """Every capacitor of a subcircuit: name, its two nodes, value in F and relative mismatch sigma."""
    found = []
    for line in lines:
        words = line.split()
        name = words[0]
        if name[0] in "xX" and any(word.lower() == "cap_cmim" for word in words):
            nodes = words[1:3]
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if words[3].lower() != "cap_cmim" or "w" not in sizes or "l" not in sizes:
                raise NetlistError(f"cannot read the cap_cmim instance '{line}'")
            if "m" in sizes and spice_number(sizes["m"]) != 1:
                raise NetlistError(f"{name} has m != 1, which gives its copies one mismatch draw")
            width, length = spice_number(sizes["w"]) * 1e6, spice_number(sizes["l"]) * 1e6
            if not (width > 0 and length > 0):
                raise NetlistError(f"{name} has no area")
            value = AREA_CAP * scale * width * length + PERIMETER_CAP * 2 * (width + length)
            found.append((name, nodes, value, MISMATCH / math.sqrt(width * length)))
        elif name[0] in "cC":
            if len(words) < 4:
                raise NetlistError(f"cannot read the capacitor '{line}'")
            if "=" in words[3]:
                raise NetlistError(f"cannot read the value of the capacitor '{line}'")
            found.append((name, words[1:3], spice_number(words[3]), 0.0))
    return found


@dataclasses.dataclass
class Array:
    """A capacitor DAC side by side: each unit's slot (bit 4..0, dummy, feedback), value and sigma."""
    slot: dict
    value: dict
    sigma: dict
    fixed: dict

    def nominal(self, side):
        return np.bincount(self.slot[side], weights=self.value[side], minlength=SLOTS)

    def draw(self, rng):
        """Slot capacitances of one mismatch draw, for both sides."""
        result = {}
        for side in "pn":
            values = self.value[side] * (1 + self.sigma[side] * rng.standard_normal(self.value[side].size))
            result[side] = np.bincount(self.slot[side], weights=values, minlength=SLOTS)
        return result


def read_cdac1(text, scale=1.0):
    """The stage-1 array of the cdac1 subcircuit, top plates xp and xn."""
    roles = {}
    for side in "pn":
        roles.update({f"b{side}{bit}": (side, 4 - bit) for bit in range(STAGE1_BITS)})
        roles[f"b{side}d"] = (side, DUMMY)
        roles[f"out{side}"] = (side, FEEDBACK)
    slot, value, sigma, fixed = {"p": [], "n": []}, {"p": [], "n": []}, {"p": [], "n": []}, {"p": 0.0, "n": 0.0}
    for name, nodes, capacitance, spread in capacitors(subcircuit(text, "cdac1"), scale):
        tops = [node for node in nodes if node.lower() in ("xp", "xn")]
        if not tops:
            continue
        side = tops[0].lower()[1]
        other = [node.lower() for node in nodes if node.lower() != tops[0].lower()]
        if other and other[0] in roles and roles[other[0]][0] == side:
            slot[side].append(roles[other[0]][1])
            value[side].append(capacitance)
            sigma[side].append(spread)
        elif other and other[0] in ("vss", "0"):
            fixed[side] += capacitance
        else:
            raise NetlistError(f"{name} joins the top plate {tops[0]} to {other}, which is no cdac1 slot")
    for side in "pn":
        present = set(slot[side])
        missing = [index for index in range(SLOTS) if index not in present]
        if missing:
            raise NetlistError(f"cdac1 has no capacitor in slot {missing} of the {side} side")
    return Array({side: np.array(slot[side]) for side in "pn"},
                 {side: np.array(value[side]) for side in "pn"},
                 {side: np.array(sigma[side]) for side in "pn"}, fixed)


def read_top_capacitance(text, cell, node, scale=1.0):
    """Total cap_cmim of one subcircuit that touches a node, such as the stage-2 array on xp."""
    total = sum(value for _, nodes, value, spread in capacitors(subcircuit(text, cell), scale)
                if spread > 0 and node in [item.lower() for item in nodes])
    if total <= 0:
        raise NetlistError(f"{cell} has no cap_cmim on {node}")
    return total


def read_offset_capacitor(text, scale=1.0):
    """The ring amplifier's input offset capacitor CC, on the core's input pin.

    The extracted core is flat, with CC on inp, while the schematic keeps it in ramp_half on in.
    """
    for cell, node in (("ramp_core", "inp"), ("ramp_half", "in")):
        try:
            lines = subcircuit(text, cell)
        except NetlistError:
            continue
        found = [value for _, nodes, value, spread in capacitors(lines, scale)
                 if spread > 0 and node in [item.lower() for item in nodes]]
        if len(found) == 1:
            return found[0]
    raise NetlistError("neither ramp_core nor ramp_half has exactly one cap_cmim on its input")


@dataclasses.dataclass
class Parameters:
    """Model parameters of one corner."""
    temperature: float = 27.0
    cap_corner: str = "typ"
    offset_capacitor: float = 502e-15
    stage2_capacitor: float = 65 * 5.3e-15
    amplifier_noise: float = 0.0
    gain_error: float = 0.0
    residue_offset: float = 0.0
    static_points: tuple = (-0.75, 0.0, 0.75)
    static_errors: tuple = (0.0, 0.0, 0.0)
    ripple: float = 0.0
    slope_delay: float = 0.0
    comparator_offset: float = COMPARATOR_OFFSET
    comparator_noise: float = COMPARATOR_NOISE


TERMS = ["quantization", "stage-1 capacitor mismatch", "sampling kT/C", "auto-zero kT/CC",
         "ring-amplifier noise", "stage-2 comparator noise", "stage-2 kT/C", "stage-1 comparator noise",
         "comparator offsets", "finite ring-amplifier gain", "incomplete settling", "dead-zone static error",
         "input slope at the sampling instant"]


class Converter:
    """The converter of one mismatch draw, with the terms that are switched on."""

    def __init__(self, array, parameters, terms, seed):
        self.parameters = parameters
        self.terms = set(terms)
        self.rng = np.random.default_rng(seed)
        caps = array.draw(np.random.default_rng(1000 + seed)) if "stage-1 capacitor mismatch" in self.terms else \
            {side: array.nominal(side) for side in "pn"}
        offsets = np.random.default_rng(2000 + seed).standard_normal(2) * parameters.comparator_offset
        self.offset1, self.offset2 = offsets if "comparator offsets" in self.terms else (0.0, 0.0)
        self.caps = caps
        self.total = {side: caps[side].sum() + array.fixed[side] for side in "pn"}
        self.sampled = {side: caps[side][:DUMMY + 1].sum() for side in "pn"}
        self.kt = BOLTZMANN * (parameters.temperature + 273.15)
        self.quantized = "quantization" in self.terms

    def noise(self, term, sigma, count):
        if term not in self.terms or sigma == 0:
            return np.zeros(count)
        return sigma * self.rng.standard_normal(count)

    # Input-referred sigmas of the noise terms
    def referral(self):
        return 0.5 * sum(self.total[side] / self.sampled[side] for side in "pn")

    def sampling_sigma(self):
        """Charge kT C_T left on each top plate when smpe opens, referred to the input."""
        return math.sqrt(sum(self.kt * self.total[side] / self.sampled[side] ** 2 for side in "pn"))

    def auto_zero_sigma(self):
        return math.sqrt(2 * self.kt / self.parameters.offset_capacitor) * self.referral()

    def amplifier_sigma(self):
        return self.parameters.amplifier_noise * self.referral()

    def stage2_sigma(self):
        return math.sqrt(2 * self.kt / self.parameters.stage2_capacitor)

    def formulas(self):
        """Input-referred rms of the terms that have a closed form, in LSB."""
        return {"quantization": 1 / math.sqrt(12),
                "sampling kT/C": self.sampling_sigma() / LSB,
                "auto-zero kT/CC": self.auto_zero_sigma() / LSB,
                "ring-amplifier noise": self.amplifier_sigma() / LSB,
                "stage-2 comparator noise": self.parameters.comparator_noise / STAGE2_STEP,
                "stage-2 kT/C": self.stage2_sigma() / STAGE2_STEP,
                "incomplete settling": self.parameters.ripple / (2 * math.sqrt(2)) / STAGE2_STEP}

    def bottom_plates(self, code, dummy):
        """Bottom-plate voltage of each slot but feedback, p side, for codes and a dummy level."""
        bits = (code[:, None] >> np.arange(STAGE1_BITS - 1, -1, -1)) & 1
        plates = (2 * bits - 1) * REFERENCE / 2
        return np.column_stack([plates, np.full(code.size, dummy * REFERENCE / 2)])

    def top_difference(self, level, code, dummy, offset):
        """Comparator input xn - xp with the array at a code, for inputs sampled at level."""
        plates = self.bottom_plates(code, dummy)
        caps_p, caps_n = self.caps["p"][:DUMMY + 1], self.caps["n"][:DUMMY + 1]
        top_p = offset / 2 + (plates - level[:, None] / 2) @ caps_p / self.total["p"]
        top_n = -offset / 2 + (-plates + level[:, None] / 2) @ caps_n / self.total["n"]
        return top_n - top_p

    def residue(self, level, code):
        """Differential output of an ideal amplifier after the last DAC update, dummy at VCM."""
        plates = self.bottom_plates(code, 0)
        out_p = (level[:, None] / 2 - plates) @ self.caps["p"][:DUMMY + 1] / self.caps["p"][FEEDBACK]
        out_n = (-level[:, None] / 2 + plates) @ self.caps["n"][:DUMMY + 1] / self.caps["n"][FEEDBACK]
        return out_p - out_n

    def amplify(self, ideal):
        """Ring-amplifier output for the ideal residue, with its own terms."""
        parameters, count = self.parameters, ideal.size
        out = ideal.copy()
        if "finite ring-amplifier gain" in self.terms:
            out = out * (1 - parameters.gain_error) + parameters.residue_offset
        if "dead-zone static error" in self.terms:
            out = out + np.interp(ideal, parameters.static_points, parameters.static_errors)
        closed_loop = 0.5 * sum(self.total[side] / self.caps[side][FEEDBACK] for side in "pn")
        out = out + closed_loop * self.noise("auto-zero kT/CC", math.sqrt(2 * self.kt / parameters.offset_capacitor), count)
        out = out + closed_loop * self.noise("ring-amplifier noise", parameters.amplifier_noise, count)
        return out + self.noise("incomplete settling", parameters.ripple / (2 * math.sqrt(2)), count)

    def stage2(self, out):
        """Stage-2 code of the residue, or its unrounded value while quantization is off."""
        count = out.size
        out = out + self.noise("stage-2 kT/C", self.stage2_sigma(), count)
        if not self.quantized:
            value = out + self.noise("stage-2 comparator noise", self.parameters.comparator_noise, count) + self.offset2
            return np.clip(value / STAGE2_STEP + 2 ** (STAGE2_BITS - 1) - 0.5, -0.5, 2 ** STAGE2_BITS - 0.5)
        code = np.zeros(count, dtype=int)
        for bit in range(STAGE2_BITS - 1, -1, -1):
            trial = code | (1 << bit)
            threshold = (trial - 2 ** (STAGE2_BITS - 1)) * STAGE2_STEP
            noise = self.noise("stage-2 comparator noise", self.parameters.comparator_noise, count)
            code = np.where(out + noise + self.offset2 >= threshold, trial, code)
        return code

    def convert(self, level, slope, cal_code=None):
        """Stage codes of inputs sampled at level (V) while moving at slope (V/s)."""
        level = np.asarray(level, dtype=float)
        count = level.size
        sampled = level + self.noise("sampling kT/C", self.sampling_sigma(), count)

        # Top-plate difference that the array current leaves at the sampling instant
        offset = np.zeros(count)
        if "input slope at the sampling instant" in self.terms:
            offset = self.parameters.slope_delay * np.asarray(slope, dtype=float)

        # Stage-1 search, dummy complementary
        if cal_code is None:
            code = np.zeros(count, dtype=int)
            for bit in range(STAGE1_BITS - 1, -1, -1):
                trial = code | (1 << bit)
                difference = self.top_difference(sampled, trial, -1, offset)
                noise = self.noise("stage-1 comparator noise", self.parameters.comparator_noise, count)
                code = np.where(difference + noise + self.offset1 > 0, trial, code)
        else:
            code = np.full(count, cal_code, dtype=int)

        # Amplify, convert the residue
        out = self.amplify(self.residue(sampled, code))
        return code, self.stage2(out)

    def fit_weight(self):
        """Stage-1 weight from six code pairs at the boundaries 7/8, 15/16 and 23/24."""
        pairs = []
        for low in (7, 15, 23):
            boundary = (low + 1 - 16) * STAGE1_STEP
            for shift in (-0.25 * LSB, 0.25 * LSB):
                level = np.array([boundary + shift])
                d1a, d2a = self.convert(level, [0.0], cal_code=low)
                d1b, d2b = self.convert(level, [0.0], cal_code=low + 1)
                pairs.append((d1a[0], d2a[0], d1b[0], d2b[0]))
        return fit_weight(pairs)


def sine(record=RECORD, cycles=CYCLES, amplitude=AMPLITUDE):
    """Levels and slopes of a coherent sine, sampled at 20 MS/s."""
    phase = 2 * np.pi * cycles * np.arange(record) / record + 0.3
    omega = 2 * np.pi * cycles / record * SAMPLE_RATE
    return amplitude * np.sin(phase), amplitude * omega * np.cos(phase)


def codes(array, parameters, terms, seed, levels, slopes):
    """Calibrated codes of one draw for a record, with the weight that the converter fits."""
    converter = Converter(array, parameters, terms, seed)
    weight = converter.fit_weight()
    d1, d2 = converter.convert(levels, slopes)
    code = (weight * d1 + d2 - 16) * 32 / weight
    return code if not converter.quantized else calibrated(d1, d2, weight), weight


def error_lsb(levels, code):
    """Code error from the best-fit line against the input, in LSB."""
    slope, offset = np.polyfit(levels, code, 1)
    return code - (slope * levels + offset)


def spectrum(code, cycles=CYCLES):
    """SNDR and SFDR of a coherent record, in dB."""
    power = np.abs(np.fft.rfft(code - np.mean(code))) ** 2
    power[0] = 0
    signal = power[cycles]
    spurs = np.delete(power, cycles)
    return 10 * np.log10(signal / spurs.sum()), 10 * np.log10(signal / spurs.max()), \
        int(np.argmax(np.where(np.arange(power.size) == cycles, 0, power)))


def sndr_db(array, parameters, terms=TERMS, seeds=SEEDS, record=RECORD, cycles=CYCLES, amplitude=AMPLITUDE):
    """SNDR of every seed: the sine record's tone over all else but DC."""
    levels, slopes = sine(record, cycles, amplitude)
    return [spectrum(codes(array, parameters, terms, seed, levels, slopes)[0], cycles)[0] for seed in seeds]


def term_rms(array, parameters, term, seeds=SEEDS, record=RECORD, cycles=CYCLES):
    """Input-referred rms error of one term alone, in LSB, over the seeds."""
    levels, slopes = sine(record, cycles)
    power = [np.mean(error_lsb(levels, codes(array, parameters, [term], seed, levels, slopes)[0]) ** 2)
             for seed in seeds]
    return math.sqrt(np.mean(power))


def term_table(array, parameters, seeds=SEEDS):
    """Each term alone, their root sum of squares and the SNDR that it gives."""
    rows = [(term, term_rms(array, parameters, term, seeds)) for term in TERMS]
    total = math.sqrt(sum(value ** 2 for _, value in rows))
    signal = AMPLITUDE / math.sqrt(2) / LSB
    return rows, total, 20 * math.log10(signal / total)


def parameters_from(data):
    fields = {field.name for field in dataclasses.fields(Parameters)}
    unknown = set(data) - fields
    if unknown:
        raise ValueError(f"unknown model parameters {sorted(unknown)}")
    values = dict(data)
    for name in ("static_points", "static_errors"):
        if name in values:
            values[name] = tuple(values[name])
    return Parameters(**values)


def load_run(path):
    """Netlist, array and parameters that the model bench wrote into a run folder."""
    record = json.loads(pathlib.Path(path).read_text())
    netlist = pathlib.Path(path).parent / record["netlist"]
    parameters = parameters_from(record["parameters"])
    array = read_cdac1(netlist.read_text(), CAP_CORNERS[parameters.cap_corner])
    return array, parameters


def report(array, parameters, seeds=SEEDS):
    """Spectrum summary and the per-term table, as make model prints them."""
    levels, slopes = sine()
    results = []
    for seed in seeds:
        converter = Converter(array, parameters, TERMS, seed)
        weight = converter.fit_weight()
        d1, d2 = converter.convert(levels, slopes)
        sndr, sfdr, spur = spectrum(calibrated(d1, d2, weight))
        clipped = int(np.sum((d2 == 0) | (d2 == 2 ** STAGE2_BITS - 1)))
        results.append((seed, weight, sndr, sfdr, spur, clipped))
        print(f"seed {seed:2d}: weight {weight:.3f}, SNDR {sndr:.2f} dB, SFDR {sfdr:.1f} dB "
              f"(largest spur in bin {spur}), {clipped} stage-2 codes at 0 or 63", flush=True)
    sndr = np.array([row[2] for row in results])
    print(f"tone {CYCLES * SAMPLE_RATE / RECORD / 1e6:.4f} MHz at -1 dBFS, {RECORD} samples at 20 MS/s, "
          f"{len(results)} seeds")
    print(f"SNDR mean {sndr.mean():.2f} dB, worst {sndr.min():.2f} dB, SFDR mean "
          f"{np.mean([row[3] for row in results]):.1f} dB, {sum(row[5] for row in results)} stage-2 codes at 0 or 63")
    rows, total, rss_sndr = term_table(array, parameters, seeds)
    formulas = Converter(array, parameters, TERMS, 0).formulas()
    print(f"{'term':40s} {'LSB rms':>8s} {'formula':>8s}")
    for term, value in rows:
        formula = f"{formulas[term]:8.3f}" if term in formulas else ""
        print(f"{term:40s} {value:8.3f} {formula}")
    print(f"{'total (root sum of squares)':40s} {total:8.3f}")
    print(f"{'SNDR from the total':40s} {rss_sndr:8.2f} dB")
    print(f"{'SNDR of the whole model, mean of seeds':40s} {sndr.mean():8.2f} dB")
    return sndr.mean()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the converter model on the parameters of a model run.")
    parser.add_argument("parameters", help="parameters.json that the model bench wrote")
    arguments = parser.parse_args(argv)
    if not pathlib.Path(arguments.parameters).is_file():
        sys.exit(f"{arguments.parameters} not found: run the model bench with signoff sim first")
    array, parameters = load_run(arguments.parameters)
    print(f"parameters from {arguments.parameters}")
    for field in dataclasses.fields(parameters):
        print(f"  {field.name}: {getattr(parameters, field.name)}")
    report(array, parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
