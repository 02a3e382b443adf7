"""One cell from schematic to GDS and LEF"""

import time
from pathlib import Path

import klayout.db as db

from . import draw, lef, library, netlist, place, route
from .netlist import SUPPLIES

WIDEN_TRIES = 3


class BuildError(Exception):
    pass


def generate(spice, template, out_dir, route_limit=route.TIME_LIMIT):
    """Place, route and draw one cell; widen by a site when it does not route."""
    start = time.monotonic()
    cell = netlist.read(spice)
    entry = library.entry(cell.name)
    for port in cell.ports:
        if port not in SUPPLIES and port not in entry.pins:
            raise BuildError(f"{spice}: port {port} is not in the cell table")
    drawing = draw.Drawing(cell.name, template)
    shapes = {}
    status = "no devices"
    if entry.kind == "logic":
        placement = place.place(cell, template)
        failure = None
        for extra in range(WIDEN_TRIES + 1):
            geometry = place.locate(placement, template, extra_sites=extra)
            try:
                routing = route.route(cell.name, geometry, template, cell.ports, time_limit=route_limit)
                break
            except route.RouteError as error:
                failure = error
                print(f"{cell.name}: no routing at {geometry.width} um, widening by one site", flush=True)
        else:
            raise BuildError(f"{cell.name}: does not route after {WIDEN_TRIES} wider tries; "
                             f"nets left open: {', '.join(failure.open_nets)}")
        width = geometry.width
        draw.frame(drawing, width)
        draw.devices(drawing, geometry)
        shapes = draw.wires(drawing, routing)
        draw.pins(drawing, routing, cell.ports)
        status = f"placement {placement.status.lower()}, routing {routing.status.lower()}"
    else:
        if cell.devices:
            raise BuildError(f"{spice}: a {entry.kind} cell has no devices")
        width = round(entry.sites * template.site_width, 4)
        draw.frame(drawing, width, ties=entry.kind == "tap")
        if entry.kind == "tap":
            draw.ties(drawing, width)

    # Pins and obstructions for the abstract
    rails = {
        "VSS": db.Region(draw.box(0, -template.rail_width / 2, width, template.rail_width / 2)),
        "VDD": db.Region(draw.box(0, template.height - template.rail_width / 2, width,
                                  template.height + template.rail_width / 2)),
    }
    pin_metal = {}
    other = {"Metal1": db.Region(), "Metal2": db.Region()}
    for port in cell.ports:
        region = rails.get(port, db.Region()).dup()
        if port in shapes:
            region += shapes[port][0]
        pin_metal[port] = region.merged()
    for net, (m1, m2) in shapes.items():
        if net not in cell.ports:
            other["Metal1"] += m1
        other["Metal2"] += m2
    abstract = lef.macro(cell.name, entry, width, template, cell.ports, pin_metal, other)

    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    drawing.write(out / f"{cell.name}.gds")
    return {
        "cell": cell.name, "width": width, "sites": round(width / template.site_width),
        "seconds": round(time.monotonic() - start, 2), "status": status, "lef": abstract,
    }
