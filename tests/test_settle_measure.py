# Settle and lpsettle figures on PWL waveforms

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
VCM = 0.6
GUARD = 0.2e-9

# Timing of benches/settle.sp
TFIRST = 60e-9
TCONV = 50e-9
TCLK = 2.5e-9
TC5 = TFIRST + 5 * TCONV
THOLD = 100e-9
IDEAL = [0.75, -0.75, 0.375, 0.0, -0.375]

# Timing of benches/lpsettle.sp
TONE = 20e-9 + 15 * TCLK
TTWO = 200e-9


def pwl(points):
    assert np.all(np.diff([t for t, _ in points]) > 0), "PWL times must rise"
    pairs = [f"{t:.6e} {v:.9f}" for t, v in points]
    return "pwl(" + "\n+ ".join(" ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)) + ")"


def run_deck(tmp_path, include, residue, common, params, stop):
    """Drive outp and outn around VCM with a differential and a common-mode PWL, then measure."""
    times = sorted({t for t, _ in residue} | {t for t, _ in common})
    diff = np.interp(times, *zip(*residue))
    mode = np.interp(times, *zip(*common))
    outp = list(zip(times, VCM + mode + diff / 2))
    outn = list(zip(times, VCM + mode - diff / 2))
    lines = [
        "Measurement on PWL waveforms",
        f"Voutp xadc.outp 0 {pwl(outp)}",
        f"Voutn xadc.outn 0 {pwl(outn)}",
        f"Vvcm vcm 0 {VCM}",
    ]
    lines += [f".csparam {name} = {value!r}" for name, value in params.items()]
    lines += [".control", f"tran 50p {stop!r}", ".endc",
              f".include {ROOT / 'benches' / include}", ".end"]
    deck = tmp_path / "measure.sp"
    deck.write_text("\n".join(lines) + "\n")
    print("$ ngspice -b", deck, flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=60)
    assert result.returncode == 0, result.stdout
    assert not re.search(r"^\s*error", result.stdout, re.IGNORECASE | re.MULTILINE), result.stdout
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    print(" ".join(f"{name}={value}" for name, value in figures.items()), flush=True)
    return {name: float(value) for name, value in figures.items()}


def window(start, stop, final, first, peak):
    """A phase that reads final + first at start, final + peak 1 ns later and final at stop.

    Large steps just outside the window must not reach the figures.
    """
    return [(start - 3e-9, final + 0.2), (start - 2e-9, final + 0.2),
            (start - GUARD, final + first), (start, final + first),
            (start + 1e-9, final + peak), (stop, final), (stop + GUARD, final),
            (stop + 2e-9, final - 0.2)]


def ring(start, stop, final, swings, edge=None):
    """A common-mode phase that steps through swings 0.4 ns apart from start and reads final at stop.

    With edge, it sits 3 mV above final until edge and is flat at final after it. Large swings
    outside the window must not reach the figures.
    """
    if edge is not None:
        return [(start - 3e-9, final + 0.05), (start - 2e-9, final + 0.003), (edge, final + 0.003),
                (edge + 50e-12, final), (stop + GUARD, final), (stop + 2e-9, final - 0.05)]
    points = [(start - 3e-9, final + 0.05), (start - 2e-9, final - 0.05),
              (start - GUARD, final + swings[0])]
    points += [(start + k * 0.4e-9, final + swing) for k, swing in enumerate(swings)]
    return points + [(stop, final), (stop + GUARD, final), (stop + 2e-9, final - 0.05)]


def settle_amplify(index):
    """Start and end of the settle window of residue index."""
    amplify = TFIRST + index * TCONV + 11 * TCLK
    return amplify + 15e-9, amplify + 7 * TCLK - 50e-12


def settle_case(tmp_path, firsts, peaks, ends, hold_pp, common=None):
    points = [(0.0, 0.0)]
    for index, (first, peak, end) in enumerate(zip(firsts, peaks, ends)):
        points += window(*settle_amplify(index), end, first, peak)

    # Hold phase, a triangle of hold_pp with a step before the window
    start = TC5 + 11 * TCLK + THOLD - 50e-9
    stop = TC5 + 11 * TCLK + THOLD - 50e-12
    points += [(start - 2e-9, 0.1), (start - GUARD, 0.75)]
    points += [(start + k * 5e-9, 0.75 + (hold_pp if k % 2 else 0.0)) for k in range(10)]
    points += [(stop, 0.75), (stop + GUARD, 0.75), (440e-9, 0.75)]

    params = {"tfirst": TFIRST, "tconv": TCONV, "tclk": TCLK, "tc5": TC5, "thold": THOLD,
              "trimcode": 3}
    params.update({f"r{k + 1}": value for k, value in enumerate(IDEAL)})
    common = common or [(0.0, 0.01), (440e-9, -0.01)]
    return run_deck(tmp_path, "settle_measure.inc", points, common, params, 440e-9)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_settle_figures_of_known_phases(tmp_path, order):
    # Errors at 15 ns and ripple peaks in mV, worst residue first or last
    firsts = np.array([0.8, -0.3, 0.2, 0.1, -0.5]) * 1e-3
    peaks = np.array([-0.2, 0.6, 0.1, -0.4, 0.3]) * 1e-3
    if order == "worst last":
        firsts, peaks = -firsts[::-1], -peaks[::-1]
    ends = 1.02 * np.array(IDEAL) - 0.004
    figures = settle_case(tmp_path, firsts, peaks, ends, hold_pp=0.37e-3)
    assert figures["trim_code"] == 3
    assert figures["err_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["hold_pp_mv"] == pytest.approx(0.37, abs=1e-6)
    assert figures["lin_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=1e-6)
    assert figures["fit_gain_err_pct"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("bent, lin_mv, gain_pct", [(1, 0.8, -3.0 - 0.32 / 3), (3, 1.6, -3.0)],
                         ids=["bent at -0.75 V", "bent at 0 V"])
def test_settle_line_of_a_bent_residue(tmp_path, bent, lin_mv, gain_pct):
    # One end value 2 mV off the line 0.97 r + 2.5 mV. Its own leverage is 1/5 + r^2 / 1.40625,
    # so the fit keeps 0.4 or 0.8 of the 2 mV as that residue's deviation, lifts the intercept by
    # 2/5 mV and tilts the slope by 2 mV r / 1.40625.
    ends = 0.97 * np.array(IDEAL) + 0.0025
    ends[bent] += 2e-3
    figures = settle_case(tmp_path, np.zeros(5), np.zeros(5), ends, hold_pp=0.0)
    assert figures["err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["hold_pp_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["lin_mv"] == pytest.approx(lin_mv, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(2.9, abs=1e-6)
    assert figures["fit_gain_err_pct"] == pytest.approx(gain_pct, abs=1e-4)


def lpsettle_amplify():
    """Start and end of the settle window of the first amplification after enable."""
    return TONE + 11 * TCLK + 15e-9, TONE + 18 * TCLK - 50e-12


def lpsettle_case(tmp_path, first, peak, final, settled, common_first, common_settled,
                  swings=None, edge=None):
    start, stop = lpsettle_amplify()
    end_two = TTWO + 18 * TCLK - 50e-12
    points = [(0.0, 0.0)] + window(start, stop, final, first, peak)
    points += [(end_two - 5e-9, settled + 0.1), (end_two - GUARD, settled), (end_two + GUARD, settled),
               (250e-9, settled)]
    common = [(0.0, 0.0), (stop, common_first), (end_two, common_settled), (250e-9, 0.0)]
    if swings is not None or edge is not None:
        common = [(0.0, 0.0)] + ring(start, stop, common_first, swings, edge)
        common += [(end_two, common_settled), (250e-9, 0.0)]
    params = {"tone": TONE, "ttwo": TTWO, "tclk": TCLK}
    return run_deck(tmp_path, "lpsettle_measure.inc", points, common, params, 250e-9)


@pytest.mark.parametrize("order", ["first larger", "settled larger"])
def test_lpsettle_figures_of_known_phases(tmp_path, order):
    common = (-0.012, 0.007) if order == "first larger" else (0.007, -0.012)
    figures = lpsettle_case(tmp_path, first=-0.6e-3, peak=0.25e-3, final=0.7492, settled=0.7503,
                            common_first=common[0], common_settled=common[1])
    assert figures["err_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["ripple_mv"] == pytest.approx(0.85, abs=1e-6)
    assert figures["lead_shift_mv"] == pytest.approx(1.1, abs=1e-6)
    assert figures["cm_err_mv"] == pytest.approx(12.0, abs=1e-6)


# Common-mode ring, deeper below its end value than above
RING = np.array([0.3, -0.7, 0.45, -0.2, 0.1]) * 1e-3


def settle_common(finals, phases):
    """Common mode flat at each residue's end value, with ring() arguments for the residues in phases."""
    points = [(0.0, finals[0])]
    for index, final in enumerate(finals):
        start, stop = settle_amplify(index)
        if index in phases:
            points += ring(start, stop, final, **phases[index])
        else:
            points += [(start - 2e-9, final), (stop + 2e-9, final)]
    return points + [(440e-9, finals[-1])]


def test_settle_differential_only_reads_no_common_mode(tmp_path):
    firsts = np.array([0.8, -0.3, 0.2, 0.1, -0.5]) * 1e-3
    peaks = np.array([-0.2, 0.6, 0.1, -0.4, 0.3]) * 1e-3
    figures = settle_case(tmp_path, firsts, peaks, 1.02 * np.array(IDEAL), hold_pp=0.37e-3,
                          common=settle_common([0.0] * 5, {}))
    assert figures["err_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["cm_settle_mv"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("order", ["worst first", "worst last"])
def test_settle_common_mode_worst_residue(tmp_path, order):
    # Residue 1 rings with RING and residue 3 with half of it inverted, then the other way round
    scales = {1: 1.0, 3: -0.5} if order == "worst first" else {1: 0.5, 3: -1.0}
    phases = {index: {"swings": scale * RING} for index, scale in scales.items()}
    common = settle_common([0.004, -0.003, 0.002, 0.006, -0.001], phases)
    figures = settle_case(tmp_path, np.zeros(5), np.zeros(5), np.array(IDEAL), hold_pp=0.0,
                          common=common)
    assert figures["err_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["cm_settle_mv"] == pytest.approx(0.7, abs=1e-5)


@pytest.mark.parametrize("edge, cm_settle_mv", [(-0.1e-9, 0.0), (0.05e-9, 3.0)],
                         ids=["step before 15 ns", "step after 15 ns"])
def test_settle_common_mode_window(tmp_path, edge, cm_settle_mv):
    start, _ = settle_amplify(2)
    common = settle_common([0.0, 0.0, -0.002, 0.0, 0.0], {2: {"swings": None, "edge": start + edge}})
    figures = settle_case(tmp_path, np.zeros(5), np.zeros(5), np.array(IDEAL), hold_pp=0.0,
                          common=common)
    assert figures["cm_settle_mv"] == pytest.approx(cm_settle_mv, abs=1e-5)


@pytest.mark.parametrize("sign", [1, -1], ids=["ring low", "ring high"])
def test_lpsettle_common_mode_ring(tmp_path, sign):
    figures = lpsettle_case(tmp_path, first=-0.6e-3, peak=0.25e-3, final=0.7492, settled=0.7503,
                            common_first=-0.012, common_settled=0.007, swings=sign * RING)
    assert figures["err_mv"] == pytest.approx(0.6, abs=1e-6)
    assert figures["cm_err_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["cm_settle_mv"] == pytest.approx(0.7, abs=1e-5)


@pytest.mark.parametrize("edge, cm_settle_mv", [(-0.1e-9, 0.0), (0.05e-9, 3.0)],
                         ids=["step before 15 ns", "step after 15 ns"])
def test_lpsettle_common_mode_window(tmp_path, edge, cm_settle_mv):
    start, _ = lpsettle_amplify()
    figures = lpsettle_case(tmp_path, first=0.0, peak=0.0, final=0.7492, settled=0.7492,
                            common_first=0.005, common_settled=0.0, edge=start + edge)
    assert figures["cm_settle_mv"] == pytest.approx(cm_settle_mv, abs=1e-5)


def test_lpsettle_differential_only_reads_no_common_mode(tmp_path):
    figures = lpsettle_case(tmp_path, first=-0.6e-3, peak=0.25e-3, final=0.7492, settled=0.7503,
                            common_first=0.0, common_settled=0.0, swings=np.zeros(5))
    assert figures["ripple_mv"] == pytest.approx(0.85, abs=1e-6)
    assert figures["cm_settle_mv"] == pytest.approx(0.0, abs=1e-5)
