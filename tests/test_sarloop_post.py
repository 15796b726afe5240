import importlib.util
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

POST = pathlib.Path(__file__).resolve().parent.parent / "benches" / "sarloop_post.py"
spec = importlib.util.spec_from_file_location("sarloop_post", POST)
sarloop_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sarloop_post)


def test_last_excursion_of_a_settling_step():
    tau = 100e-12
    time = np.linspace(0, 2e-9, 20001)
    difference = 0.3 * np.exp(-time / tau)
    moved = sarloop_post.last_excursion(time, difference, 0, 2e-9, 0.0)
    assert moved == pytest.approx(tau * math.log(300), abs=1e-12)


def test_last_excursion_of_a_flat_window_is_none():
    time = np.linspace(0, 1e-9, 101)
    assert sarloop_post.last_excursion(time, np.full(101, 0.2), 0, 1e-9, 0.2) is None


@pytest.mark.parametrize("volts, codes", [
    (0.25 * 1.5 / 1024, {15, 16}),
    (-0.72, {0}),
    (0.2, {20}),
    (0.72, {31}),
    (8 * 0.046875, {23, 24}),
])
def test_expected_codes(volts, codes):
    assert sarloop_post.expected_codes(volts) == codes


def test_waveform_without_the_planned_edges_fails(tmp_path):
    header = " ".join(["time"] + sarloop_post.VECTORS)
    rows = [" ".join(["0"] + ["0.6"] * len(sarloop_post.VECTORS)),
            " ".join(["1e-9"] + ["0.6"] * len(sarloop_post.VECTORS))]
    (tmp_path / "sarloop.txt").write_text("\n".join([header] + rows) + "\n")
    result = subprocess.run([sys.executable, str(POST)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "planned" in result.stderr
    assert "margin_ns" not in result.stdout
