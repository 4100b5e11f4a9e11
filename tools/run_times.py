#!/usr/bin/env python3
"""Time of each bench of a signoff run, read from its run folders.

A run's time is its log's last write less the start of its command (run.log
against run.log.cmd for a deck, command.log against command.log.cmd for a
command bench). Every run is one ngspice thread, or one fit whose two ranges run
side by side, so the sum is close to the CPU that the bench took.

    run_times.py build/signoff/doctia/spec
"""
import argparse
import sys
from pathlib import Path

LOGS = (("run.log", "run.log.cmd"), ("command.log", "command.log.cmd"))


class TimeError(Exception):
    pass


def run_seconds(folder):
    for log, start in LOGS:
        log_path, start_path = folder / log, folder / start
        if log_path.is_file() and start_path.is_file():
            seconds = log_path.stat().st_mtime - start_path.stat().st_mtime
            if seconds < 0:
                raise TimeError(f"{folder}: {log} is older than {start}")
            return seconds
    raise TimeError(f"{folder}: no run.log or command.log beside its .cmd")


def bench_times(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise TimeError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimeError(f"{bench}: no run folder")
        seconds = {run.name: run_seconds(run) for run in runs}
        longest = max(seconds, key=seconds.get)
        table[bench.name] = {"runs": len(runs), "seconds": sum(seconds.values()),
                             "longest": longest, "longest_seconds": seconds[longest]}
    if not table:
        raise TimeError(f"{spec}: no bench folder")
    return table


def markdown(table):
    lines = ["| bench | runs | minutes | longest run (min) |", "|---|---|---|---|"]
    for name, row in sorted(table.items(), key=lambda item: -item[1]["seconds"]):
        lines.append(f"| {name} | {row['runs']} | {row['seconds'] / 60:.1f} | "
                     f"{row['longest_seconds'] / 60:.2f} ({row['longest']}) |")
    total = sum(row["seconds"] for row in table.values())
    lines.append(f"| all | {sum(row['runs'] for row in table.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of each bench of a signoff run")
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/doctia/spec")
    args = parser.parse_args(argv)
    try:
        table = bench_times(args.spec)
    except TimeError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(markdown(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
