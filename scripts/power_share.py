#!/usr/bin/env python3
"""Power of each block group"""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harflash import datasheet  # noqa: E402
from harflash.measure import MeasureError  # noqa: E402

DECK = "review/power_share.sp"
CORNER = "typ"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="run.log of an earlier run of the deck, in place of a new run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "power_share.csv"))
    args = parser.parse_args()

    # run the deck unless a log is given
    if args.log:
        log = pathlib.Path(args.log)
    else:
        folder = ROOT / "build" / "run" / f"power_share-{CORNER}"
        print(f"power_share: running {DECK} at {CORNER}", flush=True)
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_deck.py"), DECK, "--corner", CORNER, "--out", str(folder)],
                              cwd=ROOT, capture_output=True, text=True)
        if done.returncode:
            sys.stderr.write(done.stderr)
            print(f"power_share: {DECK} failed", file=sys.stderr)
            return 1
        log = folder / "run.log"
    if not log.is_file():
        print(f"power_share: no log {log}", file=sys.stderr)
        return 1

    # read and check the groups
    try:
        shares, supply = datasheet.power_shares(log.read_text())
    except MeasureError as error:
        print(f"power_share: {log}: {error}", file=sys.stderr)
        return 1

    # The ladder draws its current from the reference pins, so its VDD share (nothing but leakage) is added to that.
    shares["ladder"] += shares.pop("reference")
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "netlist", "review"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [f"# written by scripts/power_share.py from {DECK} at {CORNER}, schematic of commit {commit}, scripts/run_deck.py; "
             f"{supply:.3f} mW from VDD, the ladder from VREFP and VREFN",
             "group,power_mw"]
    lines += [f"{group},{power:.4f}" for group, power in sorted(shares.items(), key=lambda item: -item[1])]
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    for group, power in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"power_share: {group:10s} {power:7.3f} mW")
    print(f"power_share: {supply:.3f} mW from VDD; wrote {pathlib.Path(args.out).resolve().relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
