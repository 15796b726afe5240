# Post scripts on synthetic records

import contextlib
import filecmp
import io
import math
import os
import re
import runpy
import sys
import traceback

import pytest

from planted import ROOT, assert_fails, planted_copy

CASES = ROOT / "tests" / "cases" / "post"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


class Run:
    def __init__(self, returncode, stdout, stderr):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def run_post(tree, script, folder, **settings):
    """Run one post script as its own __main__, with the settings that signoff passes.

    The script runs in this interpreter to save a NumPy start-up per case, so it imports the
    ringadc package already loaded. A copy must therefore hold the product's ringadc unchanged.
    """
    if tree != ROOT:
        differ = filecmp.dircmp(ROOT / "ringadc", tree / "ringadc", ignore=["__pycache__"])
        assert not (differ.diff_files or differ.left_only or differ.right_only), \
            "a slip in ringadc needs a test of its own module"
    saved_environ, saved_path = dict(os.environ), list(sys.path)
    for key in [key for key in os.environ if key.startswith("SIGNOFF_")]:
        del os.environ[key]
    os.environ["SIGNOFF_DIR"] = str(folder)
    os.environ.update({f"SIGNOFF_{key.upper()}": str(value) for key, value in settings.items()})
    stdout, stderr = io.StringIO(), io.StringIO()
    returncode = 0
    print(f"$ {script} on {folder.name}", flush=True)
    try:
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            runpy.run_path(str(tree / "benches" / script), run_name="__main__")
    except SystemExit as exit:
        returncode = exit.code if isinstance(exit.code, int) else 1
        if isinstance(exit.code, str):
            stderr.write(exit.code + "\n")
    except Exception:
        returncode = 1
        stderr.write(traceback.format_exc())
    finally:
        os.environ.clear()
        os.environ.update(saved_environ)
        sys.path[:] = saved_path
    result = Run(returncode, stdout.getvalue(), stderr.getvalue())
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    print(" ".join(f"{name}={value}" for name, value in figures.items()) or result.stderr.strip(),
          flush=True)
    return result, figures


def check_figures(tree, script, case, expected, **settings):
    result, figures = run_post(tree, script, CASES / case, **settings)
    assert result.returncode == 0, result.stderr
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name


def check_refused(tree, script, folder, message, **settings):
    result, figures = run_post(tree, script, folder, **settings)
    assert result.returncode != 0, "the script accepted the record"
    assert not figures, "the script printed figures before it failed"
    assert "Traceback" not in result.stderr
    assert message in result.stderr


# convert_post.py: sampling at 150 ps after each falling smpe edge, codes on the line through the
# input, so max_err_lsb is zero. Planted errors sit on pairs of equal code with a flat input, so
# the line and the delay stay and the planted 3 LSB is the worst. fit_rms_lsb and sndr_db are
# those of the sine fit of the generated codes, whose own known answers are in test_sinefit.py.

CONVERT_FAST = {"aperture_ps": 150.0, "max_err_lsb": 0.0, "fit_rms_lsb": 0.2775, "sndr_db": 61.31}
CONVERT_SLOW = {"aperture_ps": -250.0, "max_err_lsb": 0.0, "fit_rms_lsb": 0.0836, "sndr_db": 71.72}
CONVERT_PLANTED = {
    "convert_fast_high_first": {"aperture_ps": 150.0, "max_err_lsb": 3.0, "fit_rms_lsb": 1.4914,
                                "sndr_db": 46.70},
    "convert_fast_low_first": {"aperture_ps": 150.0, "max_err_lsb": 3.0, "fit_rms_lsb": 1.4553,
                               "sndr_db": 46.92},
}


def check_convert_fast(tree):
    check_figures(tree, "convert_post.py", "convert_fast", CONVERT_FAST, lp=0, vdd=1.2)


def check_convert_slow(tree):
    check_figures(tree, "convert_post.py", "convert_slow", CONVERT_SLOW, lp=1, vdd=1.2)


def check_convert_extra(tree):
    check_refused(tree, "convert_post.py", CASES / "convert_extra", "17 valid samples, 16 planned",
                  lp=0)


def test_convert_fast_known_answer():
    check_convert_fast(ROOT)


def test_convert_slow_known_answer():
    check_convert_slow(ROOT)


@pytest.mark.parametrize("case", sorted(CONVERT_PLANTED))
def test_convert_worst_error_in_either_order(case):
    check_figures(ROOT, "convert_post.py", case, CONVERT_PLANTED[case], lp=0)


def test_convert_stray_edge_before_the_first_sample_is_ignored():
    check_figures(ROOT, "convert_post.py", "convert_stray_early", CONVERT_FAST, lp=0, vdd=1.2)


def test_convert_extra_conversion_fails():
    check_convert_extra(ROOT)


@pytest.mark.parametrize("case, message", [
    ("convert_few_edges", "sampling-to-result latency spreads"),
    ("convert_stray_late", "sampling-to-result latency spreads"),
    ("convert_garbled", "has 4 columns, expected 27"),
])
def test_convert_damaged_record_fails(case, message):
    check_refused(ROOT, "convert_post.py", CASES / case, message, lp=0)


def test_convert_missing_record_fails(tmp_path):
    check_refused(ROOT, "convert_post.py", tmp_path, "cannot read", lp=0)


def test_convert_rising_edge_is_caught(tmp_path):
    tree = planted_copy(tmp_path, "rising_edge")
    assert_fails(check_convert_fast, tree)
    assert_fails(check_convert_slow, tree)


def test_convert_dropped_count_is_caught(tmp_path):
    assert_fails(check_convert_extra, planted_copy(tmp_path, "convert_count"))


# dc16_post.py: weight pairs of exactly 32 and sixteen codes on a line of 1 / 1.01 code per LSB,
# so gain_err_pct is 100 (1 / 1.01 - 1) and code_low_ideal is 511.5 + 1.01 (20 - 511.5).

DC16 = {"weight": 32.0, "max_err_lsb": 0.0, "gain_err_pct": -0.9901, "code_low": 20.0,
        "code_high": 1003.0, "code_low_ideal": 15.1}


def check_dc16_extra(tree):
    check_refused(tree, "dc16_post.py", CASES / "dc16_extra", "31 results published, 30 planned")


def test_dc16_known_answer():
    assert DC16["gain_err_pct"] == pytest.approx(100 * (1 / 1.01 - 1), abs=5e-5)
    assert DC16["code_low_ideal"] == pytest.approx(511.5 + 1.01 * (20 - 511.5), abs=0.05)
    check_figures(ROOT, "dc16_post.py", "dc16_clean", DC16)


@pytest.mark.parametrize("case", ["dc16_high_first", "dc16_low_first"])
def test_dc16_worst_error_in_either_order(case):
    # +3 and -2 LSB, then +2 and -3, away from the end points
    check_figures(ROOT, "dc16_post.py", case, dict(DC16, max_err_lsb=3.0))


def test_dc16_extra_conversion_fails():
    check_dc16_extra(ROOT)


@pytest.mark.parametrize("case, message", [
    ("dc16_undecided", "a result bit is undecided"),
    ("dc16_garbled", "holds a value that is not finite"),
])
def test_dc16_damaged_record_fails(case, message):
    check_refused(ROOT, "dc16_post.py", CASES / case, message)


def test_dc16_missing_record_fails(tmp_path):
    check_refused(ROOT, "dc16_post.py", tmp_path, "cannot read")


def test_dc16_dropped_count_is_caught(tmp_path):
    assert_fails(check_dc16_extra, planted_copy(tmp_path, "dc16_count"))


# noise_post.py: the budget of the architecture's operating point, written out here

def noise_budget_uv(az_uv, celsius):
    kt = 1.380649e-23 * (celsius + 273.15)
    sampling = 32 * 30e-15
    referral = (sampling + 2 * 30e-15 + 0.1e-12) / sampling
    terms = [2 * kt / sampling * referral, 2 * (az_uv * 1e-6 * referral) ** 2,
             2 * kt / (64 * 5e-15) / 16 ** 2, (0.9e-3 / 16) ** 2]
    return math.sqrt(sum(terms)) * 1e6


@pytest.mark.parametrize("celsius", [27, 125])
def test_noise_known_answer(celsius):
    result, figures = run_post(ROOT, "noise_post.py", CASES / "noise_clean", temp=celsius)
    assert result.returncode == 0, result.stderr
    assert figures == {"input_uv": pytest.approx(noise_budget_uv(120, celsius), abs=0.006)}
    assert "auto-zero on CC (.noise): 140.0 uV rms" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("noise_twice", "printed az_noise_uv 2 times"),
    ("noise_absent", "printed az_noise_uv 0 times"),
    ("noise_nan", "not a finite noise figure"),
    ("noise_text", "not a number"),
])
def test_noise_bad_log_fails(case, message):
    check_refused(ROOT, "noise_post.py", CASES / case, message, temp=27)


def test_noise_missing_log_and_temperature_fail(tmp_path):
    check_refused(ROOT, "noise_post.py", tmp_path, "run.log", temp=27)
    check_refused(ROOT, "noise_post.py", CASES / "noise_clean", "SIGNOFF_TEMP is not set")
