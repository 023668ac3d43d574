"""Error model command line"""

import argparse
import json
import pathlib
import sys

import numpy as np

from harflash.measure import LSB, MeasureError

from . import figures, params, transition_yield
from .converter import ModelError
from .params import ParamsError

SWEEP_HZ = (10e6, 20e6, 31e6, 50e6, 75e6, 100e6, 125e6)


def progress(text):
    print(text, file=sys.stderr, flush=True)


def rng_of(parameters, seed):
    return np.random.default_rng(parameters.seed if seed is None else seed)


def figures_command(arguments):
    parameters = params.load(arguments.params)
    progress(f"model: {arguments.params} ({parameters.corner}, seed {parameters.seed})")

    progress("model: 100 MHz sine")
    sndr = figures.sndr_db(parameters, rng=rng_of(parameters, arguments.seed))
    progress("model: slow ramp")
    dnl = figures.dnl_abs_max_lsb(parameters, rng=rng_of(parameters, arguments.seed))
    progress("model: static transitions")
    error = figures.transition_error_max_lsb(parameters)

    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_abs_max_lsb = {dnl:.4f}")
    print(f"transitions_ok = {int(error <= figures.TRANSITION_LIMIT_LSB + 1e-9)}")
    print(f"transition_error_max_lsb = {error:.4f}")
    print(f"noise_rms_lsb_estimate = {parameters.noise_rms_v / LSB:.4f}")


def transitions_command(arguments):
    parameters = params.load(arguments.params)
    progress(f"model: static transitions of {arguments.params}")
    for k, volts in enumerate(figures.transitions(parameters), start=1):
        print(f"transition_{k} = {volts:.7f}")


def sweep_command(arguments):
    samples = [params.load(path) for path in arguments.params]
    frequencies = [figures.RATE_HZ * figures.coherent_cycles(frequency, figures.SINE_LENGTH) / figures.SINE_LENGTH
                   for frequency in SWEEP_HZ]

    # Measure each sample's SNDR against frequency
    table = []
    for path, parameters in zip(arguments.params, samples):
        progress(f"model: sine sweep of {path}")
        table.append([figures.sndr_db(parameters, frequency, rng=rng_of(parameters, arguments.seed)) for frequency in SWEEP_HZ])
    table = np.array(table)
    worst = table.min(axis=0)
    print("frequency_mhz " + " ".join(f"{parameters.corner}_seed_{parameters.seed}" for parameters in samples) + " worst")
    for column, frequency in enumerate(frequencies):
        print(f"{frequency / 1e6:.3f} " + " ".join(f"{value:.3f}" for value in table[:, column]) + f" {worst[column]:.3f}")

    # Record the plots of the sample that is worst at 100 MHz
    index = int(np.argmin(table[:, SWEEP_HZ.index(100e6)]))
    print(f"sndr_db_worst_100mhz = {worst[SWEEP_HZ.index(100e6)]:.3f}")
    parameters = samples[index]
    progress(f"model: spectrum, transfer and DNL of {arguments.params[index]}")
    record, _ = figures.sine_record(parameters, rng=rng_of(parameters, arguments.seed))
    spectrum_hz, spectrum = figures.spectrum_dbfs(record)
    ramp = figures.ramp_record(parameters, rng=rng_of(parameters, arguments.seed))
    dnl = figures.dnl_by_code(parameters, rng=rng_of(parameters, arguments.seed))

    progress(f"model: transition yield over {transition_yield.DRAWS} draws")
    shares = transition_yield.transition_yield(samples)
    print(f"yield_035 = {shares[0.35]:.3f}")
    print(f"yield_025 = {shares[0.25]:.3f}")

    results = {
        "samples": len(samples),
        "sndr_vs_frequency": {
            "frequency_hz": frequencies,
            "samples": [{"file": pathlib.Path(path).name, "corner": sample.corner, "seed": sample.seed, "sndr_db": row.tolist()}
                        for path, sample, row in zip(arguments.params, samples, table)],
            "worst_db": worst.tolist(),
        },
        "worst_sample": {"file": pathlib.Path(arguments.params[index]).name, "corner": parameters.corner, "seed": parameters.seed},
        "spectrum_100mhz": {"frequency_hz": spectrum_hz.tolist(), "dbfs": spectrum.tolist()},
        "transfer": {"vin_v": ramp.vin.tolist(), "code": ramp.code.tolist()},
        "dnl_by_code": {"code": list(range(1, dnl.size + 1)), "dnl_lsb": dnl.tolist()},
        "yield_035": shares[0.35],
        "yield_025": shares[0.25],
    }
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_results.json").write_text(json.dumps(results, indent=1, allow_nan=False) + "\n")
    progress(f"model: wrote {folder / 'model_results.json'}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Error model of the converter")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("figures", help="SNDR, DNL and transitions of one parameter set")
    command.add_argument("params")
    command.set_defaults(run=figures_command)
    command = commands.add_parser("transitions", help="the fifteen static transitions in volts")
    command.add_argument("params")
    command.set_defaults(run=transitions_command)
    command = commands.add_parser("sweep", help="SNDR against frequency, plots and yield over several samples")
    command.add_argument("params", nargs="+")
    command.add_argument("--out", required=True)
    command.set_defaults(run=sweep_command)
    for name in ("figures", "sweep"):
        commands.choices[name].add_argument("--seed", type=int, default=None, help="noise seed, by default the parameter file's seed")

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (ParamsError, ModelError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
