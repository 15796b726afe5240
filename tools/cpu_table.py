#!/usr/bin/env python3
# Time per bench of a sign-off run

import argparse
import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
HEADING = ("Wall time per bench. signoff records no CPU time of a run, so each run is timed from its first "
           "command file (run.log.cmd, command.log.cmd) to its last log. Wall time equals CPU time only for "
           "a single-threaded run on a free core.")


class TableError(Exception):
    pass


def run_seconds(folder):
    # Time a run from its first command file to its last log
    starts = sorted(folder.glob("*.log.cmd"))
    if not starts:
        raise TableError(f"{folder}: no run.log.cmd or command.log.cmd, so the run has no start time")
    logs = [start.with_suffix("") for start in starts]
    for log in logs:
        if not log.is_file():
            raise TableError(f"{folder}: {log.name} is missing, so the run has no end time")
    begin = min(start.stat().st_mtime for start in starts)
    end = max(log.stat().st_mtime for log in logs)
    seconds = end - begin
    if not seconds > 0:
        raise TableError(f"{folder}: its logs end {seconds:.3f} s after it started, not a readable time")
    return seconds


def read_report(folder, since):
    # Check that the configuration's run finished and is this one's
    report = folder / "report.json"
    if not report.is_file():
        raise TableError(f"{report} is missing, so the run of {folder.name} did not finish")
    try:
        verdict = json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise TableError(f"{report} is garbled ({type(error).__name__}: {error})") from None
    if not isinstance(verdict, str):
        raise TableError(f"{report} is garbled: its verdict is {verdict!r}")
    if since is not None and report.stat().st_mtime < since:
        raise TableError(f"{report} is older than this run, so it belongs to an earlier one")
    return verdict


def collect(build, name, since=None):
    folder = build / name
    if not folder.is_dir():
        raise TableError(f"{folder} is missing: no results of {name}")
    verdict = read_report(folder, since)

    # Group the runs of each bench
    rows = {}
    spec = folder / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    for bench in benches:
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TableError(f"{bench}: a bench folder without runs")
        rows[bench.name] = [run_seconds(run) for run in runs]

    # Time each planted fault as a single run
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            rows[f"fault {fault.name}"] = [run_seconds(fault)]

    print(f"cpu_table: {name} ({verdict}): {sum(len(times) for times in rows.values())} runs "
          f"in {len(rows)} benches", flush=True)
    return [(name, bench, times) for bench, times in rows.items()]


def table(build, names, whole=None, since=None):
    rows = []
    for name in names:
        rows.extend(collect(build, name, since))
    if not rows:
        raise TableError(f"no runs in {', '.join(names)}")

    # Sort by total time, largest first
    rows.sort(key=lambda row: (-sum(row[2]), row[0], row[1]))
    lines = [HEADING, "",
             "| Configuration | Bench | Runs | Minutes a run (mean) | Minutes in all |",
             "|---|---|---|---|---|"]
    for name, bench, times in rows:
        minutes = sum(times) / 60
        lines.append(f"| {name} | {bench} | {len(times)} | {minutes / len(times):.2f} | {minutes:.1f} |")

    # Compare the total with the measured whole
    total = sum(sum(times) for _, _, times in rows) / 60
    count = sum(len(times) for _, _, times in rows)
    lines.append("")
    if whole is None:
        lines.append(f"Total of the table: {total:.1f} minutes in {count} runs.")
    else:
        lines.append(f"Total of the table: {total:.1f} minutes in {count} runs, {100 * total / whole:.0f} % "
                     f"of the {whole:.1f} CPU-minutes measured for make check.")
    return "\n".join(lines)


def minutes_argument(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number of minutes")
    return value


def main():
    parser = argparse.ArgumentParser(description="Print the time of each bench of the last signoff runs.")
    parser.add_argument("names", nargs="+", help="configuration names, such as ramp_core ringadc")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build/signoff",
                        help="folder that holds build/signoff/NAME")
    parser.add_argument("--whole", type=minutes_argument, help="measured CPU-minutes of make check")
    parser.add_argument("--since", type=float, help="epoch seconds; older results fail")
    arguments = parser.parse_args()
    try:
        print(table(arguments.build, arguments.names, arguments.whole, arguments.since))
    except (TableError, OSError) as error:
        print(f"cpu_table: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
