#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos"""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "harflash.limits.toml"
LENGTHS_UM = (0.13, 0.18, 0.25, 0.3, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDS = 0.5
STEP = 0.01
COLUMNS = ("ids", "gm", "gds", "cgg", "vth", "vdss")


def deck(device, entry, folder):
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    sign = -1 if device == "pmos" else 1
    lines = [f"* {device} sweep at {entry['name']}",
             f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
             f".temp {entry['temp']}",
             f"vd d 0 {sign * VDS}",
             "vg g 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        area = WIDTH_UM * 0.34
        perimeter = 2 * (WIDTH_UM + 0.34)
        lines.append(f"xm{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u as={area}p ad={area}p ps={perimeter}u pd={perimeter}u")
    names = [f"@n.xm{index}.nsg13_lv_{device}[{column}]" for index in range(len(LENGTHS_UM)) for column in COLUMNS]
    lines += [".save " + " ".join(names),
              ".control",
              f"dc vg 0 {sign * 1.2} {sign * STEP}",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"wrdata {folder}/sweep.txt " + " ".join(names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text, what):
    """Run one deck in its own folder with one ngspice thread, and return the log; any error stops the tables."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in sorted(osdi.glob("*.osdi"))))
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "rror" in done.stdout:
        raise SystemExit(f"tables: ngspice failed for {what}, see {folder}/run.log")
    return done.stdout


def sweep(device, entry):
    folder = ROOT / "build" / "tables" / entry["name"] / device
    simulate(folder, "sweep.sp", deck(device, entry, folder), f"{device} at {entry['name']}")
    return table(device, entry, folder / "sweep.txt")


def sheet(entry):
    """rppd sheet and head resistance, from resistors of 1u by 20u and 1u by 40u."""
    models = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    text = (f"* rppd sheet at {entry['name']}\n.lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}\n"
            f".temp {entry['temp']}\nv1 a 0 0.5\nxr1 a 0 0 rppd w=1u l=20u b=0\nv2 b 0 0.5\nxr2 b 0 0 rppd w=1u l=40u b=0\n"
            ".control\nop\nprint -i(v1)\nprint -i(v2)\n.endc\n.end\n")
    log = simulate(ROOT / "build" / "tables" / entry["name"] / "rppd", "sheet.sp", text, f"rppd at {entry['name']}")
    found = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in log.split("\n") if line.strip().startswith("-i(v")}
    if len(found) != 2:
        raise SystemExit(f"tables: the rppd run at {entry['name']} printed {len(found)} of its 2 currents")
    short, long = 0.5 / found["-i(v1)"], 0.5 / found["-i(v2)"]
    return {"corner": entry["name"], "ohm_per_square": (long - short) / 20, "head_ohm_um": 2 * short - long}


def table(device, entry, path):
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    header, rows = lines[0], [[float(word) for word in line] for line in lines[1:]]
    if len(rows) < 100 or any(len(row) != len(header) for row in rows):
        raise SystemExit(f"tables: {path} is cut short")
    out = []
    for row in rows:
        vgs = abs(row[0])
        for index, length in enumerate(LENGTHS_UM):
            base = 1 + index * len(COLUMNS)
            ids, gm, gds, cgg, vth, vdss = (abs(row[base + k]) for k in range(len(COLUMNS)))
            if ids <= 0 or cgg <= 0:
                continue
            out.append({"corner": entry["name"], "device": device, "l_um": length, "vgs": round(vgs, 4),
                        "id_per_w": ids / WIDTH_UM, "gm_id": gm / ids, "gm_gds": gm / max(gds, 1e-15),
                        "cgg_per_w": cgg / WIDTH_UM, "ft_ghz": gm / (2 * math.pi * cgg) / 1e9, "vth": vth, "vdsat": vdss})
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    jobs = [(device, entry) for entry in corners for device in ("nmos", "pmos")]
    print(f"tables: {len(jobs)} sweeps of {len(LENGTHS_UM)} lengths", flush=True)
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: sweep(*job), jobs))
    path = ROOT / "build" / "tables" / "gmid.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(results[0][0]))
        writer.writeheader()
        for rows in results:
            writer.writerows(rows)
    print(f"tables: wrote {path.relative_to(ROOT)} with {sum(map(len, results))} points", flush=True)
    path = ROOT / "build" / "tables" / "rppd.csv"
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "ohm_per_square", "head_ohm_um"])
        writer.writeheader()
        writer.writerows(sheet(entry) for entry in corners)
    print(f"tables: wrote {path.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
