"""Metal pieces stretched to the least area"""

import klayout.db as db
import pytest

from atoll.layout import draw
from atoll.layout.draw import box

AREA = 0.09
SPACE = 0.18
PAD = box(0, 0, 0.29, 0.21)


def stretched(others):
    region = draw.grow_to_area(db.Region(PAD), AREA, vertical=False, others=others, space=SPACE)
    (piece,) = list(region.each())
    bbox = piece.bbox()
    return round(bbox.left * draw.DBU, 3), round(bbox.right * draw.DBU, 3)


def test_small_pad_grows_both_ways_with_room_on_both_sides():
    others = db.Region([box(-1.0, 0, -0.8, 0.21), box(1.1, 0, 1.3, 0.21)])
    assert stretched(others) == (-0.07, 0.36)


def test_small_pad_grows_away_from_a_wire_just_too_close():
    # Both ways would end 0.179 from the wire on the right
    others = db.Region([box(0.539, 0, 0.75, 0.21)])
    assert stretched(others) == (-0.14, 0.29)


def test_small_pad_grows_both_ways_with_a_wire_exactly_at_the_spacing():
    others = db.Region([box(0.54, 0, 0.75, 0.21)])
    assert stretched(others) == (-0.07, 0.36)


def test_small_pad_grows_right_when_the_left_is_crowded():
    others = db.Region([box(-0.4, 0, -0.249, 0.21)])
    assert stretched(others) == (0.0, 0.43)


def test_small_pad_boxed_in_on_both_sides_fails():
    others = db.Region([box(-0.3, 0, -0.2, 0.21), box(0.5, 0, 0.6, 0.21)])
    with pytest.raises(draw.DrawError) as error:
        stretched(others)
    assert str(error.value) == "no room to stretch the metal piece at 0.145, 0.105 um to its least area"


def test_piece_at_the_least_area_is_left_alone():
    piece = box(0, 0, 0.43, 0.21)
    others = db.Region([box(0.5, 0, 0.6, 0.21)])
    region = draw.grow_to_area(db.Region(piece), AREA, vertical=False, others=others, space=SPACE)
    assert [p.bbox() for p in region.each()] == [piece]


# Wiring estimate from the kit's substrate capacitances
def test_wiring_estimate_matches_a_hand_sum_and_leaves_out_supplies(tech):
    drawing = draw.Drawing("estimate", tech)
    drawing.add("GatPoly.drawing", box(0, 0, 0.6, 2.0))
    drawing.add("Activ.drawing", box(0, 0.5, 0.6, 1.5))
    shapes = {
        "A": (db.Region(box(1.0, 0, 2.0, 0.21)), db.Region(box(3.0, 0, 3.2, 1.0))),
        "VSS": (db.Region(box(0, -0.22, 10.0, 0.22)), db.Region()),
    }
    # Poly over the field: two 0.6 by 0.5 um pieces, 0.6 um2 and 4.4 um of edge:
    # 87.433 * 0.6 + 44.537 * 4.4 = 248.42 aF. Metal1 of A, 1.0 by 0.21 um:
    # 35.015 * 0.21 + 39.585 * 2.42 = 103.15 aF. Metal2 of A, 0.2 by 1.0 um:
    # 18.18 * 0.2 + 34.798 * 2.4 = 87.15 aF. VSS is left out. Sum 438.72 aF.
    assert draw.wiring_estimate(drawing, shapes) == pytest.approx(0.43872, abs=1e-5)


def test_wiring_estimate_grows_with_the_field_poly(tech):
    def estimate(active_top):
        drawing = draw.Drawing("estimate", tech)
        drawing.add("GatPoly.drawing", box(0, 0, 0.6, 2.0))
        drawing.add("Activ.drawing", box(0, 0.5, 0.6, active_top))
        return draw.wiring_estimate(drawing, {})

    # A gate that crosses 0.4 um less field: 87.433 * 0.24 + 44.537 * 0.8 = 56.6 aF less
    assert estimate(1.5) - estimate(1.9) == pytest.approx(0.0566, abs=1e-4)
