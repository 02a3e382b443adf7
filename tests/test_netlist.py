"""Schematic reader"""

from pathlib import Path

import pytest

from atoll import netlist

CASES = Path(__file__).resolve().parent / "cases"


def read_error(name):
    with pytest.raises(netlist.SchematicError) as error:
        netlist.read(CASES / name)
    return str(error.value)


def test_garbled_device_line_fails_with_file_and_line():
    path = CASES / "garbled_device.spice"
    assert read_error("garbled_device.spice") == f"{path}:7: cannot read the value '1,50u'"


def test_missing_ends_fails_naming_the_subckt():
    path = CASES / "no_ends.spice"
    assert read_error("no_ends.spice") == f"{path}: .subckt no_ends has no .ends"


def test_thin_oxide_model_fails_naming_the_model():
    path = CASES / "thin_oxide.spice"
    assert read_error("thin_oxide.spice") == f"{path}:3: model sg13_lv_nmos is not a thick-oxide MOS of the kit"


def test_body_on_the_wrong_supply_fails_naming_the_device():
    path = CASES / "body_on_vdd.spice"
    assert read_error("body_on_vdd.spice") == f"{path}:3: MN0 has its body on VDD; a row cell's body is VSS"


def test_width_and_length_with_units_are_read_in_um():
    cell = netlist.read(CASES / "units.spice")
    sizes = {d.name: (d.side, d.width, d.length) for d in cell.devices}
    assert sizes == {"MN0": ("n", 0.74, 0.6), "MP0": ("p", 1.5, 0.5)}


def test_continued_device_line_is_read_whole(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text((CASES / "garbled_device.spice").read_text().replace("w=1,50u", "w=1.50u"))
    cell = netlist.read(path)
    assert cell.name == "garbled_device"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert [(d.name, d.drain, d.gate, d.source, d.width, d.length) for d in cell.devices] == [
        ("MN0", "Y", "A", "VSS", 0.74, 0.6),
        ("MP0", "Y", "A", "VDD", 1.5, 0.5),
    ]


def test_schematic_of_binary_bytes_fails_with_its_path(tmp_path):
    path = tmp_path / "binary.spice"
    path.write_bytes(b"\xff\xfe\x00\x01 not a schematic")
    with pytest.raises(netlist.SchematicError) as error:
        netlist.read(path)
    assert str(error.value).startswith(f"{path}: ")


def test_zero_length_fails_naming_the_device():
    path = CASES / "zero_length.spice"
    assert read_error("zero_length.spice") == f"{path}:3: XMN0 has no width or no length"
