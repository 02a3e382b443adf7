"""Cell routing"""

from pathlib import Path

import pytest

from atoll import netlist
from atoll.layout import place, route
from atoll.layout.template import snap

ROOT = Path(__file__).resolve().parents[1]
NETS = {
    "atoll_inv_1": ["A", "VDD", "VSS", "Y"],
    "atoll_buf_1": ["A", "VDD", "VSS", "Y", "n1"],
    # Its VDD contacts lie at one end, far from part of the rail
    "atoll_tinv_1": ["A", "EN", "ENB", "VDD", "VSS", "Y"],
}


# Each cell's routing is one CP-SAT run of up to a minute, so its tests share a pytest-xdist worker
@pytest.fixture(scope="module", params=[pytest.param(cell, marks=pytest.mark.xdist_group(f"route_{cell}"))
                                        for cell in sorted(NETS)])
def routed(request, tech):
    cell = netlist.read(ROOT / "cells" / f"{request.param}.spice")
    placement = place.place(cell, tech)
    geometry = place.locate(placement, tech)
    return cell, geometry, route.route(cell.name, geometry, tech, cell.ports)


def test_real_cell_routes_every_net_in_one_piece_with_its_rail(routed, tech, count_pieces):
    cell, _, routing = routed
    assert sorted(routing.nets) == NETS[cell.name]
    assert {net: count_pieces(routing, net, tech.tracks) for net in routing.nets} == {net: 1 for net in NETS[cell.name]}


def test_real_cell_wires_end_on_used_nodes(routed):
    _, _, routing = routed
    for net, parts in routing.nets.items():
        for layer in ("m1", "m2"):
            ends = {node for edge in parts[f"{layer}_edges"] for node in edge}
            assert ends <= parts[layer], (net, layer, sorted(ends - parts[layer]))
        assert parts["vias"] <= parts["m1"] & parts["m2"], net


def test_real_cell_rails_span_every_column(routed, tech):
    _, _, routing = routed
    columns = set(range(len(routing.grid.xs)))
    assert {c for c, k in routing.nets["VSS"]["m1"] if k == 0} == columns
    assert {c for c, k in routing.nets["VDD"]["m1"] if k == tech.tracks} == columns


def test_real_cell_reaches_every_gate_and_contact(routed, tech):
    _, geometry, routing = routed
    column = {x: i for i, x in enumerate(routing.grid.xs)}
    for x, sides in geometry.gates:
        (net,) = {net for net, _, _ in sides.values()}
        assert (column[snap(x)], tech.gate_track) in routing.nets[net]["m1"], (net, x)
    for region in geometry.regions:
        if region.contacted:
            nodes = {(column[snap(region.x)], k) for k in tech.contact_tracks(region.side, region.width)}
            assert nodes & routing.nets[region.net]["m1"], (region.net, region.x)


def test_real_cell_has_a_pin_run_on_a_metal2_track_for_every_signal_port(routed):
    cell, _, routing = routed
    xs = routing.grid.xs
    signals = sorted(port for port in cell.ports if port not in ("VDD", "VSS"))
    assert sorted(routing.pins) == signals
    for port in signals:
        runs = routing.pins[port]
        assert len(runs) >= 1, port
        for (c1, k1), (c2, k2) in runs:
            assert (c1 == c2, k2 - k1, xs[c1] in routing.grid.m2) == (True, 1, True), (port, runs)
            assert {(c1, k1), (c2, k2)} <= routing.nets[port]["m1"]


def two_gates(tech, distance):
    """Two N gates of nets A and B the given distance apart in an 8-site cell."""
    x = 1.44
    return place.Geometry(
        width=round(8 * tech.site_width, 4),
        gates=[(x, {"n": ("A", 0.6, 0.74)}), (round(x + distance, 4), {"n": ("B", 0.6, 0.74)})],
        regions=[],
        diffusion=[],
    )


def test_gates_5nm_closer_than_metal1_spacing_are_refused(tech):
    distance = round(tech.pad_long + tech.m1_space - 0.005, 4)
    with pytest.raises(route.RouteError) as error:
        route.route("pair", two_gates(tech, distance), tech, ["A", "B", "VDD", "VSS"])
    assert str(error.value) == (
        "pair: terminals of A and B at x = 1.44 and 1.905 um are closer than the Metal1 spacing allows")
    assert error.value.open_nets == ["A", "B"]


def test_gates_at_exactly_metal1_spacing_route(tech, count_pieces):
    distance = round(tech.pad_long + tech.m1_space, 4)
    assert distance == 0.47
    routing = route.route("pair", two_gates(tech, distance), tech, ["A", "B", "VDD", "VSS"])
    assert sorted(routing.nets) == ["A", "B"]
    assert {net: count_pieces(routing, net, tech.tracks) for net in routing.nets} == {"A": 1, "B": 1}
    assert {port: bool(routing.pins[port]) for port in ("A", "B")} == {"A": True, "B": True}


# Wiring of an input beside its own output
def test_inverter_input_keeps_away_from_its_output(tech):
    cell = netlist.read(ROOT / "cells" / "atoll_inv_1.spice")
    geometry = place.locate(place.place(cell, tech), tech)
    routing = route.route(cell.name, geometry, tech, cell.ports)
    xs = routing.grid.xs
    near = [(a, b) for a in routing.nets["A"]["m1"] for b in routing.nets["Y"]["m1"]
            if a[1] == b[1] and abs(xs[a[0]] - xs[b[0]]) <= route.NEAR_UM
            or a[0] == b[0] and abs(a[1] - b[1]) == 1]
    assert near == []


def test_coupling_pairs_are_one_track_apart_or_one_column_within_reach(tech):
    cell = netlist.read(ROOT / "cells" / "atoll_inv_1.spice")
    problem = route.Problem(cell.name, place.locate(place.place(cell, tech), tech), tech, cell.ports)
    assert problem.facing == [("A", "Y")]
    xs = problem.grid.xs
    for a, b in problem.neighbours():
        assert a[0] == b[0]
        same_column = a[1] == b[1] and b[2] == a[2] + 1
        same_track = a[2] == b[2] and 0 < xs[b[1]] - xs[a[1]] <= route.NEAR_UM
        assert same_column or same_track, (a, b)


# Wire left over by a solution that is feasible but not optimal
def test_wire_that_touches_no_terminal_is_dropped(tech):
    cell = netlist.read(ROOT / "cells" / "atoll_inv_1.spice")
    problem = route.Problem(cell.name, place.locate(place.place(cell, tech), tech), tech, cell.ports)
    gate = next(term for term in problem.terms["A"] if term.kind == "gate").nodes[0]
    _, c, k = gate
    island = (c + 2, 3), (c + 2, 4)
    shapes = {"m1": {(c, k), (c + 1, k), *island}, "m2": set(), "m1_edges": {((c, k), (c + 1, k)), island},
              "m2_edges": set(), "vias": set()}
    kept = route._connected(problem, "A", shapes, {gate})
    assert kept["m1"] == {(c, k), (c + 1, k)}
    assert kept["m1_edges"] == {((c, k), (c + 1, k))}


# A spare contact node of a diffusion that a feasible solution left in use
def test_spare_contact_node_that_no_flow_reaches_is_dropped(tech):
    cell = netlist.read(ROOT / "cells" / "atoll_tinv_1.spice")
    problem = route.Problem(cell.name, place.locate(place.place(cell, tech), tech), tech, cell.ports)
    gate = next(term for term in problem.terms["ENB"] if term.kind == "gate").nodes[0]
    _, g, k = gate
    term = next(term for term in problem.terms["ENB"] if term.kind == "diffusion" and len(term.nodes) > 1)
    by_distance = sorted(term.nodes, key=lambda node: abs(node[2] - k))
    (_, c, near), (_, _, far) = by_distance[0], by_distance[-1]

    # The flow runs along the gate track to the contact column, then along it to the nearer
    # contact node; the farther one is used but joined to nothing.
    step = 1 if c >= g else -1
    path = [(column, k) for column in range(g, c + step, step)]
    step = 1 if near >= k else -1
    path += [(c, track) for track in range(k + step, near + step, step)]
    assert (c, far) not in path
    shapes = {"m1": {*path, (c, far)}, "m2": set(), "m1_edges": set(zip(path, path[1:])),
              "m2_edges": set(), "vias": set()}
    kept = route._connected(problem, "ENB", shapes, {gate})
    assert kept["m1"] == set(path)


def test_flows_that_start_on_unused_metal_fail(tech):
    cell = netlist.read(ROOT / "cells" / "atoll_inv_1.spice")
    problem = route.Problem(cell.name, place.locate(place.place(cell, tech), tech), tech, cell.ports)
    shapes = {"m1": {(0, 3)}, "m2": set(), "m1_edges": set(), "m2_edges": set(), "vias": set()}
    with pytest.raises(route.RouteError, match="no used metal of A at the start of its flows"):
        route._connected(problem, "A", shapes, {("m1", 1, 6)})
