"""SDF against the Liberty"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .verilog import VerilogError, read_liberty, read_table, simple

# Timing types whose delays an SDF IOPATH carries
DELAY_TYPES = ("combinational", "clear", "preset", "three_state_enable", "three_state_disable")
TOKEN = re.compile(r'\s+|(\()|(\))|"([^"]*)"|([^\s()"]+)')
SMALLEST = 1e-6


class SdfError(Exception):
    pass


@dataclass
class Group:
    """One timing group of an output pin, with its delay tables by edge."""

    cell: str
    pin: str
    related: str
    kind: str
    when: str
    sdf_cond: str
    tables: dict = field(default_factory=dict)


@dataclass
class Iopath:
    """One IOPATH of one instance, with its condition and its delay values, each a (min, typ, max) triple."""

    celltype: str
    instance: str
    source: str
    target: str
    cond: str
    values: list

    def edges(self, timed):
        """{edge: triple}, where two values are rise and fall.

        OpenSTA writes one value for an arc that only rises, so one value is the rise where the Liberty
        times a rise, and otherwise each edge that it times."""
        if len(self.values) == 1:
            return {edge: self.values[0] for edge in (["rise"] if "rise" in timed else sorted(timed))}
        return {edge: value for edge, value in zip(("rise", "fall"), self.values) if value}


def plain(text):
    return " ".join(text.split())


# Liberty side

def liberty_groups(path):
    """{(cell, related, pin): [Group]} of every delay arc of a Liberty file."""
    try:
        lib = read_liberty(path)
    except VerilogError as error:
        raise SdfError(str(error)) from None
    templates = {group.names[0]: group for group in lib.children("lu_table_template") if len(group.names) == 1}
    found = {}
    for cell in lib.children("cell"):
        for pin in cell.children("pin"):
            where = f"{cell.names[0]} pin {pin.names[0]}"
            for timing in pin.children("timing"):
                kind = simple(timing, "timing_type", where) or "combinational"
                if kind not in DELAY_TYPES:
                    continue
                tables = {edge: read_table(tables[0], templates, where)
                          for edge in ("rise", "fall") if (tables := timing.children(f"cell_{edge}"))}
                for related in (simple(timing, "related_pin", where) or "").split():
                    group = Group(cell.names[0], pin.names[0], related, kind, plain(simple(timing, "when", where) or ""),
                                  plain(simple(timing, "sdf_cond", where) or ""), tables)
                    found.setdefault((group.cell, related, group.pin), []).append(group)
    return found


# SDF side

def tree(text, path):
    """The SDF as nested lists of words; a quoted string stays a string."""
    stack, position = [[]], 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise SdfError(f"{path}: cannot read the SDF text at {text[position:position + 20]!r}")
        position = match.end()
        if match[1]:
            stack.append([])
        elif match[2]:
            if len(stack) == 1:
                raise SdfError(f"{path}: a ')' closes nothing at character {position}")
            closed = stack.pop()
            stack[-1].append(closed)
        elif match[3] is not None:
            stack[-1].append(match[3])
        elif match[4]:
            stack[-1].append(match[4])
    if len(stack) != 1:
        raise SdfError(f"{path}: {len(stack) - 1} groups are not closed")
    if len(stack[0]) != 1 or not isinstance(stack[0][0], list) or stack[0][0][:1] != ["DELAYFILE"]:
        raise SdfError(f"{path}: not an SDF file with one DELAYFILE group")
    return stack[0][0]


def flat(item):
    return item if isinstance(item, str) else "(" + " ".join(flat(part) for part in item) + ")"


def triple(item, path):
    """(min, typ, max) of one value; None where the SDF leaves it empty."""
    if not isinstance(item, list) or len(item) > 1 or (item and not isinstance(item[0], str)):
        raise SdfError(f"{path}: {flat(item)} is not a delay value")
    if not item:
        return ()
    fields = item[0].split(":")
    if len(fields) not in (1, 3):
        raise SdfError(f"{path}: {item[0]} is not a value or a min:typ:max triple")
    try:
        return tuple(float(value) if value else None for value in fields)
    except ValueError:
        raise SdfError(f"{path}: {item[0]} is not a number") from None


def port(item, path):
    """A port name, with any edge given on it dropped."""
    if isinstance(item, str):
        return item
    if len(item) == 2 and item[0] in ("posedge", "negedge") and isinstance(item[1], str):
        return item[1]
    raise SdfError(f"{path}: {flat(item)} is not a port")


def iopath(item, celltype, instance, cond, path):
    if len(item) < 4:
        raise SdfError(f"{path}: {flat(item)} has no delay")
    values = [triple(value, path) for value in item[3:]]
    if not any(values):
        raise SdfError(f"{path}: {flat(item)} in {celltype} {instance} gives no delay")
    return Iopath(celltype, instance, port(item[1], path), port(item[2], path), cond, values)


def read_sdf(path):
    """Every IOPATH of every cell instance of an SDF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SdfError(f"cannot read SDF {path}: {error.strerror}") from None
    found = []
    for cell in tree(text, path)[1:]:
        if not isinstance(cell, list) or cell[:1] != ["CELL"]:
            continue
        heads = {part[0]: part[1:] for part in cell[1:] if isinstance(part, list) and part and isinstance(part[0], str)}
        if "CELLTYPE" not in heads or len(heads["CELLTYPE"]) != 1:
            raise SdfError(f"{path}: a CELL has no CELLTYPE")
        celltype, instance = heads["CELLTYPE"][0], " ".join(map(flat, heads.get("INSTANCE", [])))
        for delay in (part for part in cell[1:] if isinstance(part, list) and part[:1] == ["DELAY"]):
            for block in (part for part in delay[1:] if isinstance(part, list) and part[:1] in (["ABSOLUTE"], ["INCREMENT"])):
                for entry in block[1:]:
                    if not isinstance(entry, list) or not entry:
                        raise SdfError(f"{path}: {flat(entry)} in {celltype} {instance} is not a delay entry")
                    if entry[0] == "IOPATH":
                        found.append(iopath(entry, celltype, instance, "", path))
                    elif entry[0] == "COND":
                        inner = entry[-1]
                        if not isinstance(inner, list) or inner[:1] != ["IOPATH"] or len(entry) < 3:
                            raise SdfError(f"{path}: {flat(entry)} in {celltype} {instance} is a COND with no IOPATH")
                        found.append(iopath(inner, celltype, instance, plain(" ".join(map(flat, entry[1:-1]))), path))
    return found


# Checks

def arcs_of(entry, groups):
    """The Liberty arcs that one IOPATH stands for, or the reason it stands for none."""
    arcs = groups.get((entry.celltype, entry.source, entry.target))
    if not arcs:
        return None, "the Liberty has no arc for this IOPATH"
    if entry.cond:
        arcs = [arc for arc in arcs if arc.sdf_cond == entry.cond]
        return arcs, (None if arcs else f"COND {entry.cond} is no sdf_cond of the Liberty")
    if all(arc.when for arc in arcs):
        return None, f"no COND, but the Liberty's arcs are conditional ({', '.join(arc.when for arc in arcs)})"
    return [arc for arc in arcs if not arc.when], None


def check(paths, groups):
    """Problems of the IOPATHs against the Liberty: each COND, and the edges each IOPATH gives."""
    problems, edges = [], {}
    for entry in paths:
        name = f"{entry.celltype} {entry.instance} {entry.source} to {entry.target}" + f" when {entry.cond}" * bool(entry.cond)
        arcs, reason = arcs_of(entry, groups)
        if reason:
            problems.append(f"{name}: {reason}")
            continue
        timed = {edge for arc in arcs for edge in arc.tables}
        given = set(entry.edges(timed))
        problems += [f"{name}: a {edge} delay, but the Liberty has no cell_{edge} table" for edge in sorted(given - timed)]
        found = edges.setdefault(name, [timed, set()])
        found[1] |= given

    # Each edge that the Liberty times is given by one of the IOPATHs of its condition
    problems += [f"{name}: no {edge} delay, but the Liberty has a cell_{edge} table"
                 for name, (timed, given) in edges.items() for edge in sorted(timed - given)]

    # Every conditional arc of an instance's cell appears with its COND
    instances = {(entry.celltype, entry.instance) for entry in paths}
    written = {(entry.celltype, entry.instance, entry.source, entry.target, entry.cond) for entry in paths}
    for celltype, instance in sorted(instances):
        for (cell, related, pin), arcs in groups.items():
            for arc in arcs if cell == celltype else []:
                if not arc.when:
                    continue
                if not arc.sdf_cond:
                    problems.append(f"{cell}: the arc from {related} to {pin} when {arc.when} has no sdf_cond")
                elif (celltype, instance, related, pin, arc.sdf_cond) not in written:
                    problems.append(f"{celltype} {instance} {related} to {pin}: no IOPATH with COND {arc.sdf_cond}")
    return sorted(set(problems))


def zeros(paths, groups):
    """[(IOPATH, edge)] whose delay is below 1 fs where the Liberty's table is above it throughout."""
    found = []
    for entry in paths:
        arcs, reason = arcs_of(entry, groups)
        if reason:
            continue
        for edge, value in entry.edges({edge for arc in arcs for edge in arc.tables}).items():
            tables = [arc.tables[edge] for arc in arcs if edge in arc.tables]
            given = [number for number in value if number is not None]
            if tables and min(given) < SMALLEST and min(min(map(min, table.values)) for table in tables) >= SMALLEST:
                found.append((entry, edge))
    return found


def table_value(group, edge, slew, load):
    """The table entry of one edge at a slew and load on its axes, which must be points of the table."""
    table = group.tables.get(edge)
    if table is None:
        raise SdfError(f"{group.cell}: the arc from {group.related} when {group.when} has no cell_{edge} table")
    matches = [[k for k, value in enumerate(axis) if abs(value - point) <= 1e-9 * abs(point)]
               for axis, point in ((table.slews, slew), (table.loads, load))]
    if not all(matches):
        raise SdfError(f"{group.cell}: slew {slew:g} and load {load:g} are not both points of the cell_{edge} table")
    return table.values[matches[0][0]][matches[1][0]]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check an SDF's IOPATHs against the Liberty it was written from.")
    parser.add_argument("sdf")
    parser.add_argument("--lib", default="lib/atoll_tt_3p30V_25C.lib")
    args = parser.parse_args(argv)
    try:
        paths = read_sdf(args.sdf)
        groups = liberty_groups(args.lib)
        problems, zero = check(paths, groups), zeros(paths, groups)
    except (SdfError, VerilogError) as error:
        print(f"sdf FAILED: {error}", flush=True)
        return 1
    for problem in problems:
        print(f"  {problem}")
    for entry, edge in zero:
        print(f"  {entry.celltype} {entry.instance} {entry.source} to {entry.target} {entry.cond}: {edge} delay of zero")
    conditional = sum(bool(entry.cond) for entry in paths)
    print(f"sdf {'FAILED' if problems else 'read'}: {len(paths)} IOPATHs, {conditional} with COND, "
          f"{len(problems)} problems, {len(zero)} delays of zero where the Liberty's table is above zero", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
