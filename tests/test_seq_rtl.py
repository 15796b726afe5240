# Sequencer RTL tests

import re
import subprocess
from pathlib import Path

from benches.seq import BENCH, SECTIONS, SEQUENCER, SUMMARY, output_ports, reset_test

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "rtl" / "ringadc_cosim.sv"


def run_logged(command, cwd, timeout=120):
    print("$", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, timeout=timeout)
    print(result.stdout, end="", flush=True)
    return result.returncode, result.stdout


def run_bench(sequencer, work):
    binary = work / "tb_ringadc_seq.vvp"
    status, output = run_logged(["iverilog", "-g2012", "-o", binary, BENCH, sequencer], work)
    assert status == 0, output
    status, output = run_logged(["vvp", "-n", binary], work)
    assert status == 0, output
    summary = SUMMARY.search(output)
    assert summary, "the bench printed no summary"
    return int(summary.group(1)), int(summary.group(2)), output


def test_lint():
    # Lint the sequencer as the co-simulation build sees it
    status, output = run_logged(["verilator", "--lint-only", "-Wall", "--top-module",
                                 "ringadc_cosim", WRAPPER, SEQUENCER], ROOT)
    assert status == 0, output


def test_closed_loop(tmp_path):
    passed, failed, output = run_bench(SEQUENCER, tmp_path)
    assert failed == 0
    assert passed > 10000

    # Require every section with checks of its own
    for section in SECTIONS:
        line = re.search(rf"^{re.escape(section)}: (\d+) passed, (\d+) failed$", output, re.MULTILINE)
        assert line, f"section {section} missing"
        assert int(line.group(1)) > 0 and int(line.group(2)) == 0, line.group(0)


def run_bench_on_copy(tmp_path, line, replacement):
    # Replace one line of the sequencer in a copy and run the bench on it
    source = SEQUENCER.read_text()
    assert source.count(line) == 1
    wrong = tmp_path / "ringadc_seq.sv"
    wrong.write_text(source.replace(line, replacement))
    passed, failed, output = run_bench(wrong, tmp_path)
    assert failed > 0
    return output


def test_bench_catches_added_overlap(tmp_path):
    # Flip the overlap correction in a copy and expect the codes to fail
    output = run_bench_on_copy(tmp_path, "shifted = sum - 11'd16;", "shifted = sum + 11'd16;")
    assert re.search(r"^codes: \d+ passed, [1-9]\d* failed$", output, re.MULTILINE)


def test_reset_test_counts_every_output():
    assert sum(output_ports(SEQUENCER.read_text()).values()) == 43


def test_no_unknown_output_after_reset(tmp_path):
    assert reset_test(tmp_path) == 0


def test_reset_test_catches_a_missing_reset(tmp_path):
    # Drop the reset of code in a copy and expect unknown outputs
    source = SEQUENCER.read_text()
    reset_line = "      code           <= 10'd0;\n"
    assert source.count(reset_line) == 1
    wrong = tmp_path / "ringadc_seq.sv"
    wrong.write_text(source.replace(reset_line, ""))
    assert reset_test(tmp_path, wrong) > 0


def test_bench_catches_smp_high_in_reset(tmp_path):
    # Hold smp high in reset in a copy and expect the reset checks to fail
    output = run_bench_on_copy(tmp_path, "      smp         <= 1'b0;\n", "      smp         <= 1'b1;\n")
    assert re.search(r"^reset: \d+ passed, [1-9]\d* failed$", output, re.MULTILINE)
