"""Cell drawing with klayout.db"""

import klayout.db as db

from ..netlist import SUPPLIES
from .template import snap, snap_up

DBU = 0.001


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def centred(x, y, w, h):
    return box(x - w / 2, y - h / 2, x + w / 2, y + h / 2)


class Drawing:
    """One cell's shapes, by kit layer name."""

    def __init__(self, name, template):
        self.t = template
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.regions = {}
        self.labels = []

    def add(self, layer, shape):
        self.regions.setdefault(layer, db.Region()).insert(shape)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))

    def region(self, layer):
        return self.regions.get(layer, db.Region())

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        options.gds2_libname = "ATOLL"
        for name in sorted(self.regions):
            layer, datatype = self.t.kit.layer(name)
            index = self.layout.layer(layer, datatype)
            self.cell.shapes(index).insert(self.regions[name].merged())
        for name, text, x, y in self.labels:
            layer, datatype = self.t.kit.layer(name)
            index = self.layout.layer(layer, datatype)
            self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))
        self.layout.write(str(path), options)


def frame(drawing, width, ties=False):
    """Rails, wells, implant and markers shared by every cell."""
    t = drawing.t
    h = t.height
    outside = t.tgo_enclose if ties else 0.0
    drawing.add("prBoundary.boundary", box(0, 0, width, h))
    drawing.add("DigiBnd.drawing", box(0, 0, width, h))
    drawing.add("ThickGateOx.drawing", box(-outside, -t.tgo_margin, width + outside, h + t.tgo_margin))
    drawing.add("NWell.drawing", box(-outside, t.nwell_bottom, width + outside, t.nwell_top))
    drawing.add("pSD.drawing", box(0, t.psd_bottom, width, t.psd_top))
    for net, y in (("VSS", 0.0), ("VDD", h)):
        rail = box(0, y - t.rail_width / 2, width, y + t.rail_width / 2)
        drawing.add("Metal1.drawing", rail)
        drawing.add("Metal1.pin", rail)
        drawing.label("Metal1.text", net, width / 2, y)


def devices(drawing, geometry):
    """Diffusion, gates and their contacts."""
    t = drawing.t
    for side, x1, x2, width in geometry.diffusion:
        bottom, top = t.span(side, width)
        drawing.add("Activ.drawing", box(x1, bottom, x2, top))
    for x, sides in geometry.gates:
        y = t.gate_contact_y
        pad = t.poly_pad
        drawing.add("GatPoly.drawing", centred(x, y, pad, pad))
        drawing.add("Cont.drawing", centred(x, y, t.cont, t.cont))
        # Narrow the gate between the diffusions
        # Poly over field adds to the input's wiring, so past each gate's end cap only a strip
        # reaches the gate contact.
        strip = t.poly_strip
        if "n" in sides:
            _, length, width = sides["n"]
            bottom, top = t.span("n", width)
            end = snap_up(top + t.gate_ext)
            drawing.add("GatPoly.drawing", box(x - length / 2, bottom - t.gate_ext, x + length / 2, end))
            drawing.add("GatPoly.drawing", box(x - strip / 2, end - strip, x + strip / 2, y))
        if "p" in sides:
            _, length, width = sides["p"]
            bottom, top = t.span("p", width)
            start = snap(bottom - t.gate_ext)
            top = top + t.gate_ext
            drawing.add("GatPoly.drawing", box(x - length / 2, start, x + length / 2, top))
            drawing.add("GatPoly.drawing", box(x - strip / 2, y, x + strip / 2, start + strip))


def wires(drawing, routing):
    """Metal1, Via1 and Metal2 of every net, and the diffusion contacts."""
    t = drawing.t
    grid = routing.grid
    xs = grid.xs
    half = t.wire / 2
    shapes = {}
    for net, parts in sorted(routing.nets.items()):
        m1 = db.Region()
        m2 = db.Region()
        for c, k in sorted(parts["m1"]):
            y = t.track_y(k)
            wide = t.pad_long if (c, k) in parts["vias"] else t.wire
            if (c, k) in routing.contacts.get(net, ()):
                wide = max(wide, t.cont + 2 * t.m1_endcap)
                drawing.add("Cont.drawing", centred(xs[c], y, t.cont, t.cont))
            if (c, k) in routing.gates:
                wide = max(wide, t.cont + 2 * t.m1_endcap)
            m1.insert(centred(xs[c], y, wide, t.wire))
        for (c1, k1), (c2, k2) in sorted(parts["m1_edges"]):
            m1.insert(box(xs[c1] - (half if c1 == c2 else 0), t.track_y(k1) - (half if k1 == k2 else 0),
                          xs[c2] + (half if c1 == c2 else 0), t.track_y(k2) + (half if k1 == k2 else 0)))
        for c, k in sorted(parts["m2"]):
            tall = t.m2_pad_long if (c, k) in parts["vias"] else t.m2_wire
            m2.insert(centred(xs[c], t.track_y(k), t.m2_wire, tall))
        for (c1, k1), (c2, k2) in sorted(parts["m2_edges"]):
            m2.insert(box(xs[c1] - t.m2_wire / 2, t.track_y(k1), xs[c1] + t.m2_wire / 2, t.track_y(k2)))
        for c, k in sorted(parts["vias"]):
            drawing.add("Via1.drawing", centred(xs[c], t.track_y(k), t.via1, t.via1))
        shapes[net] = [close(m1, t.m1_space), close(m2, t.m2_space)]

    # Stretch small pieces to the least area, clear of the other nets
    for net in sorted(shapes):
        for layer, (area, space, vertical) in enumerate(((t.m1_area, t.m1_space, False),
                                                         (t.m2_area, t.m2_space, True))):
            others = db.Region()
            for other in shapes:
                if other != net:
                    others += shapes[other][layer]
            shapes[net][layer] = grow_to_area(shapes[net][layer], area, vertical, others, space)
    for net in sorted(shapes):
        shapes[net] = tuple(shapes[net])
        drawing.add("Metal1.drawing", shapes[net][0])
        drawing.add("Metal2.drawing", shapes[net][1])
    return shapes


def pins(drawing, routing, ports):
    """Pin shapes and labels of the signal ports."""
    t = drawing.t
    xs = routing.grid.xs
    placed = {}
    for port in ports:
        if port in SUPPLIES:
            continue
        runs = sorted(routing.pins.get(port, []), key=lambda e: (e[0][1], e[0][0]))
        region = db.Region()
        for (c1, k1), (c2, k2) in runs:
            region.insert(box(xs[c1] - t.wire / 2, t.track_y(k1) - t.wire / 2,
                              xs[c2] + t.wire / 2, t.track_y(k2) + t.wire / 2))
        region.merge()
        drawing.add("Metal1.pin", region)
        (c1, k1), (c2, k2) = runs[0]
        drawing.label("Metal1.text", port, xs[c1], (t.track_y(k1) + t.track_y(k2)) / 2)
        placed[port] = region
    return placed


def wiring_estimate(drawing, shapes):
    """Capacitance in fF of the signal nets' metal and of the gate poly over the field.

    The kit's area and edge capacitances to the substrate, summed over the shapes, as a measure to
    compare two layouts of one cell; coupling between nets is left out.
    """
    caps = drawing.t.kit.capacitance
    poly = drawing.region("GatPoly.drawing").merged() - drawing.region("Activ.drawing").merged()
    pieces = [("GatPoly", poly)]
    for net in sorted(shapes):
        if net in SUPPLIES:
            continue
        m1, m2 = shapes[net]
        pieces += [("Metal1", m1), ("Metal2", m2)]
    total = 0.0
    for layer, region in pieces:
        area, edge = caps[layer]
        region = region.merged()
        total += area * region.area() * DBU * DBU + edge * region.perimeter() * DBU
    return total / 1000


def close(region, space):
    """Fill gaps narrower than the spacing rule inside one net."""
    grow = um(space / 2)
    return region.merged().sized(grow).sized(-grow).merged()


class DrawError(Exception):
    pass


def grow_to_area(region, area, vertical, others, space):
    """Stretch any piece under the least area along its wire, both ways or else away from other metal."""
    result = db.Region()
    for polygon in region.merged().each():
        box_ = polygon.bbox()
        have = polygon.area() * DBU * DBU
        if have >= area - 1e-9:
            result.insert(polygon)
            continue
        across = box_.width() if vertical else box_.height()
        extra = on_grid((area - have) / (across * DBU) / 2)
        for before, after in ((extra, extra), (2 * extra, 0), (0, 2 * extra)):
            if vertical:
                stretched = db.Box(box_.left, box_.bottom - before, box_.right, box_.top + after)
            else:
                stretched = db.Box(box_.left - before, box_.bottom, box_.right + after, box_.top)
            if (db.Region(stretched).sized(um(space)) & others).is_empty():
                break
        else:
            raise DrawError(f"no room to stretch the metal piece at {box_.center().x * DBU:.3f}, "
                            f"{box_.center().y * DBU:.3f} um to its least area")
        result.insert(polygon)
        result.insert(stretched)
    return result.merged()


def on_grid(value):
    """Round a length up to the kit's 5 nm grid, in database units."""
    steps = int(value / 0.005) + 1
    return um(steps * 0.005)


def ties(drawing, width):
    """Substrate tie under VSS and NWell tie under VDD, with implant and well past the sides."""
    t = drawing.t
    half = t.cont / 2 + t.cont_in_act_tie
    pitch = t.cont + t.cont_space
    x = width / 2
    for y in (0.0, t.height):
        # One contact on a site edge, so that taps in a mirrored row never merge contacts into a bar
        drawing.add("Activ.drawing", box(x - pitch / 2 - half, y - half, x + pitch / 2 + half, y + half))
        drawing.add("Cont.drawing", centred(x, y, t.cont, t.cont))
    implant = half + t.psd_tie_enclose
    drawing.add("pSD.drawing", box(-t.tgo_enclose, -implant, width + t.tgo_enclose, implant))
