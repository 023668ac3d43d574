"""Figures of the converter benches from their waveforms"""

import argparse
import os
import pathlib
import sys

import numpy as np

from . import measure, stimulus

COLUMNS = {"vinp": "v(vinp)", "vinn": "v(vinn)", "clk": "v(clk)", "dclk": "v(dclk)", "ock": "v(xdut.ock)",
           "valid": "v(xdut.valid)", **{f"d{bit}": f"v(d{bit})" for bit in range(measure.BITS)}}
EXPECTED = {"codes": lambda: stimulus.code_points().size, "codes_swing": lambda: stimulus.code_points(swing=True).size, "ramp": lambda: stimulus.ramp_points().size, "sine31": lambda: stimulus.SINE_CONVERSIONS,
            "transitions": lambda: stimulus.transition_points().size,
            "pair_decision": lambda: stimulus.pair_points().size}
ROWS = (7, 8, 9, 10)

# decision path of the pair under test (slices 8 and 9 in xpair4), and the threshold between them
TIMELINE = {"CMP": "v(cmp)", "flag 8": "v(xpair4.lower_flag)", "flag 9": "v(xpair4.upper_flag)", "DEC": "v(dec)"}
THRESHOLD = ("v(holdp)", "v(holdn)", "v(tap9)", "v(tap7)")


def pair_decisions(folder, vdd):
    """Each conversion near the pair's threshold: input, right row, decision time in ns, and its timeline.

    The timeline holds the held overdrive against the taps at CMP in mV and the times of CMP, both
    flags and DEC after the sampling edge in ns (None where a flag never rises in the hold phase).
    """
    names = ["v(clk)", "v(vinp)", "v(vinn)", *(f"v(xrom.row{row})" for row in ROWS), *TIMELINE.values(), *THRESHOLD]
    time, table = measure.read_wrdata(pathlib.Path(folder) / "wave.txt", names)
    edges = measure.crossings(time, table["v(clk)"], vdd / 2, "fall")
    rises = measure.crossings(time, table["v(clk)"], vdd / 2, "rise")
    edges = edges[edges >= stimulus.judged_from()]
    if edges.size < EXPECTED["pair_decision"]():
        raise measure.MeasureError(f"pair_decision: {edges.size} sampling edges of {EXPECTED['pair_decision']()}")
    holdp, holdn, upper_tap, lower_tap = (table[name] for name in THRESHOLD)
    overdrive = (holdp - holdn) - (upper_tap - lower_tap)
    times = []
    for edge in edges[:EXPECTED["pair_decision"]()]:
        vin = float(measure.at(time, table["v(vinp)"] - table["v(vinn)"], [edge])[0])
        right = int(measure.ideal_code(vin))
        if right not in ROWS[1:3]:
            continue
        hold_end = rises[rises > edge]
        if hold_end.size == 0:
            raise measure.MeasureError("pair_decision: the record ends in a hold phase")
        wrong = [table[f"v(xrom.row{row})"] for row in ROWS if row != right]
        delay = measure.decision_time(time, table[f"v(xrom.row{right})"], wrong, edge, hold_end[0], vdd / 2)
        events = measure.first_rises(time, {name: table[column] for name, column in TIMELINE.items()}, edge, hold_end[0], vdd / 2)
        if events["CMP"] is None:
            raise measure.MeasureError(f"pair_decision: CMP does not rise after the sampling edge at {edge * 1e9:.2f} ns")
        timeline = {"overdrive_mv": float(measure.at(time, overdrive, [edge + events["CMP"]])[0]) * 1e3,
                    **{name: None if value is None else value * 1e9 for name, value in events.items()}}
        times.append((vin, right, delay * 1e9, timeline))
    if len(times) != 4:
        raise measure.MeasureError(f"pair_decision: {len(times)} decisions near the threshold, not 4")
    return times


def timeline_text(vin, row, delay, timeline):
    """One decision as a line: input, held overdrive at CMP, then each event and the row in ns."""
    events = ", ".join(f"{name} {'none' if value is None else f'{value:.2f} ns'}"
                       for name, value in timeline.items() if name != "overdrive_mv")
    return (f"vin {vin * 1e3:+7.2f} mV, held overdrive {timeline['overdrive_mv']:+.2f} mV at CMP: "
            f"{events}, row {row} {delay:.3f} ns")


def record(folder, vdd, bench, wanted=None):
    """The bench's conversions, and the input waveform with its sampling edges for the aperture lag.

    wanted is the number of conversions, by default the bench's own.
    """
    time, table = measure.read_wrdata(pathlib.Path(folder) / "wave.txt", list(COLUMNS.values()))
    waves = {key: table[name] for key, name in COLUMNS.items()}
    found = measure.conversions(time, waves, vdd, start=stimulus.judged_from())
    wanted = EXPECTED[bench]() if wanted is None else wanted
    if found.vin.size < wanted:
        raise measure.MeasureError(f"{bench}: {found.vin.size} conversions read out of {wanted}; the record is cut short")
    keep = slice(0, wanted)
    edges = measure.crossings(time, waves["clk"], vdd / 2, "fall")
    edges = edges[edges >= stimulus.judged_from()][keep]
    trace = (time, waves["vinp"] - waves["vinn"], edges)
    return measure.Record(found.vin[keep], found.code[keep], found.valid[keep], found.latency), trace


def figures(bench, found, trace=None):
    out = {"invalid_conversions": int(np.sum(~found.valid)), "latency_conversions": found.latency}
    if bench in ("codes", "codes_swing"):
        out["code_errors"] = int(np.count_nonzero(measure.code_errors(found)))
    elif bench == "sine31":
        out["code_error_max_lsb"] = int(measure.code_errors(found).max())
        out["aperture_lag_ns"] = measure.aperture_lag(*trace, found) * 1e9
    elif bench == "transitions":
        out |= measure.transitions_figures(found)
    elif bench == "ramp":
        errors = measure.transition_errors(found)
        out |= {"dnl_abs_max_lsb": float(measure.dnl(found).max()), "missing_codes": measure.missing_codes(found),
                "transition_error_max_lsb": float(errors.max())}
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(EXPECTED))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args()
    if not np.isfinite(args.vdd):
        print("post: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    print(f"post: reading {args.bench} in {args.dir}", file=sys.stderr)
    if args.bench == "pair_decision":
        try:
            times = pair_decisions(args.dir, args.vdd)
        except measure.MeasureError as error:
            print(f"post: {error}", file=sys.stderr)
            return 1
        for decision in times:
            print(f"post: {timeline_text(*decision)}", file=sys.stderr)
        print(f"decision_ns = {max(delay for _, _, delay, _ in times):g}")
        return 0
    try:
        found, trace = record(args.dir, args.vdd, args.bench)
        values = figures(args.bench, found, trace)
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    for index, (vin, code, valid) in enumerate(zip(found.vin, found.code, found.valid)):
        print(f"post: conversion {index:3d} vin {vin * 1e3:+8.2f} mV ideal {measure.ideal_code(vin):2d} code {code:2d}{'' if valid else ' invalid'}",
              file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
