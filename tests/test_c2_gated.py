"""Gated-keeper C-element routing case"""

from pathlib import Path

import pytest

from atoll import netlist, place, route, template

CASE = Path(__file__).resolve().parent / "cases" / "c2_gated.spice"
NETS = ["A", "AN", "B", "BN", "Q", "VDD", "VSS", "X", "XN", "kn", "kp"]
PLACE_LIMIT = 6.0


def locate(tech):
    cell = netlist.read(CASE)
    placement = place.place(cell, tech, time_limit=PLACE_LIMIT)
    return cell, place.locate(placement, tech)


def test_c2_gated_routes_every_net_at_12_tracks(tech, count_pieces):
    cell, geometry = locate(tech)
    assert (tech.tracks, tech.height, geometry.width) == (12, 5.04, 10.56)
    routing = route.route(cell.name, geometry, tech, cell.ports, time_limit=1.0)
    assert sorted(routing.nets) == NETS
    assert {net: count_pieces(routing, net, tech.tracks) for net in NETS} == {net: 1 for net in NETS}
    assert {port: bool(routing.pins[port]) for port in ("A", "B", "Q")} == {"A": True, "B": True, "Q": True}


def test_c2_gated_does_not_route_at_11_tracks(tech):
    """This case is why the library's row is 12 tracks (5.04 um) high.

    A taller row gives its extra track to the gap between the diffusions, where wires cross the cell.
    At 11 tracks (4.62 um) the router finds no routing for this cell.
    """
    short = template.make(tracks=11, kit=tech.kit)
    cell, geometry = locate(short)
    assert (short.tracks, short.height, geometry.width) == (11, 4.62, 10.56)
    with pytest.raises(route.RouteError) as error:
        route.route(cell.name, geometry, short, cell.ports, time_limit=0.5)
    assert str(error.value) == "c2_gated: no routing in 10.56 um"
    assert error.value.open_nets == NETS
