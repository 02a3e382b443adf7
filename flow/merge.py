"""Block GDS from the routed DEF"""

import argparse
import os
import re
import sys
import tempfile
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db

# The script is run by path from flow/, so the repository root is put on the path for atoll
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from atoll import kit as kits  # noqa: E402

# Map reader suffixes to kit purposes
PURPOSES = {
    "": ("drawing",),
    ".PIN": ("drawing", "pin"),
    ".LABEL": ("text",),
    ".FILL": ("filler",),
}
PURPOSE_WORDS = {"": "routing", ".PIN": "pins", ".LABEL": "pin names", ".FILL": "fill"}

# KLayout looks up the die area's outline layer even with outlines turned off, so this warning is dropped
IGNORED_WARNING = re.compile(r"Warning: No mapping for purpose 'OUTLINE' - layer is ignored")


class MergeError(Exception):
    pass


# Read the placed block

def read_def(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MergeError(f"DEF file {path} does not exist") from None
    except OSError as error:
        raise MergeError(f"cannot read DEF file {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MergeError(f"{path} is not DEF: it is not text") from None
    text = re.sub(r"#.*", "", text)

    # Check the design statements
    design = re.search(r"^\s*DESIGN\s+(\S+)\s*;", text, re.M)
    if not design:
        raise MergeError(f"{path} is not DEF: it has no DESIGN statement")
    if not re.search(r"^\s*END\s+DESIGN\s*\Z", text, re.M):
        raise MergeError(f"{path} is cut off: it does not end with END DESIGN")

    # Collect the components
    components = {}
    section = re.search(r"^\s*COMPONENTS\s+\d+\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.S | re.M)
    if section:
        for statement in section.group(1).split(";"):
            words = statement.split()
            if len(words) >= 3 and words[0] == "-":
                components[words[1]] = words[2]
    return design.group(1), components


# Read the masters' own layouts

def shape_count(cell):
    layout = cell.layout()
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


def read_master(master, gds_dir):
    path = Path(gds_dir) / f"{master}.gds"
    if not path.is_file():
        raise MergeError(f"DEF names master {master}, which has no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MergeError(f"cannot read {path}: {klayout_message(error)}") from None
    cell = layout.cell(master)
    if cell is None:
        raise MergeError(f"{path} holds no cell named {master}")
    if cell.is_empty():
        raise MergeError(f"cell {master} in {path} is empty")
    return path, layout


def klayout_message(error):
    return re.sub(r" in Layout\.\w+$", "", str(error).strip())


# Map LEF/DEF layers to the kit's table

def layer_map(kit):
    mapping = db.LayerMap()
    names = set()
    for key in kit.layers:
        name, _, purpose = key.rpartition(".")
        if purpose != "drawing":
            continue
        for suffix, purposes in PURPOSES.items():
            for target in purposes:
                if f"{name}.{target}" in kit.layers:
                    layer, datatype = kit.layers[f"{name}.{target}"]
                    mapping.mmap(f"{name}{suffix} : {layer}/{datatype}")
                    names.add(f"{name}{suffix}")
    return mapping, names


def reader_options(lefs, masters, kit, dbu):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.paths_relative_to_cwd = True
    config.lef_files = [str(path) for path in lefs]
    config.dbu = dbu

    # Take macros from GDS only
    # The reader does not own these layouts, so the caller keeps them until the read is done.
    config.macro_resolution_mode = 2
    config.macro_layouts = masters

    # KLayout also reads every LEF lying next to the DEF unless told not to
    config.read_lef_with_def = False

    # Keep mask shapes only
    config.produce_cell_outlines = False
    config.produce_regions = False
    config.produce_blockages = False
    config.produce_placement_blockages = False
    config.produce_obstructions = False
    config.produce_lef_pins = False
    config.produce_lef_labels = False

    # Name the layers for the kit's table
    config.routing_suffix = ""
    config.special_routing_suffix = ""
    config.via_geometry_suffix = ""
    config.pins_suffix = ".PIN"
    config.labels_suffix = ".LABEL"
    config.fills_suffix = ".FILL"
    mapping, names = layer_map(kit)
    config.layer_map = mapping
    config.create_other_layers = True
    return options, names


@contextmanager
def captured_output(lines):
    # KLayout prints its reader warnings on the process's own output, out of Python's reach
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    with tempfile.TemporaryFile() as log:
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            yield
        finally:
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            for descriptor in saved:
                os.close(descriptor)
            log.seek(0)
            lines.extend(line.strip() for line in log.read().decode(errors="replace").splitlines() if line.strip())


# Check the merged block

def check_block(layout, design, components, names, def_path, kit):
    # Check the top cell
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [design]:
        raise MergeError(f"the merged block's top cells are {', '.join(tops) or 'none'}, not the DEF's design {design}")

    # Refuse ghost and empty cells
    for cell in layout.each_cell():
        if cell.is_ghost_cell():
            raise MergeError(f"cell {cell.name} of the merged block is unresolved (a ghost cell)")
        if cell.is_empty():
            raise MergeError(f"cell {cell.name} of the merged block is empty")

    # Refuse layers outside the kit's table
    for index in layout.layer_indexes():
        for name in filter(None, layout.get_info(index).name.split(";")):
            if name not in names:
                suffix = next((ending for ending in PURPOSES if ending and name.endswith(ending)), "")
                base = name[:len(name) - len(suffix)]
                raise MergeError(f"DEF layer {base} ({PURPOSE_WORDS[suffix]}) has no GDS layer in the kit's "
                                 f"layer table {kit.root / kits.KITS[kit.name]['layers']}")

    # Count the placed components
    top = layout.cell(design)
    masters = set(components.values())
    placed = sum(1 for instance in top.each_inst() if instance.cell.name in masters)
    if placed != len(components):
        raise MergeError(f"{def_path} lists {len(components)} components, of which KLayout placed {placed}")


def flat_shapes(cell):
    layout = cell.layout()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found = []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape, trans = iterator.shape(), iterator.trans()
            if shape.is_text():
                found.append(f"text {shape.text.transformed(trans)}")
            elif shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                found.append(f"polygon {shape.polygon.transformed(trans)}")
            else:
                found.append(f"other {shape}")
            iterator.next()
        if found:
            key = (info.layer, info.datatype)
            shapes[key] = sorted(shapes.get(key, []) + found)
    return shapes


def check_written(path, design, sources):
    layout = db.Layout()
    layout.read(str(path))
    if layout.cell(design) is None:
        raise MergeError(f"the written GDS has no cell {design}")
    for master, (source_path, source) in sources.items():
        written = layout.cell(master)
        if written is None:
            raise MergeError(f"the written GDS has no cell {master}")
        drawn, placed = flat_shapes(source.cell(master)), flat_shapes(written)
        for key in sorted(set(drawn) | set(placed)):
            if drawn.get(key) != placed.get(key):
                raise MergeError(f"cell {master} in the written GDS differs from {source_path} on layer "
                                 f"{key[0]}/{key[1]}")


def merge(args):
    out = Path(args.out)
    partial = out.with_name(out.name + ".part")
    for stale in (out, partial):
        stale.unlink(missing_ok=True)

    # Read the kit's layer table
    try:
        kit = kits.load()
    except kits.KitError as error:
        raise MergeError(str(error)) from None
    print(f"read the layer table of {kit.name}: {len(kit.layers)} layers", flush=True)

    # Read the DEF and the cells' GDS
    for lef in args.lef:
        if not Path(lef).is_file():
            raise MergeError(f"LEF file {lef} does not exist")
    design, components = read_def(args.def_path)
    masters = sorted(set(components.values()))
    print(f"read {args.def_path}: design {design}, {len(components)} components of {len(masters)} masters",
          flush=True)
    sources = {}
    for master in masters:
        sources[master] = read_master(master, args.gds_dir)
        path, layout = sources[master]
        print(f"read {path}: cell {master}, {shape_count(layout.cell(master))} shapes", flush=True)
    dbus = {layout.dbu for _, layout in sources.values()}
    if len(dbus) > 1:
        raise MergeError(f"the cells' GDS files use different database units ({', '.join(map(str, sorted(dbus)))})")
    dbu = dbus.pop() if dbus else 0.001

    # Merge with KLayout's LEF/DEF reader
    options, names = reader_options(args.lef, [layout for _, layout in sources.values()], kit, dbu)
    print(f"merging with LEF {', '.join(map(str, args.lef))}", flush=True)
    layout = db.Layout()
    warnings = []
    try:
        with captured_output(warnings):
            layout.read(str(args.def_path), options)
    except RuntimeError as error:
        raise MergeError(f"{args.def_path} is not DEF: {klayout_message(error)}") from None
    warnings = [re.sub(r"^Warning: ", "", line) for line in warnings if not IGNORED_WARNING.match(line)]
    if warnings:
        raise MergeError(f"KLayout warned while reading {args.def_path}: {'; '.join(warnings)}")

    # Check the merged block
    check_block(layout, design, components, names, args.def_path, kit)
    top = layout.cell(design)
    vias = sum(instance.cell_inst.size() for instance in top.each_inst() if instance.cell.name not in sources)
    print(f"merged {design}: {len(components)} cells placed, {vias} vias, {layout.cells() - 1} cells below the top, "
          f"{shape_count(top)} shapes in the top cell", flush=True)

    # Write and read back
    out.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    try:
        try:
            layout.write(str(partial), save)
        except RuntimeError as error:
            raise MergeError(f"cannot write {out}: {klayout_message(error)}") from None
        check_written(partial, design, sources)
        partial.replace(out)
    finally:
        partial.unlink(missing_ok=True)
    print(f"checked {len(sources)} cells against their GDS shape for shape", flush=True)
    print(f"wrote {out}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a routed block's GDS from its DEF and the cells' GDS.")
    parser.add_argument("--def", dest="def_path", required=True, help="the routed block")
    parser.add_argument("--lef", action="append", required=True, help="technology LEF first, then the library LEF")
    parser.add_argument("--gds-dir", default="build/gds", help="folder of <cell>.gds files")
    parser.add_argument("--out", required=True, help="the block's GDS")
    args = parser.parse_args(argv)
    try:
        merge(args)
    except MergeError as error:
        print(f"merge failed: {error}", file=sys.stderr, flush=True)
        return 1
    except OSError as error:
        print(f"merge failed: {error.filename}: {error.strerror}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
