#!/usr/bin/env python3
"""Writes the README's run-time table from the run folders of a sign-off run."""

import argparse
import sys
from pathlib import Path

from scripts.results_table import InputError, replace_between

MARKS = ("<!-- run times: written by scripts/run_times.py -->", "<!-- end of run times -->")
STARTS = ("run.sp", "run.log.cmd")


# READING
# Every simulator run leaves a folder with its deck and its log. The deck is
# written as the run starts and the log last written as it ends, so the
# difference of their times is the run's duration. Each run is one thread, but
# while more runs than cores are active a duration is longer than its CPU time.

def runs(build):
    found = {}
    for config in sorted(Path(build).iterdir()):
        spec = config / "spec"
        if not spec.is_dir():
            continue
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for log in bench.rglob("run.log"):
                starts = [log.parent / name for name in STARTS if (log.parent / name).is_file()]
                if not starts:
                    raise InputError(f"{log.parent} has a log but no deck")
                seconds = log.stat().st_mtime - min(path.stat().st_mtime for path in starts)
                if seconds < 0:
                    raise InputError(f"{log} is older than its deck")
                name = bench.name if config.name == "track_hold" else f"{bench.name} ({config.name})"
                found.setdefault(name, []).append(seconds)
    if not found:
        raise InputError(f"no run folders under {build}")
    return found


# WRITING

def minutes(seconds):
    return f"{seconds / 60:.1f}"


def table(found, cpu_minutes=None):
    """Durations per bench. With the whole run's measured CPU minutes, each bench also gets
    an estimate of its CPU time, the measured total shared in proportion to duration."""
    total = sum(sum(seconds) for seconds in found.values())
    scale = cpu_minutes * 60 / total if cpu_minutes else None
    head = "| Bench | Simulator runs | Longest run (min) | All runs (min) |"
    rule = "|---|---|---|---|"
    if scale:
        head, rule = head + " CPU, estimated (min) |", rule + "---|"
    lines = [head, rule]
    ordered = sorted(found.items(), key=lambda item: -sum(item[1]))
    for name, seconds in ordered:
        line = f"| `{name}` | {len(seconds)} | {minutes(max(seconds))} | {minutes(sum(seconds))} |"
        lines.append(line + (f" {minutes(sum(seconds) * scale)} |" if scale else ""))
    line = f"| all simulator runs | {sum(len(seconds) for seconds in found.values())} | | {minutes(total)} |"
    lines.append(line + (f" {minutes(total * scale)} |" if scale else ""))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the run that made the folders, as the table names it")
    parser.add_argument("--build", default="build/signoff")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--cpu-minutes", type=float, help="the whole run's measured CPU time")
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("run_times: name the run with --run", file=sys.stderr)
        return 1
    if args.cpu_minutes is not None and args.cpu_minutes <= 0:
        print("run_times: --cpu-minutes must be positive", file=sys.stderr)
        return 1
    try:
        replace_between(args.readme, MARKS, table(runs(args.build), args.cpu_minutes), args.run)
    except (InputError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
