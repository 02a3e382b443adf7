"""ATOLL cells against the kit's own"""

import argparse
import importlib.util
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..timing import characterise
from ..timing.characterise import (OPTIONS, STORAGE, CharacteriseError, c_element_states, corner_of, crossing, kit_root,
                           model_lines, netlist_ports, ramp, spiceinit)

COMMAND = "python -m atoll.studies.comparison"
CONFIG = Path("signoff/atoll.toml")
OUT = Path("doc/comparison_table.rst")
WORK = Path("build/comparison")
EXTRACTED = Path("build/extracted")
ATOLL_LEF = Path("lef/atoll.lef")
KIT_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
FO4_BENCH = Path("benches/fo4.py")
TIMEOUT = 1800

# Typical corners
ATOLL_CORNER = "tt"
KIT_VDD = 1.2
KIT_TEMP = 25

# Loaded bench timing
FANOUT = 4
QUICK = 10e-12
STEP = 5e-9
MAX_STEP = 1e-12
SETTLED = 0.1

# A cell with no DC path, such as a tie cell with its output open, leaks less than the
# operating point resolves, of either sign; its leakage is shown as a bound below this
LEAKAGE_FLOOR = 1e-3


class ComparisonError(CharacteriseError):
    pass


@dataclass
class Side:
    """One library's cell of a pair, with its bench."""

    cell: str
    arc: str = ""
    data: str = ""
    output: str = ""
    path: list = field(default_factory=list)
    states: list = field(default_factory=list)
    storage: dict = field(default_factory=dict)


@dataclass
class Pair:
    atoll: Side
    kit: Side
    delay: str = ""


@dataclass
class Library:
    name: str
    corner: dict
    inverter: str
    lef: Path


# Benches of each pair
# A path's first vector is the DC start; each later vector follows one STEP after the one before,
# and names the output edge that it measures, if any. The data input moves only on measured steps.
def inverting(pin):
    return [({pin: 1}, None), ({pin: 0}, "rise"), ({pin: 1}, "fall")]


def following(pin):
    return [({pin: 0}, None), ({pin: 1}, "rise"), ({pin: 0}, "fall")]


def single(pin):
    return [({pin: 0}, None), ({pin: 1}, None)]


def both(first, second):
    return [({first: a, second: b}, None) for a in (0, 1) for b in (0, 1)]


def latch_states():
    transparent = [({"D": d, "GATE": 1}, d) for d in (0, 1)]
    return transparent + [({"D": d, "GATE": 0}, q) for d in (0, 1) for q in (0, 1)]


def pairs():
    return [
        Pair(Side("atoll_inv_1", "A to Y", "A", "Y", inverting("A"), single("A")),
             Side("sg13g2_inv_1", "A to Y", "A", "Y", inverting("A"), single("A")), "fo4"),
        Pair(Side("atoll_buf_1", "A to Y", "A", "Y", following("A"), single("A")),
             Side("sg13g2_buf_1", "A to X", "A", "X", following("A"), single("A")), "fo4"),
        Pair(Side("atoll_tinv_1", "A to Y, EN = 1", "A", "Y",
                  [({"A": 1, "EN": 1}, None), ({"A": 0, "EN": 1}, "rise"), ({"A": 1, "EN": 1}, "fall")], both("A", "EN")),
             Side("sg13g2_einvn_2", "A to Z, TE_B = 0", "A", "Z",
                  [({"A": 1, "TE_B": 0}, None), ({"A": 0, "TE_B": 0}, "rise"), ({"A": 1, "TE_B": 0}, "fall")],
                  both("A", "TE_B")), "loaded"),
        Pair(Side("atoll_tiehi_1", "", "", "HI", [], [({}, None)]),
             Side("sg13g2_tiehi", "", "", "L_HI", [], [({}, None)])),
        Pair(Side("atoll_c2_1", "A to Q, B = 1 rising, B = 0 falling", "A", "Q",
                  [({"A": 0, "B": 0}, None), ({"A": 0, "B": 1}, None), ({"A": 1, "B": 1}, "rise"),
                   ({"A": 1, "B": 0}, None), ({"A": 0, "B": 0}, "fall")],
                  c_element_states(False), STORAGE),
             # The latch stores on qint, which follows Q
             Side("sg13g2_dlhq_1", "D to Q, GATE = 1", "D", "Q",
                  [({"D": 0, "GATE": 1}, None), ({"D": 1, "GATE": 1}, "rise"), ({"D": 0, "GATE": 1}, "fall")],
                  latch_states(), {"qint": True, "qint_b": False}), "loaded"),
    ]


def libraries():
    typical = corner_of(ATOLL_CORNER)
    kit = dict(typical, name="kit typical", vdd=KIT_VDD, temp=KIT_TEMP)
    return {"atoll": Library("ATOLL", typical, "atoll_inv_1", ATOLL_LEF),
            "kit": Library("kit", kit, "sg13g2_inv_1", kit_root() / KIT_LEF)}


# Cell views

def lef_size(path, cell):
    """Width and height in um of a cell's MACRO."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ComparisonError(f"cannot read LEF {path}: {error.strerror}") from None
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise ComparisonError(f"LEF {path} has no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(.*?)\s*;", macro.group(1), re.M)
    if not size:
        raise ComparisonError(f"MACRO {cell} in {path} has no SIZE")
    words = size.group(1).split()
    try:
        if len(words) != 3 or words[1] != "BY":
            raise ValueError
        return float(words[0]), float(words[2])
    except ValueError:
        raise ComparisonError(f"SIZE of MACRO {cell} in {path} does not parse: {size.group(0).strip()}") from None


def extract(cells, config=CONFIG, to=EXTRACTED, logs=WORK / "extract", jobs=2):
    """Netlist path of each cell, as signoff extract writes it."""
    command = ["signoff", "extract", str(config), *cells, "-j", str(jobs), "--out", str(logs), "--to", str(to)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise ComparisonError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ComparisonError(f"signoff extract took longer than {TIMEOUT} s") from None
    text = result.stdout + result.stderr
    failed = re.findall(r"^FAIL\s+(.*)$", text, re.M)
    if result.returncode != 0 or failed:
        detail = failed or text.strip().splitlines()[-1:] or ["no message"]
        raise ComparisonError(f"signoff extract failed (exit {result.returncode}): {'; '.join(detail)}")
    netlists = {cell: Path(to) / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in netlists.items() if not path.is_file()]
    if missing:
        raise ComparisonError(f"signoff extract wrote no netlist for {', '.join(missing)}")
    return netlists


def check_pins(side, ports):
    """Every pin that the benches name is a port of the extracted cell."""
    named = {side.output, "VDD", "VSS"} | {pin for levels, _ in side.path + side.states for pin in levels}
    missing = sorted(named - set(ports))
    if missing:
        raise ComparisonError(f"{side.cell} has no pin {', '.join(missing)}; its ports are {' '.join(ports)}")


# Runs

def ngspice(folder, deck_name, what):
    log_path = Path(folder) / f"{Path(deck_name).stem}.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TIMEOUT)
    except FileNotFoundError:
        raise ComparisonError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ComparisonError(f"ngspice took longer than {TIMEOUT} s on {what}; see {log_path}") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|timestep too small", text, re.M | re.I):
        raise ComparisonError(f"ngspice failed on {what}; see {log_path}")
    return text


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit())
    return folder


def instance(name, cell, ports, nodes):
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def pwl(points):
    return f"pwl({' '.join(f'{t:.9g} {v:.6g}' for t, v in points)})"


def waveform(levels, vdd):
    """PWL points of one input from its level at each step, quick edges centred on the steps."""
    half = ramp(QUICK) / 2
    points = [(0.0, levels[0] * vdd)]
    for step, (before, after) in enumerate(zip(levels, levels[1:]), 1):
        if after != before:
            points += [(step * STEP - half, before * vdd), (step * STEP + half, after * vdd)]
    points.append((len(levels) * STEP + 1e-9, levels[-1] * vdd))
    return points


# Loaded bench
# The data input is driven through the library's own inv_1, whose input gets a quick edge;
# a zero-volt source between them carries the input's charge. The other inputs are ideal sources.

def bench_deck(side, corner, netlist, ports, inverter, inverter_netlist, inverter_ports, load):
    """One transient over the side's path; load is a capacitance, or a count of inv_1 loads."""
    vdd = corner["vdd"]
    nodes = {port: port.lower() for port in ports}
    output = nodes[side.output]
    includes = dict.fromkeys([Path(netlist).resolve(), Path(inverter_netlist).resolve()])
    lines = [f"* {side.cell} loaded bench at {corner['name']}", *model_lines(corner),
             *[f".include {path}" for path in includes],
             instance("xdut", side.cell, ports, nodes), f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vvdrive vdrive 0 {vdd}",
             instance("xdrive", inverter, inverter_ports, {"A": "drive_in", "Y": "drive", "VDD": "vdrive", "VSS": "0"}),
             f"vsense drive {nodes[side.data]} 0"]

    # Load the output
    if isinstance(load, int):
        for k in range(load):
            lines.append(instance(f"xload{k}", inverter, inverter_ports,
                                  {"A": output, "Y": f"fanout{k}", "VDD": "vdrive", "VSS": "0"}))
    else:
        lines.append(f"cload {output} 0 {load:.6g}")

    # Drive the inputs
    for pin in side.path[0][0]:
        levels = [vector[pin] for vector, _ in side.path]
        if pin == side.data:
            lines.append(f"vdrive_in drive_in 0 {pwl(waveform([1 - level for level in levels], vdd))}")
        else:
            lines.append(f"v{pin.lower()} {nodes[pin]} 0 {pwl(waveform(levels, vdd))}")

    stop = len(side.path) * STEP
    probes = f"v({nodes[side.data]}) v({output}) i(vvdd) i(vsense)"
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale", f"tran 1p {stop:.9g} 0 {MAX_STEP:.3g}",
              f"wrdata bench.txt {probes}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_columns(path, count):
    """The columns of a wrdata file, read as the characteriser reads them."""
    try:
        return characterise.read_columns(path, count)
    except CharacteriseError as error:
        raise ComparisonError(str(error)) from None


def window_charge(time, amperes, start, stop):
    """Charge a source carries between two times, less its standing current at the end."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ComparisonError(f"no samples between {start * 1e9:.4g} ns and {stop * 1e9:.4g} ns")
    current = amperes[inside] - amperes[inside][-1]
    return float(np.trapezoid(current, time[inside]))


def measure_edges(side, vdd, load, data):
    """Delay and energy by output edge, and input capacitance by input edge, of one loaded run."""
    time, driven, output, supply, sense = data
    found = {"delay": {}, "energy": {}, "input": {}}
    for step, ((before, _), (after, edge)) in enumerate(zip(side.path, side.path[1:]), 1):
        if edge is None:
            continue
        rising = edge == "rise"
        input_rising = after[side.data] > before[side.data]
        start = step * STEP - ramp(QUICK)
        stop = min((step + 1) * STEP - ramp(QUICK), time[-1])
        where = f"{side.cell}, step {step}"

        # Find the half-supply crossings
        moved = crossing(time, driven, vdd / 2, input_rising, start)
        if moved is None or moved > stop:
            raise ComparisonError(f"{where}: input {side.data} never crossed half the supply")
        middle = crossing(time, output, vdd / 2, rising, start)
        if middle is None or middle > stop:
            raise ComparisonError(f"{where}: output {side.output} never crossed half the supply on its {edge}")
        settled = output[time <= stop][-1]
        if abs(settled - (vdd if rising else 0.0)) > SETTLED * vdd:
            raise ComparisonError(f"{where}: output {side.output} did not settle, {settled:.3g} V at the step's end")

        # Sum the charges
        moving = window_charge(time, sense, start, stop) / vdd
        drawn = -vdd * window_charge(time, supply, start, stop)
        found["delay"][edge] = middle - moved
        found["input"]["rise" if input_rising else "fall"] = moving if input_rising else -moving
        found["energy"][edge] = drawn - (load * vdd * vdd if rising else 0.0)

    for kind, edges in found.items():
        if set(edges) != {"rise", "fall"}:
            raise ComparisonError(f"{side.cell}: the bench measured {kind} on {', '.join(edges) or 'no'} edges, not a rise and a fall")
    return found


def run_bench(job):
    side, corner, netlist, inverter, inverter_netlist, load, folder = job
    folder = fresh(folder)
    ports = netlist_ports(netlist, side.cell)
    inverter_ports = netlist_ports(inverter_netlist, inverter)
    (folder / "bench.sp").write_text(bench_deck(side, corner, netlist, ports, inverter, inverter_netlist, inverter_ports, load))
    ngspice(folder, "bench.sp", f"{side.cell} loaded bench at {corner['name']}")
    capacitor = 0.0 if isinstance(load, int) else load
    return measure_edges(side, corner["vdd"], capacitor, read_columns(folder / "bench.txt", 5))


# Leakage

def leakage_deck(side, corner, netlist, ports):
    """One operating point per input and stored state, each on its own copy of the cell."""
    vdd = corner["vdd"]
    lines = [f"* {side.cell} leakage at {corner['name']}", *model_lines(corner), f".include {Path(netlist).resolve()}"]
    prints = []
    for number, (levels, stored) in enumerate(side.states):
        nodes = {port: f"s{number}_{port.lower()}" for port in ports}
        lines += [instance(f"xs{number}", side.cell, ports, nodes), f"vvdd{number} {nodes['VDD']} 0 {vdd}",
                  f"vvss{number} {nodes['VSS']} 0 0"]
        lines += [f"v{pin.lower()}{number} {nodes[pin]} 0 {level * vdd}" for pin, level in levels.items()]
        if stored is not None:
            for node, follows in side.storage.items():
                lines.append(f".nodeset v(xs{number}.{node})={(stored if follows else 1 - stored) * vdd}")
        prints += [f"print i(vvdd{number})", f"print v({nodes[side.output]})"]
    return "\n".join(lines + [f".option {OPTIONS}", ".control", "op", *prints, "quit", ".endc", ".end", ""])


def printed(text, name):
    """The value of one ngspice print line, which must appear exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(.*?)\s*$", text, re.M)
    if len(found) != 1:
        raise ComparisonError(f"ngspice printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise ComparisonError(f"ngspice's line for {name} does not parse: {name} = {found[0]}") from None
    if not math.isfinite(value):
        raise ComparisonError(f"ngspice's line for {name} is not finite: {found[0]}")
    return value


def read_leakage(side, vdd, text):
    """Supply power of each state, after checking that each stored state held."""
    powers = []
    for number, (levels, stored) in enumerate(side.states):
        current = printed(text, f"i(vvdd{number})")
        level = printed(text, f"v(s{number}_{side.output.lower()})")
        if stored is not None and abs(level - stored * vdd) > SETTLED * vdd:
            raise ComparisonError(f"{side.cell}: state {levels} did not hold {side.output} = {stored}; it settled at {level:.3g} V")
        powers.append(-vdd * current)
    return powers


def run_leakage(job):
    side, corner, netlist, folder = job
    folder = fresh(folder)
    ports = netlist_ports(netlist, side.cell)
    (folder / "leakage.sp").write_text(leakage_deck(side, corner, netlist, ports))
    text = ngspice(folder, "leakage.sp", f"{side.cell} leakage at {corner['name']}")
    return read_leakage(side, corner["vdd"], text)


# Fanout-of-4 delay
# The bench needs the ports A, Y, VDD and VSS, so a cell whose output has another name
# is wrapped in a subcircuit that only renames it.

def fo4_bench(path=FO4_BENCH):
    if not Path(path).is_file():
        raise ComparisonError(f"the FO4 bench {path} is missing, so no fanout-of-4 delay can be measured")
    spec = importlib.util.spec_from_file_location("atoll_fo4_bench", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise ComparisonError(f"the FO4 bench {path} does not load: {type(error).__name__}: {error}") from None
    if not callable(getattr(module, "simulate", None)):
        raise ComparisonError(f"the FO4 bench {path} has no function simulate")
    return module.simulate


def wrapped(side, netlist, folder):
    """The netlist and cell name to hand the FO4 bench."""
    if side.output == "Y":
        return netlist, side.cell
    ports = netlist_ports(netlist, side.cell)
    nodes = {port: "Y" if port == side.output else port for port in ports}
    name = f"{side.cell}_as_inverter_ports"
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join([f"* {side.cell} with its output {side.output} named Y", f".include {Path(netlist).resolve()}",
                               f".subckt {name} A Y VDD VSS", instance("x0", side.cell, ports, nodes), f".ends {name}", ""]))
    return path, name


def run_fo4(job):
    side, corner, netlist, folder = job
    folder = fresh(folder)
    path, name = wrapped(side, netlist, folder)
    simulate = fo4_bench()
    try:
        found = simulate(path, name, corner["vdd"], model_lines(corner), folder, True)
    except Exception as error:
        raise ComparisonError(f"the FO4 bench failed on {side.cell}: {type(error).__name__}: {error}") from None
    delays = {}
    for edge in ("rise", "fall"):
        value = getattr(found, edge, None)
        if not isinstance(value, float) or not math.isfinite(value):
            raise ComparisonError(f"the FO4 bench gave {side.cell} no {edge} delay, but {value!r}")
        delays[edge] = value
    return delays


def run(job):
    started = time.monotonic()
    kind, rest = job
    result = {"bench": run_bench, "calibrate": run_bench, "leakage": run_leakage, "fo4": run_fo4}[kind](rest)
    return result, time.monotonic() - started


# Figures and table

def mean(values):
    values = list(values)
    if not values:
        raise ComparisonError("a mean of no values")
    return math.fsum(values) / len(values)


def side_figures(pair, size, leakage, bench, fo4):
    """Every figure of one side, in table units."""
    width, height = size
    figures = {"area": width * height, "height": height, "width": width, "leakage": mean(leakage) * 1e12}
    if pair.delay:
        if bench is None or (pair.delay == "fo4" and fo4 is None):
            raise ComparisonError(f"{pair.atoll.cell} against {pair.kit.cell}: a delay run is missing")
        delays = fo4 if pair.delay == "fo4" else bench["delay"]
        figures |= {"delay_rise": delays["rise"] * 1e12, "delay_fall": delays["fall"] * 1e12,
                    "delay": mean(delays.values()) * 1e12, "input": mean(bench["input"].values()) * 1e15,
                    "energy": mean(bench["energy"].values()) * 1e15}
    return figures


def rows_of(pair, figures):
    """(label, ATOLL, kit) rows of one pair; the values stay numbers."""
    atoll, kit = figures
    method = {"fo4": "FO4 delay", "loaded": "Loaded delay"}.get(pair.delay)
    labels = [("area", "Area (um²)"), ("height", "Height (um)"), ("width", "Width (um)")]
    if method:
        labels += [("delay_rise", f"{method}, output rising (ps)"), ("delay_fall", f"{method}, output falling (ps)"),
                   ("delay", f"{method}, mean (ps)"), ("input", "Input capacitance, data input (fF)"),
                   ("energy", "Energy per transition (fJ)")]
    labels.append(("leakage", "Leakage (pW)"))
    rows = []
    for key, label in labels:
        for side, found in ((pair.atoll, atoll), (pair.kit, kit)):
            if key not in found:
                raise ComparisonError(f"{side.cell} has no figure {key}")
            value = found[key]
            if key == "leakage" and abs(value) < LEAKAGE_FLOOR:
                continue
            if not math.isfinite(value) or value <= 0:
                raise ComparisonError(f"{side.cell}: {label} came out as {value:g}, which is not a figure")
        rows.append((label, atoll[key], kit[key]))
    return rows


def significant(value, digits=3):
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def formatted(label, value):
    if label.startswith("Leakage") and abs(value) < LEAKAGE_FLOOR:
        return f"< {LEAKAGE_FLOOR:g}"
    return f"{value:.2f}" if label.endswith("(um)") or label.endswith("(um²)") else significant(value)


def ratio(label, atoll, kit):
    """ATOLL over kit, as a bound where one leakage is below the floor."""
    low = [label.startswith("Leakage") and abs(value) < LEAKAGE_FLOOR for value in (atoll, kit)]
    if all(low):
        return "both below the floor"
    if low[0]:
        return f"< {significant(LEAKAGE_FLOOR / kit, 2)}"
    if low[1]:
        return f"> {significant(atoll / LEAKAGE_FLOOR, 2)}"
    return significant(atoll / kit)


def table_rows(blocks, corners):
    """Text of every row: a heading row per block, then figure, ATOLL, kit and ratio."""
    atoll, kit = corners
    rows = [("Corner", *(f"{corner['name']}, {corner['temp']} C" for corner in corners), ""),
            ("Supply (V)", significant(atoll["vdd"]), significant(kit["vdd"]), significant(atoll["vdd"] / kit["vdd"])),
            (f"Load of the loaded bench, {FANOUT} × inv_1 input (fF)", significant(atoll["load"] * 1e15),
             significant(kit["load"] * 1e15), significant(atoll["load"] / kit["load"]))]
    for pair, figures in blocks:
        rows.append(("Cell", *(f"``{side.cell}``" + (f" ({side.arc})" if side.arc else "") for side in (pair.atoll, pair.kit)), ""))
        for label, atoll, kit in rows_of(pair, figures):
            rows.append((label, formatted(label, atoll), formatted(label, kit), ratio(label, atoll, kit)))
    return rows


def render(rows):
    lines = [f".. Generated by {COMMAND}; do not edit", "", ".. list-table::", "   :header-rows: 1",
             "   :widths: 34 26 26 14", "", "   * - Figure", "     - ATOLL", "     - Kit", "     - ATOLL/kit"]
    for row in rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}".rstrip() for cell in row[1:]]
    return "\n".join(lines) + "\n"


def plain(rows):
    header = [("Figure", "ATOLL", "Kit", "ATOLL/kit")]
    rows = [tuple(cell.replace("``", "") for cell in row) for row in header + rows]
    widths = [max(len(row[k]) for row in rows) for k in range(4)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


# Command

def override(table, choices):
    """Pairs with some kit cells replaced, from ATOLL_CELL=KIT_CELL choices."""
    for choice in choices:
        atoll, _, kit = choice.partition("=")
        found = [pair for pair in table if pair.atoll.cell == atoll]
        if not kit or not found:
            raise ComparisonError(f"--kit-cell {choice} names no ATOLL cell of the table with a kit cell")
        found[0].kit = replace(found[0].kit, cell=kit)
    return table


def plan(table, libraries, netlists, work):
    """The first runs: leakage, FO4 and each inv_1's input capacitance with four inv_1 loads."""
    jobs = {}
    for pair in table:
        for key, side in (("atoll", pair.atoll), ("kit", pair.kit)):
            library = libraries[key]
            jobs[side.cell, "leakage"] = ("leakage", (side, library.corner, netlists[side.cell], work / side.cell / "leakage"))
            if pair.delay == "fo4":
                jobs[side.cell, "fo4"] = ("fo4", (side, library.corner, netlists[side.cell], work / side.cell / "fo4"))
    for key, library in libraries.items():
        side = Side(library.inverter, "A to Y", "A", "Y", inverting("A"))
        netlist = netlists[library.inverter]
        jobs[key, "calibrate"] = ("calibrate", (side, library.corner, netlist, library.inverter, netlist, FANOUT,
                                                work / library.inverter / "calibrate"))
    return jobs


def benches(table, libraries, netlists, work, loads):
    jobs = {}
    for pair in table:
        if not pair.delay:
            continue
        for key, side in (("atoll", pair.atoll), ("kit", pair.kit)):
            library = libraries[key]
            jobs[side.cell, "bench"] = ("bench", (side, library.corner, netlists[side.cell], library.inverter,
                                                  netlists[library.inverter], loads[key], work / side.cell / "bench"))
    return jobs


def simulate_all(table, libraries, netlists, work, jobs):
    """Every run in a pool; the loaded benches start once both inv_1 calibrations are done."""
    pending, results, loads = plan(table, libraries, netlists, work), {}, {}
    total = len(pending) + sum(2 for pair in table if pair.delay)
    done = 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        running = {pool.submit(run, job): name for name, job in pending.items()}
        try:
            while running:
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    name = running.pop(future)
                    result, seconds = future.result()
                    results[name] = result
                    done += 1
                    print(f"  [{done}/{total}] {' '.join(name)}: {seconds:.1f} s", flush=True)
                    if name[1] == "calibrate":
                        capacitance = mean(result["input"].values())
                        loads[name[0]] = FANOUT * capacitance
                        print(f"  {libraries[name[0]].inverter} input {capacitance * 1e15:.3f} fF, so the loaded bench "
                              f"carries {loads[name[0]] * 1e15:.3f} fF", flush=True)
                        if len(loads) == len(libraries):
                            for later, job in benches(table, libraries, netlists, work, loads).items():
                                running[pool.submit(run, job)] = later
        except BaseException:
            for future in running:
                future.cancel()
            raise
    return results, loads


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--kit-cell", action="append", default=[], metavar="ATOLL_CELL=KIT_CELL",
                        help="compare with another kit cell of the same pins")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        table = override(pairs(), args.kit_cell)
        found = libraries()

        # Read the sizes
        sizes = {}
        for pair in table:
            for key, side in (("atoll", pair.atoll), ("kit", pair.kit)):
                sizes[side.cell] = lef_size(found[key].lef, side.cell)

        # Extract every cell
        cells = list(dict.fromkeys([side.cell for pair in table for side in (pair.atoll, pair.kit)]
                                   + [library.inverter for library in found.values()]))
        print(f"comparison: extracting {len(cells)} cells", flush=True)
        netlists = extract(cells, to=args.extracted, logs=args.work / "extract", jobs=args.jobs)
        for pair in table:
            for side in (pair.atoll, pair.kit):
                check_pins(side, netlist_ports(netlists[side.cell], side.cell))
        if any(pair.delay == "fo4" for pair in table):
            fo4_bench()

        # Simulate
        print(f"comparison: {len(table)} pairs on {args.jobs} processes, runs in {args.work}", flush=True)
        results, loads = simulate_all(table, found, netlists, args.work, args.jobs)
        raw = {" ".join(name): result for name, result in sorted(results.items())}
        (args.work / "results.json").write_text(json.dumps(raw, indent=1))

        # Gather the figures
        blocks = []
        for pair in table:
            figures = []
            for side in (pair.atoll, pair.kit):
                figures.append(side_figures(pair, sizes[side.cell], results[side.cell, "leakage"],
                                            results.get((side.cell, "bench")), results.get((side.cell, "fo4"))))
            blocks.append((pair, figures))
        rows = table_rows(blocks, [dict(found[key].corner, load=loads[key]) for key in ("atoll", "kit")])
    except CharacteriseError as error:
        print(f"comparison: error: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(render(rows))
    print(plain(rows))
    print(f"comparison: wrote {args.out} in {time.monotonic() - started:.1f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
