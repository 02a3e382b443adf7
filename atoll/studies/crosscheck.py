"""Second simulation of the keeper bench"""

import argparse
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/atoll.toml"
CELL = "atoll_c2_1"
BENCH = "keeper_gated"
WORK = Path("build/crosscheck")
NETLIST = Path("extracted") / f"{CELL}.spice"
BENCH_RUN = Path("sim/spec") / BENCH / "tt"
PORTS = "A B Q VDD VSS"

KIT = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models/cornerMOShv.lib"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
PROCESS = "mos_tt"
VDD = 3.3
TEMP = 25

# Write transient, the bench's edges
SLEW = 2.5e-9
RAMP = SLEW / 0.6
CLOAD = 20e-15
WRITE_STOP = 82e-9
WRITE_STEP = 10e-12
A_EDGES = [(2e-9, True), (32e-9, False), (52e-9, True), (62e-9, False)]
B_EDGES = [(12e-9, True), (22e-9, False), (42e-9, True), (72e-9, False)]
WRITES = {
    "up_b": ("b", True, 12e-9),
    "down_a": ("a", False, 32e-9),
    "up_a": ("a", True, 52e-9),
    "down_b": ("b", False, 72e-9),
}
EDGE_GAP = 10e-9

# Hold search
HOLD = 10e-9
HOLD_STEP = 10e-12
STATES = {"ab": (VDD, 0.0), "ba": (0.0, VDD)}
STORED = ("low", "high")
CASES = [(state, stored) for state in STATES for stored in STORED]
RESTORED = 0.1
RESOLUTION = 0.001

# Agreement limits
DELAY_SHARE = 0.02
DELAY_FLOOR = 10e-12
TRIP_LIMIT = 0.01

FIGURES = ("up_b", "down_a", "up_a", "down_b", "write_ns", "trip_ab", "trip_ba", "hold_trip")
TIMEOUT = {"extract": 300, "sim": 900, "ngspice": 300}


class CrosscheckError(Exception):
    pass


@dataclass
class Row:
    figure: str
    unit: str
    bench: float
    second: float
    limit: float

    @property
    def difference(self):
        return self.bench - self.second

    @property
    def agrees(self):
        return math.isfinite(self.difference) and abs(self.difference) <= self.limit


# Read the bench's figures and run folder

def read_bench(log):
    """The bench's figures from its ngspice log, each printed exactly once as NAME = NUMBER."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise CrosscheckError(f"cannot read bench log {log}: {error.strerror}") from None
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise CrosscheckError(f"bench log {log} prints no {name}")
        if len(found) > 1:
            raise CrosscheckError(f"bench log {log} prints {name} {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise CrosscheckError(f"bench log {log}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise CrosscheckError(f"bench log {log}: {name} = {found[0]} is not finite")
        figures[name] = value
    return figures


def _body(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def read_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrosscheckError(f"cannot read netlist {path}: {error.strerror}") from None
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise CrosscheckError(f"netlist {path} has no subcircuit {CELL}")
    if header.group(1).split() != PORTS.split():
        raise CrosscheckError(f"netlist {path}: {CELL} has ports {header.group(1).strip()}, not {PORTS}")
    return text


def check_bench_run(folder, netlist):
    """Refuse a bench run on another netlist or away from tt, 3.3 V and 25 C."""
    folder = Path(folder)
    try:
        cells = (folder / "cells.spice").read_text()
        deck = (folder / "run.sp").read_text()
    except OSError as error:
        raise CrosscheckError(f"cannot read the bench's run in {folder}: {error.strerror} {error.filename}") from None
    if _body(cells) != _body(netlist):
        raise CrosscheckError(f"the bench in {folder} ran another netlist of {CELL}")
    conditions = {
        f"models {PROCESS}": rf"^\.lib\s+\S*/cornerMOShv\.lib\s+{PROCESS}\s*$",
        f"temperature {TEMP}": rf"^\.temp\s+{re.escape(str(TEMP))}\s*$",
        f"supply {VDD}": rf"^\.param\s+vdd\s*=\s*{re.escape(str(VDD))}\s*$",
    }
    for what, pattern in conditions.items():
        if not re.search(pattern, deck, re.M | re.I):
            raise CrosscheckError(f"the bench's deck {folder / 'run.sp'} does not set {what}")


# Write the decks

def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CrosscheckError("PDK_ROOT is not set")
    root = Path(pdk_root) / KIT
    missing = [path for path in [root / MODELS] + [root / "libs.tech/ngspice/osdi" / name for name in OSDI]
               if not path.is_file()]
    if missing:
        raise CrosscheckError(f"kit file {missing[0]} is missing")
    return root


def spiceinit(root):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {root / 'libs.tech/ngspice/osdi' / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def pwl(edges):
    points = [(0.0, 0.0)]
    level = 0.0
    for start, rising in edges:
        points.append((start, level))
        level = VDD if rising else 0.0
        points.append((start + RAMP, level))
    return "pwl(" + " ".join(f"{t:.9e} {v:g}" for t, v in points) + ")"


def _head(title, root, netlist):
    return [
        title,
        f".lib {root / MODELS} {PROCESS}",
        f".include {Path(netlist).resolve()}",
        f".temp {TEMP}",
        f"vsupply vdd 0 {VDD}",
    ]


def _transient(step, stop, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:g} {stop:g}",
            f"wrdata data.txt {vectors}", ".endc", ".end"]


def write_deck(root, netlist):
    lines = _head("Keeper crosscheck write", root, netlist) + [
        f"va a 0 {pwl(A_EDGES)}",
        f"vb b 0 {pwl(B_EDGES)}",
        f"x1 a b q vdd 0 {CELL}",
        f"cq q 0 {CLOAD:g}",
    ] + _transient(WRITE_STEP, WRITE_STOP, "v(a) v(b) v(x1.x)")
    return "\n".join(lines) + "\n"


def start_volts(stored, distance):
    return distance * VDD if stored == "low" else (1 - distance) * VDD


def hold_deck(root, netlist, state, stored, distance):
    """X starts distance of the supply from its stored rail; .ic without uic holds it only for the operating point."""
    a, b = STATES[state]
    lines = _head("Keeper crosscheck hold", root, netlist) + [
        f"va a 0 {a}",
        f"vb b 0 {b}",
        f"x1 a b q vdd 0 {CELL}",
        f".ic v(x1.x)={start_volts(stored, distance):.9g}",
    ] + _transient(HOLD_STEP, HOLD, "v(x1.x)")
    return "\n".join(lines) + "\n"


# Run ngspice

def read_wave(path, names):
    """Columns of a wrdata file with one time scale, by the names of its header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrosscheckError(f"ngspice wrote no data {path}: {error.strerror}") from None
    if not lines:
        raise CrosscheckError(f"ngspice data {path} is empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise CrosscheckError(f"ngspice data {path} has columns {' '.join(header)}, not time {' '.join(names)}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise CrosscheckError(f"ngspice data {path} is garbled: {error}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise CrosscheckError(f"ngspice data {path} holds no waveform")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise CrosscheckError(f"ngspice data {path} is garbled: a time or value out of order or not finite")
    return {name: table[:, column] for column, name in enumerate(header)}


def simulate(folder, deck, init, names, stop):
    """Run one deck in its own folder and read the waveform it dumps."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT["ngspice"])
    except FileNotFoundError:
        raise CrosscheckError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CrosscheckError(f"ngspice in {folder} took longer than {TIMEOUT['ngspice']} s") from None
    text = (folder / "run.log").read_text(errors="replace")
    errors = re.findall(r"^\s*error\b.*$", text, re.M | re.I)
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {done.returncode}"
        raise CrosscheckError(f"ngspice failed in {folder}: {reason}")
    wave = read_wave(folder / "data.txt", names)
    if abs(wave["time"][-1] - stop) > 1e-12:
        raise CrosscheckError(f"ngspice in {folder} stopped at {wave['time'][-1]:.4g} s, not {stop:g} s")
    return wave


def _job(job):
    name, folder, deck, init, names, stop = job
    try:
        return name, simulate(folder, deck, init, names, stop), None
    except CrosscheckError as error:
        return name, None, str(error)
    except Exception as error:  # reported with the run's name by the parent
        return name, None, f"{type(error).__name__}: {error}"


# Measure the write delays

def crossing(time_axis, values, level, rising, start, stop):
    """First interpolated time in start..stop at which values cross level in the given direction."""
    above = values - level
    if rising:
        found = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        found = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    found = found[(time_axis[found + 1] >= start) & (time_axis[found] <= stop)]
    if not len(found):
        direction = "rising" if rising else "falling"
        raise CrosscheckError(f"no {direction} crossing of {level:g} V between {start:g} s and {stop:g} s")
    i = found[0]
    share = -above[i] / (above[i + 1] - above[i])
    return time_axis[i] + share * (time_axis[i + 1] - time_axis[i])


def write_delays(wave):
    """Each write's delay, from the last input's half-supply crossing to X's."""
    delays = {}
    for name, (pin, rising, start) in WRITES.items():
        stop = start + EDGE_GAP
        try:
            trigger = crossing(wave["time"], wave[f"v({pin})"], VDD / 2, rising, start, stop)
            target = crossing(wave["time"], wave["v(x1.x)"], VDD / 2, rising, start, stop)
        except CrosscheckError as error:
            raise CrosscheckError(f"write {name}: {error}") from None
        delays[name] = target - trigger
    return delays


# Search the trip distances

def outcome(end, stored):
    """Whether X at the end of a hold run is back at its stored rail; refuse an end between the rails."""
    rail = 0.0 if stored == "low" else VDD
    if abs(end - rail) <= RESTORED * VDD:
        return True
    if abs(end - (VDD - rail)) <= RESTORED * VDD:
        return False
    raise CrosscheckError(f"X ended at {end:.3g} V, undecided between the rails")


def search(evaluate, points=1, resolution=RESOLUTION, report=print):
    """Largest start distance still restored, for every case, by sectioning 0..1 in rounds.

    evaluate takes a list of (case, round, index, distance) and gives X at the end of each run.
    With one point for each case a round is a bisection; more points split the bracket finer.
    """
    rounds = math.ceil(math.log(1 / resolution) / math.log(points + 1))
    brackets = {case: (0.0, 1.0) for case in CASES}

    # Check the ends of the bracket
    runs = [(case, 0, index, distance) for case in CASES for index, distance in enumerate((0.0, 1.0))]
    ends = evaluate(runs)
    for (case, _, _, distance), end in zip(runs, ends):
        restored = _decide(case, distance, end)
        if restored != (distance == 0.0):
            raise CrosscheckError(f"hold {case[0]} {case[1]}: X started at d={distance:g} "
                                  f"{'is' if restored else 'is not'} restored; no trip between 0 and 1")

    # Narrow the brackets
    for number in range(1, rounds + 1):
        runs = []
        for case, (low, high) in brackets.items():
            step = (high - low) / (points + 1)
            runs += [(case, number, index, low + step * (index + 1)) for index in range(points)]
        ends = evaluate(runs)
        for case in CASES:
            low, high = brackets[case]
            results = [(distance, _decide(case, distance, end))
                       for (run_case, _, _, distance), end in zip(runs, ends) if run_case == case]
            flags = [True] + [restored for _, restored in results] + [False]
            if flags != sorted(flags, reverse=True):
                raise CrosscheckError(f"hold {case[0]} {case[1]}: restored and not restored alternate "
                                      f"between d={low:.4f} and d={high:.4f}")
            for distance, restored in results:
                if restored:
                    low = distance
                elif distance < high:
                    high = distance
            brackets[case] = (low, high)
        width = max(high - low for low, high in brackets.values())
        report(f"  round {number} of {rounds}: widest bracket {width:.5f}")

    # Refuse a bracket still wider than the resolution
    for case, (low, high) in brackets.items():
        if high - low > resolution * (1 + 1e-9):
            raise CrosscheckError(f"hold {case[0]} {case[1]}: bracket {low:.5f}..{high:.5f} still open")
    return {case: low for case, (low, high) in brackets.items()}


def _decide(case, distance, end):
    try:
        return outcome(end, case[1])
    except CrosscheckError as error:
        raise CrosscheckError(f"hold {case[0]} {case[1]} at d={distance:.5f}: {error}") from None


# Compare the two simulations

def delay_limit(second):
    return max(DELAY_SHARE * abs(second), DELAY_FLOOR)


def slowest(delays):
    return max(delays.values())


def least(trips):
    return min(trips.values())


def compare(bench, delays, trips):
    """Rows of bench value against second value; delays in ns, trips as fractions of the supply."""
    rows = []
    for name in WRITES:
        rows.append(Row(name, "ns", bench[name] * 1e9, delays[name] * 1e9, delay_limit(delays[name]) * 1e9))
    worst = slowest(delays)
    rows.append(Row("write_ns", "ns", bench["write_ns"], worst * 1e9, delay_limit(worst) * 1e9))
    for state, stored in CASES:
        figure = bench[f"trip_{state}"]
        expected = figure if stored == "low" else 1 - figure
        rows.append(Row(f"trip {state} {stored}", "VDD", expected, trips[state, stored], TRIP_LIMIT))
    rows.append(Row("hold_trip", "VDD", bench["hold_trip"], least(trips), TRIP_LIMIT))
    return rows


def table(rows):
    lines = [f"{'figure':<14}{'unit':<6}{'bench':>10}{'second':>10}{'difference':>12}{'limit':>10}  verdict"]
    for row in rows:
        verdict = "agrees" if row.agrees else "DISAGREES"
        lines.append(f"{row.figure:<14}{row.unit:<6}{row.bench:>10.5f}{row.second:>10.5f}"
                     f"{row.difference:>+12.5f}{row.limit:>10.5f}  {verdict}")
    return "\n".join(lines)


# Run the bench and the second simulation

def _stamp(path):
    try:
        return Path(path).stat().st_mtime_ns
    except OSError:
        return None


def run_signoff(arguments, product, timeout):
    """Run one signoff command and refuse a product that it did not write afresh."""
    before = _stamp(product)
    command = ["signoff", *arguments]
    print(f"running {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise CrosscheckError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CrosscheckError(f"{' '.join(command)} took longer than {timeout} s") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise CrosscheckError(f"{' '.join(command)} exited with status {done.returncode}:\n{tail}")
    after = _stamp(product)
    if after is None or after == before:
        raise CrosscheckError(f"{' '.join(command)} did not write {product}")


def _wait(result, count, jobs):
    """A pool's result, waiting no longer than its runs' own time-outs allow.

    A worker that dies before it starts a run is replaced without end, so an unbounded wait could hang.
    """
    seconds = TIMEOUT["ngspice"] * (math.ceil(count / jobs) + 1)
    try:
        return result.get(seconds)
    except multiprocessing.TimeoutError:
        raise CrosscheckError(f"the process pool gave no result in {seconds} s") from None


def second_simulation(netlist, work, jobs):
    """Write delays and trip distances of the netlist, on a pool of single-thread ngspice processes."""
    root = kit_root()
    init = spiceinit(root)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    points = max(1, jobs // len(CASES))
    print(f"second simulation on {jobs} processes, {points} point(s) for each hold case a round", flush=True)

    with multiprocessing.get_context("spawn").Pool(jobs) as pool:
        write = pool.apply_async(_job, [("write", str(work / "write"), write_deck(root, netlist), init,
                                         ["v(a)", "v(b)", "v(x1.x)"], WRITE_STOP)])

        def evaluate(runs):
            tasks = []
            for (state, stored), number, index, distance in runs:
                name = f"hold_{state}_{stored}_{number:02d}_{index}"
                deck = hold_deck(root, netlist, state, stored, distance)
                tasks.append((name, str(work / name), deck, init, ["v(x1.x)"], HOLD))
            ends = []
            for name, wave, error in _wait(pool.map_async(_job, tasks), len(tasks), jobs):
                if error:
                    raise CrosscheckError(f"{name}: {error}")
                ends.append(float(wave["v(x1.x)"][-1]))
            return ends

        trips = search(evaluate, points)
        name, wave, error = _wait(write, 1, jobs)
        if error:
            raise CrosscheckError(f"{name}: {error}")
    delays = write_delays(wave)
    return delays, trips


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the keeper bench's write delay and hold trip "
                                                 "with a second simulation of the extracted netlist.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--work", type=Path, default=ROOT / WORK,
                        help="folder for the extracted netlist, the bench's run and the second simulation's runs")
    args = parser.parse_args(argv)
    work, jobs = args.work.resolve(), max(1, args.jobs)
    netlist, bench_run = work / NETLIST, work / BENCH_RUN
    extraction = ["extract", CONFIG, CELL, "-j", str(jobs), "--to", str(netlist.parent),
                  "--out", str(work / "extract")]
    simulation = ["sim", CONFIG, BENCH, "--corner", "tt", "--samples", "0", "-j", str(jobs),
                  "--out", str(work / "sim")]
    start = time.monotonic()
    try:
        run_signoff(extraction, netlist, TIMEOUT["extract"])
        netlist_text = read_netlist(netlist)
        run_signoff(simulation, bench_run / "run.log", TIMEOUT["sim"])
        check_bench_run(bench_run, netlist_text)
        bench = read_bench(bench_run / "run.log")
        print(f"read the bench's figures from {bench_run / 'run.log'}", flush=True)
        delays, trips = second_simulation(netlist, work / "second", jobs)
        rows = compare(bench, delays, trips)
    except CrosscheckError as error:
        print(f"crosscheck cannot run: {error}", flush=True)
        return 2
    print(table(rows), flush=True)
    failed = [row.figure for row in rows if not row.agrees]
    seconds = time.monotonic() - start
    if failed:
        print(f"crosscheck FAILED in {seconds:.1f} s: {', '.join(failed)} disagree", flush=True)
        return 1
    print(f"crosscheck passed in {seconds:.1f} s: {len(rows)} figures agree", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
