#!/usr/bin/env python3
"""Output logic bench"""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from harflash import logic  # noqa: E402
from harflash.measure import MeasureError, read_wrdata  # noqa: E402

RTL = ROOT / "rtl" / "output_logic.sv"
TIMEOUT = 300


def progress(message):
    print(f"logic_bench: {message}", file=sys.stderr, flush=True)


def run(command, folder, **options):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, **options)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"logic_bench: {command[0]} timed out after {TIMEOUT} s")
    (folder / f"{pathlib.Path(command[0]).name}.log").open("a").write(done.stdout + done.stderr)
    if done.returncode:
        sys.stderr.write(done.stdout[-2000:] + done.stderr[-2000:])
        raise SystemExit(f"logic_bench: {' '.join(map(str, command[:3]))} exited with {done.returncode}")
    return done.stdout


def simulate(bench, folder, *plusargs):
    image = folder / f"{bench}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), str(RTL), str(ROOT / "tb" / f"{bench}.sv")], folder)
    return run(["vvp", "-n", str(image), *plusargs], folder)


def report_lines(text, prefix):
    for line in text.splitlines():
        if line.startswith(prefix):
            progress(line)


def spice_run(folder, rows, schedule):
    pdk = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2")
    osdi = pdk / "libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {osdi / name}.osdi" for name in ("psp103", "psp103_nqs", "mosvar", "r3_cmc")]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    # write the deck from the same vectors
    deck = logic.spice_deck(rows, schedule, pdk / "libs.tech/ngspice/models",
                            pdk / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                            ROOT / "netlist" / "output_register.sp")
    (folder / "output_register_vectors.sp").write_text(deck)
    waveforms = folder / "outputs.txt"
    waveforms.unlink(missing_ok=True)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    output = run(["ngspice", "-b", "output_register_vectors.sp"], folder, env=environment)
    bad = [line for line in output.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if bad:
        raise SystemExit("logic_bench: ngspice reported " + "; ".join(bad[:3]))
    time, waves = read_wrdata(waveforms, [f"v(d{bit})" for bit in range(logic.BITS)])
    return logic.spice_codes(time, waves, len(rows), schedule)


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()

    for tool in ("iverilog", "vvp", "ngspice"):
        if shutil.which(tool) is None:
            raise SystemExit(f"logic_bench: {tool} is not on PATH")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    try:
        # check the RTL against the reference model
        progress("self-checking bench")
        text = simulate("output_logic_tb", folder)
        report_lines(text, "FAIL")
        if logic.read_figure(text, "checks") == 0:
            raise MeasureError("the bench made no check")
        figures["failures"] = logic.read_figure(text, "failures")
        progress(f"{logic.read_figure(text, 'checks')} checks, {figures['failures']} failed")

        # look for unknown outputs around reset
        progress("reset test")
        text = simulate("output_logic_reset_tb", folder)
        report_lines(text, "UNKNOWN")
        if logic.read_figure(text, "samples") == 0:
            raise MeasureError("the reset test took no sample")
        figures["reset_unknowns"] = logic.read_figure(text, "reset_unknowns")

        # compare the RTL with the transistor view on one vector list
        rows = logic.vectors()
        schedule = logic.Schedule()
        vectors = folder / "vectors.txt"
        logic.write_vectors(vectors, rows)
        progress(f"vector test, {len(rows)} conversions in Icarus")
        text = simulate("output_logic_vectors_tb", folder, f"+vectors={vectors}", *schedule.plusargs())
        rtl = logic.rtl_codes(text, len(rows))
        progress("vector test in ngspice")
        spice = spice_run(folder, rows, schedule)
        differ = logic.mismatches(rtl, spice)
        for index in differ:
            progress(f"conversion {index}: vector {rows[index]}, RTL {rtl[index]}, SPICE {spice[index]}")
        figures["spice_mismatches"] = len(differ)
    except MeasureError as error:
        raise SystemExit(f"logic_bench: {error}")

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
