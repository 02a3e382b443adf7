"""Gate poly between the diffusions"""

from pathlib import Path

import klayout.db as db

from atoll import kit
from atoll.layout import generate

ROOT = Path(__file__).resolve().parents[1]


def test_inverter_gate_narrows_to_its_strip_between_the_diffusions(tech, tmp_path):
    generate.generate(ROOT / "cells" / "atoll_inv_1.spice", tech, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "atoll_inv_1.gds"))
    top = layout.top_cell()
    layers = kit.load().layers
    poly = db.Region(top.begin_shapes_rec(layout.layer(*layers["GatPoly.drawing"])))
    active = db.Region(top.begin_shapes_rec(layout.layer(*layers["Activ.drawing"])))
    tops = sorted(polygon.bbox().top for polygon in active.each())
    bottoms = sorted(polygon.bbox().bottom for polygon in active.each())
    n_top, p_bottom = tops[0], bottoms[-1]
    cap = round(tech.gate_ext / layout.dbu)
    pad = round(tech.poly_pad / layout.dbu)
    contact_y = round(tech.gate_contact_y / layout.dbu)

    # Cut the gap between the end caps, away from the gate contact
    for low, high in ((n_top + cap, contact_y - pad // 2), (contact_y + pad // 2, p_bottom - cap)):
        if high <= low:
            continue
        window = db.Region(db.Box(top.bbox().left, low, top.bbox().right, high))
        widths = {polygon.bbox().width() for polygon in (poly & window).each()}
        assert widths == {round(tech.poly_strip / layout.dbu)}, (low, high, widths)
