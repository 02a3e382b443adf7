"""CI stage budget"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

# CPU budget of each stage for the whole library, in CPU-seconds
# install is held to wall time, because it mostly waits for downloads.
STAGES = {
    "install": ("wall", 90),
    "cells and views": ("cpu", 1000),
    "extraction and characterisation": ("cpu", 1200),
    "block": ("cpu", 60),
    "pytest": ("cpu", 500),
    "signoff run, library": ("cpu", 4000),
    "signoff run, study": ("cpu", 200),
}
NOT_BUILT = {"signoff run, study": "the study is not built"}
RUN_LIMIT = 2.5
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class BudgetError(Exception):
    pass


# Read the stage rows

def read_stages(path):
    """Wall and CPU seconds of each stage, summed over its rows, and the stages whose command failed."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the stage times {path}: {error.strerror}") from None
    stages, failed = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        if len(fields) != 4:
            raise BudgetError(f"{path}:{number}: not a stage row: {line!r}")
        name, wall, cpu, status = fields
        if name not in STAGES:
            raise BudgetError(f"{path}:{number}: unknown stage {name!r}")
        try:
            wall, cpu, status = float(wall), float(cpu), int(status)
        except ValueError:
            raise BudgetError(f"{path}:{number}: garbled times or status: {line!r}") from None
        if not all(math.isfinite(value) and value >= 0 for value in (wall, cpu)):
            raise BudgetError(f"{path}:{number}: a time that is negative or not finite: {line!r}")
        total = stages.get(name, (0.0, 0.0))
        stages[name] = (total[0] + wall, total[1] + cpu)
        if status:
            failed.add(name)
    return stages, failed


def over(name, wall, cpu):
    kind, limit = STAGES[name]
    return (wall if kind == "wall" else cpu) > limit


def two_core_seconds(stages):
    """Wall time on two cores: the serial stages' wall time and the other stages' CPU over 2."""
    return sum(wall if STAGES[name][0] == "wall" else cpu / 2 for name, (wall, cpu) in stages.items())


def stage_table(stages, failed, cores, complete):
    lines = [f"Stage times on {cores} cores, against the CPU budget of the whole library",
             f"{'stage':<34}{'wall':>9}{'CPU':>10}{'budget':>18}{'2 cores':>10}  status"]
    missing = []
    for name, (kind, limit) in STAGES.items():
        budget = f"{limit} s {'wall' if kind == 'wall' else 'CPU'}"
        if name not in stages:
            reason = NOT_BUILT.get(name, "not run")
            if name not in NOT_BUILT:
                missing.append(name)
            lines.append(f"{name:<34}{'':>9}{'':>10}{budget:>18}{'':>10}  {reason}")
            continue
        wall, cpu = stages[name]
        estimate = wall if kind == "wall" else cpu / 2
        status = "OVER BUDGET" if over(name, wall, cpu) else "within"
        if name in failed:
            status += ", command failed"
        lines.append(f"{name:<34}{wall:>7.1f} s{cpu:>8.1f} s{budget:>18}{estimate:>8.0f} s  {status}")
    lines.append(f"{'estimate on 2 cores':<34}{'':>9}{'':>10}{'3600 s wall':>18}{two_core_seconds(stages):>8.0f} s")
    if complete and missing:
        raise BudgetError(f"no time recorded for {', '.join(missing)}")
    return "\n".join(lines)


# Read the sampled bench runs

def analysis_seconds(log):
    """ngspice's own analysis time of one run, summed over the circuits that its deck loaded in turn."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"cannot read {log}: {error.strerror}") from None
    found = ANALYSIS.findall(text)
    if not found:
        raise BudgetError(f"{log} prints no analysis time")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise BudgetError(f"{log}: a garbled analysis time among {', '.join(found)}") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise BudgetError(f"{log}: an analysis time that is negative or not finite")
    return sum(values)


def sample_number(folder):
    return int(folder.name.rsplit("_", 1)[1])


def bench_runs(root):
    """Mean and largest analysis time of the sampled runs of each bench under a signoff spec folder."""
    root = Path(root)
    if not root.is_dir():
        raise BudgetError(f"no bench runs in {root}")
    benches = {}
    for bench in sorted(path for path in root.iterdir() if path.is_dir()):
        samples = sorted((path for path in bench.glob("tt_sample_*") if re.fullmatch(r"tt_sample_\d+", path.name)),
                         key=sample_number)
        if samples:
            seconds = [analysis_seconds(sample / "run.log") for sample in samples]
            benches[bench.name] = (len(seconds), statistics.fmean(seconds), max(seconds))
    if not benches:
        raise BudgetError(f"no sampled bench runs in {root}")
    return benches


def run_table(benches):
    lines = [f"Sampled bench runs, ngspice analysis time of each run, at most {RUN_LIMIT} s",
             f"{'bench':<20}{'runs':>6}{'mean':>10}{'largest':>10}  status"]
    for name, (count, mean, largest) in benches.items():
        status = "OVER" if largest > RUN_LIMIT else "within"
        lines.append(f"{name:<20}{count:>6}{mean:>8.2f} s{largest:>8.2f} s  {status}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print CI's stage times and sampled bench runs beside the budget.")
    parser.add_argument("--stages", required=True, help="stage rows that .ci/timed wrote")
    parser.add_argument("--cores", type=int, required=True)
    parser.add_argument("--runs", help="a signoff run's spec folder, for the sampled bench runs")
    parser.add_argument("--complete", action="store_true", help="fail when a built stage has no time")
    args = parser.parse_args(argv)
    try:
        stages, failed = read_stages(args.stages)
        print(stage_table(stages, failed, args.cores, args.complete), flush=True)
        if args.runs:
            print(flush=True)
            print(run_table(bench_runs(args.runs)), flush=True)
    except BudgetError as error:
        print(f"budget: {error}", flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
