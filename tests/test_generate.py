"""Widening a cell that does not route"""

from pathlib import Path

import pytest

from atoll import generate, route

CELLS = Path(__file__).resolve().parents[1] / "cells"


def test_unroutable_cell_is_widened_then_fails_with_its_name_and_open_nets(tech, tmp_path, monkeypatch, capsys):
    widths = []

    def refuse(cell, geometry, template, ports, time_limit=route.TIME_LIMIT):
        widths.append(geometry.width)
        raise route.RouteError(f"{cell}: no routing in {geometry.width} um", ["A", "Y"])

    monkeypatch.setattr(route, "route", refuse)
    with pytest.raises(generate.BuildError) as error:
        generate.generate(CELLS / "atoll_inv_1.spice", tech, tmp_path)
    assert str(error.value) == "atoll_inv_1: does not route after 3 wider tries; nets left open: A, Y"
    assert widths == [1.92, 2.4, 2.88, 3.36]
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"atoll_inv_1: no routing at {w} um, widening by one site" for w in widths]
    assert not (tmp_path / "atoll_inv_1.gds").exists()


def test_cell_that_routes_once_widened_keeps_the_wider_width(tech, tmp_path, monkeypatch):
    real = route.route
    widths = []

    def refuse_first(cell, geometry, template, ports, time_limit=route.TIME_LIMIT):
        widths.append(geometry.width)
        if len(widths) == 1:
            raise route.RouteError(f"{cell}: no routing in {geometry.width} um", ["Y"])
        return real(cell, geometry, template, ports, time_limit=time_limit)

    monkeypatch.setattr(route, "route", refuse_first)
    result = generate.generate(CELLS / "atoll_inv_1.spice", tech, tmp_path)
    assert widths == [1.92, 2.4]
    assert (result["width"], result["sites"]) == (2.4, 5)
    assert (tmp_path / "atoll_inv_1.gds").stat().st_size > 0


def test_tap_contacts_sit_on_site_edges_so_mirrored_rows_never_merge_them(tech, tmp_path):
    import klayout.db as db

    generate.generate(CELLS / "atoll_tap_1.spice", tech, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "atoll_tap_1.gds"))
    layer = layout.find_layer(*tech.kit.layer("Cont.drawing"))
    contacts = [shape.box for shape in layout.top_cell().shapes(layer).each()]
    centres = sorted((round(b.center().x * layout.dbu, 3), round(b.center().y * layout.dbu, 3)) for b in contacts)
    assert centres == [(0.48, 0.0), (0.48, tech.height)]

