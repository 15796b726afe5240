# Sequencer co-simulation smoke test

import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "seq" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "cosim" / "ringadc_cosim.so"
BUILD_LOG = ROOT / "build" / "cosim" / "vlnggen.log"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# Clock edges of the deck
# Rising edge j starts at 1.25 ns + j * 2.5 ns and the falling edge of cycle j
# 1.25 ns later. Reset is released before edge 1 and synchronized over two
# edges, so edge 0 of the first conversion is clock edge 3.
CLOCK_DELAY = 1.25e-9
PERIOD = 2.5e-9

# Output delay window after a clock edge
# d_cosim adds 200 ps, and the bridges add about 30 ps on the clock and 25 ps
# on the output ramp.
DELAY_MIN = 0.20e-9
DELAY_MAX = 0.32e-9

RISING_EDGE_TIMES = {
    "smp_rise_0": 3, "smpe_fall_1": 8, "az_fall_1": 8, "smp_fall_1": 9, "smp2_rise_1": 9,
    "rst_fall_1": 14, "amp_rise_1": 14, "amp_fall_1": 21, "smp2_fall_1": 21,
    "rst_rise_1": 22, "az_rise_1": 22, "smpe_rise_1": 22, "smp_rise_1": 22,
    "smp_fall_2": 29, "done_rise_1": 27, "done_rise_3": 67,
    "en_rise_1": 3, "en_fall_1": 63, "en_rise_2": 108, "az_fall_4": 128,
    "smp_fall_4": 129, "amp_rise_4": 134, "amp_fall_4": 141, "smp2_fall_4": 141,
    "en_fall_2": 142, "smp_rise_4": 142, "en_rise_3": 143, "done_rise_4": 147,
    "done_rise_7": 207,
}
FALLING_EDGE_TIMES = {
    "cmp1clk_rise_1": 9, "cmp1clk_rise_5": 13, "cmp1clk_rise_6": 29,
    "cmp2clk_rise_1": 21, "cmp2clk_rise_6": 26, "cmp2clk_rise_7": 41,
}
WORDS = {
    "valid_1": 0, "code_3": 346, "raw1_3": 10, "raw2_3": 42, "valid_3": 1,
    "code_4": 346, "valid_4": 0, "code_7": 346, "valid_7": 1,
}


def test_cosim_smoke():
    # Build the library
    start = time.monotonic()
    build = subprocess.run(["make", "-f", "rtl/Makefile.inc", "ROOT=.", "cosim"], cwd=ROOT,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=600)
    print(build.stdout, end="")
    print(f"cosim build: {time.monotonic() - start:.1f} s", flush=True)
    assert build.returncode == 0
    assert LIBRARY.is_file()

    # Check the compiler flags that vlnggen passed
    log = BUILD_LOG.read_text()
    assert "-fpic" in log and "-Os" in log
    assert "-march=native" not in log

    # Run the deck
    start = time.monotonic()
    run = subprocess.run(["ngspice", "-n", "-b", str(DECK.relative_to(ROOT))], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    print(f"ngspice: {time.monotonic() - start:.1f} s", flush=True)
    assert run.returncode == 0, run.stdout[-3000:]
    assert "d_cosim failed" not in run.stdout
    figures = {name: float(value) for name, value in FIGURE.findall(run.stdout)}

    # Time every phase against its clock edge
    failures = []
    expected_times = {name: CLOCK_DELAY + edge * PERIOD for name, edge in RISING_EDGE_TIMES.items()}
    expected_times.update({name: CLOCK_DELAY + (edge + 0.5) * PERIOD
                           for name, edge in FALLING_EDGE_TIMES.items()})
    for name, edge_time in expected_times.items():
        if name not in figures:
            failures.append(f"{name} missing")
            continue
        delay = figures[name] - edge_time
        status = "ok" if DELAY_MIN <= delay <= DELAY_MAX else "FAIL"
        print(f"{name}: {figures[name] * 1e9:.3f} ns, {delay * 1e12:.0f} ps after its edge {status}")
        if status != "ok":
            failures.append(f"{name} at {figures[name]:.4g} s")

    # Require amp and smp2 to fall together
    for suffix in ("1", "4"):
        skew = abs(figures.get(f"amp_fall_{suffix}", 0.0) - figures.get(f"smp2_fall_{suffix}", 1.0))
        print(f"amp and smp2 skew {suffix}: {skew * 1e12:.1f} ps")
        if skew > 5e-12:
            failures.append(f"amp and smp2 apart by {skew:.3g} s")

    # Read the output words
    for name, value in WORDS.items():
        got = figures.get(name)
        status = "ok" if got is not None and round(got) == value else "FAIL"
        print(f"{name}: {got}, expected {value} {status}")
        if status != "ok":
            failures.append(f"{name} = {got}")

    assert not failures, failures
