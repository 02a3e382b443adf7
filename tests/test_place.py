"""Transistor placement"""

from pathlib import Path

from atoll import netlist
from atoll.layout import place

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def placed(path, tech):
    cell = netlist.read(path)
    placement = place.place(cell, tech)
    return placement, place.locate(placement, tech)


def shared(placement):
    return sum(1 for join in placement.joins for kind in join.values() if kind == "share")


def test_chained_inverters_share_diffusion_and_are_narrower_than_two_inverters(tech):
    _, single = placed(ROOT / "cells" / "atoll_inv_1.spice", tech)
    placement, pair = placed(CASES / "inv_pair.spice", tech)
    assert placement.joins == [{"n": "share", "p": "share"}]
    assert pair.width < 2 * single.width
    assert (pair.width, 2 * single.width) == (2.88, 3.84)


def test_chained_inverters_share_their_supply_terminal(tech):
    placement, _ = placed(CASES / "inv_pair.spice", tech)
    first, second = placement.columns
    assert (first["n"].right, second["n"].left) == ("VSS", "VSS")
    assert (first["p"].right, second["p"].left) == ("VDD", "VDD")


def test_unequal_widths_share_as_many_joins_and_width_in_either_order(tech):
    narrow_wide, geometry_nw = placed(CASES / "chain_narrow_wide.spice", tech)
    wide_narrow, geometry_wn = placed(CASES / "chain_wide_narrow.spice", tech)
    assert narrow_wide.joins == wide_narrow.joins == [{"n": "share", "p": "share"}]
    assert shared(narrow_wide) == shared(wide_narrow) == 2
    assert geometry_nw.width == geometry_wn.width == 2.88


# P and N contacts of one output in one column
def test_inverter_output_contacts_share_a_column(tech):
    cell = netlist.read(ROOT / "cells" / "atoll_inv_1.spice")
    placement = place.place(cell, tech)
    column = placement.columns[0]
    n, p = column["n"], column["p"]
    assert (n.left, p.left) == ("Y", "Y") or (n.right, p.right) == ("Y", "Y")


# Diffusion breaks
# Each break's contacts sit where the longer N gate needs them, so a break on the P side, whose
# gates are shorter, must still leave Act.b's space between the two diffusions.
def diffusion_gap(geometry, side):
    first, second = sorted((left, right) for s, left, right, _ in geometry.diffusion if s == side)
    return round(second[0] - first[1], 4)


def test_a_break_on_either_side_leaves_exactly_the_activ_space(tech):
    for case, side in (("p_break", "p"), ("n_break", "n")):
        placement, geometry = placed(CASES / f"{case}.spice", tech)
        gap = diffusion_gap(geometry, side)
        print(f"{case}: joins {placement.joins}, pitch {placement.pitches}, {side} gap {gap} um")
        assert placement.joins[0][side] == "break"
        assert gap == tech.act_space
    assert placed(CASES / "p_break.spice", tech)[0].joins == [{"n": "share", "p": "break"}]
