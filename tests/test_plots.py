"""Datasheet plot script tests"""

import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NAMES = ["time", "v(clk)", "v(dclk)", "v(d0)", "v(d1)", "v(d2)", "v(d3)"]


def write_wave(path, vdd=1.2):
    """CLK falling at 2 ns and every 4 ns, DCLK rising 2.9 ns after each fall, and D counting up after each DCLK rise."""
    time = np.arange(0, 64e-9, 10e-12)
    phase = np.mod(time - 2e-9, 4e-9)
    clk = np.where((phase > 0) & (phase < 2e-9), 0.0, vdd)
    dclk_phase = np.mod(time - 2.9e-9, 4e-9)
    dclk = np.where((dclk_phase > 0) & (dclk_phase < 2e-9), 0.0, vdd)
    code = np.floor((time - 0.95e-9) / 4e-9).astype(int) % 16
    bits = [vdd * ((code >> bit) & 1) for bit in range(4)]
    table = np.column_stack([time, clk, dclk, *bits])
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in line) for line in table) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), *args], cwd=ROOT, capture_output=True, text=True)


def test_every_plot_is_made_small(tmp_path):
    wave = write_wave(tmp_path / "wave.txt")
    done = run("--values", str(CASES / "values.csv"), "--model", str(CASES / "model_results.json"), "--wave", str(wave),
               "--overdrive", str(CASES / "decision_overdrive.csv"), "--power", str(CASES / "power_share.csv"), "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    made = sorted(path.name for path in tmp_path.glob("*.png"))
    assert made == ["decision_overdrive.png", "dnl.png", "power_share.png", "sndr_frequency.png", "spectrum_100mhz.png",
                    "timing.png", "transfer.png"]
    assert all(path.stat().st_size < 100_000 for path in tmp_path.glob("*.png"))
    assert "| dnl | 0.126 | 0.25 | 0.375 | LSB | schematic |" in done.stdout
    assert "| 100.0 MHz | 23.80 dB | slow_cold seed 2 |" in done.stdout
    assert "latency of 2 conversions" in done.stdout


def test_missing_wave_fails(tmp_path):
    done = run("--wave", str(tmp_path / "wave.txt"), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "no such waveform file" in done.stderr


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ndnl,typ,0.25\n")
    done = run("--values", str(path), "--out", str(tmp_path))
    assert done.returncode != 0
    assert "no column unit, netlist" in done.stderr


def test_input_left_out_is_named(tmp_path):
    done = run("--power", str(CASES / "power_share.csv"), "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "not made, as no input was given: electrical characteristics, model plots" in done.stdout
