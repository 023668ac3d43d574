#!/usr/bin/env python3
"""Decision time against overdrive"""

import argparse
import concurrent.futures
import importlib.util
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harflash import datasheet, stimulus  # noqa: E402
from harflash.measure import MeasureError  # noqa: E402

# load the bench writer by path, because the benches folder shadows its name
spec = importlib.util.spec_from_file_location("bench_writer", ROOT / "scripts" / "benches.py")
benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benches)

CONFIG = ROOT / "signoff" / "harflash.toml"
BENCH_DECK = 'deck = "benches/pair_decision.sp"'
OVERDRIVES_MV = (1.0, 2.5, 5.0, 10.0, 20.0)
CORNER = "slow_cold"


def label(overdrive_mv):
    return f"{overdrive_mv:g}mv".replace(".", "p")


def write_variant(overdrive_mv, folder):
    """The pair_decision deck at one overdrive, and a copy of the converter configuration that runs it."""
    points = stimulus.pair_points(overdrive=overdrive_mv * 1e-3)
    deck = folder / f"pair_decision_{label(overdrive_mv)}.sp"
    deck.write_text(benches.pair_deck(f"harflash slice pair decision at {overdrive_mv:g} mV overdrive", points))

    # copy the configuration whole, so the options, cells and post script are the sign-off's own
    text = CONFIG.read_text()
    if text.count(BENCH_DECK) != 1:
        raise SystemExit(f"overdrive: {CONFIG.relative_to(ROOT)} does not name benches/pair_decision.sp once")
    config = folder / f"harflash_{label(overdrive_mv)}.toml"
    config.write_text(text.replace(BENCH_DECK, f'deck = "{deck.relative_to(ROOT)}"'))
    return config


def run(overdrive_mv, folder):
    config = write_variant(overdrive_mv, folder)
    out = folder / label(overdrive_mv)
    print(f"overdrive: {overdrive_mv:g} mV at {CORNER} in {out.relative_to(ROOT)}", flush=True)
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "pair_decision", "--corner", CORNER, "-j", "1",
                           "--out", str(out.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True)
    (folder / f"{label(overdrive_mv)}.log").write_text(done.stdout + done.stderr)

    # the row misses its limit, so signoff's exit code says nothing; the value must be there
    try:
        lines = datasheet.read_values(out / "spec" / "values.csv")
        return overdrive_mv, datasheet.value_at(lines, "pair_decision", CORNER)
    except MeasureError as error:
        raise SystemExit(f"overdrive: {overdrive_mv:g} mV gave no decision time ({error}); see {folder.name}/{label(overdrive_mv)}.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="runs at once, one core each")
    parser.add_argument("--out", default=str(ROOT / "doc" / "decision_overdrive.csv"))
    args = parser.parse_args()
    folder = ROOT / "build" / "overdrive"
    folder.mkdir(parents=True, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda overdrive: run(overdrive, folder), OVERDRIVES_MV))

    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "netlist", "scripts/benches.py", "harflash/stimulus.py", "signoff"],
                            cwd=ROOT, capture_output=True, text=True).stdout.strip()
    lines = [f"# written by scripts/overdrive.py: signoff sim of pair_decision at {CORNER}, schematic of commit {commit}",
             "overdrive_mv,decision_ns"]
    lines += [f"{overdrive:g},{decision:.4g}" for overdrive, decision in results]
    pathlib.Path(args.out).write_text("\n".join(lines) + "\n")
    for overdrive, decision in results:
        print(f"overdrive: {overdrive:5g} mV decided after {decision:.3f} ns")
    print(f"overdrive: wrote {pathlib.Path(args.out).resolve().relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
