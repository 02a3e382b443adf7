"""Transistor placement"""

import math
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..netlist import SUPPLIES
from .template import snap

SEED = 1
TIME_LIMIT = 20.0
UNIT = 0.005
ALIGNED = 2


class PlaceError(Exception):
    pass


@dataclass
class Slot:
    device: object
    flipped: bool

    @property
    def left(self):
        return self.device.drain if self.flipped else self.device.source

    @property
    def right(self):
        return self.device.source if self.flipped else self.device.drain


@dataclass
class Placement:
    columns: list = field(default_factory=list)  # each a dict side -> Slot or None
    joins: list = field(default_factory=list)  # each a dict side -> 'share', 'bare', 'break' or None
    pitches: list = field(default_factory=list)
    width: float = 0.0
    status: str = ""


def pitch_table(template):
    """Least gate-to-gate distance for each kind of boundary."""
    t = template
    table = {}
    for side in "np":
        length = t.length[side]
        table[(side, "share")] = t.contacted[side]
        table[(side, "bare")] = t.uncontacted[side]
        end = length / 2 + t.cont_to_gate + t.cont + t.cont_in_act
        table[(side, "break")] = round(2 * end + t.act_space, 4)
    # locate puts a diffusion end's contact where the longer gate needs it, so a break drawn on the
    # side of the shorter gate needs more than the model's bound for that side
    end = max(t.length.values()) / 2 + t.cont_to_gate + t.cont + t.cont_in_act
    table["drawn_break"] = round(2 * end + t.act_space, 4)

    # Gates of neighbouring columns in the gap
    table["least"] = round(max(max(t.length.values()) + t.gate_space, t.pad_long + t.m1_space), 4)
    return table


def bare_pitch(cell, net, side, template):
    """Gate pitch over an uncontacted join; unequal widths leave room for the diffusion step."""
    t = template
    widths = {d.width for d in cell.side(side) if net in (d.drain, d.source)}
    pitch = t.uncontacted[side]
    if len(widths) > 1:
        pitch = max(pitch, round(t.length[side] + t.act_extension + t.gate_to_act, 4))
    return pitch


def bare_nets(cell):
    """Nets that join exactly two diffusion terminals and nothing else."""
    count = {}
    for d in cell.devices:
        for net in (d.drain, d.source):
            count[net] = count.get(net, 0) + 1
        count[d.gate] = count.get(d.gate, 0) + 100
    return {net for net, n in count.items() if n == 2 and net not in cell.ports}


def place(cell, template, time_limit=TIME_LIMIT):
    """Order and flip P and N devices into shared gate columns."""
    sides = {s: cell.side(s) for s in "np"}
    if not cell.devices:
        return Placement(status="empty")
    columns = len(sides["n"]) + len(sides["p"])
    table = pitch_table(template)
    bare = bare_nets(cell)
    model = cp_model.CpModel()

    # Assign devices to columns
    at = {}
    flip = {}
    for side, devices in sides.items():
        for i, d in enumerate(devices):
            flip[side, i] = model.new_bool_var(f"flip_{side}{i}")
            for c in range(columns):
                at[side, i, c] = model.new_bool_var(f"at_{side}{i}_{c}")
            model.add_exactly_one(at[side, i, c] for c in range(columns))
        for c in range(columns):
            model.add_at_most_one(at[side, i, c] for i in range(len(devices)))

    # Keep used columns together from the left
    used = []
    for c in range(columns):
        u = model.new_bool_var(f"used_{c}")
        members = [at[s, i, c] for s in "np" for i in range(len(sides[s]))]
        model.add_max_equality(u, members)
        used.append(u)
    for c in range(columns - 1):
        model.add_implication(used[c + 1], used[c])

    # Forbid columns whose P and N gates differ
    for i, p in enumerate(sides["p"]):
        for j, n in enumerate(sides["n"]):
            if p.gate != n.gate:
                for c in range(columns):
                    model.add_bool_or([at["p", i, c].Not(), at["n", j, c].Not()])

    # Terminal nets on each side of a column
    def oriented(side, i, c, flipped):
        v = model.new_bool_var("")
        f = flip[side, i] if flipped else flip[side, i].Not()
        model.add_bool_and([at[side, i, c], f]).only_enforce_if(v)
        model.add_bool_or([at[side, i, c].Not(), f.Not()]).only_enforce_if(v.Not())
        return v

    orient = {}
    for side, devices in sides.items():
        for i in range(len(devices)):
            for c in range(columns):
                for flipped in (False, True):
                    orient[side, i, c, flipped] = oriented(side, i, c, flipped)

    def ends(side, c, which, net):
        terms = []
        for i, d in enumerate(sides[side]):
            for flipped in (False, True):
                slot = Slot(d, flipped)
                if (slot.right if which == "right" else slot.left) == net:
                    terms.append(orient[side, i, c, flipped])
        return terms

    nets = sorted(cell.nets())
    pitch_vars = []
    join_vars = {}
    for c in range(columns - 1):
        pitch = model.new_int_var(0, 4000, f"pitch_{c}")
        pitch_vars.append(pitch)
        model.add(pitch >= round(table["least"] / UNIT)).only_enforce_if(used[c + 1])
        model.add(pitch == 0).only_enforce_if(used[c + 1].Not())
        for side, devices in sides.items():
            here = [at[side, i, c] for i in range(len(devices))]
            there = [at[side, i, c + 1] for i in range(len(devices))]
            both = model.new_bool_var("")
            a = model.new_bool_var("")
            b = model.new_bool_var("")
            model.add_max_equality(a, here) if here else model.add(a == 0)
            model.add_max_equality(b, there) if there else model.add(b == 0)
            model.add_multiplication_equality(both, [a, b])
            shared = []
            bare_shared = []
            for net in nets:
                left = ends(side, c, "right", net)
                right = ends(side, c + 1, "left", net)
                if not left or not right:
                    continue
                s = model.new_bool_var("")
                model.add(sum(left) >= 1).only_enforce_if(s)
                model.add(sum(right) >= 1).only_enforce_if(s)
                shared.append(s)
                if net in bare:
                    bare_shared.append(s)
                    model.add(pitch >= round(bare_pitch(cell, net, side, template) / UNIT)).only_enforce_if(s)
            share = model.new_bool_var(f"share_{side}_{c}")
            bare_share = model.new_bool_var(f"bare_{side}_{c}")
            if shared:
                model.add(sum(shared) >= 1).only_enforce_if(share)
                model.add(sum(shared) == 0).only_enforce_if(share.Not())
            else:
                model.add(share == 0)
            if bare_shared:
                model.add(sum(bare_shared) >= 1).only_enforce_if(bare_share)
                model.add(sum(bare_shared) == 0).only_enforce_if(bare_share.Not())
            else:
                model.add(bare_share == 0)
            model.add_implication(share, both)
            broken = model.new_bool_var("")
            model.add_bool_and([both, share.Not()]).only_enforce_if(broken)
            model.add_bool_or([both.Not(), share]).only_enforce_if(broken.Not())
            contacted = model.new_bool_var("")
            model.add_bool_and([share, bare_share.Not()]).only_enforce_if(contacted)
            model.add_bool_or([share.Not(), bare_share]).only_enforce_if(contacted.Not())
            model.add(pitch >= round(table[(side, "break")] / UNIT)).only_enforce_if(broken)
            model.add(pitch >= round(table[(side, "share")] / UNIT)).only_enforce_if(contacted)
            model.add(pitch >= round(table[(side, "bare")] / UNIT)).only_enforce_if(bare_share)
            join_vars[side, c] = (share, bare_share, broken)

    # Column index of each device, and the spread of each signal net
    index = {}
    for side, devices in sides.items():
        for i in range(len(devices)):
            index[side, i] = sum(c * at[side, i, c] for c in range(columns))
    spread = []
    for net in nets:
        if net in SUPPLIES:
            continue
        members = [(s, i) for s in "np" for i, d in enumerate(sides[s]) if net in (d.drain, d.source, d.gate)]
        if len(members) < 2:
            continue
        low = model.new_int_var(0, columns, "")
        high = model.new_int_var(0, columns, "")
        for key in members:
            model.add(low <= index[key])
            model.add(high >= index[key])
        spread.append(high - low)

    # Line up each signal net's P and N diffusion in one column
    # A net whose P and N contacts share an x joins them with one straight Metal1 run, so that
    # its wire does not cross the gate column past the gate contacts.
    aligned = []
    for c in range(columns):
        for which in ("left", "right"):
            for net in nets:
                if net in SUPPLIES:
                    continue
                lower, upper = ends("n", c, which, net), ends("p", c, which, net)
                if not lower or not upper:
                    continue
                a = model.new_bool_var("")
                model.add(sum(lower) >= 1).only_enforce_if(a)
                model.add(sum(upper) >= 1).only_enforce_if(a)
                aligned.append(a)

    model.minimize(1000 * sum(pitch_vars) + sum(spread) - ALIGNED * sum(aligned))
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = SEED
    solver.parameters.max_deterministic_time = time_limit
    status = solver.solve(model)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise PlaceError(f"{cell.name}: no placement ({solver.status_name(status)})")

    # Read the columns back
    result = Placement(status=solver.status_name(status))
    for c in range(columns):
        if not solver.value(used[c]):
            break
        column = {}
        for side, devices in sides.items():
            column[side] = None
            for i, d in enumerate(devices):
                if solver.value(at[side, i, c]):
                    column[side] = Slot(d, bool(solver.value(flip[side, i])))
        result.columns.append(column)
    for c in range(len(result.columns) - 1):
        joins = {}
        for side in "np":
            share, bare_share, broken = join_vars[side, c]
            if solver.value(bare_share):
                joins[side] = "bare"
            elif solver.value(share):
                joins[side] = "share"
            elif solver.value(broken):
                joins[side] = "break"
            else:
                joins[side] = None
        result.joins.append(joins)
        pitch = round(solver.value(pitch_vars[c]) * UNIT, 4)

        # Widen a break to its drawn need
        # The model keeps each side's own bound, because the drawn one changed the solver's path and
        # left atoll_c2r_1, atoll_c2w_1 and atoll_c3_1 without a routing.
        if "break" in joins.values():
            pitch = max(pitch, table["drawn_break"])
        result.pitches.append(pitch)
    return result


@dataclass
class Region:
    side: str
    net: str
    x: float
    contacted: bool
    width: float


@dataclass
class Geometry:
    width: float
    gates: list  # each (x, {side: (net, length, width)})
    regions: list  # contacted and bare source/drain regions
    diffusion: list  # rectangles (side, x1, x2, width)


def locate(placement, template, extra_sites=0):
    """x of every gate, source/drain region and diffusion, and the cell width in whole sites."""
    t = template
    columns = placement.columns
    if not columns:
        return Geometry(width=0.0, gates=[], regions=[], diffusion=[])
    # Contacts beside a gate sit where the longer gate needs them, so P and N contacts line up
    reach = max(t.length.values()) / 2 + t.cont_to_gate + t.cont / 2
    margin = t.act_space / 2 + t.cont_in_act + t.cont / 2

    # Gate x from the pitches, first gate as far left as the ends allow
    offsets = [0.0]
    for pitch in placement.pitches:
        offsets.append(round(offsets[-1] + pitch, 4))
    first = 0.0
    last = 0.0
    for c, column in enumerate(columns):
        for s, slot in column.items():
            if slot is not None:
                first = max(first, margin + reach - offsets[c])
                last = max(last, offsets[c] + reach + margin)
    used = first + last
    sites = max(1, math.ceil(round(used / t.site_width, 6)))
    width = round((sites + extra_sites) * t.site_width, 4)
    shift = snap(first + (width - used) / 2)
    xs = [round(shift + o, 4) for o in offsets]

    gates = []
    for c, column in enumerate(columns):
        gates.append((xs[c], {s: (slot.device.gate, slot.device.length, slot.device.width)
                              for s, slot in column.items() if slot is not None}))

    regions = []
    diffusion = []
    for s in "np":
        for c, column in enumerate(columns):
            slot = column[s]
            if slot is None:
                continue
            joined_left = c > 0 and placement.joins[c - 1][s] in ("share", "bare")
            join_right = placement.joins[c][s] if c < len(columns) - 1 else None
            half = slot.device.length / 2
            if joined_left:
                left = round((xs[c - 1] + xs[c]) / 2, 4)
                if columns[c - 1][s].device.width < slot.device.width:
                    left = min(left, snap(xs[c] - half - t.act_extension))
            else:
                contact = snap(xs[c] - reach)
                regions.append(Region(s, slot.left, contact, True, slot.device.width))
                left = round(contact - t.cont / 2 - t.cont_in_act, 4)
            if join_right in ("share", "bare"):
                middle = snap((xs[c] + xs[c + 1]) / 2)
                right = middle
                if columns[c + 1][s].device.width < slot.device.width:
                    right = max(right, snap(xs[c] + half + t.act_extension))
                other = columns[c + 1][s].device.width
                regions.append(Region(s, slot.right, middle, join_right == "share", min(slot.device.width, other)))
            else:
                contact = snap(xs[c] + reach)
                regions.append(Region(s, slot.right, contact, True, slot.device.width))
                right = round(contact + t.cont / 2 + t.cont_in_act, 4)
            diffusion.append((s, left, right, slot.device.width))
    return Geometry(width=width, gates=gates, regions=regions, diffusion=diffusion)


