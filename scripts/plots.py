#!/usr/bin/env python3
"""Datasheet plots and tables"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harflash import datasheet, measure, stimulus  # noqa: E402
from harflash.measure import MeasureError  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
LARGEST_PNG = 100_000
SNDR_LIMIT_DB = 23.5
DECISION_LIMIT_NS = 1.6
DNL_LIMIT_LSB = 0.5
GROUP_NAMES = {"slices": "slices", "clock": "clock generation", "hold": "track-and-hold", "bias": "bias and reference",
               "register": "output register", "rom": "ROM", "ladder": "ladder (VREFP, VREFN)", "latches": "decision latches"}
PITCH = 1.6
WAVE_NAMES = ["v(clk)", "v(dclk)", *(f"v(d{bit})" for bit in reversed(range(measure.BITS)))]


def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def save(figure, folder, name, source, path):
    figure.text(0.01, 0.035, f"{source}.", fontsize=6.5, color="0.35")
    figure.text(0.01, 0.008, f"Made by scripts/plots.py from {shown(path)}.", fontsize=6.5, color="0.35")
    path = pathlib.Path(folder) / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise MeasureError(f"{path.name} is {size} bytes, over {LARGEST_PNG}")
    print(f"plots: wrote {shown(path)} ({size // 1000} kB)", flush=True)
    return path


def new_figure(title):
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.9, bottom=0.17)
    axes.set_title(title, fontsize=10)
    axes.grid(True, color="0.88", linewidth=0.6)
    return figure, axes


# Electrical characteristics

def characteristics(path):
    table = datasheet.characteristics(datasheet.read_values(path))
    print(f"\nElectrical characteristics (signoff values, {shown(path)})\n")
    print(datasheet.markdown(table))
    return []


# Error model

def model_plots(path, folder):
    model = datasheet.read_model(path)
    footer = "Error model"
    made = []

    # transfer curve against the ideal quantizer
    figure, axes = new_figure("Transfer curve, slow ramp")
    vin = np.linspace(model["vin"].min(), model["vin"].max(), 801)
    axes.step(vin * 1e3, measure.ideal_code(vin), where="post", color="0.6", linestyle="--", linewidth=1, label="ideal")
    axes.step(model["vin"] * 1e3, model["code"], where="post", color="C0", linewidth=1.4, label="model")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("output code")
    axes.set_yticks(range(0, measure.CODES, 3))
    axes.legend(loc="upper left", fontsize=8)
    made.append(save(figure, folder, "transfer.png", footer, path))

    # DNL of each code
    figure, axes = new_figure("DNL by code")
    axes.bar(model["dnl_code"], model["dnl"], color="C0", width=0.7)
    for limit in (-DNL_LIMIT_LSB, DNL_LIMIT_LSB):
        axes.axhline(limit, color="C3", linestyle="--", linewidth=1, label=f"limit {DNL_LIMIT_LSB} LSB" if limit > 0 else None)
    axes.axhline(0, color="0.3", linewidth=0.6)
    axes.set_xticks(range(measure.CODES))
    axes.set_xlabel("code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_ylim(-0.7, 0.7)
    axes.legend(loc="upper right", fontsize=8)
    made.append(save(figure, folder, "dnl.png", footer, path))

    # SNDR of each sample and the worst
    worst, which = datasheet.worst_sndr(model["sndr_db"])
    megahertz = model["frequency_hz"] / 1e6
    figure, axes = new_figure(f"SNDR against input frequency, {model['samples']} samples")
    for index, sample in enumerate(model["sndr_db"]):
        axes.plot(megahertz, sample, color="0.7", linewidth=0.8, marker=".", markersize=3, label="each sample" if index == 0 else None)
    axes.plot(megahertz, worst, color="C0", linewidth=1.8, marker="o", markersize=4, label="worst at each frequency")
    axes.axhline(SNDR_LIMIT_DB, color="C3", linestyle="--", linewidth=1, label=f"limit {SNDR_LIMIT_DB} dB")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_xlim(0, max(130, megahertz.max() + 5))
    axes.set_ylim(min(SNDR_LIMIT_DB, worst.min()) - 1, max(SNDR_LIMIT_DB, model["sndr_db"].max()) + 1)
    axes.legend(loc="lower left", fontsize=8)
    made.append(save(figure, folder, "sndr_frequency.png", footer, path))

    # spectrum of the 100 MHz input
    figure, axes = new_figure("Output spectrum, 100 MHz input")
    bottom = min(model["power_dbfs"].min(), -60) - 5
    axes.vlines(model["bin_hz"] / 1e6, bottom, model["power_dbfs"], color="C0", linewidth=1)
    axes.set_ylim(bottom, 5)
    axes.set_xlim(0, model["bin_hz"].max() / 1e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    made.append(save(figure, folder, "spectrum_100mhz.png", footer, path))

    print(f"\nError model ({shown(path)}): {model['samples']} samples, transitions within 0.35 LSB in "
          f"{model['yield_035']:.0%}, within 0.25 LSB in {model['yield_025']:.0%}\n")
    print("| input frequency | worst SNDR | sample |\n|---|---|---|")
    for frequency, sndr, sample in zip(megahertz, worst, which):
        print(f"| {frequency:.1f} MHz | {sndr:.2f} dB | {model['names'][sample]} |")
    return made


# Decision time against overdrive

def overdrive_plot(path, folder):
    generator, table = datasheet.read_generated(path, ("overdrive_mv", "decision_ns"))
    overdrive, decision = np.array(table["overdrive_mv"]), np.array(table["decision_ns"])
    figure, axes = new_figure("Slice pair decision time against overdrive, slow_cold")
    axes.plot(overdrive, decision, color="C0", marker="o", linewidth=1.4)
    axes.axhline(DECISION_LIMIT_NS, color="C3", linestyle="--", linewidth=1, label=f"limit {DECISION_LIMIT_NS} ns")
    # A row that has not risen by the end of the hold phase is read as the hold phase's length.
    axes.axhline(stimulus.PERIOD / 2 * 1e9, color="0.5", linestyle=":", linewidth=1, label="end of the hold phase, no valid row")
    axes.set_xscale("log")
    axes.set_xticks(overdrive, [f"{value:g}" for value in overdrive])
    axes.minorticks_off()
    axes.set_xlabel("overdrive either side of threshold 9 (mV)")
    axes.set_ylabel("sampling edge to valid row (ns)")
    axes.set_ylim(0, max(2.5, decision.max() + 0.3))
    axes.legend(loc="lower left", fontsize=8)
    made = save(figure, folder, "decision_overdrive.png", "Schematic, " + generator.removeprefix("written by "), path)
    print(f"\nDecision time against overdrive ({generator})\n")
    print("| overdrive | decision time |\n|---|---|")
    for value, time in zip(overdrive, decision):
        print(f"| {value:g} mV | {time:.2f} ns |")
    return [made]


# Power of each block group

def power_plot(path, folder):
    generator, table = datasheet.read_generated(path, ("group", "power_mw"), text=("group",))
    unknown = [group for group in table["group"] if group not in GROUP_NAMES]
    if unknown:
        raise MeasureError(f"{path}: unknown group {', '.join(map(str, unknown))}")
    order = np.argsort(table["power_mw"])
    names = [GROUP_NAMES[table["group"][index]] for index in order]
    power = np.array(table["power_mw"])[order]
    figure, axes = new_figure(f"Power by block at 250 MS/s, typ, {power.sum():.2f} mW in the blocks")
    figure.subplots_adjust(left=0.3)
    axes.barh(names, power, color="C0", height=0.6)
    for row, value in enumerate(power):
        axes.text(value + 0.05, row, f"{value:.2f}", va="center", fontsize=8)
    axes.set_xlim(0, power.max() * 1.15)
    axes.set_xlabel("power (mW)")
    axes.grid(False, axis="y")
    made = save(figure, folder, "power_share.png", "Schematic, " + generator.removeprefix("written by ").split(";")[0], path)
    print(f"\nPower by block ({generator})\n")
    print("| block | power |\n|---|---|")
    for name, value in zip(reversed(names), reversed(power)):
        print(f"| {name} | {value:.3f} mW |")
    print(f"| all | {power.sum():.3f} mW |")
    return [made]


# Timing of CLK, DCLK and D

def timing_plot(path, folder, vdd, run=None, conversion=8, periods=4):
    time, waves = measure.read_wrdata(path, WAVE_NAMES)
    start = stimulus.judged_from() + conversion * stimulus.PERIOD
    edge, rise, fall = datasheet.latency_marks(time, waves["v(clk)"], waves["v(dclk)"], vdd, start)
    latency = int(np.ceil((fall - edge) / stimulus.PERIOD - 1e-6))
    begin, end = edge - stimulus.PERIOD, edge + periods * stimulus.PERIOD
    if begin < time[0] or end > time[-1]:
        raise MeasureError(f"{path}: the record does not cover {begin * 1e9:.1f} to {end * 1e9:.1f} ns")
    window = (time >= begin) & (time <= end)

    # one lane a signal, top to bottom
    figure, axes = new_figure(f"CLK, DCLK and D, codes bench at typ, latency {latency} conversions")
    figure.subplots_adjust(left=0.09, bottom=0.2)
    lanes = {name: len(WAVE_NAMES) - 1 - index for index, name in enumerate(WAVE_NAMES)}
    nanoseconds = (time[window] - edge) * 1e9
    for name, lane in lanes.items():
        axes.plot(nanoseconds, lane * PITCH + waves[name][window] / vdd, color="C0", linewidth=1.2)
    axes.set_yticks([lane * PITCH + 0.5 for lane in lanes.values()], [name[2:-1].upper() for name in lanes])
    axes.set_ylim(-0.3, len(lanes) * PITCH + 0.2)
    axes.set_xlim(nanoseconds[0], nanoseconds[-1])
    axes.grid(False, axis="y")
    axes.set_xlabel("time from the sampling edge (ns)")

    # code at each DCLK falling edge in the window
    falls = measure.crossings(time, waves["v(dclk)"], vdd / 2, "fall")
    for instant in falls[(falls > begin) & (falls < end)]:
        bits = [measure.at(time, waves[f"v(d{bit})"], [instant])[0] > vdd / 2 for bit in range(measure.BITS)]
        code = sum(int(bit) << index for index, bit in enumerate(bits))
        axes.text((instant - edge) * 1e9, lanes["v(d3)"] * PITCH + 1.05, str(code), ha="center", va="bottom", fontsize=7, color="C2")

    # sampling edge, the read-out edge and the latency between them
    top = len(lanes) * PITCH - 0.25
    for instant, words in ((edge, "sampling edge"), (fall, "code read")):
        axes.axvline((instant - edge) * 1e9, color="C3", linestyle="--", linewidth=0.9)
        axes.text((instant - edge) * 1e9 + 0.05, -0.25, words, fontsize=7, color="C3")
    axes.annotate("", xy=((fall - edge) * 1e9, top), xytext=(0, top),
                  arrowprops={"arrowstyle": "<->", "color": "C3", "linewidth": 0.9})
    axes.text((fall - edge) * 1e9 / 2, top + 0.08, f"{(fall - edge) * 1e9:.2f} ns", ha="center", fontsize=8, color="C3")
    made = save(figure, folder, "timing.png", "Schematic" + (f", {run}" if run else ""), path)
    print(f"\nTiming (codes bench at typ, {shown(path)}): sampling edge at {edge * 1e9:.3f} ns, DCLK rises "
          f"{(rise - edge) * 1e9:.3f} ns and the code is read {(fall - edge) * 1e9:.3f} ns after it, a latency of {latency} conversions")
    return [made]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", help="values.csv of a signoff run")
    parser.add_argument("--model", help="model_results.json of the error model")
    parser.add_argument("--wave", help="wave.txt of the codes bench at typ")
    parser.add_argument("--overdrive", help="decision time against overdrive (doc/decision_overdrive.csv)")
    parser.add_argument("--power", help="power by block group (doc/power_share.csv)")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the wave's run")
    parser.add_argument("--wave-run", help="the run that wrote the wave, for the timing diagram's footer")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args()
    print("plots: making the datasheet's plots and tables", flush=True)

    # each input given makes its plots; an input not given is named, and a bad one fails
    steps = [(args.values, "electrical characteristics", characteristics),
             (args.model, "model plots", lambda path: model_plots(path, args.out)),
             (args.overdrive, "decision time plot", lambda path: overdrive_plot(path, args.out)),
             (args.power, "power plot", lambda path: power_plot(path, args.out)),
             (args.wave, "timing diagram", lambda path: timing_plot(path, args.out, args.vdd, args.wave_run))]
    pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
    made, left_out = [], []
    for path, what, step in steps:
        if path is None:
            left_out.append(what)
            continue
        try:
            made += step(path)
        except MeasureError as error:
            print(f"plots: {what}: {error}", file=sys.stderr)
            return 1
    print(f"\nplots: {len(made)} plots made" + (f"; not made, as no input was given: {', '.join(left_out)}" if left_out else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
