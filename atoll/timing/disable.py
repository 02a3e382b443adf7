"""Second simulation of the tri-state disable arcs"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import characterise

ROOT = Path(__file__).resolve().parents[2]
CELL = "atoll_tinv_1"
PORTS = ["A", "EN", "Y", "VDD", "VSS"]
LIBERTY = ROOT / "lib/atoll_tt_3p30V_25C.lib"
NETLIST = ROOT / "build/extracted" / f"{CELL}.spice"
LIMITS = ROOT / "signoff/atoll.limits.toml"
WORK = ROOT / "build/disable"
CORNER = "tt"

TIMEOUT = 300

# Table point and units
POINT = (2, 2)
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}
AXES = ("input_net_transition", "total_output_net_capacitance")

# Disable definition: Y held at half the supply, the current into Y from nine tenths to a tenth
HOLD_SHARE = 0.5
HIGH, LOW = 0.9, 0.1
SLEW_SPAN = 0.8 - 0.2
START = 1e-9
SETTLE = 3e-9
STEP = 1e-12

# Edges: the rail A is tied to, and the sense in which the current runs towards zero
# A cell that drove Y low sinks current from the holding source (a negative current), so that
# current rises towards zero; one that drove Y high sources it, and its current falls.
EDGES = {
    "rise": {"a": "vdd", "towards_zero": "rise", "sign": -1},
    "fall": {"a": "vss", "towards_zero": "fall", "sign": 1},
}

# Figures compared, in their order
MEANINGS = {
    "rise": "Y low to Z, delay",
    "fall": "Y high to Z, delay",
    "rise_transition": "Y low to Z, 90-10 %",
    "fall_transition": "Y high to Z, 90-10 %",
}

# Agreement limits
SHARE = 0.02
FLOOR = 2e-12


class DisableError(Exception):
    pass


# Read the Liberty

def block(text, header, what):
    """Body of the first group whose header matches, by matching braces."""
    found = re.search(header + r"\s*\{", text)
    if not found:
        raise DisableError(f"no {what}")
    return group_body(text, found.end(), what)


def group_body(text, start, what):
    depth = 1
    for brace in re.finditer(r"[{}]", text[start:]):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[start:start + brace.start()]
    raise DisableError(f"{what} is not closed")


def attribute(text, name, what):
    found = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.M)
    if not found:
        raise DisableError(f"{what} states no {name}")
    return found.group(1).strip()


def numbers(text, what):
    try:
        values = [float(field) for field in text.replace('"', "").split(",")]
    except ValueError:
        raise DisableError(f"{what} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise DisableError(f"{what} holds a value that is not finite")
    return values


def table_entry(library, timing, name):
    """Slew, load and value at POINT of one table, in the Liberty's units."""
    where = f"table {name} of {CELL} pin Y three_state_disable"
    found = re.search(rf"\b{name}\s*\(\s*(\w+)\s*\)\s*\{{", timing)
    if not found:
        raise DisableError(f"no {where}")
    body = group_body(timing, found.end(), where)
    template = block(library, rf"lu_table_template\s*\(\s*{found.group(1)}\s*\)", f"template {found.group(1)}")
    axes = (attribute(template, "variable_1", "template"), attribute(template, "variable_2", "template"))
    if axes != AXES:
        raise DisableError(f"{where} has axes {', '.join(axes)}, not {', '.join(AXES)}")

    # Read the axes and the values
    parts = {}
    for key in ("index_1", "index_2", "values"):
        part = re.search(rf"\b{key}\s*\((.*?)\)\s*;", body, re.S)
        if not part:
            raise DisableError(f"{where} has no {key}")
        parts[key] = part.group(1).replace("\\\n", " ")
    slews, loads = numbers(parts["index_1"], f"{where} index_1"), numbers(parts["index_2"], f"{where} index_2")
    rows = [numbers(row, f"{where} values") for row in re.findall(r'"([^"]*)"', parts["values"])]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise DisableError(f"{where} is not {len(slews)} by {len(loads)}")
    if len(slews) <= POINT[0] or len(loads) <= POINT[1]:
        raise DisableError(f"{where} has no entry [{POINT[0]}][{POINT[1]}]")
    return slews[POINT[0]], loads[POINT[1]], rows[POINT[0]][POINT[1]]


def read_liberty(path, corner):
    """Slew, load and both disable delays and transitions at POINT, in seconds and farads."""
    try:
        library = re.sub(r"/\*.*?\*/", "", Path(path).read_text(), flags=re.S)
    except OSError as error:
        raise DisableError(f"cannot read Liberty {path}: {error.strerror}") from None

    # Check the units and conditions
    time_unit = attribute(library, "time_unit", f"Liberty {path}")
    load_unit = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", library)
    if time_unit not in TIME_UNITS or not load_unit or load_unit.group(1).lower() not in LOAD_UNITS:
        raise DisableError(f"Liberty {path} has units the check does not know")
    seconds, farads = TIME_UNITS[time_unit], LOAD_UNITS[load_unit.group(1).lower()]
    for name, wanted in (("nom_voltage", corner["vdd"]), ("nom_temperature", corner["temp"])):
        stated = numbers(attribute(library, name, f"Liberty {path}"), name)[0]
        if stated != wanted:
            raise DisableError(f"Liberty {path} has {name} {stated:g}, not the {CORNER} corner's {wanted:g}")

    # Find the disable group of pin Y
    cell = block(library, rf"\bcell\s*\(\s*\"?{CELL}\"?\s*\)", f"cell {CELL} in Liberty {path}")
    pin = block(cell, r"\bpin\s*\(\s*\"?Y\"?\s*\)", f"pin Y of {CELL} in Liberty {path}")
    found = []
    for header in re.finditer(r"\btiming\s*\(\s*\)\s*\{", pin):
        timing = group_body(pin, header.end(), "timing group")
        if re.search(r"timing_type\s*:\s*three_state_disable\s*;", timing):
            found.append(timing)
    if len(found) != 1:
        raise DisableError(f"Liberty {path} has {len(found)} three_state_disable groups on {CELL} pin Y, not 1")
    if attribute(found[0], "related_pin", "the three_state_disable group") != "EN":
        raise DisableError(f"the three_state_disable group of {CELL} pin Y is not related to EN")

    # Read the delay and transition tables
    slew, load, rise = table_entry(library, found[0], "cell_rise")
    entries = {"rise": rise}
    for key, name in (("fall", "cell_fall"), ("rise_transition", "rise_transition"), ("fall_transition", "fall_transition")):
        other_slew, other_load, entries[key] = table_entry(library, found[0], name)
        if (other_slew, other_load) != (slew, load):
            raise DisableError(f"{name} and cell_rise of {CELL} pin Y disable have different axes")
    return {"slew": slew * seconds, "load": load * farads, **{key: value * seconds for key, value in entries.items()}}


# Read the corner, kit and netlist

def read_corner(path=LIMITS):
    """The tt corner of the limits file, with the kit's models loaded as the characteriser loads them."""
    try:
        return characterise.corner_of(CORNER, path)
    except characterise.CharacteriseError as error:
        raise DisableError(str(error)) from None


def check_netlist(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DisableError(f"cannot read netlist {path}: {error.strerror}") from None
    header = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if not header or header.group(1).split() != PORTS:
        raise DisableError(f"netlist {path} has no subcircuit {CELL} with ports {' '.join(PORTS)}")


# Write the deck

def deck(netlist, corner, slew, load):
    """Both disable edges on two copies of the cell, each with Y held by its own source, and EN falling once."""
    vdd, ramp = corner["vdd"], slew / SLEW_SPAN
    try:
        models = characterise.model_lines(corner)
    except characterise.CharacteriseError as error:
        raise DisableError(str(error)) from None
    lines = [
        f"* {CELL} disable arcs at {CORNER}, slew {slew * 1e9:g} ns, load {load * 1e15:g} fF",
        *models,
        f".include {Path(netlist).resolve()}",
        f"vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"ven en 0 pwl(0 {vdd} {START:.6g} {vdd} {START + ramp:.9g} 0)",
    ]

    # Add one cell, load and holding source for each edge
    for edge, setting in EDGES.items():
        lines += [
            f"x{edge} {setting['a']} en y{edge} vdd vss {CELL}",
            f"c{edge} y{edge} 0 {load:.6g}",
            f"vhold{edge} y{edge} 0 {HOLD_SHARE * vdd:.6g}",
        ]

    # Measure from EN at half supply to the last crossing of each share
    # The shares rest on the enabled current, which only a control block can carry into a measure.
    lines += [".control", f"tran {STEP:g} {START + ramp + SETTLE:.9g} 0 {STEP:g}"]
    for edge, setting in EDGES.items():
        sense = setting["towards_zero"]
        lines += [
            f"meas tran {edge}_enabled find i(vhold{edge}) at={START:.6g}",
            f"let {edge}_high = {HIGH:g} * {edge}_enabled",
            f"let {edge}_low = {LOW:g} * {edge}_enabled",
            f"meas tran {edge}_delay trig v(en) val={vdd / 2:.6g} fall=1 "
            f"targ i(vhold{edge}) val=$&{edge}_low {sense}=last",
            f"meas tran {edge}_transition trig i(vhold{edge}) val=$&{edge}_high {sense}=last "
            f"targ i(vhold{edge}) val=$&{edge}_low {sense}=last",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


# Run ngspice

def run_ngspice(folder, text):
    """Run the deck in an empty folder with the characteriser's start-up file."""
    folder = Path(folder)
    try:
        characterise.fresh_folder(folder)
    except characterise.CharacteriseError as error:
        raise DisableError(str(error)) from None
    (folder / "disable.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    try:
        done = subprocess.run(["ngspice", "-b", "disable.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise DisableError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise DisableError(f"ngspice in {folder} took longer than {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "disable.log").write_text(log)
    if done.returncode != 0:
        errors = re.findall(r"^.*\berror\b.*$", log, re.M | re.I)
        reason = errors[0].strip() if errors else "no error line"
        raise DisableError(f"ngspice failed in {folder} with exit status {done.returncode}: {reason}")
    return log


def read_measures(log):
    """Delays, transitions and enabled currents of both edges from ngspice's log, each printed exactly once."""
    failed = re.findall(r"^\s*\.?meas\S*\s+\S+\s+(\S+).*\bfailed!", log, re.M | re.I)
    errors = [line.strip() for line in re.findall(r"^\s*error\b.*$", log, re.M | re.I)]
    if failed:
        raise DisableError(f"ngspice could not measure {', '.join(failed)}" + (f" ({errors[0]})" if errors else ""))
    if errors:
        raise DisableError(f"ngspice reported: {errors[0]}")
    values = {}
    for edge in EDGES:
        for name in (f"{edge}_enabled", f"{edge}_delay", f"{edge}_transition"):
            found = re.findall(rf"^[ \t]*{name}[ \t]*=[ \t]*(\S*)", log, re.M)
            if len(found) != 1:
                raise DisableError(f"ngspice printed {name} {len(found)} times, not once")
            values[name] = numbers(found[0], f"ngspice's {name} = {found[0]}")[0]

        # Refuse a cell that does not drive Y the way its edge starts
        enabled = values[f"{edge}_enabled"]
        if enabled * EDGES[edge]["sign"] <= 0:
            wanted = "sink" if EDGES[edge]["sign"] < 0 else "source"
            raise DisableError(f"the enabled cell of the {edge} edge drives {enabled * 1e6:.4g} uA into Y, "
                               f"where it must {wanted} current")
    figures = {edge: values[f"{edge}_delay"] for edge in EDGES} | {f"{edge}_transition": values[f"{edge}_transition"] for edge in EDGES}
    return figures, {edge: values[f"{edge}_enabled"] for edge in EDGES}


def simulate(netlist, corner, slew, load, work=WORK):
    log = run_ngspice(work, deck(netlist, corner, slew, load))
    return read_measures(log)


# Compare the table with the simulation

def limit(second):
    return max(SHARE * abs(second), FLOOR)


def compare(table, second):
    """Rows of (figure, table s, second s, limit s, agrees)."""
    rows = []
    for figure in [key for key in MEANINGS if key in second]:
        difference = table[figure] - second[figure]
        allowed = limit(second[figure])
        rows.append((figure, table[figure], second[figure], allowed, math.isfinite(difference) and abs(difference) <= allowed))
    return rows


def disagreeing(rows):
    """Figures that disagree, in the order of the rows."""
    return [figure for figure, *_, agrees in rows if not agrees]


def report(rows):
    lines = [f"{'figure':<17}{'meaning':<22}{'table ns':>10}{'second ns':>11}{'difference':>12}{'limit':>8}  verdict"]
    for figure, table, second, allowed, agrees in rows:
        lines.append(f"{figure:<17}{MEANINGS[figure]:<22}{table * 1e9:>10.5f}{second * 1e9:>11.5f}"
                     f"{(table - second) * 1e9:>+12.5f}{allowed * 1e9:>8.4f}  {'agrees' if agrees else 'DISAGREES'}")
    values = {figure: (table, second) for figure, table, second, *_ in rows}
    for kind, rise, fall in (("delay", "rise", "fall"), ("transition", "rise_transition", "fall_transition")):
        if rise in values and fall in values:
            lines.append(f"{kind} rise minus fall: table {(values[rise][0] - values[fall][0]) * 1e9:+.5f} ns, "
                         f"second {(values[rise][1] - values[fall][1]) * 1e9:+.5f} ns")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Check the disable delays and transitions of {CELL} in the Liberty "
                                                 "with a second simulation of the extracted netlist.")
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    try:
        corner = read_corner()
        table = read_liberty(args.lib, corner)
        check_netlist(args.netlist)
        print(f"{CELL} three_state_disable EN to Y at slew {table['slew'] * 1e9:g} ns, load {table['load'] * 1e12:g} pF, "
              f"{CORNER} {corner['vdd']} V {corner['temp']} C", flush=True)
        print(f"simulating {args.netlist} in {args.work}, Y held at {HOLD_SHARE * corner['vdd']:g} V", flush=True)
        second, enabled = simulate(args.netlist, corner, table["slew"], table["load"], args.work)
    except DisableError as error:
        print(f"disable check cannot run: {error}", flush=True)
        return 2
    rows = compare(table, second)
    print(f"current into Y before EN falls: {enabled['rise'] * 1e6:.2f} uA (rise, Y was low), "
          f"{enabled['fall'] * 1e6:.2f} uA (fall, Y was high)", flush=True)
    print(report(rows), flush=True)
    failed = disagreeing(rows)
    if failed:
        names = failed[0] if len(failed) == 1 else f"{', '.join(failed[:-1])} and {failed[-1]}"
        print(f"disable check FAILED: {names} {'disagrees' if len(failed) == 1 else 'disagree'}", flush=True)
        return 1
    print("disable check passed: both delays and both transitions agree", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
