#!/usr/bin/env python3
"""Design review benches"""

import argparse
import concurrent.futures
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent

# fault id, deck, corners, parameter sets
RUNS = [
    ("DR1", "review/preamp_dc.sp", ["typ", "slow_hot", "slow_cold"], [()]),
    ("DR2", "review/preamp_op.sp", ["slow_hot"], [()]),
    ("DR3", "review/preamp_step.sp", ["slow_cold", "fast_cold"], [()]),
    ("DR4", "review/current_comparator_step.sp", ["slow_cold"], [()]),
    ("DR4", "review/slice_pair_ramp.sp", ["slow_cold"], [()]),
    ("DR5", "review/slice_step.sp", ["slow_cold", "fast_cold"], [()]),
    ("DR6", "review/track_hold_sine.sp", ["slow_cold", "slow_hot", "fast_cold"], [()]),
    ("DR7", "review/track_hold_dc.sp", ["slow_cold"], [()]),
    ("DR8", "review/backend_chain.sp", ["slow_cold", "fast_cold"], [(f"delta={delta}",) for delta in (5, 2, 0.5, 0, -0.5, -2, -5)]),
    ("DR9", "review/window_sweep.sp", ["slow_hot", "fast_cold"], [()]),
    ("DR10", "review/timing.sp", ["typ", "slow_cold"], [()]),
    ("DR16", "review/flag_margin.sp", ["slow_cold", "typ", "slow_hot", "fast_cold"], [()]),
    ("bias", "review/bias_step.sp", ["typ", "slow_cold", "slow_hot", "fast_cold"], [()]),
]

# each block's shortest bench at the crossings of the ranges
CROSSING_CORNERS = ["fast_hot_low", "slow_cold_bcs", "fast_cold_wcs"]
CROSSING_DECKS = ["review/bias_step.sp", "review/clock_gen_timing.sp", "review/track_hold_dc.sp", "review/ladder_taps.sp",
                  "review/preamp_step.sp", "review/window_sweep.sp", "review/current_comparator_step.sp",
                  "review/decision_latch_resolve.sp", "review/backend_chain.sp"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)(?=\s|$)", re.I | re.M)


def run(fault, deck, corner, params):
    out = ROOT / "build" / "review" / "-".join([pathlib.Path(deck).stem, corner, *params])
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    extra = [word for param in params for word in ("--param", param)]
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_deck.py"), deck, "--corner", corner, "--out", str(out), *extra],
                          cwd=ROOT, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    figures = dict(FIGURE.findall(done.stdout))
    return fault, deck, " ".join([corner, *params]), done.returncode, figures, time.monotonic() - start, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", help="one fault id, such as DR8")
    parser.add_argument("--jobs", type=int, default=1, help="runs at once; CPU times are only exact with 1")
    parser.add_argument("--crossings", action="store_true", help="each block's shortest bench at the crossings instead")
    args = parser.parse_args()
    if args.crossings:
        runs = [("crossing", deck, corner, ()) for deck in CROSSING_DECKS for corner in CROSSING_CORNERS]
    else:
        runs = [(fault, deck, corner, params) for fault, deck, corners, sets in RUNS if not args.only or fault == args.only
                for corner in corners for params in sets]
    report = ROOT / "build" / "review" / ("crossings.txt" if args.crossings else "results.txt")
    report.parent.mkdir(parents=True, exist_ok=True)
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool, report.open("w") as handle:
        for fault, deck, corner, code, figures, wall, cpu in pool.map(lambda item: run(*item), runs):
            state = "ran" if code == 0 else "FAILED"
            failed += code != 0
            line = f"{fault} {deck} {corner}: {state}, {wall:.1f} s wall, {cpu:.1f} s CPU; " + " ".join(f"{k}={v}" for k, v in figures.items())
            print(f"review: {line}", flush=True)
            handle.write(line + "\n")
    print(f"review: {len(runs) - failed} ran, {failed} failed; see {report.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
