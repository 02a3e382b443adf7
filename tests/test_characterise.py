"""Characteriser and Liberty writer"""

import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from atoll.timing import characterise, datasheet, liberty
from atoll.timing.characterise import Arc, CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3


def edge_data(arc, slew, load, output):
    """Waves of one point: the moving input ramps at its time, the output follows the given shape."""
    _, at = characterise.timeline(arc, slew)
    time = np.linspace(0, at + 20e-9, 4001)
    related = np.clip((time - at) / characterise.ramp(slew) + 0.5, 0, 1) * VDD
    supply = np.zeros_like(time)
    return np.array([time, related, output(time, at), supply, supply])


# Measures that never cross their thresholds
def test_an_output_that_never_crosses_fails_and_is_not_zero():
    arc = Arc("Y", "A", "fall", [{"A": 0}, {"A": 1}], sense="negative_unate")
    data = edge_data(arc, 0.2e-9, 1e-15, lambda time, at: np.full_like(time, VDD))
    with pytest.raises(CharacteriseError, match="never crossed its thresholds"):
        characterise.measure(arc, VDD, 0.2e-9, 1e-15, data)


def test_an_output_that_stops_short_of_its_rail_fails():
    arc = Arc("Y", "A", "fall", [{"A": 0}, {"A": 1}], sense="negative_unate")
    stuck = lambda time, at: np.where(time < at, VDD, 0.15 * VDD)
    with pytest.raises(CharacteriseError, match="did not settle"):
        characterise.measure(arc, VDD, 0.2e-9, 1e-15, edge_data(arc, 0.2e-9, 1e-15, stuck))


def test_a_released_output_that_never_moves_fails():
    arc = Arc("Y", "EN", "rise", [{"A": 1, "EN": 1}, {"A": 1, "EN": 0}], kind="three_state_disable")
    data = edge_data(arc, 0.2e-9, 1e-15, lambda time, at: np.zeros_like(time))
    with pytest.raises(CharacteriseError, match="never moved a tenth"):
        characterise.measure(arc, VDD, 0.2e-9, 1e-15, data)


def test_a_clean_edge_gives_its_delay_and_slew():
    arc = Arc("Y", "A", "rise", [{"A": 0}, {"A": 1}])
    # A linear output ramp from 1 ns after the input's midpoint, over 1 ns
    shape = lambda time, at: np.clip((time - at - 1e-9) / 1e-9, 0, 1) * VDD
    found = characterise.measure(arc, VDD, 0.2e-9, 1e-15, edge_data(arc, 0.2e-9, 1e-15, shape))
    assert found["delay"] == pytest.approx(1.5e-9, abs=2e-12)
    assert found["slew"] == pytest.approx(0.6e-9, abs=2e-12)


# Simulator output
def test_a_garbled_ngspice_line_fails(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" 0.0 1.0 2.0 3.0 4.0\n 1e-9 1.0 2.0 nan? 4.0\n")
    with pytest.raises(CharacteriseError, match="not numbers"):
        characterise.read_point(path)


def test_a_cut_off_ngspice_file_fails(tmp_path):
    path = tmp_path / "point0.txt"
    path.write_text(" 0.0 1.0 2.0 3.0 4.0\n 1e-9 1.0 2.0\n")
    with pytest.raises(CharacteriseError, match="cut off"):
        characterise.read_point(path)


def test_a_missing_ngspice_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="wrote no"):
        characterise.read_point(tmp_path / "point0.txt")


# Corners
def test_a_corner_the_limits_file_does_not_name_fails():
    with pytest.raises(CharacteriseError, match="corner nokit is not in"):
        characterise.corner_of("nokit")


def test_the_command_refuses_a_corner_not_in_the_limits_file(capsys, tmp_path):
    assert characterise.main(["atoll_inv_1", "--corners", "nokit", "--out", str(tmp_path / "out")]) == 1
    assert "corner nokit is not in" in capsys.readouterr().err


def test_a_garbled_limits_file_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text("[[corner]\nname = tt\n")
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.read_corners(limits)


# Input capacitance takes the larger of unequal edges
def fake_tinv(enable_charges):
    spec = characterise.cells()["atoll_tinv_1"]
    grid = [[1e-10] * 5 for _ in range(5)]
    runs = {}
    for arc in spec.arcs:
        charge = 5e-15 * VDD * (1 if arc.edge == "fall" else -1)
        if arc.related == "EN":
            charge = -abs(charge) if arc.kind == "three_state_disable" else enable_charges[arc.edge]
        charges = [[charge] * 5 for _ in range(5)]
        runs[arc.name] = {"delay": grid, "slew": grid, "energy": None if "disable" in arc.kind else grid, "input_charge": charges}
    runs["static"] = {"leakage": [[levels, None, 1e-12] for levels, _ in spec.states], "output_capacitance": {"Y": [2e-15, 2e-15]}}
    for arc in characterise.passive_arcs()["atoll_tinv_1"]:
        runs[arc.name] = {"energy": [1e-14] * 5, "input_charge": [1e-15] * 5}
    return {"atoll_tinv_1": runs}


@pytest.mark.parametrize("first, second", [(6e-15, 9e-15), (9e-15, 6e-15)])
def test_rise_capacitance_is_the_larger_of_unequal_edges_in_either_order(first, second):
    found = fake_tinv({"rise": first * VDD, "fall": second * VDD})
    text = "\n".join(liberty.cell_group("atoll_tinv_1", 4.0, found, VDD))
    en = re.search(r"pin \(EN\) \{(.*?)\}", text, re.S).group(1)
    assert re.search(r"rise_capacitance : 0\.009;", en)


def test_a_missing_arc_fails_the_liberty():
    found = fake_tinv({"rise": 6e-15 * VDD, "fall": 9e-15 * VDD})
    del found["atoll_tinv_1"]["A_Y_combinational_rise_EN"]
    with pytest.raises(CharacteriseError, match="arc A_Y_combinational_rise_EN is missing"):
        liberty.cell_group("atoll_tinv_1", 4.0, found, VDD)


def test_a_missing_leakage_run_fails_the_liberty():
    found = fake_tinv({"rise": 6e-15 * VDD, "fall": 9e-15 * VDD})
    del found["atoll_tinv_1"]["static"]
    with pytest.raises(CharacteriseError, match="leakage run is missing"):
        liberty.cell_group("atoll_tinv_1", 4.0, found, VDD)


# Second simulation of the disabled output's capacitance
# signoff does not compare an output's capacitance, so it is checked here with a small-signal
# analysis at half the supply, against the charge that a full swing drew in the characteriser.
def test_disabled_output_capacitance_agrees_with_a_small_signal_analysis(tmp_path):
    netlist = ROOT / "build/extracted/atoll_tinv_1.spice"
    assert netlist.is_file(), "run make characterise first"
    text = (ROOT / "lib/atoll_tt_3p30V_25C.lib").read_text()
    cell = text[text.index("cell (atoll_tinv_1)"):]
    stated = float(re.search(r"pin \(Y\) \{.*?\n\s*capacitance : (\S+);", cell, re.S).group(1)) * 1e-12
    corner = characterise.corner_of("tt")
    frequency = 1e6
    deck = [
        "* Disabled output capacitance",
        *characterise.model_lines(corner),
        f".include {netlist}",
        f"xdut a en y vdd vss atoll_tinv_1",
        f"vvdd vdd 0 {corner['vdd']}", "vvss vss 0 0", "va a 0 0", "ven en 0 0",
        f"vy y 0 dc {corner['vdd'] / 2} ac 1",
        ".control", f"ac lin 1 {frequency} {frequency}", "print imag(i(vy))", "quit", ".endc", ".end",
    ]
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit())
    (tmp_path / "ycap.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "ycap.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    found = re.search(r"imag\(i\(vy\)\)\s*=\s*(\S+)", run.stdout)
    assert found, run.stdout[-2000:]
    small_signal = abs(float(found.group(1))) / (2 * np.pi * frequency)
    print(f"Y capacitance: Liberty {stated * 1e15:.3f} fF, small signal at VDD/2 {small_signal * 1e15:.3f} fF")
    # Junction capacitance falls with reverse bias, so the two differ; a factor of 2 shows
    assert 0.75 < stated / small_signal < 1.33


# Datasheet table
def test_committed_datasheet_table_is_made_from_the_committed_liberty():
    text = datasheet.render(datasheet.read_libraries())
    assert text == (ROOT / "doc/characterisation_table.rst").read_text()


def test_datasheet_of_a_liberty_without_a_cell_fails():
    libraries = datasheet.read_libraries()
    libraries["ss"] = libraries["ss"].replace("cell (atoll_c2r_1)", "cell (atoll_other_1)")
    with pytest.raises(CharacteriseError, match="no cell atoll_c2r_1"):
        datasheet.render(libraries)


def test_datasheet_of_a_garbled_table_fails():
    libraries = datasheet.read_libraries()
    text = libraries["tt"]
    at = text.index("values (", text.index("cell (atoll_inv_1)"))
    rows = [match.start() for match in re.finditer('"', text[at:at + 2000])]
    second = at + rows[2]
    libraries["tt"] = text[:second + 1] + "0.1, 0.1, 0.1x, " + text[second + 1:]
    with pytest.raises(CharacteriseError, match="no readable entry"):
        datasheet.render(libraries)


# The kit's diode library has tt, ss and ff sections only
@pytest.mark.parametrize("name, section", [("tt", "dio_tt"), ("ss", "dio_ss"), ("ff", "dio_ff"), ("sf", "dio_tt"), ("fs", "dio_tt")])
def test_model_lines_name_a_diode_section_the_kit_has(name, section):
    lines = characterise.model_lines(characterise.corner_of(name))
    found = [line.split()[-1] for line in lines if "cornerDIO.lib" in line]
    assert found == [section]
    library = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib").read_text()
    assert re.search(rf"^\.lib\s+{section}\s*$", library, re.M | re.I)
