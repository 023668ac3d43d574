"""CPU time report of the signoff benches"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("run_times", ROOT / "scripts" / "run_times.py")
run_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_times)

LOG = "No. of Data Rows : 2681\nTotal analysis time (seconds) = {}\nNote: Simulation executed from .control section\n"


def write_run(folder, config, bench, run, text):
    path = folder / config / "spec" / bench / run / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_known_time_is_read():
    assert run_times.analysis_seconds(LOG.format("121.279")) == pytest.approx(121.279)


def test_missing_or_garbled_line_gives_no_time():
    assert run_times.analysis_seconds("Total elapsed time (seconds) = 124.067\n") is None
    assert run_times.analysis_seconds("Total analysis time (seconds) = n/a\n") is None


def test_runs_add_up_by_bench_and_untimed_runs_are_listed(tmp_path):
    write_run(tmp_path, "harflash", "codes", "typ", LOG.format("100"))
    write_run(tmp_path, "harflash", "codes", "slow_cold", LOG.format("140"))
    write_run(tmp_path, "harflash", "ramp", "typ", LOG.format("600"))
    write_run(tmp_path, "harflash", "sine31", "fast_cold", "doAnalyses: TRAN:  Timestep too small\n")
    timed, untimed = run_times.bench_times(tmp_path)
    assert timed[("harflash", "codes")] == [240.0, 2]
    assert timed[("harflash", "ramp")] == [600.0, 1]
    assert untimed[("harflash", "sine31")] == 1


def test_no_run_at_all_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["run_times.py", "--dir", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        run_times.main()
    assert stop.value.code != 0


def test_fault_reruns_are_kept_apart_from_their_bench(tmp_path):
    write_run(tmp_path, "harflash", "codes", "typ", LOG.format("100"))
    path = tmp_path / "harflash" / "faults" / "swapped_taps" / "run" / "spec" / "codes" / "typ" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(LOG.format("90"))
    timed, _ = run_times.bench_times(tmp_path)
    assert timed[("harflash", "codes")] == [100.0, 1]
    assert timed[("harflash", "fault swapped_taps")] == [90.0, 1]


def test_command_bench_adds_its_deck_logs(tmp_path):
    folder = tmp_path / "harflash" / "spec" / "model" / "slow_cold_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("sndr_db = 24.1\n")
    (folder / "front_dc.log").write_text(LOG.format("8"))
    (folder / "front_step.log").write_text(LOG.format("11.5"))
    stopped = tmp_path / "harflash" / "spec" / "model" / "slow_cold_sample_2"
    stopped.mkdir(parents=True)
    (stopped / "command.log").write_text("model_bench: comparators.sp: ngspice exited with 1\n")
    (stopped / "front_dc.log").write_text(LOG.format("8"))
    (stopped / "comparators.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    timed, untimed = run_times.bench_times(tmp_path)
    assert timed[("harflash", "model")] == [19.5, 1]
    assert untimed[("harflash", "model")] == 1
