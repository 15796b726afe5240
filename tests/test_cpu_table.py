import os
import pathlib
import shutil
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "cpu"
SCRIPT = ROOT / "tools" / "cpu_table.py"


def build_case(case, tmp_path):
    # Copy the case and give its files their times
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    base = time.time() - 3600
    listed = set()
    for line in (folder / "times.txt").read_text().splitlines():
        path, seconds = line.split()
        os.utime(folder / path, (base + float(seconds), base + float(seconds)))
        listed.add(path)
    unlisted = [str(path.relative_to(folder)) for path in folder.rglob("*.log*")
                if str(path.relative_to(folder)) not in listed]
    assert not unlisted, f"times.txt of {case} lacks {unlisted}"
    return folder


def run_table(folder, *arguments):
    command = [sys.executable, str(SCRIPT), "--build", str(folder), *arguments]
    print(f"$ cpu_table.py {' '.join(arguments)} on {folder.name}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="", flush=True)
    return result


def test_settle_above_dc16(tmp_path):
    result = run_table(build_case("settle_high", tmp_path), "--whole", "20", "ringadc")
    assert result.returncode == 0
    assert "| ringadc | settle | 3 | 2.00 | 6.0 |\n| ringadc | dc16 | 1 | 4.00 | 4.0 |" in result.stdout
    assert "Total of the table: 10.0 minutes in 4 runs, 50 % of the 20.0 CPU-minutes" in result.stdout


def test_dc16_above_settle(tmp_path):
    result = run_table(build_case("dc16_high", tmp_path), "ringadc")
    assert result.returncode == 0
    rows = [line for line in result.stdout.splitlines() if line.startswith("| ringadc")]
    assert rows == ["| ringadc | dc16 | 1 | 5.00 | 5.0 |",
                    "| ringadc | settle | 3 | 1.00 | 3.0 |",
                    "| ringadc | fault overlap_sign | 1 | 1.50 | 1.5 |"]
    assert "Total of the table: 9.5 minutes in 5 runs." in result.stdout


@pytest.mark.parametrize("case, says", [
    ("missing_log", "run.log is missing"),
    ("garbled_time", "not a readable time"),
    ("garbled_report", "report.json is garbled"),
])
def test_damaged_results_fail(tmp_path, case, says):
    result = run_table(build_case(case, tmp_path), "ringadc")
    assert result.returncode != 0
    assert says in result.stderr
    assert "Total of the table" not in result.stdout


def test_missing_configuration_fails(tmp_path):
    result = run_table(build_case("settle_high", tmp_path), "ringadc", "ramp_core")
    assert result.returncode != 0
    assert "ramp_core is missing" in result.stderr


def test_results_of_an_earlier_run_fail(tmp_path):
    folder = build_case("settle_high", tmp_path)
    result = run_table(folder, "--since", str(time.time() + 60), "ringadc")
    assert result.returncode != 0
    assert "earlier one" in result.stderr
