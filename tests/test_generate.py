"""Widening a cell that does not route"""

from pathlib import Path

import pytest

from atoll.layout import draw, generate, route

CELLS = Path(__file__).resolve().parents[1] / "cells"


def test_unroutable_cell_is_widened_then_fails_with_its_name_and_open_nets(tech, tmp_path, monkeypatch, capsys):
    tries = []

    def refuse(cell, geometry, template, ports, time_limit=route.TIME_LIMIT):
        tries.append((geometry.width, template.n_at_gap))
        raise route.RouteError(f"{cell}: no routing in {geometry.width} um", ["A", "Y"])

    monkeypatch.setattr(route, "route", refuse)
    with pytest.raises(generate.BuildError) as error:
        generate.generate(CELLS / "atoll_inv_1.spice", tech, tmp_path)
    assert str(error.value) == "atoll_inv_1: does not route after 3 wider tries; nets left open: A, Y"
    widths = [1.92, 2.4, 2.88, 3.36]
    assert tries == [(w, at_gap) for w in widths for at_gap in (True, False)]
    expected = []
    for w in widths:
        expected += [f"atoll_inv_1: no routing at {w} um with the N diffusions against the gap",
                     f"atoll_inv_1: no routing at {w} um with the N diffusions at the bottom"]
        if w != widths[-1]:
            expected.append("atoll_inv_1: widening by one site")
    assert capsys.readouterr().out.splitlines() == expected
    assert not (tmp_path / "atoll_inv_1.gds").exists()


def test_cell_that_routes_once_widened_keeps_the_wider_width(tech, tmp_path, monkeypatch):
    real = route.route
    tries = []

    def refuse_narrow(cell, geometry, template, ports, time_limit=route.TIME_LIMIT):
        tries.append((geometry.width, template.n_at_gap))
        if geometry.width < 2.0:
            raise route.RouteError(f"{cell}: no routing in {geometry.width} um", ["Y"])
        return real(cell, geometry, template, ports, time_limit=time_limit)

    monkeypatch.setattr(route, "route", refuse_narrow)
    result = generate.generate(CELLS / "atoll_inv_1.spice", tech, tmp_path)
    assert tries == [(1.92, True), (1.92, False), (2.4, True), (2.4, False)]
    assert (result["width"], result["sites"]) == (2.4, 5)
    assert (tmp_path / "atoll_inv_1.gds").stat().st_size > 0


def n_diffusion_bottoms(tech, path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    layer = layout.find_layer(*tech.kit.layer("Activ.drawing"))
    boxes = [shape.bbox() for shape in layout.top_cell().shapes(layer).each()]
    return sorted({round(b.bottom * layout.dbu, 3) for b in boxes if b.top * layout.dbu < tech.p_bottom})


def test_cell_that_does_not_route_against_the_gap_keeps_its_width_with_n_at_the_bottom(tech, tmp_path, monkeypatch):
    real = route.route
    tries = []

    def refuse_at_gap(cell, geometry, template, ports, time_limit=route.TIME_LIMIT):
        tries.append((geometry.width, template.n_at_gap))
        if template.n_at_gap:
            raise route.RouteError(f"{cell}: no routing in {geometry.width} um", ["Y"])
        return real(cell, geometry, template, ports, time_limit=time_limit)

    monkeypatch.setattr(route, "route", refuse_at_gap)
    result = generate.generate(CELLS / "atoll_inv_1.spice", tech, tmp_path)
    assert tries == [(1.92, True), (1.92, False)]
    assert result["sites"] == 4
    assert result["status"].endswith("N diffusions at the bottom (wiring estimate 0.75 fF)")
    assert n_diffusion_bottoms(tech, tmp_path / "atoll_inv_1.gds") == [tech.n_bottom]


@pytest.mark.parametrize("at_gap, at_bottom, chosen", [
    (0.50, 0.60, "against the gap"),
    (0.60, 0.50, "at the bottom"),
    (0.55, 0.55, "against the gap"),
], ids=["gap_less", "bottom_less", "tie"])
def test_layout_with_the_smaller_wiring_estimate_is_kept(tech, tmp_path, monkeypatch, at_gap, at_bottom, chosen):
    monkeypatch.setattr(draw, "wiring_estimate", lambda drawing, shapes: at_gap if drawing.t.n_at_gap else at_bottom)
    result = generate.generate(CELLS / "atoll_inv_1.spice", tech, tmp_path)
    kept = min(at_gap, at_bottom)
    other = max(at_gap, at_bottom) if at_gap != at_bottom else at_bottom
    where = {"against the gap": "at the bottom", "at the bottom": "against the gap"}[chosen]
    assert result["status"].endswith(f"N diffusions {chosen} (wiring estimate {kept:.2f} fF, against {other:.2f} fF {where})")
    bottoms = n_diffusion_bottoms(tech, tmp_path / "atoll_inv_1.gds")
    assert bottoms == ([tech.n_bottom] if chosen == "at the bottom" else [round(tech.n_top - 0.74, 3)])


def test_inverter_n_diffusion_ends_at_the_gap(tech, tmp_path):
    result = generate.generate(CELLS / "atoll_inv_1.spice", tech, tmp_path)
    assert result["status"].endswith("N diffusions against the gap (wiring estimate 0.60 fF, against 0.75 fF at the bottom)")
    # A 0.74 um NMOS that ends pSD.j1 below the pSD edge
    assert n_diffusion_bottoms(tech, tmp_path / "atoll_inv_1.gds") == [round(tech.psd_bottom - tech.psd_space - 0.74, 3)]


def test_tap_contacts_sit_on_site_edges_so_mirrored_rows_never_merge_them(tech, tmp_path):
    import klayout.db as db

    generate.generate(CELLS / "atoll_tap_1.spice", tech, tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "atoll_tap_1.gds"))
    layer = layout.find_layer(*tech.kit.layer("Cont.drawing"))
    contacts = [shape.box for shape in layout.top_cell().shapes(layer).each()]
    centres = sorted((round(b.center().x * layout.dbu, 3), round(b.center().y * layout.dbu, 3)) for b in contacts)
    assert centres == [(0.48, 0.0), (0.48, tech.height)]

