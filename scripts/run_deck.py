#!/usr/bin/env python3
"""Run a block testbench by hand at one corner of the locked table."""

import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "harflash.limits.toml"
CONFIG = ROOT / "signoff" / "harflash.toml"

# crossings of the ranges that the locked corners leave out, run outside CI
CROSSINGS = [
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.08, "temp": 85},
    {"name": "slow_cold_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "fast_cold_wcs", "process": "ff", "vdd": 1.32, "temp": -40, "res": "wcs", "cap": "wcs"},
]


def corner(name):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"] + CROSSINGS:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"run_deck: no corner {name!r} in {LIMITS.name} or the crossings")


def header(entry, mismatch, seed):
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    process = entry["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}{end}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}{end}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}{end}",
        f".option seed={seed} {tomllib.loads(CONFIG.read_text()).get('spice', {}).get('options', '')}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    osdi = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--seed", type=int, default=0, help="mismatch sample, 0 for none")
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()

    deck = pathlib.Path(args.deck).resolve()
    folder = pathlib.Path(args.out or ROOT / "build" / "run" / f"{deck.stem}-{args.corner}{'-s%d' % args.seed if args.seed else ''}")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    # write the deck with the corner after its title
    lines = deck.read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    # put the corner's vdd and the given parameters last, so they win over the deck's own defaults
    params = "".join(f".param {item}\n" for item in [f"vdd={corner(args.corner)['vdd']}", *args.param])
    body_lines = body.split("\n")
    ends = [index for index, line in enumerate(body_lines) if line.strip().lower() == ".end"]
    if not ends:
        raise SystemExit(f"run_deck: {deck.name} has no .end line")
    body = "\n".join(body_lines[:ends[-1]]) + "\n" + params + "\n".join(body_lines[ends[-1]:])
    text = f"{lines[0]}\n{header(corner(args.corner), args.seed > 0, max(args.seed, 1))}{body}"
    run = folder / deck.name
    run.write_text(text)

    print(f"run_deck: {deck.name} at {args.corner} in {folder}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1", ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "failed" in line.lower()]
    if done.returncode or bad:
        sys.stderr.write("\n".join(bad[:5]) + f"\nrun_deck: {deck.name} failed at {args.corner}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
