"""Block benches of the error model, and the model against the transistors"""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import measure, post, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CODES = measure.CODES
SLICES = [(c // 2, "lower" if c % 2 == 0 else "upper") for c in range(CODES)]

# front_step sequence: each level is preceded by a full-scale step or by itself
STEP_POINTS = np.array([-0.30, 0.01, 0.01, 0.30, 0.30, -0.01, -0.01])
SETTLED = (0, 6, 2, 4)
STEPS = ((1, 2), (5, 6))

FLAG_STEPS = 5
TRIAL_SPAN_V = 0.025


class BenchError(RuntimeError):
    """A block bench did not run or its output can't be read."""


# Decks

def kit_cell(name):
    """A standard cell's subcircuit from the kit, for the clock buffer that the converter benches drive CLK with."""
    path = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not path.is_file():
        raise BenchError(f"{path}: no standard-cell netlist")
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", path.read_text(), re.M | re.S | re.I)
    if not found:
        raise BenchError(f"{path}: no subcircuit {name}")
    return found.group(0)


def spiceinit(folder):
    osdi = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, name, body, header, netlist, top=False):
    """Title line, then the corner's header, the listed cells, the clock buffer and the bench body."""
    title, _, rest = body.partition("\n")
    includes = [f".include {header}", f".include {netlist}"]
    if top:
        includes.append(f".include {ROOT / 'netlist' / 'harflash.sp'}")
    text = "\n".join([title, *includes, kit_cell("sg13g2_buf_8"), rest])
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def run(folder, deck, outputs=()):
    """Run one ngspice deck in folder; fail on a non-zero exit, an error line or a missing output.

    Standard output and error go to files of their own, because ngspice's notes on stderr would
    otherwise break the echoed lines apart.
    """
    print(f"model_bench: running {deck.name}", file=sys.stderr)
    log, notes = folder / f"{deck.stem}.log", folder / f"{deck.stem}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    both = text + notes.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode} (see {log})")
    for bad in ("Error", "error:", "Simulation interrupted", "Timestep too small", "redefinition of .subckt"):
        if bad in both:
            line = next(line for line in both.splitlines() if bad in line)
            raise BenchError(f"{deck.name}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{deck.name}: wrote no {output}")
    return text


def echoed(text, name):
    """The number that a deck echoed as 'name = value'; a missing or unreadable one fails."""
    found = re.findall(rf"^\"?{re.escape(name)} = ([^\s\"]+)\"?\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} lines '{name} = ...'")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name}: unreadable value {found[0]!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"{name}: non-finite value")
    return value


def load_node(slice_index, node):
    pair, half = SLICES[slice_index]
    return f"v(xdut.xpair{pair}.x{half}.xcmp.{node})"


def bench_writer():
    """scripts/benches.py, which writes the converter benches and their input sources."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import benches
    return benches


# Static window currents in place

def front_dc(folder, header, netlist):
    nodes = [load_node(c, "xa") for c in range(CODES)] + [load_node(c, "xb") for c in range(CODES)]
    body = (DECKS / "front_dc.sp").read_text().replace("@COPY_NODES@", " ".join(nodes))
    deck = write_deck(folder, "front_dc", body, header, netlist, top=True)
    run(folder, deck, ["front_dc.txt"])
    return front_dc_params(folder / "front_dc.txt")


def front_dc_params(path):
    """Held input grid, each slice's copy-load voltage along it, and each slice's reference-load voltage."""
    copy = [load_node(c, "xa") for c in range(CODES)]
    reference = [load_node(c, "xb") for c in range(CODES)]
    _, table = measure.read_wrdata(path, ["v(xdut.holdp)", "v(xdut.holdn)", *copy, *reference])
    grid = table["v(xdut.holdp)"] - table["v(xdut.holdn)"]
    if grid.size < 20 or np.any(np.diff(grid) <= 0):
        raise BenchError(f"{path}: the held input does not rise along the sweep")
    return {"grid_v": grid.tolist(),
            "copy_v": [table[name].tolist() for name in copy],
            "reference_v": [float(np.median(table[name])) for name in reference]}


# Track-and-hold, kickback and memory after steps

STEP_SAVES = ["v(clk)", "v(trk)", "v(cmp)", "v(vinp)", "v(vinn)", "v(holdp)", "v(holdn)", "v(tap7)", "v(tap9)",
              "v(xcmp7.xa)", "v(xcmp8.xa)"]


def front_step(folder, header, netlist):
    source = bench_writer().staircase_input(STEP_POINTS)
    stop = stimulus.edge(stimulus.WARMUP + STEP_POINTS.size) + 0.5e-9
    body = ((DECKS / "front_step.sp").read_text().replace("@INPUT@", source)
            .replace("@FIRST_EDGE@", f"{(stimulus.FIRST_EDGE - 25e-12) * 1e9:.3f}n")
            .replace("@SAVES@", " ".join(STEP_SAVES)).replace("@STOP@", f"{stop * 1e9:.1f}n"))
    deck = write_deck(folder, "front_step", body, header, netlist)
    run(folder, deck, ["front_step.txt"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    return front_step_params(folder / "front_step.txt", vdd)


def front_step_params(path, vdd):
    """Track time constant and time, aperture delay, pedestal, droop, tap kick and memory, from one record."""
    if not np.isfinite(vdd):
        raise BenchError("no supply voltage (SIGNOFF_VDD)")
    time, wave = measure.read_wrdata(path, STEP_SAVES)
    half = vdd / 2
    edges = measure.crossings(time, wave["v(clk)"], half, "fall")
    edges = edges[edges >= stimulus.judged_from()][:STEP_POINTS.size]
    if edges.size != STEP_POINTS.size:
        raise BenchError(f"{path}: {edges.size} sampling edges of {STEP_POINTS.size}")
    trk_fall = measure.crossings(time, wave["v(trk)"], half, "fall")
    trk_rise = measure.crossings(time, wave["v(trk)"], half, "rise")
    cmp_rise = measure.crossings(time, wave["v(cmp)"], half, "rise")

    def after(events, instant):
        later = events[events > instant]
        if later.size == 0:
            raise BenchError(f"{path}: no event after {instant * 1e9:.2f} ns")
        return float(later[0])

    def before(events, instant):
        earlier = events[events < instant]
        if earlier.size == 0:
            raise BenchError(f"{path}: no event before {instant * 1e9:.2f} ns")
        return float(earlier[-1])

    held = wave["v(holdp)"] - wave["v(holdn)"]
    pin = wave["v(vinp)"] - wave["v(vinn)"]
    signal = wave["v(xcmp8.xa)"] - wave["v(xcmp7.xa)"]
    threshold = wave["v(tap9)"] - wave["v(tap7)"]
    opened = np.array([after(trk_fall, edge) for edge in edges])
    strobe = np.array([after(cmp_rise, edge) for edge in edges]) - 20e-12
    pin_edge = measure.at(time, pin, edges)
    held_open = measure.at(time, held, opened + 50e-12)
    held_strobe = measure.at(time, held, strobe)
    signal_strobe = measure.at(time, signal, strobe)
    threshold_strobe = measure.at(time, threshold, strobe)

    # track phase and the hold node's time constant after each full-scale step
    track_start = np.array([before(trk_rise, edge) for edge in edges])
    track_time = float(np.median(opened - track_start))
    taus = []
    for step, _ in STEPS:
        start, end = track_start[step], opened[step]
        window = (time >= start) & (time <= end)
        first, last = float(held[window][0]), float(held_open[step])
        points = [first + fraction * (last - first) for fraction in (1 - np.exp(-1), 1 - np.exp(-2))]
        edge = "rise" if last > first else "fall"
        found = [measure.crossings(time[window], held[window], level, edge) for level in points]
        if any(times.size == 0 for times in found):
            raise BenchError(f"{path}: the hold node does not settle in track phase {step}")
        taus.append(float(found[1][0] - found[0][0]))

    # pedestal at the settled levels
    order = sorted(SETTLED, key=lambda index: held_strobe[index])
    pedestal_grid = [float(held_open[index]) for index in order]
    pedestal = [float(held_open[index] - pin_edge[index]) for index in order]

    # droop, tap kick and memory from each step against the same level settled
    slope = (signal_strobe[2] - signal_strobe[6]) / (held_strobe[2] - held_strobe[6])
    if not np.isfinite(slope) or slope == 0:
        raise BenchError(f"{path}: slices 7 and 8 do not respond about transition 8")
    droop, kick, memory = [], [], []
    for step, settled in STEPS:
        change = held_open[step] - held_open[step - 1]
        droop.append(((held_strobe[step] - held_open[step]) - (held_strobe[settled] - held_open[settled])) / change)
        kick.append((threshold_strobe[step] - threshold_strobe[settled]) / change)
        effective = (signal_strobe[step] - signal_strobe[settled]) / slope
        memory.append((effective - (held_strobe[step] - held_strobe[settled])) / -change)
    return {"track_time_s": track_time, "track_tau_s": float(np.mean(taus)),
            "aperture_delay_s": float(np.median(opened - edges)),
            "pedestal_grid_v": pedestal_grid, "pedestal_v": pedestal,
            "droop_fraction": float(np.mean(droop)), "tap_kick_fraction": float(np.mean(kick)),
            "memory_fraction": float(np.mean(memory))}


# Comparator thresholds

def comparator_control(vdd):
    """Bisection of every comparator's trial difference in one transient, then its threshold as a load-voltage difference.

    The run stops just before CLK rises in each conversion, reads the flags, moves each trial to the
    middle of its remaining interval and resumes, so the operating point is solved once. The load
    voltages are read in the reset phase that follows.
    """
    first = 0.5e-9
    reads = [first + 1.95e-9 + n * stimulus.PERIOD for n in range(FLAG_STEPS)]
    settled = first + FLAG_STEPS * stimulus.PERIOD + 0.3e-9
    # Sixteen comparators in reset leave internal nodes with no DC path, and with the converter's
    # 1e11 shunt the operating point failed at slow_cold in one sample; 1 nA per volt is far below
    # the load currents.
    lines = [".control", "option numdgt=7", "option rshunt=1e9",
             f"let low = 0 * vector({CODES}) - {TRIAL_SPAN_V}", f"let high = 0 * vector({CODES}) + {TRIAL_SPAN_V}"]
    lines += [f"stop when time = {read * 1e9:.3f}n" for read in reads]
    lines += [f"tran 10p {settled * 1e9:.3f}n 0 50p"]
    for step in range(FLAG_STEPS):
        lines += ["let last = length(time) - 1"]
        for c in range(CODES):
            # a flag at the trial means the copy is too large, so the threshold lies above it
            lines += [f"if v(flag{c})[last] > {vdd / 2}", f"let low[{c}] = (low[{c}] + high[{c}]) / 2", "else",
                      f"let high[{c}] = (low[{c}] + high[{c}]) / 2", "end"]
        lines += ["let middle = (low + high) / 2"]
        for c in range(CODES):
            lines += [f"let trial = middle[{c}]", f"alter vtrial{c} dc = $&trial"]
        lines += ["resume"]
    lines += ["let last = length(time) - 1"]
    for c in range(CODES):
        lines += [f"let offset = v(xcmp{c}.xa)[last] - v(xcmp{c}.xb)[last]", f"let trial = middle[{c}]",
                  f"echo \"trial_{c} = $&trial\"", f"echo \"flag_offset_{c} = $&offset\""]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def comparators(folder, header, netlist, vdd):
    body = (DECKS / "comparators.sp").read_text().replace("@CONTROL@", comparator_control(vdd))
    deck = write_deck(folder, "comparators", body, header, netlist)
    return comparator_params(run(folder, deck))


def comparator_params(text):
    """Each comparator's threshold as its copy-load minus reference-load voltage, from the log."""
    trials = np.array([echoed(text, f"trial_{c}") for c in range(CODES)])
    if np.any(np.abs(np.abs(trials) - TRIAL_SPAN_V) < TRIAL_SPAN_V / 2 ** FLAG_STEPS * 1.5):
        raise BenchError("a comparator's threshold lies at the end of its bisection span")
    return {"flag_offset_v": [echoed(text, f"flag_offset_{c}") for c in range(CODES)]}


# Unresolved band of the decision latch

# Both window diodes sit below the reference line by a common level, at which each copy-load
# voltage lies above its reference load by the converter's median margin at a transition, and
# their trial difference runs over +-LATCH_SPAN_V.
LATCH_SPAN_V = 0.030
# bisection steps of the balance, then of edges a and b
LATCH_STEPS = (5, 6, 6)
LATCH_READS = sum(LATCH_STEPS)
LATCH_COMMON_SWEEP = (-0.060, 0.010, 0.002)
LATCH_FIRST_EDGE = 0.5e-9
LATCH_CHANGE = 3.6e-9
LATCH_READ_AFTER_PRECHARGE = 20e-12
LATCH_READ_BEFORE_CLOCK = 0.3e-9
LATCH_LEVELS = ["v(common)", "v(xlower.xa)", "v(xlower.xb)", "v(xupper.xa)", "v(xupper.xb)"]
LATCH_SAVES = ["v(clk)", "v(pre_b)", "v(ock)", "v(won_lower)", "v(won_upper)"]


def transition_margin(params):
    """Median over the transitions of the copy-load voltage where two neighbours' copies cross, above their reference loads."""
    grid = np.asarray(params["grid_v"])
    copy = np.asarray(params["copy_v"])
    reference = np.asarray(params["reference_v"])
    margins = []
    for k in range(1, CODES):
        difference = copy[k] - copy[k - 1]
        rising = np.flatnonzero((difference[:-1] < 0) & (difference[1:] >= 0))
        if rising.size == 0:
            continue
        i = rising[0]
        share = -difference[i] / (difference[i + 1] - difference[i])
        level = copy[k][i] + share * (copy[k][i + 1] - copy[k][i])
        margins.append(level - (reference[k] + reference[k - 1]) / 2)
    if len(margins) < (CODES - 1) // 2:
        raise BenchError(f"the copies of neighbouring slices cross at only {len(margins)} of {CODES - 1} transitions")
    return float(np.median(margins)), grid


def latch_levels_control():
    start, stop, step = LATCH_COMMON_SWEEP
    return "\n".join([".control", "option numdgt=7", "option rshunt=1e9", f"dc vcommon {start} {stop} {step}", "set wr_singlescale", "set wr_vecnames",
                      "wrdata latch_levels.txt " + " ".join(LATCH_LEVELS[1:]), ".endc"])


def latch_common(path, margin):
    """Common level at which the two comparators' copy loads lie margin above their reference loads."""
    common, wave = measure.read_wrdata(path, LATCH_LEVELS[1:])
    above = ((wave["v(xlower.xa)"] - wave["v(xlower.xb)"]) + (wave["v(xupper.xa)"] - wave["v(xupper.xb)"])) / 2
    if common.size < 3 or np.any(np.diff(common) <= 0) or np.any(np.diff(above) >= 0):
        raise BenchError(f"{path}: the copy loads do not fall as the common level rises")
    if not above[-1] <= margin <= above[0]:
        raise BenchError(f"{path}: a margin of {margin * 1e3:.1f} mV lies outside the swept {above[-1] * 1e3:.1f} to {above[0] * 1e3:.1f} mV")
    return float(np.interp(margin, above[::-1], common[::-1]))


def latch_check_control(common):
    """Two conversions at the span's lower and upper end, recorded whole for latch_check_params."""
    change = LATCH_FIRST_EDGE + LATCH_CHANGE
    stop = LATCH_FIRST_EDGE + stimulus.PERIOD + LATCH_CHANGE
    lines = [".control", "option numdgt=7", "option rshunt=1e9",
             f"alter vcommon dc = {common:.6f}", f"alter vtrial dc = {-LATCH_SPAN_V}",
             f"stop when time = {change * 1e9:.3f}n", f"tran 10p {stop * 1e9:.3f}n 0 50p",
             f"alter vtrial dc = {LATCH_SPAN_V}", "resume",
             "set wr_singlescale", "set wr_vecnames", "wrdata latch_check.txt " + " ".join(LATCH_SAVES),
             "rusage time", ".endc"]
    return "\n".join(lines)


def latch_check_params(path, vdd):
    """Delays from the sampling edge to the first and the last read of the rows in each conversion.

    The ROM evaluates from PRE_B's rise, and the register takes its word at OCK, so a row that is up
    at any time between PRE_B's rise and the Gray decode's time before OCK pulls its columns. The
    rows are read 20 ps after PRE_B rises and 0.3 ns before OCK rises, and a row counts as read where
    either read finds it up. At the lower end of the span the lower slice must win alone and at the
    upper end the upper one, by its latch or because the other slice no longer flags, so the span
    holds the whole band.
    """
    if not np.isfinite(vdd):
        raise BenchError("no supply voltage (SIGNOFF_VDD)")
    time, wave = measure.read_wrdata(path, LATCH_SAVES)
    half = vdd / 2
    edges = measure.crossings(time, wave["v(clk)"], half, "fall")
    if edges.size != 2:
        raise BenchError(f"{path}: {edges.size} sampling edges, not 2")
    precharge_ends = measure.crossings(time, wave["v(pre_b)"], half, "rise")
    clocks = measure.crossings(time, wave["v(ock)"], half, "rise")
    delays = []
    for n, (edge, winner) in enumerate(zip(edges, ("won_lower", "won_upper"))):
        found = []
        for name, events in (("PRE_B", precharge_ends), ("OCK", clocks)):
            inside = events[(events > edge) & (events < edge + stimulus.PERIOD)]
            if inside.size != 1:
                raise BenchError(f"{path}: conversion {n}: {inside.size} rises of {name}")
            found.append(float(inside[0]))
        first, last = found[0] + LATCH_READ_AFTER_PRECHARGE, found[1] - LATCH_READ_BEFORE_CLOCK
        if last <= first:
            raise BenchError(f"{path}: conversion {n}: OCK rises {(found[1] - found[0]) * 1e9:.2f} ns after PRE_B, too soon to read the rows")
        read = {name: bool(np.any(measure.at(time, wave[f"v({name})"], [first, last]) > half)) for name in ("won_lower", "won_upper")}
        if not read[winner] or sum(read.values()) != 1:
            raise BenchError(f"{path}: conversion {n} at a trial of {(-1) ** (n + 1) * LATCH_SPAN_V * 1e3:+.0f} mV: "
                             f"rows {read}; the span does not hold the band")
        delays.append((first - edge, last - edge))
    return tuple(float(value) for value in np.mean(delays, axis=0))


def latch_band_control(vdd, read_delays, common):
    """Bisection of the latch's band edges, then the copy-load difference at each edge.

    Edge a is the least trial at which the upper slice's row is read (alone or with the lower one),
    edge b the least at which the lower one's is no longer read. First the latch's own balance, the
    trial at which its two outputs stand equal at the last read, is bisected at the common level
    given, and the common level is then lowered by half the trial there, so that at the balance the
    slice with less current still lies the given margin above its reference, as both slices do at
    the converter's transitions. Edges a and b are then bisected at that level. Each conversion is
    read at the two instants of latch_check_params, and the trial changes at the last one.
    """
    phases = [(0, "upper_last > lower_last"), (1, "upper > {half}"), (2, "lower < {half}")]
    count = LATCH_READS
    phase_of = [phase for phase, steps in enumerate(LATCH_STEPS) for _ in range(steps)]
    reads = [LATCH_FIRST_EDGE + n * stimulus.PERIOD + delay for n in range(count) for delay in read_delays]
    loads = [LATCH_FIRST_EDGE + n * stimulus.PERIOD + 0.3e-9 for n in (count, count + 1)]
    end = loads[-1] + 0.1e-9
    lines = [".control", "option numdgt=7", "option rshunt=1e9", f"alter vcommon dc = {common:.6f}", "alter vtrial dc = 0",
             f"let low = vector({len(phases)}) * 0 - {LATCH_SPAN_V}", f"let high = vector({len(phases)}) * 0 + {LATCH_SPAN_V}"]
    lines += [f"stop when time = {instant * 1e9:.4f}n" for instant in reads + loads]
    lines += [f"tran 10p {end * 1e9:.3f}n 0 50p"]
    for n in range(count):
        phase, test = phases[phase_of[n]]
        # first read, then the last; a row counts where either read finds it up
        lines += ["let last = length(time) - 1", "let lower_first = v(won_lower)[last]", "let upper_first = v(won_upper)[last]",
                  "resume", "let last = length(time) - 1", "let lower_last = v(won_lower)[last]", "let upper_last = v(won_upper)[last]",
                  "let lower = (lower_first + lower_last + abs(lower_first - lower_last)) / 2",
                  "let upper = (upper_first + upper_last + abs(upper_first - upper_last)) / 2",
                  f"let trial = (low[{phase}] + high[{phase}]) / 2",
                  f"echo \"latch_read_{n} = $&trial $&lower $&upper\"",
                  "if " + test.format(half=vdd / 2), f"let high[{phase}] = trial", "else", f"let low[{phase}] = trial", "end"]
        if n == LATCH_STEPS[0] - 1:
            lines += [f"let balance = (low[0] + high[0]) / 2", f"let shifted = {common:.6f} - abs(balance) / 2",
                      "echo \"latch_balance = $&balance\"", "echo \"latch_common = $&shifted\"", "alter vcommon dc = $&shifted"]
        # the next read's phase, and after the last read edge a again, for its copy loads
        following = phase_of[n + 1] if n + 1 < count else 1
        lines += [f"let next = (low[{following}] + high[{following}]) / 2", "alter vtrial dc = $&next", "resume"]
    for phase, name in ((1, "a"), (2, "b")):
        lines += ["let last = length(time) - 1", f"let trial = (low[{phase}] + high[{phase}]) / 2",
                  "let load = v(xupper.xa)[last] - v(xlower.xa)[last]",
                  f"echo \"latch_edge_{name} = $&trial\"", f"echo \"latch_load_{name} = $&load\""]
        if name == "a":
            lines += ["let next = (low[2] + high[2]) / 2", "alter vtrial dc = $&next"]
        lines += ["resume"]
    lines += ["rusage time", ".endc"]
    return "\n".join(lines)


def latch_reads(text):
    """Each bisection read as (trial, lower row, upper row), in order."""
    found = re.findall(r"^\"?latch_read_(\d+) = (\S+) (\S+) (\S+?)\"?\s*$", text, re.M)
    if [int(index) for index, *_ in found] != list(range(LATCH_READS)):
        raise BenchError(f"the latch log holds reads {[index for index, *_ in found]}, not 0 to {LATCH_READS - 1}")
    try:
        return np.array([[float(value) for value in values] for _, *values in found])
    except ValueError:
        raise BenchError("the latch log holds an unreadable read") from None


def latch_params(text, vdd):
    """Half-width of the band where both rows rise, in copy-load volts of the two slices' difference.

    A read where neither row rose fails, because the model takes a latch that raises one row or both.
    The band's centre is printed but not taken: it is this bench's own draw, not the converter's.
    """
    reads = latch_reads(text)
    neither = (reads[:, 1] < vdd / 2) & (reads[:, 2] < vdd / 2)
    if np.any(neither):
        raise BenchError(f"neither row rose at a trial of {reads[neither][0, 0] * 1e3:+.2f} mV")
    edges = {name: echoed(text, f"latch_edge_{name}") for name in "ab"}
    loads = {name: echoed(text, f"latch_load_{name}") for name in "ab"}
    resolution = 2 * LATCH_SPAN_V / 2 ** min(LATCH_STEPS[1:])
    for name, value in edges.items():
        if abs(abs(value) - LATCH_SPAN_V) < 1.5 * resolution:
            raise BenchError(f"latch edge {name} lies at the end of its bisection span")
    if edges["b"] < edges["a"] - 2 * resolution:
        raise BenchError(f"the lower row falls at {edges['b'] * 1e3:+.2f} mV before the upper one rises at {edges['a'] * 1e3:+.2f} mV")
    band = max(0.0, loads["b"] - loads["a"]) / 2
    print(f"model_bench: latch band {band * 1e3:.2f} mV of copy load about {(loads['a'] + loads['b']) / 2 * 1e3:+.2f} mV (not taken), "
          f"common level {echoed(text, 'latch_common') * 1e3:+.2f} mV", file=sys.stderr)
    return {"unresolved_band_v": band}


def latch(folder, header, netlist, vdd, levels):
    """The latch's unresolved band at the converter's median copy level at a transition (levels: front_dc's parameters)."""
    margin, _ = transition_margin(levels)
    body = (DECKS / "latch.sp").read_text()
    sweep = write_deck(folder, "latch_levels", body.replace("@CONTROL@", latch_levels_control()), header, netlist)
    run(folder, sweep, ["latch_levels.txt"])
    common = latch_common(folder / "latch_levels.txt", margin)
    print(f"model_bench: latch at a copy margin of {margin * 1e3:.1f} mV, common level {common * 1e3:+.2f} mV", file=sys.stderr)
    check = write_deck(folder, "latch_check", body.replace("@CONTROL@", latch_check_control(common)), header, netlist)
    run(folder, check, ["latch_check.txt"])
    delays = latch_check_params(folder / "latch_check.txt", vdd)
    deck = write_deck(folder, "latch", body.replace("@CONTROL@", latch_band_control(vdd, delays, common)), header, netlist)
    return latch_params(run(folder, deck), vdd)


# Noise estimate

def noise(folder, header, netlist):
    deck = write_deck(folder, "noise", (DECKS / "noise.sp").read_text(), header, netlist)
    text = run(folder, deck)
    return {"noise_rms_v": echoed(text, "noise_input_rms_v")}


# Parameters of one corner and sample

def parameters(folder):
    """Run every block bench of the model in folder and gather the parameter set."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist or not pathlib.Path(header).is_file() or not pathlib.Path(netlist).is_file():
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and the cells")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise BenchError("no supply voltage (SIGNOFF_VDD)")
    spiceinit(folder)
    params = {"corner": os.environ.get("SIGNOFF_CORNER", "unknown"), "seed": int(os.environ.get("SIGNOFF_SEED", "0") or 0),
              "vdd": vdd, "period_s": stimulus.PERIOD}
    params |= front_dc(folder, header, netlist)
    params |= front_step(folder, header, netlist)
    params |= comparators(folder, header, netlist, vdd)
    params |= noise(folder, header, netlist)
    params |= latch(folder, header, netlist, vdd, params)
    # A latch's offset depends on the draws of the converter's own devices and on when each flag
    # rises, which no block bench with draws of its own gives, so the model takes none.
    params |= {"latch_offset_v": [0.0] * (CODES - 1), "unresolved_codes": unresolved_codes()}
    (folder / "params.json").write_text(json.dumps(params, indent=1))
    return params


def unresolved_codes():
    """Code read when rows k-1 and k rise together: the OR of their Gray words, decoded."""
    codes = []
    for k in range(1, CODES):
        gray = (k - 1) ^ ((k - 1) >> 1) | k ^ (k >> 1)
        binary = 0
        while gray:
            binary ^= gray
            gray >>= 1
        codes.append(binary)
    return codes


# Model against transistors

def run_model(command, params_path):
    """Figures that the model's command line prints as 'name = number' for one parameter file."""
    result = subprocess.run([sys.executable, "-m", "model", command, str(params_path)], cwd=ROOT,
                            capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model exited with {result.returncode}")
    values = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        try:
            value = float(found.group(2)) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"the model printed an unreadable line {line!r}")
        values[found.group(1)] = value
    return values


def model_transitions(params_path):
    """The model's fifteen static transitions, in volts."""
    values = run_model("transitions", params_path)
    names = [f"transition_{k}" for k in range(1, CODES)]
    if sorted(values) != sorted(names):
        raise BenchError("the model did not print transitions 1 to 15")
    return np.array([values[name] for name in names])


def converter_deck(folder, points, header, netlist):
    """The converter bench on the given points, written as scripts/benches.py writes the transitions bench."""
    benches = bench_writer()
    body = benches.HEADER.format(title="harflash at the model's transitions", include="netlist/harflash.sp",
                                 sources=benches.sources(), input=benches.staircase_input(points))
    body = "\n".join(line for line in body.splitlines() if not line.startswith((".include", ".param", "* Generated")))
    body += benches.waves(points.size)
    return write_deck(folder, "converter", body, header, netlist, top=True)


def agreement(folder):
    params = parameters(folder)
    transitions = model_transitions(folder / "params.json")
    for k, value in enumerate(transitions, 1):
        print(f"model_bench: model transition {k:2d} at {value * 1e3:+8.2f} mV", file=sys.stderr)
    points = stimulus.agreement_points(transitions)
    deck = converter_deck(folder, points, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    run(folder, deck, ["wave.txt"])
    record, _ = post.record(folder, params["vdd"], "model_agreement", points.size)
    for index, (vin, code, valid) in enumerate(zip(record.vin, record.code, record.valid)):
        print(f"model_bench: conversion {index:2d} vin {vin * 1e3:+8.2f} mV code {code:2d}{'' if valid else ' invalid'}", file=sys.stderr)
    gaps = measure.agreement_gaps(record, transitions, stimulus.AGREEMENT_OFFSETS)
    for k, gap in enumerate(gaps, 1):
        print(f"model_bench: transition {k:2d} within {gap:.2f} LSB of the model", file=sys.stderr)
    return {"transition_gap_max_lsb": float(gaps.max()), "invalid_conversions": int(np.sum(~record.valid))}


def model_figures(folder):
    """The model's figures on the sample's own parameters."""
    parameters(folder)
    values = run_model("figures", folder / "params.json")
    if "sndr_db" not in values:
        raise BenchError("the model printed no sndr_db")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["params", "model", "agreement"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    try:
        if args.mode == "params":
            params = parameters(folder)
            values = {}
            for key in ("track_tau_s", "aperture_delay_s", "droop_fraction", "tap_kick_fraction", "memory_fraction", "noise_rms_v"):
                print(f"model_bench: {key} {params[key]:.4g}", file=sys.stderr)
        elif args.mode == "model":
            values = model_figures(folder)
        else:
            values = agreement(folder)
    except (BenchError, measure.MeasureError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
