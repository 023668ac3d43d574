#!/usr/bin/env python3
"""CPU time of each signoff bench"""

import argparse
import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([\d.]+(?:e[-+]?\d+)?)\s*$", re.M)


def analysis_seconds(log_text):
    """The transient's CPU time that `rusage time` printed, or None where the log has none."""
    found = ANALYSIS.findall(log_text)
    return float(found[-1]) if found else None


def run_seconds(log):
    """Analysis time of one run: its run.log, or for a command bench every deck log beside its command.log."""
    if log.name == "run.log":
        return analysis_seconds(log.read_text(errors="replace"))
    found = [analysis_seconds(deck.read_text(errors="replace")) for deck in sorted(log.parent.glob("*.log")) if deck != log]
    if not found or None in found:
        return None
    return sum(found)


def bench_times(folder):
    """Seconds and run counts by configuration and bench, from every run.log and command.log below build/signoff."""
    timed = collections.defaultdict(lambda: [0.0, 0])
    untimed = collections.Counter()
    for log in sorted([*folder.glob("*/**/run.log"), *folder.glob("*/**/command.log")]):
        parts = log.relative_to(folder).parts
        if "faults" in parts[:-2]:
            key = (parts[0], "fault " + parts[parts.index("faults") + 1])
        elif "spec" in parts[:-2]:
            key = (parts[0], parts[parts.index("spec") + 1])
        else:
            continue
        seconds = run_seconds(log)
        if seconds is None:
            untimed[key] += 1
        else:
            timed[key][0] += seconds
            timed[key][1] += 1
    return timed, untimed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "signoff"))
    args = parser.parse_args()
    timed, untimed = bench_times(pathlib.Path(args.dir))
    if not timed:
        sys.exit(f"run_times: no timed run below {args.dir}")

    # print one line a bench, then the total
    print("run_times: configuration  bench  runs  analysis CPU s  s a run")
    for (config, bench), (seconds, runs) in sorted(timed.items()):
        print(f"run_times: {config}  {bench}  {runs}  {seconds:.0f}  {seconds / runs:.0f}")
    for (config, bench), runs in sorted(untimed.items()):
        print(f"run_times: {config}  {bench}  {runs} logs without an analysis time (a run that stopped, a deck without rusage, or a tool log)")
    total = sum(seconds for seconds, _ in timed.values())
    print(f"run_times: timed runs together {total:.0f} s, {total / 60:.0f} core-minutes")


if __name__ == "__main__":
    main()
