#!/usr/bin/env python3
"""Transition offsets of the slice pair among its neighbours over mismatch samples"""

import argparse
import concurrent.futures
import importlib.util
import os
import pathlib
import re
import statistics
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harflash import measure, stimulus  # noqa: E402

spec = importlib.util.spec_from_file_location("bench_writer", ROOT / "scripts" / "benches.py")
benches = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benches)
spec = importlib.util.spec_from_file_location("run_deck", ROOT / "scripts" / "run_deck.py")
run_deck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_deck)

# transitions of the pair under test: 8 and 10 through the latches beside it, 9 through its own
TRANSITIONS = (8, 9, 10)
STEPS = 8
SPAN_V = 0.020
HELD_READ = 1.0e-9
ROW_READ = 2.5e-9

# netlist files of each block group, for the runs with mismatch in one group alone
GROUPS = {
    "preamp": ["preamp.sp"],
    "window": ["window.sp"],
    "flags": ["current_comparator.sp", "reference.sp"],
    "latch": ["decision_latch.sp"],
    "front end": ["track_hold.sp", "ladder.sp", "bias.sp", "clock_gen.sp"],
}
DEVICE = re.compile(r"^(x\S+\s.*?\s(?:sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b[^$]*)(\$.*)?$", re.I)


class OffsetError(RuntimeError):
    """A run failed or its log can't be read."""


def upper_side(k):
    """Control lines that set 'upper' to 1 where the rows read code k or above, 0 where below.

    Two neighbouring rows read the OR of their Gray words, which is one of their two codes.
    """
    gray = lambda code: code ^ (code >> 1)
    merged = gray(k - 1) | gray(k)
    or_upper = merged == gray(k)
    above = " + ".join(f"row{row}" for row in range(k, 12))
    # a '>' in a let line would redirect its output, so the comparisons use gt
    lines = [f"let upper = ({above}) gt 0"]
    if not or_upper:
        lines += [f"if row{k - 1} > 0", "let upper = 0", "end"]
    return lines


def control(vdd):
    """Bisect each transition on the input in turn, reading the held value in hold and the rows before DEC falls."""
    count = len(TRANSITIONS) * STEPS
    edges = [stimulus.edge(stimulus.WARMUP + n) for n in range(count)]
    stops = sorted([edge + HELD_READ for edge in edges] + [edge + ROW_READ for edge in edges])
    ideal = [(k - 8) * measure.LSB for k in TRANSITIONS]
    lines = [".control", "option numdgt=7", f"let low = vector({len(TRANSITIONS)}) * 0", f"let high = vector({len(TRANSITIONS)}) * 0"]
    for index, centre in enumerate(ideal):
        lines += [f"let low[{index}] = {centre - SPAN_V}", f"let high[{index}] = {centre + SPAN_V}"]
    lines += [f"alter vdiff dc = {ideal[0]}"]
    lines += [f"stop when time = {instant * 1e9:.4f}n" for instant in stops]
    lines += [f"tran 10p {(edges[-1] + ROW_READ + 0.1e-9) * 1e9:.3f}n 0 50p"]
    for n in range(count):
        index, k = n // STEPS, TRANSITIONS[n // STEPS]
        lines += ["let last = length(time) - 1", "let held = v(holdp)[last] - v(holdn)[last]", f"let pin = (low[{index}] + high[{index}]) / 2",
                  "resume", "let last = length(time) - 1"]
        lines += [f"let row{row} = v(xrom.row{row})[last] gt {vdd / 2}" for row in range(6, 12)]
        lines += upper_side(k)
        lines += [f"echo \"read_{n} = {k} $&pin $&held $&upper\"",
                  "if upper > 0", f"let high[{index}] = pin", "else", f"let low[{index}] = pin", "end"]
        following = (n + 1) // STEPS if n + 1 < count else index
        lines += [f"let next = (low[{following}] + high[{following}]) / 2", "alter vdiff dc = $&next", "resume"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def deck_text(corner, seed, netlist):
    """The pair deck with a DC input that the control moves, at the corner and seed, on the given netlist folder."""
    body = benches.pair_deck("harflash transition offsets of the slice pair", np.zeros(2), include="")
    body = body.split("\n.save ")[0]
    kept = [line for line in body.split("\n")[1:] if not line.startswith(("vinp inp_source", "vinn inn_source", "* Generated"))]
    source = ["* input from a DC level that the bisection moves", "vdiff diff 0 dc 0",
              "binp inp_source 0 v = 0.8 + v(diff) / 2", "binn inn_source 0 v = 0.8 - v(diff) / 2"]
    entry = run_deck.corner(corner)
    includes = (netlist / "converter.inc").read_text().replace("$ROOT/netlist", str(netlist)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    return "\n".join(["* harflash transition offsets of the slice pair", run_deck.header(entry, True, seed), includes, *source, *kept,
                      ".save v(holdp) v(holdn) " + " ".join(f"v(xrom.row{row})" for row in range(6, 12)),
                      control(entry["vdd"]), f".param vdd={entry['vdd']}", ".end", ""])


def netlist_for(folder, group):
    """The project's netlist, or a copy in folder with mismatch off in every block outside group."""
    source = ROOT / "netlist"
    target = folder / "netlist"
    target.mkdir(parents=True, exist_ok=True)
    keep = set(GROUPS[group]) if group else None
    for path in source.glob("*.sp"):
        text = path.read_text()
        if keep is not None and path.name not in keep:
            text = "\n".join(with_mismatch_off(line) for line in text.split("\n"))
        (target / path.name).write_text(text)
    (target / "converter.inc").write_text((ROOT / "review" / "converter.inc").read_text())
    return target


def with_mismatch_off(line):
    found = DEVICE.match(line)
    if not found:
        return line
    return f"{found.group(1).rstrip()} mm_ok=0" + (f" {found.group(2)}" if found.group(2) else "")


def read_log(text):
    """Each transition's input and held value at its last bisection step, from the echoed reads."""
    reads = re.findall(r"^read_(\d+) = (\d+) (\S+) (\S+) (\S+)\s*$", text, re.M)
    if [int(index) for index, *_ in reads] != list(range(len(TRANSITIONS) * STEPS)):
        raise OffsetError(f"the log holds {len(reads)} reads, not {len(TRANSITIONS) * STEPS}")
    found = {}
    for k in TRANSITIONS:
        steps = [(float(pin), float(held), float(upper)) for _, code, pin, held, upper in reads if int(code) == k]
        start, stop = (k - 8) * measure.LSB - SPAN_V, (k - 8) * measure.LSB + SPAN_V
        low, high = start, stop
        for pin, _, upper in steps:
            low, high = (low, pin) if upper > 0 else (pin, high)
        if low <= start + 1e-9 or high >= stop - 1e-9:
            raise OffsetError(f"transition {k} lies at the end of its bisection span")
        pedestal = steps[-1][1] - steps[-1][0]
        found[k] = (low + high) / 2 + pedestal
    return found


def run(group, seed, corner, out):
    folder = out / (group.replace(" ", "_") if group else "all") / f"seed_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck.spiceinit(folder)
    netlist = netlist_for(folder, group)
    deck = folder / "offsets.sp"
    deck.write_text(deck_text(corner, seed, netlist))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "timestep too small" in (done.stdout + done.stderr).lower():
        raise OffsetError(f"{folder}: ngspice failed")
    return read_log(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--share-samples", type=int, default=0, help="samples of each block group alone, 0 for none")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(ROOT / "build" / "offsets"))
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    runs = [(None, seed) for seed in range(1, args.samples + 1)]
    runs += [(group, seed) for group in GROUPS for seed in range(1, args.share_samples + 1)]
    print(f"offsets: {len(runs)} runs at {args.corner}, {args.jobs} at a time", flush=True)
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run, group, seed, args.corner, out): (group, seed) for group, seed in runs}
        for future in concurrent.futures.as_completed(futures):
            group, seed = futures[future]
            try:
                results[(group, seed)] = future.result()
            except OffsetError as error:
                failed.append(f"{group or 'all'} seed {seed}: {error}")
                print(f"offsets: {failed[-1]}", flush=True)
                continue
            text = " ".join(f"{k}: {(value - (k - 8) * measure.LSB) * 1e3:+.2f} mV" for k, value in results[(group, seed)].items())
            print(f"offsets: {group or 'all'} seed {seed}: {text}", flush=True)
    lines = [f"transition offsets at {args.corner}, held input minus ideal, schematic"]
    for group in [None, *GROUPS]:
        samples = [value for (name, _), value in results.items() if name == group]
        if len(samples) < 2:
            continue
        offsets = {k: [sample[k] - (k - 8) * measure.LSB for sample in samples] for k in TRANSITIONS}
        every = [value for values in offsets.values() for value in values]
        parts = " ".join(f"t{k} {statistics.mean(values) * 1e3:+.2f}/{statistics.stdev(values) * 1e3:.2f}" for k, values in offsets.items())
        lines.append(f"{group or 'all blocks'}: {len(samples)} samples, sigma {statistics.stdev(every) * 1e3:.2f} mV "
                     f"(mean/sigma by transition in mV: {parts})")
    lines += [f"failed: {item}" for item in failed]
    (out / "offsets.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
