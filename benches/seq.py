#!/usr/bin/env python3
# Sequencer sign-off bench

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.logged import RunError, run  # noqa: E402

SEQUENCER = ROOT / "rtl" / "ringadc_seq.sv"
BENCH = ROOT / "tests" / "cases" / "seq" / "tb_ringadc_seq.sv"
RESET_BENCH = ROOT / "tests" / "cases" / "seq" / "tb_ringadc_seq_reset.sv"
SECTIONS = ["reset", "codes", "overlap", "cal", "lp", "reset mid-conversion", "sweep",
            "sweep at 5 MS/s", "cal words"]
SECTION = re.compile(r"^(.+): (\d+) passed, (\d+) failed$", re.MULTILINE)
SUMMARY = re.compile(r"^seq_rtl: (\d+) passed, (\d+) failed$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^reset test: (\d+) samples of (\d+) bits, (\d+) unknown$", re.MULTILINE)
OUTPUT_PORT = re.compile(r"^\s*output\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", re.MULTILINE)


class BenchError(RunError):
    pass


def output_ports(source):
    """Names and widths of a module's outputs, from its ANSI port list."""
    return {name: int(high) - int(low) + 1 if high else 1
            for high, low, name in OUTPUT_PORT.findall(source)}


def sections(output):
    return {name: (int(passed), int(failed)) for name, passed, failed in SECTION.findall(output)}


def closed_loop(work):
    """Build the closed-loop bench with Verilator, run it, and return its failed checks."""
    build = work / "verilator"
    build.mkdir(parents=True, exist_ok=True)
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS")}
    run(["verilator", "--binary", "--timing", "--build-jobs", "2", "--Mdir", build,
         "--top-module", "tb_ringadc_seq", "-Wno-WIDTHEXPAND", BENCH, SEQUENCER],
        work / "verilator_build.log", work, timeout=240, env=environment)
    output = run([build / "Vtb_ringadc_seq"], work / "closed_loop.log", work, timeout=120,
                 echo=re.compile(r"^(FAIL|.+: \d+ passed, \d+ failed$)"))

    summary = SUMMARY.search(output)
    if not summary:
        raise BenchError("the closed-loop bench printed no summary")
    found = sections(output)
    missing = [name for name in SECTIONS if name not in found or found[name][0] == 0]
    if missing:
        raise BenchError(f"sections without checks: {', '.join(missing)}")
    return int(summary.group(2))


def reset_test(work, sequencer=SEQUENCER):
    """Run the Icarus reset test and return the unknown output bits it counted."""
    expected = sum(output_ports(sequencer.read_text()).values())
    tb = RESET_BENCH.read_text()
    unconnected = [name for name in output_ports(sequencer.read_text())
                   if not re.search(rf"\.{name}\({name}\)", tb)]
    if unconnected:
        raise BenchError(f"the reset test leaves outputs unconnected: {', '.join(unconnected)}")

    binary = work / "tb_ringadc_seq_reset.vvp"
    run(["iverilog", "-g2012", "-o", binary, RESET_BENCH, sequencer], work / "reset_build.log", work)
    output = run(["vvp", "-n", binary], work / "reset.log", work, timeout=120,
                 echo=re.compile(r"^(UNKNOWN|power-on|mid-conversion|reset test)"))

    summary = RESET_SUMMARY.search(output)
    if not summary:
        raise BenchError("the reset test printed no summary")
    samples, bits, unknown = map(int, summary.groups())
    if bits != expected:
        raise BenchError(f"the reset test samples {bits} output bits, the sequencer has {expected}")
    if samples < 1000:
        raise BenchError(f"the reset test took only {samples} samples")
    return unknown


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq").resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        print("seq: closed-loop bench under Verilator", flush=True)
        failures = closed_loop(work)
        print(f"seq: closed loop done after {time.monotonic() - start:.0f} s", flush=True)

        print("seq: reset test under Icarus", flush=True)
        unknown = reset_test(work)
    except RunError as error:
        print(f"seq: cannot judge the sequencer, {error}", file=sys.stderr, flush=True)
        return 1

    print(f"seq: done after {time.monotonic() - start:.0f} s", flush=True)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
