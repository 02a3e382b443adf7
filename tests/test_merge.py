"""Block GDS merge"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from atoll import kit as kits

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = "flow/merge.py"
BLOCK = "tests/cases/merge/block.def"
GDS_DIR = ROOT / "build/gds"
MASTERS = ("atoll_inv_1", "atoll_tap_1")
KIT = "ihp-sg13g2"
TECH_LEF = str(Path(os.environ["PDK_ROOT"]) / KIT / kits.KITS[KIT]["tech_lef"])
LIBRARY_LEF = "lef/atoll.lef"


def require_cells():
    missing = [name for name in MASTERS if not (GDS_DIR / f"{name}.gds").is_file()]
    if missing:
        pytest.fail(f"build/gds lacks {', '.join(missing)}; run make to build the cells first")


def run_merge(def_path, out, gds_dir="build/gds", lefs=(TECH_LEF, LIBRARY_LEF)):
    command = [sys.executable, SCRIPT, "--def", str(def_path), "--gds-dir", str(gds_dir), "--out", str(out)]
    for lef in lefs:
        command += ["--lef", str(lef)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def failure(result, out):
    """The one message of a failed merge, after checking that it left no file behind."""
    assert result.returncode == 1, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    assert not Path(out).exists()
    assert not Path(f"{out}.part").exists()
    return lines[0]


def variant(tmp_path, old, new, name="variant.def"):
    text = (ROOT / BLOCK).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def gds_dir_with(tmp_path, *names):
    folder = tmp_path / "gds"
    folder.mkdir()
    for name in names:
        shutil.copy(GDS_DIR / f"{name}.gds", folder)
    return folder


def write_cell(path, name, source=None, ghost=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    if source:
        original = db.Layout()
        original.read(str(GDS_DIR / f"{source}.gds"))
        cell.copy_tree(original.cell(source))
    if ghost:
        missing = layout.create_cell(ghost)
        cell.insert(db.CellInstArray(missing.cell_index(), db.Trans()))
        missing.ghost_cell = True
    layout.write(str(path))


def flat_shapes(cell):
    """Shapes of a cell and its subcells by (layer, datatype), as sorted text."""
    layout = cell.layout()
    shapes = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = f"text {shape.text.transformed(iterator.trans())}"
            else:
                text = f"polygon {shape.polygon.transformed(iterator.trans())}"
            shapes.setdefault((info.layer, info.datatype), []).append(text)
            iterator.next()
    return {key: sorted(found) for key, found in shapes.items()}


def boxes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    polygons = list(db.Region(cell.begin_shapes_rec(index)).merged().each())
    assert all(polygon.is_box() for polygon in polygons)
    return sorted(str(polygon.bbox()) for polygon in polygons)


def top_shapes(cell, layer):
    layout = cell.layout()
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return sorted(str(shape.polygon if not shape.is_text() else shape.text) for shape in cell.shapes(index).each())


# Merge the good block once

@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    require_cells()
    out = tmp_path_factory.mktemp("merge") / "block.gds"
    result = run_merge(BLOCK, out)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(out))
    return result, layout, out


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def test_merge_reports_what_it_read_and_wrote(merged):
    result, _, out = merged
    lines = result.stdout.splitlines()
    assert result.stderr == ""
    assert f"read {BLOCK}: design merge_block, 3 components of 2 masters" in lines
    assert any(line.startswith("read build/gds/atoll_inv_1.gds: cell atoll_inv_1, ") for line in lines)
    assert any(line.startswith("read build/gds/atoll_tap_1.gds: cell atoll_tap_1, ") for line in lines)
    assert f"merging with LEF {TECH_LEF}, {LIBRARY_LEF}" in lines
    assert "merged merge_block: 3 cells placed, 5 vias, 6 cells below the top, 9 shapes in the top cell" in lines
    assert "checked 2 cells against their GDS shape for shape" in lines
    assert lines[-1] == f"wrote {out}"


def test_top_cell_is_the_def_design(merged):
    _, layout, _ = merged
    assert [cell.name for cell in layout.top_cells()] == ["merge_block"]
    below = {layout.cell(index).name for index in layout.cell("merge_block").each_child_cell()}
    assert below == {"atoll_inv_1", "atoll_tap_1", "VIA_via1_stack", "VIA_via2_stack", "VIA_via3_stack",
                     "VIA_via4_stack"}


@pytest.mark.parametrize("master", MASTERS)
def test_master_is_its_own_gds_shape_for_shape(merged, master):
    _, layout, _ = merged
    source = db.Layout()
    source.read(str(GDS_DIR / f"{master}.gds"))
    drawn, placed = flat_shapes(source.cell(master)), flat_shapes(layout.cell(master))
    assert set(placed) == set(drawn)
    for key in drawn:
        assert placed[key] == drawn[key], f"{master} on {key[0]}/{key[1]}"


def test_cells_sit_where_the_def_places_them(merged):
    _, layout, _ = merged
    placed = sorted((instance.cell.name, str(instance.trans)) for instance in layout.cell("merge_block").each_inst()
                    if instance.cell.name in MASTERS)
    assert placed == [("atoll_inv_1", "m0 960,10080"), ("atoll_inv_1", "r0 960,0"), ("atoll_tap_1", "r0 0,0")]


def test_routed_wire_and_via_land_on_kit_metal2_and_via1(merged, kit):
    _, layout, _ = merged
    top = layout.cell("merge_block")
    wires = [shape for shape in top.shapes(layout.find_layer(*kit.layer("Metal2"))).each() if shape.is_path()]
    assert [str(shape.path) for shape in wires] == ["(2160,0;2160,2520) w=200 bx=100 ex=100 r=false"]
    via = layout.cell("VIA_via1_stack")
    assert top_shapes(via, kit.layer("Via1")) == ["(-95,-95;-95,95;95,95;95,-95)"]
    assert top_shapes(via, kit.layer("Metal1")) == ["(-145,-95;-145,95;145,95;145,-95)"]
    assert top_shapes(via, kit.layer("Metal2")) == ["(-95,-145;-95,145;95,145;95,-145)"]
    assert "r0 2160,2520" in [str(instance.trans) for instance in top.each_inst() if instance.cell.name == via.name]
    assert boxes(top, kit.layer("Via1")) == ["(2065,2425;2255,2615)", "(5185,-95;5375,95)"]


def test_rails_straps_and_via_stack_land_on_kit_layers(merged, kit):
    _, layout, _ = merged
    top = layout.cell("merge_block")
    assert top_shapes(top, kit.layer("Metal1")) == [
        "(0,-220;0,220;5760,220;5760,-220)",
        "(0,4820;0,5260;5760,5260;5760,4820)",
        "(0,9860;0,10300;5760,10300;5760,9860)",
    ]
    assert top_shapes(top, kit.layer("Metal4")) == ["(5080,0;5080,10080;5480,10080;5480,0)"]
    assert top_shapes(top, kit.layer("Metal5")) == ["(0,2320;0,2720;5760,2720;5760,2320)"]
    assert boxes(top, kit.layer("Via2")) == ["(5185,-95;5375,95)"]
    assert boxes(top, kit.layer("Via3")) == ["(5185,-95;5375,95)"]
    assert boxes(top, kit.layer("Via4")) == ["(5185,2425;5375,2615)"]


def test_def_pin_lands_on_drawing_and_pin_with_its_name_on_text(merged, kit):
    _, layout, _ = merged
    top = layout.cell("merge_block")
    pin = "(2060,0;2060,400;2260,400;2260,0)"
    assert top_shapes(top, kit.layer("Metal2.pin")) == [pin]
    assert pin in top_shapes(top, kit.layer("Metal2"))
    assert top_shapes(top, kit.layer("Metal2.text")) == ["('A',r0 2160,200)"]


def test_every_layer_of_the_block_is_in_the_kit_table(merged, kit):
    _, layout, _ = merged
    known = set(kit.layers.values())
    used = {key for cell in layout.top_cells() for key in flat_shapes(cell)}
    assert used
    assert used <= known, sorted(used - known)


# Fail with one message and no file

def test_missing_lef_fails(tmp_path):
    out = tmp_path / "block.gds"
    result = run_merge(BLOCK, out, lefs=(TECH_LEF, "lef/missing.lef"))
    assert failure(result, out) == "merge failed: LEF file lef/missing.lef does not exist"


def test_missing_def_fails(tmp_path):
    out = tmp_path / "block.gds"
    result = run_merge(tmp_path / "missing.def", out)
    assert failure(result, out) == f"merge failed: DEF file {tmp_path / 'missing.def'} does not exist"


def test_failed_merge_removes_the_old_output(tmp_path):
    out = tmp_path / "block.gds"
    out.write_bytes(b"an earlier block")
    result = run_merge(BLOCK, out, lefs=(TECH_LEF, "lef/missing.lef"))
    assert failure(result, out).startswith("merge failed: LEF file")


def test_master_without_gds_fails_naming_it(tmp_path):
    require_cells()
    folder = gds_dir_with(tmp_path, "atoll_tap_1")
    out = tmp_path / "block.gds"
    result = run_merge(BLOCK, out, gds_dir=folder)
    assert failure(result, out) == (f"merge failed: DEF names master atoll_inv_1, which has no GDS file "
                                    f"{folder / 'atoll_inv_1.gds'}")


def test_master_missing_from_lef_fails_naming_it(tmp_path):
    require_cells()
    folder = gds_dir_with(tmp_path, "atoll_tap_1", "atoll_inv_1")
    write_cell(folder / "atoll_other_1.gds", "atoll_other_1", source="atoll_inv_1")
    path = variant(tmp_path, "- inv_0 atoll_inv_1", "- inv_0 atoll_other_1")
    out = tmp_path / "block.gds"
    message = failure(run_merge(path, out, gds_dir=folder), out)
    assert message.startswith(f"merge failed: KLayout warned while reading {path}: Macro not found in LEF file: "
                              "atoll_other_1")


@pytest.mark.parametrize("content, problem", [
    (bytes(range(128, 256)) * 4, "is not DEF: it is not text"),
    (b"placement of the test block\n", "is not DEF: it has no DESIGN statement"),
], ids=["binary", "prose"])
def test_garbled_def_fails(tmp_path, content, problem):
    path = tmp_path / "garbled.def"
    path.write_bytes(content)
    out = tmp_path / "block.gds"
    assert failure(run_merge(path, out), out) == f"merge failed: {path} {problem}"


def test_def_that_klayout_cannot_parse_fails(tmp_path):
    require_cells()
    path = variant(tmp_path, "+ PLACED ( 960 0 ) N ;", "+ PLACED ( 960 0 ) Q ;")
    out = tmp_path / "block.gds"
    message = failure(run_merge(path, out), out)
    assert message.startswith(f"merge failed: {path} is not DEF: Invalid orientation specification: Q (line=")


@pytest.mark.parametrize("keep", ["half", "all but END DESIGN"])
def test_cut_off_def_fails(tmp_path, keep):
    text = (ROOT / BLOCK).read_text()
    path = tmp_path / "cut.def"
    path.write_text(text[:len(text) // 2] if keep == "half" else text.replace("END DESIGN", ""))
    out = tmp_path / "block.gds"
    assert failure(run_merge(path, out), out) == f"merge failed: {path} is cut off: it does not end with END DESIGN"


def test_gds_with_an_empty_cell_fails(tmp_path):
    require_cells()
    folder = gds_dir_with(tmp_path, "atoll_tap_1")
    write_cell(folder / "atoll_inv_1.gds", "atoll_inv_1")
    out = tmp_path / "block.gds"
    assert failure(run_merge(BLOCK, out, gds_dir=folder), out) == (
        f"merge failed: cell atoll_inv_1 in {folder / 'atoll_inv_1.gds'} is empty")


def test_gds_without_the_master_cell_fails(tmp_path):
    require_cells()
    folder = gds_dir_with(tmp_path, "atoll_tap_1")
    write_cell(folder / "atoll_inv_1.gds", "atoll_inv_2", source="atoll_inv_1")
    out = tmp_path / "block.gds"
    assert failure(run_merge(BLOCK, out, gds_dir=folder), out) == (
        f"merge failed: {folder / 'atoll_inv_1.gds'} holds no cell named atoll_inv_1")


def test_gds_cell_calling_a_missing_cell_fails(tmp_path):
    require_cells()
    folder = gds_dir_with(tmp_path, "atoll_tap_1")
    write_cell(folder / "atoll_inv_1.gds", "atoll_inv_1", source="atoll_inv_1", ghost="atoll_lost_1")
    out = tmp_path / "block.gds"
    assert failure(run_merge(BLOCK, out, gds_dir=folder), out) == (
        "merge failed: cell atoll_lost_1 of the merged block is unresolved (a ghost cell)")


def test_def_layer_outside_the_kit_table_fails(tmp_path, kit):
    require_cells()
    # LOCKED is a layer of the kit's technology LEF with no GDS layer in its table
    path = variant(tmp_path, "+ ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 5040 )",
                   "+ ROUTED LOCKED 440 + SHAPE FOLLOWPIN ( 0 5040 )")
    out = tmp_path / "block.gds"
    table = kit.root / kits.KITS[KIT]["layers"]
    assert failure(run_merge(path, out), out) == (
        f"merge failed: DEF layer LOCKED (routing) has no GDS layer in the kit's layer table {table}")


def test_unknown_via_fails(tmp_path):
    require_cells()
    path = variant(tmp_path, "( * 2520 ) via1_stack", "( * 2520 ) via1_missing")
    out = tmp_path / "block.gds"
    message = failure(run_merge(path, out), out)
    assert message.startswith(f"merge failed: KLayout warned while reading {path}: Invalid via name: via1_missing")


def test_unplaced_component_fails(tmp_path):
    require_cells()
    path = variant(tmp_path, "COMPONENTS 3 ;\n", "COMPONENTS 4 ;\n- inv_2 atoll_inv_1 + UNPLACED ;\n")
    out = tmp_path / "block.gds"
    assert failure(run_merge(path, out), out) == f"merge failed: {path} lists 4 components, of which KLayout placed 3"
