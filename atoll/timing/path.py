"""Whole-path delay check"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise
from .verilog import VerilogError, arguments, read_table, simple
from .verilog import read_liberty as parse_liberty

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "lib/atoll_tt_3p30V_25C.lib"
EXTRACTED = ROOT / "build/extracted"
LIMITS = ROOT / "signoff/atoll.limits.toml"
WORK = ROOT / "build/path"
CORNER = "tt"
COMMAND = "python -m atoll.timing.path"
DESIGN = "atoll_path"
TIMEOUT = 300

# Path point: a table slew on the first input and a table load on the last output
SLEW = 0.5e-9
LOAD = 15e-15

# Agreement limits: the path as a share of the simulated path delay; the first stage, which alone
# sees the straight ramp, against a lookup of its table, for OpenSTA and for ngspice
# ngspice's limit is wide enough for the buffer's input not being a plain capacitor, and tight
# enough to catch a doubled delay or a rise read as a fall (the inverter's differ by half).
SHARE = 0.05
LOOKUP_SHARE = 0.01
FIRST_STAGE_SHARE = 0.10

# Units and thresholds the comparison assumes
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}
THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
}

# Transient: each measured edge follows the side inputs' change by one step, and every net must be
# within SETTLED of the supply from its rail before and after each edge
STEP = characterise.STEP
SETTLED = 0.1
TIME_STEP = 10e-12
MAX_STEP = 100e-12


class PathError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    output: str
    inverting: bool
    held: tuple = ()
    following: tuple = ()
    input: str = "A"


# The chain, first input to last output
# A held pin sits at 1; a following pin sits at the level its stage's A moves to, which lets Q move.
STAGES = (
    Stage("u1", "atoll_inv_1", "Y", True),
    Stage("u2", "atoll_buf_1", "Y", False),
    Stage("u3", "atoll_tinv_1", "Y", True, held=("EN",)),
    Stage("u4", "atoll_c2_1", "Q", False, following=("B",)),
    Stage("u5", "atoll_c2r_1", "Q", False, held=("RESET_B",), following=("B",)),
)
NETS = ("in", "n1", "n2", "n3", "n4", "out")

# Input edges in the order the transient makes them, from an input at 0
EDGES = ("rise", "fall")
MARKS = {"rise": "^", "fall": "v"}


def other(edge):
    return "fall" if edge == "rise" else "rise"


def net_edges(first):
    """The edge on each net of the chain for an edge on its input."""
    edges = [first]
    for stage in STAGES:
        edges.append(other(edges[-1]) if stage.inverting else edges[-1])
    return edges


def side_nets():
    return [(stage, pin, f"{stage.instance}_{pin.lower()}") for stage in STAGES for pin in stage.held + stage.following]


def side_level(stage, pin, edge):
    """Level of a side pin while the path's input makes this edge."""
    if pin in stage.held:
        return 1
    number = STAGES.index(stage)
    return 1 if net_edges(edge)[number] == "rise" else 0


# Read the Liberty

def lookup(table, slew, load):
    """Bilinear interpolation of a delay table, extrapolating from the nearest pair of entries."""
    slews, loads, rows = table

    def bracket(axis, value):
        k = min(max(int(np.searchsorted(axis, value)) - 1, 0), len(axis) - 2)
        return k, (value - axis[k]) / (axis[k + 1] - axis[k])

    i, u = bracket(slews, slew)
    j, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def read_liberty(path, corner):
    """Units, the first stage's delay tables and its load's capacitance, checked against the corner."""
    try:
        library = parse_liberty(path)
        return liberty_figures(library, path, corner)
    except VerilogError as error:
        raise PathError(f"cannot read Liberty {path}: {error}") from None


def numeric(group, name, where):
    """One simple attribute that must be a number."""
    text = simple(group, name, where)
    if text is None:
        raise PathError(f"{where} states no {name}")
    try:
        value = float(text)
    except ValueError:
        raise PathError(f"{where}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PathError(f"{where}: {name} '{text}' is not finite")
    return value


def only(groups, what):
    if len(groups) != 1:
        raise PathError(f"{len(groups)} {what}, not 1")
    return groups[0]


def liberty_figures(library, path, corner):
    where = f"Liberty {path}"

    # Check the units, thresholds and conditions
    time_unit = simple(library, "time_unit", where)
    load_unit = [word.strip().lower() for word in arguments(library, "capacitive_load_unit", where) or []]
    if time_unit not in TIME_UNITS or len(load_unit) != 2 or load_unit[0] != "1" or load_unit[1] not in LOAD_UNITS:
        raise PathError(f"{where} has units the check does not know")
    for name, wanted in THRESHOLDS.items():
        stated = numeric(library, name, where)
        if stated != wanted:
            raise PathError(f"{where} has {name} {stated:g}, not the {wanted} % the deck assumes")
    for name, wanted in (("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])):
        stated = numeric(library, name, where)
        if stated != wanted:
            raise PathError(f"{where} has {name} {stated:g}, not the {CORNER} corner's {wanted:g}")

    # Read the first stage's tables and the capacitance of the pin it drives
    first, second = STAGES[0], STAGES[1]
    templates = {group.names[0]: group for group in library.children("lu_table_template") if len(group.names) == 1}

    def pin_of(stage, pin):
        cell = only([group for group in library.children("cell") if group.names == [stage.cell]], f"cells {stage.cell} in {where}")
        return only([group for group in cell.children("pin") if group.names == [pin]], f"pins {pin} of {stage.cell}")

    what = f"{first.cell} {first.input} to {first.output}"
    timing = only([group for group in pin_of(first, first.output).children("timing")
                   if simple(group, "related_pin", what) == first.input], f"timing groups of {what} in {where}")
    tables = {}
    for edge in EDGES:
        table = read_table(only(timing.children(f"cell_{edge}"), f"cell_{edge} tables of {what}"), templates, what)
        tables[edge] = (table.slews, table.loads, table.values)
    loaded = pin_of(second, second.input)
    capacitance = {edge: numeric(loaded, f"{edge}_capacitance", f"pin {second.input} of {second.cell}") for edge in EDGES}
    return {"time": TIME_UNITS[time_unit], "load": LOAD_UNITS[load_unit[1]], "tables": tables, "capacitance": capacitance}


def first_stage_lookup(liberty, edge):
    """The first stage's table delay, in seconds, for an edge on the path's input."""
    out_edge = net_edges(edge)[1]
    load = liberty["capacitance"][out_edge]
    delay = lookup(liberty["tables"][out_edge], SLEW / liberty["time"], load)
    return delay * liberty["time"], load * liberty["load"]


# Write the netlist and the OpenSTA script

def verilog():
    sides = [net for _, _, net in side_nets()]
    lines = [f"// Generated by {COMMAND}", f"module {DESIGN} ({', '.join([NETS[0], *sides, NETS[-1]])});",
             f"  input {', '.join([NETS[0], *sides])};", f"  output {NETS[-1]};", f"  wire {', '.join(NETS[1:-1])};"]
    for number, stage in enumerate(STAGES):
        pins = [(stage.input, NETS[number])]
        pins += [(pin, net) for owner, pin, net in side_nets() if owner is stage]
        pins.append((stage.output, NETS[number + 1]))
        lines.append(f"  {stage.cell} {stage.instance} ({', '.join(f'.{pin}({net})' for pin, net in pins)});")
    return "\n".join(lines + ["endmodule", ""])


def sta_script(liberty_path, liberty):
    """Both input edges, each with the side inputs set for it by case analysis."""
    lines = [f"# Generated by {COMMAND}", "set sta_preset_clear_arcs_enabled 1",
             f"read_liberty {Path(liberty_path).resolve()}", "read_verilog path.v", f"link_design {DESIGN}",
             f"set_input_transition {SLEW / liberty['time']:.6g} [get_ports {NETS[0]}]",
             f"set_load {LOAD / liberty['load']:.6g} [get_ports {NETS[-1]}]"]
    # Hold the side inputs as a user's script would, by case analysis alone
    # OpenSTA still takes the slew of an output as the worst over every arc into it, those from a
    # pin held constant included, so the check leaves those arcs enabled and reports what it gets.
    for edge in EDGES:
        lines += [f"set_case_analysis {side_level(stage, pin, edge)} [get_ports {net}]" for stage, pin, net in side_nets()]
        lines += [f'puts "path {edge}"',
                  f"report_checks -unconstrained -{edge}_from [get_ports {NETS[0]}] -to [get_ports {NETS[-1]}] "
                  f"-fields {{slew input_pins}} -digits 5"]
    return "\n".join(lines + ['puts "path end"', ""])


# Run OpenSTA and read its report

def run_sta(folder, liberty_path, liberty):
    folder = Path(folder)
    (folder / "path.v").write_text(verilog())
    (folder / "path.tcl").write_text(sta_script(liberty_path, liberty))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "path.tcl"], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise PathError("sta is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"sta in {folder} took longer than {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "sta.out").write_text(log)
    if done.returncode != 0:
        raise PathError(f"sta failed in {folder} with exit status {done.returncode}")
    return log


ROW = re.compile(r"^\s*((?:-?\d+\.\d+\s+){2,})([\^v])\s+(\S+)\s+\((\S+)\)\s*$")


def expected_pins():
    pins = [NETS[0]]
    for stage in STAGES:
        pins += [f"{stage.instance}/{stage.input}", f"{stage.instance}/{stage.output}"]
    return pins + [NETS[-1]]


def read_sta(log, scale):
    """{edge: arrival in seconds at each net} from OpenSTA's two path reports."""
    problems = re.findall(r"^(?:Error|Warning)\b.*$", log, re.M)
    if problems:
        raise PathError(f"sta reported: {problems[0]}")
    if not re.search(r"^path end$", log, re.M):
        raise PathError("sta stopped before the end of its script")
    arrivals = {}
    for edge in EDGES:
        found = re.search(rf"^path {edge}$(.*?)^path (?:rise|fall|end)$", log, re.M | re.S)
        if not found:
            raise PathError(f"sta printed no report for the {edge} at {NETS[0]}")
        report = found.group(1)
        if "No paths found" in report:
            raise PathError(f"sta found no path from {NETS[0]} {edge} to {NETS[-1]}")
        if not re.search(rf"^Startpoint: {NETS[0]} \(input port\)", report, re.M) or \
                not re.search(rf"^Endpoint: {NETS[-1]} \(output port\)", report, re.M):
            raise PathError(f"sta's report for the {edge} does not run from port {NETS[0]} to port {NETS[-1]}")

        # Read each pin's arrival and check its edge
        rows = [ROW.match(line) for line in report.splitlines()]
        rows = [row for row in rows if row]
        pins = [row.group(3) for row in rows]
        if pins != expected_pins():
            raise PathError(f"sta's report for the {edge} runs through {' '.join(pins) or 'no pin'}, "
                            f"not {' '.join(expected_pins())}")
        # Each stage's A carries its input net's edge, its output its output net's
        edges = net_edges(edge)
        wanted = [MARKS[edges[0]]] + [MARKS[edges[number // 2]] for number in range(1, 2 * len(STAGES) + 1)]
        wanted.append(MARKS[edges[-1]])
        marks = [row.group(2) for row in rows]
        if marks != wanted:
            raise PathError(f"sta's report for the {edge} has edges {''.join(marks)}, not {''.join(wanted)}")
        times = [float(row.group(1).split()[-1]) * scale for row in rows]
        total = re.search(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", report, re.M)
        if not total or abs(float(total.group(1)) * scale - times[-1]) > 1e-6 * scale:
            raise PathError(f"sta's report for the {edge} has no data arrival time that matches its last pin")
        arrivals[edge] = [times[0]] + times[2::2]
    return arrivals


# Write the deck and run ngspice

def timeline():
    """{edge: time of the input's half swing}, each one step after the side inputs change."""
    return {edge: (2 * number + 2) * STEP for number, edge in enumerate(EDGES)}


def start_levels():
    """Level of each net before the first edge."""
    levels = [0 if EDGES[0] == "rise" else 1]
    for stage in STAGES:
        levels.append(1 - levels[-1] if stage.inverting else levels[-1])
    return levels


def deck(corner, netlists, ports):
    """The chain of extracted netlists, driven with both input edges."""
    vdd, edges_at = corner["vdd"], timeline()
    stop = max(edges_at.values()) + STEP
    try:
        models = characterise.model_lines(corner)
    except characterise.CharacteriseError as error:
        raise PathError(str(error)) from None
    lines = [f"* {DESIGN} at {CORNER}: {' '.join(stage.cell for stage in STAGES)}, slew {SLEW * 1e9:g} ns, load {LOAD * 1e15:g} fF",
             *models, *[f".include {Path(netlists[cell]).resolve()}" for cell in dict.fromkeys(s.cell for s in STAGES)],
             f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]

    # Connect each stage by its netlist's port order
    for number, stage in enumerate(STAGES):
        nets = {stage.input: NETS[number], stage.output: NETS[number + 1], "VDD": "vdd", "VSS": "vss"}
        nets |= {pin: net for owner, pin, net in side_nets() if owner is stage}
        unknown = [port for port in ports[stage.cell] if port not in nets]
        if unknown or len(ports[stage.cell]) != len(nets):
            raise PathError(f"netlist of {stage.cell} has ports {' '.join(ports[stage.cell])}, "
                            f"not {' '.join(nets)}")
        lines.append(f"x{stage.instance} {' '.join(nets[port] for port in ports[stage.cell])} {stage.cell}")
    lines.append(f"cload {NETS[-1]} 0 {LOAD:.6g}")

    # Drive the input with straight ramps
    events = [(at, 1 if edge == "rise" else 0, SLEW) for edge, at in edges_at.items()]
    lines.append(f"v{NETS[0]} {NETS[0]} 0 {pwl(characterise.pwl_points(start_levels()[0], vdd, events), stop)}")

    # Drive the side inputs with quick edges a step before
    # A following pin starts at its stage's input level, so that the operating point stores that level.
    for stage, pin, net in side_nets():
        start = 1 if pin in stage.held else start_levels()[STAGES.index(stage)]
        moves = [(at - STEP, side_level(stage, pin, edge), characterise.QUICK) for edge, at in edges_at.items()]
        lines.append(f"v{net} {net} 0 {pwl(characterise.pwl_points(start, vdd, moves), stop)}")

    lines += [f".option {characterise.OPTIONS}", ".control", "set wr_singlescale",
              f"tran {TIME_STEP:g} {stop:.9g} 0 {MAX_STEP:g}",
              f"wrdata path.txt {' '.join(f'v({net})' for net in NETS)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def pwl(points, stop):
    points = points + [(stop + 1e-9, points[-1][1])]
    return f"pwl({' '.join(f'{t:.9g} {v:.6g}' for t, v in points)})"


def run_ngspice(folder, text):
    """Run the deck in the folder with the characteriser's start-up file."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "path.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "path.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise PathError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"ngspice in {folder} took longer than {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    errors = re.findall(r"^\s*error\b.*$|simulation\(s\) aborted|timestep too small", log, re.M | re.I)
    if done.returncode != 0 or errors:
        reason = errors[0].strip() if errors else "no error line"
        raise PathError(f"ngspice failed in {folder} with exit status {done.returncode}: {reason}")
    return log


def read_waves(path):
    try:
        return characterise.read_columns(path, 1 + len(NETS))
    except characterise.CharacteriseError as error:
        raise PathError(str(error)) from None


def measure(data, vdd):
    """{edge: half-swing time of each net}, with each net checked at its rail before and after the edge."""
    times, waves = data[0], data[1:]
    ramp, edges_at = characterise.ramp(SLEW), timeline()
    crossings = {}
    for number, (edge, at) in enumerate(edges_at.items()):
        begin = at - ramp / 2
        end = at + STEP - characterise.QUICK
        if times[0] > begin or times[-1] < end:
            raise PathError(f"the waves cover {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, "
                            f"not the {edge} from {begin * 1e9:g} to {end * 1e9:g} ns")
        found = []
        for net, wave, net_edge in zip(NETS, waves, net_edges(edge)):
            rising = net_edge == "rise"

            # Check the stored state before the edge and the new rail after it
            before = float(np.interp(begin, times, wave)) / vdd
            after = float(np.interp(end, times, wave)) / vdd
            if abs(before - (0 if rising else 1)) > SETTLED:
                raise PathError(f"{net} is at {before * vdd:.3g} V before the {edge} at {NETS[0]}, "
                                f"not at the rail it must leave")
            if abs(after - (1 if rising else 0)) > SETTLED:
                raise PathError(f"{net} is at {after * vdd:.3g} V after the {edge} at {NETS[0]}, "
                                f"not at the rail it must reach")
            crossed = characterise.crossing(times, wave, characterise.DELAY_SHARE * vdd, rising, begin)
            if crossed is None or crossed > end:
                raise PathError(f"{net} never crossed half the supply on the {edge} at {NETS[0]}")
            found.append(crossed)
        crossings[edge] = found
    return crossings


# Compare

def compare(sta, spice):
    """{edge: (OpenSTA path s, ngspice path s, error as a share, agrees)}."""
    rows = {}
    for edge in EDGES:
        timed = sta[edge][-1] - sta[edge][0]
        simulated = spice[edge][-1] - spice[edge][0]
        if not (math.isfinite(timed) and math.isfinite(simulated)) or simulated <= 0:
            raise PathError(f"the {edge} path delays are {timed:g} s and {simulated:g} s")
        error = (timed - simulated) / simulated
        rows[edge] = (timed, simulated, error, abs(error) <= SHARE)
    return rows


def check_lookup(liberty, sta):
    """{edge: (table s, OpenSTA s, load F)} of the first stage; refuses an OpenSTA delay off its own table."""
    rows = {}
    for edge in EDGES:
        table, load = first_stage_lookup(liberty, edge)
        timed = sta[edge][1] - sta[edge][0]
        if not abs(timed - table) <= LOOKUP_SHARE * abs(table):
            raise PathError(f"OpenSTA's {STAGES[0].cell} delay on the {edge} is {timed * 1e9:.5f} ns, "
                            f"but its table gives {table * 1e9:.5f} ns at this slew and load")
        rows[edge] = (table, timed, load)
    return rows


def first_stage(lookups, spice):
    """{edge: (table s, ngspice s, error as a share, agrees)} of the first stage."""
    rows = {}
    for edge in EDGES:
        table = lookups[edge][0]
        simulated = spice[edge][1] - spice[edge][0]
        error = (simulated - table) / table
        rows[edge] = (table, simulated, error, math.isfinite(error) and abs(error) <= FIRST_STAGE_SHARE)
    return rows


def missed(rows, stage_rows):
    """Names of the figures that miss their limits."""
    return [f"path {edge}" for edge, (*_, agrees) in rows.items() if not agrees] + \
        [f"{STAGES[0].cell} {edge}" for edge, (*_, agrees) in stage_rows.items() if not agrees]


def report(sta, spice, rows, lookups, stage_rows):
    lines = []
    for edge in EDGES:
        edges = net_edges(edge)
        lines.append(f"{NETS[0]} {edge}: {'stage':<6}{'cell':<14}{'edge':<6}{'OpenSTA ns':>11}{'ngspice ns':>12}{'difference':>12}")
        for number, stage in enumerate(STAGES):
            timed = sta[edge][number + 1] - sta[edge][number]
            simulated = spice[edge][number + 1] - spice[edge][number]
            arrow = f"{MARKS[edges[number]]}{MARKS[edges[number + 1]]}"
            lines.append(f"{'':<{len(NETS[0]) + len(edge) + 2}}{stage.instance:<6}{stage.cell:<14}{arrow:<6}"
                         f"{timed * 1e9:>11.5f}{simulated * 1e9:>12.5f}{(timed - simulated) * 1e9:>+12.5f}")
    lines.append(f"{'figure':<18}{'OpenSTA ns':>11}{'table ns':>10}{'ngspice ns':>12}{'error':>9}{'limit':>8}  verdict")
    for edge, (timed, simulated, error, agrees) in rows.items():
        lines.append(f"{'path ' + edge:<18}{timed * 1e9:>11.5f}{'':>10}{simulated * 1e9:>12.5f}{error * 100:>+8.2f}%"
                     f"{SHARE * 100:>7.0f}%  {'agrees' if agrees else 'MISSES'}")
    for edge, (table, simulated, error, agrees) in stage_rows.items():
        lines.append(f"{STAGES[0].instance + ' on ' + NETS[0] + ' ' + edge:<18}{lookups[edge][1] * 1e9:>11.5f}{table * 1e9:>10.5f}"
                     f"{simulated * 1e9:>12.5f}{error * 100:>+8.2f}%{FIRST_STAGE_SHARE * 100:>7.0f}%  "
                     f"{'agrees' if agrees else 'MISSES'}")
    loads = " and ".join(f"{lookups[edge][2] * 1e12:.5f}" for edge in EDGES)
    lines.append(f"{STAGES[0].instance} is {STAGES[0].cell} at the input slew, loaded by {STAGES[1].cell} pin "
                 f"{STAGES[1].input} ({loads} pF); its error is ngspice's against the table")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare OpenSTA's delay of a five-cell path from the typical Liberty "
                                                 "with an ngspice transient of the same chain of extracted netlists.")
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    started = time.monotonic()
    chain = " > ".join(f"{stage.cell}" + (f" ({', '.join([*(f'{pin}=1' for pin in stage.held), *(f'{pin} as {stage.input}' for pin in stage.following)])})"
                                          if stage.held or stage.following else "") for stage in STAGES)
    try:
        try:
            corner = characterise.corner_of(CORNER, LIMITS)
        except characterise.CharacteriseError as error:
            raise PathError(str(error)) from None
        print(f"whole path at {CORNER}, {corner['vdd']} V, {corner['temp']} C: {chain}", flush=True)
        print(f"input slew {SLEW * 1e9:g} ns (20-80 %), load {LOAD * 1e15:g} fF on {NETS[-1]}", flush=True)
        liberty = read_liberty(args.lib, corner)
        netlists = {stage.cell: args.extracted / f"{stage.cell}.spice" for stage in STAGES}
        try:
            ports = {cell: characterise.netlist_ports(path, cell) for cell, path in netlists.items()}
        except characterise.CharacteriseError as error:
            raise PathError(str(error)) from None

        # Time the path, then simulate the chain
        characterise.fresh_folder(args.work)
        print(f"timing {args.lib} with OpenSTA in {args.work}", flush=True)
        sta = read_sta(run_sta(args.work, args.lib, liberty), liberty["time"])
        lookups = check_lookup(liberty, sta)
        print(f"simulating the chain of {args.extracted}/*.spice in ngspice in {args.work}", flush=True)
        run_ngspice(args.work, deck(corner, netlists, ports))
        spice = measure(read_waves(args.work / "path.txt"), corner["vdd"])
        rows, stage_rows = compare(sta, spice), first_stage(lookups, spice)
    except PathError as error:
        print(f"path check cannot run: {error}", flush=True)
        return 2
    print(report(sta, spice, rows, lookups, stage_rows), flush=True)
    print(f"done in {time.monotonic() - started:.1f} s", flush=True)
    failed = missed(rows, stage_rows)
    if failed:
        print(f"path check FAILED: {', '.join(failed)} {'misses its limit' if len(failed) == 1 else 'miss their limits'}",
              flush=True)
        return 1
    print(f"path check passed: both edges within {SHARE * 100:.0f} % of the simulated path delay", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
