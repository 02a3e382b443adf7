"""CI stage timer and budget table"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TIMED = ROOT / ".ci/timed"

spec = importlib.util.spec_from_file_location("budget", ROOT / ".ci/budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

# Busy loop that prints its own CPU time
BUSY = ("import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.6:\n    pass\n"
        "print('own cpu', time.process_time())\n")


def stages_file(tmp_path, rows):
    path = tmp_path / "stages.tsv"
    path.write_text("".join("\t".join(map(str, row)) + "\n" for row in rows))
    return path


def run_log(folder, seconds, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * run at tt, 3.3 v, 25 c", "held                =  1.00000e+00"]
    lines += [f"Total analysis time (seconds) = {value}" for value in seconds]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


# Stage rows

def test_rows_of_one_stage_are_summed(tmp_path):
    path = stages_file(tmp_path, [("signoff run, library", 300.5, 2000.25, 0), ("pytest", 60, 400, 0),
                                  ("signoff run, library", 1.5, 0.75, 0)])
    stages, failed = budget.read_stages(path)
    assert stages == {"signoff run, library": (302.0, 2001.0), "pytest": (60.0, 400.0)}
    assert failed == set()


@pytest.mark.parametrize("cpu, over", [(1000.0, False), (1000.01, True)])
def test_a_stage_is_over_just_past_its_cpu_budget(cpu, over):
    assert budget.over("cells and views", 10.0, cpu) is over


@pytest.mark.parametrize("wall, cpu, over", [(90.0, 500.0, False), (90.01, 1.0, True)])
def test_install_is_held_to_its_wall_time(wall, cpu, over):
    assert budget.over("install", wall, cpu) is over


def test_two_core_estimate_adds_serial_wall_and_half_the_parallel_cpu():
    # 30 s of install wall, then (300 + 10) CPU-s over 2 cores
    stages = {"install": (30.0, 12.0), "cells and views": (80.0, 300.0), "block": (8.0, 10.0)}
    assert budget.two_core_seconds(stages) == pytest.approx(185.0)


def test_table_marks_a_stage_over_budget_and_a_failed_command(tmp_path):
    stages, failed = budget.read_stages(stages_file(tmp_path, [("block", 20, 61, 0), ("pytest", 50, 100, 1)]))
    table = budget.stage_table(stages, failed, 8, complete=False)
    print(table)
    assert re.search(r"^block .* OVER BUDGET$", table, re.M)
    assert re.search(r"^pytest .* within, command failed$", table, re.M)
    assert re.search(r"^signoff run, study .* the study is not built$", table, re.M)
    assert re.search(r"^install .* not run$", table, re.M)


def test_a_complete_run_needs_every_built_stage(tmp_path):
    rows = [(name, 1, 1, 0) for name in budget.STAGES if name not in budget.NOT_BUILT]
    stages, failed = budget.read_stages(stages_file(tmp_path, rows))
    budget.stage_table(stages, failed, 2, complete=True)
    del stages["block"]
    with pytest.raises(budget.BudgetError, match="no time recorded for block"):
        budget.stage_table(stages, failed, 2, complete=True)


@pytest.mark.parametrize("line, message", [
    ("pytest\t10\t20\n", "not a stage row"),
    ("pytest\t10\t20\t0\textra\n", "not a stage row"),
    ("pytest\tten\t20\t0\n", "garbled"),
    ("pytest\t10\t20\tfailed\n", "garbled"),
    ("pytest\t10\t-1\t0\n", "negative or not finite"),
    ("pytest\tnan\t20\t0\n", "negative or not finite"),
    ("pytests\t10\t20\t0\n", "unknown stage"),
])
def test_a_garbled_stage_row_fails(tmp_path, line, message):
    path = tmp_path / "stages.tsv"
    path.write_text(line)
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_stages(path)


def test_a_missing_stage_file_fails(tmp_path, capsys):
    assert budget.main(["--stages", str(tmp_path / "none.tsv"), "--cores", "2"]) == 2
    assert "budget: cannot read the stage times" in capsys.readouterr().out


# Sampled bench runs

def test_a_run_adds_the_analysis_time_of_every_circuit(tmp_path):
    run_log(tmp_path, ["0.5", "0.25", "1.125"])
    assert budget.analysis_seconds(tmp_path / "run.log") == pytest.approx(1.875)


@pytest.mark.parametrize("order", [(1.0, 2.25, 0.5), (0.5, 2.25, 1.0), (2.25, 1.0, 0.5)])
def test_mean_and_largest_in_any_order(tmp_path, order):
    for number, seconds in enumerate(order, 1):
        run_log(tmp_path / "keeper_gated" / f"tt_sample_{number}", [seconds])
    run_log(tmp_path / "keeper_gated" / "tt", [9.0])
    assert budget.bench_runs(tmp_path) == {"keeper_gated": (3, pytest.approx(1.25), 2.25)}


@pytest.mark.parametrize("largest, status", [(2.5, "within"), (2.51, "OVER")])
def test_a_bench_is_over_just_past_the_run_limit(tmp_path, largest, status):
    run_log(tmp_path / "c2r" / "tt_sample_1", [0.5, largest - 0.5])
    run_log(tmp_path / "c2r" / "tt_sample_2", [1.0])
    table = budget.run_table(budget.bench_runs(tmp_path))
    print(table)
    assert re.search(rf"^c2r +2 .* {status}$", table, re.M)


def test_benches_without_samples_are_left_out(tmp_path):
    run_log(tmp_path / "fo4" / "tt", [0.1])
    run_log(tmp_path / "c2r" / "tt_sample_1", [1.0])
    assert list(budget.bench_runs(tmp_path)) == ["c2r"]


@pytest.mark.parametrize("lines, message", [
    ([], "prints no analysis time"),
    (["1.0", "0.5.5"], "garbled analysis time"),
    (["1.0", "inf"], "negative or not finite"),
])
def test_a_run_without_a_readable_analysis_time_fails(tmp_path, lines, message):
    run_log(tmp_path / "c2r" / "tt_sample_1", lines)
    with pytest.raises(budget.BudgetError, match=message):
        budget.bench_runs(tmp_path)


def test_a_sample_without_its_log_fails(tmp_path):
    run_log(tmp_path / "c2r" / "tt_sample_1", [1.0])
    (tmp_path / "c2r" / "tt_sample_2").mkdir()
    with pytest.raises(budget.BudgetError, match="cannot read"):
        budget.bench_runs(tmp_path)


@pytest.mark.parametrize("make", [False, True])
def test_a_spec_folder_without_sampled_runs_fails(tmp_path, make):
    root = tmp_path / "spec"
    if make:
        run_log(root / "fo4" / "tt", [0.1])
    with pytest.raises(budget.BudgetError, match="bench runs in"):
        budget.bench_runs(root)


# Stage timer

def timed(tmp_path, *command):
    environment = dict(os.environ, ATOLL_STAGES=str(tmp_path / "ci" / "stages.tsv"))
    done = subprocess.run([str(TIMED), *command], capture_output=True, text=True, timeout=60, env=environment)
    print(done.stdout, done.stderr)
    return done


def test_timer_counts_the_cpu_of_a_process_that_a_child_ran(tmp_path):
    done = timed(tmp_path, "block", "bash", "-c", f"{sys.executable} -c \"{BUSY}\" & wait")
    assert done.returncode == 0
    own = float(re.search(r"own cpu (\S+)", done.stdout).group(1))
    wall, cpu = map(float, re.search(r"^==== block: wall (\S+) s, CPU (\S+) s$", done.stdout, re.M).groups())
    # The timer also counts bash. It sums the times builtin's user and system milliseconds and prints
    # hundredths, so its figure can lie up to 7 ms below the interpreter's own clock.
    assert own - 0.007 <= cpu <= own + 0.5
    assert wall >= 0.6
    stages, failed = budget.read_stages(tmp_path / "ci" / "stages.tsv")
    assert stages["block"] == (pytest.approx(wall, abs=0.01), pytest.approx(cpu, abs=0.01))
    assert failed == set()


def test_timer_keeps_and_records_the_exit_status(tmp_path):
    done = timed(tmp_path, "pytest", "bash", "-c", "exit 3")
    assert done.returncode == 3
    stages, failed = budget.read_stages(tmp_path / "ci" / "stages.tsv")
    assert failed == {"pytest"}


def test_timer_without_a_command_fails(tmp_path):
    done = timed(tmp_path, "pytest")
    assert done.returncode == 2
    assert "usage" in done.stderr
    assert not (tmp_path / "ci" / "stages.tsv").exists()
