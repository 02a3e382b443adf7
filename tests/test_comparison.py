"""Comparison with the kit's cells"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from atoll.studies import comparison
from atoll.timing import characterise
from atoll.studies.comparison import ComparisonError, Pair, Side

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
LOAD = 10e-15
INPUT = 3e-15
SHAPING = 5e-12


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def kit_lef():
    return characterise.kit_root() / comparison.KIT_LEF


# Missing kit cell
def test_a_missing_kit_cell_fails_the_command_and_names_it(tmp_path, capsys):
    out = tmp_path / "table.rst"
    code = comparison.main(["--kit-cell", "atoll_inv_1=nokit_inv_1", "--out", str(out), "--work", str(tmp_path / "work"),
                            "--extracted", str(tmp_path / "extracted")])
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert code == 1
    assert "nokit_inv_1" in captured.err
    assert "Traceback" not in captured.err + captured.out
    assert not out.exists()


def test_signoff_extract_of_a_missing_kit_cell_fails_and_names_it(tmp_path):
    with pytest.raises(ComparisonError, match="nokit_inv_1"):
        comparison.extract(["nokit_inv_1"], to=tmp_path / "extracted", logs=tmp_path / "logs")


def test_a_kit_cell_without_a_pin_of_the_bench_fails():
    side = Side("sg13g2_buf_1", "A to X", "A", "Y", comparison.following("A"), comparison.single("A"))
    with pytest.raises(ComparisonError, match="sg13g2_buf_1 has no pin Y"):
        comparison.check_pins(side, ["X", "A", "VDD", "VSS"])


# Area from the LEF against the Liberty's area
def test_the_kit_inverter_area_from_its_lef_is_its_liberty_area():
    width, height = comparison.lef_size(kit_lef(), "sg13g2_inv_1")
    assert (width, height) == (1.44, 3.78)
    assert width * height == pytest.approx(5.4432, abs=1e-9)


def test_the_atoll_c_element_area_from_its_lef_is_its_liberty_area():
    width, height = comparison.lef_size(ROOT / "lef/atoll.lef", "atoll_c2_1")
    liberty = (ROOT / "lib/atoll_tt_3p30V_25C.lib").read_text()
    stated = float(re.search(r"cell \(atoll_c2_1\) \{\s*area : (\S+);", liberty).group(1))
    assert width * height == pytest.approx(stated, rel=1e-6)


def test_a_garbled_lef_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  CLASS CORE ;\n  SIZE 1.44 BY 3.7x8 ;\nEND sg13g2_inv_1\n")
    with pytest.raises(ComparisonError, match="does not parse"):
        comparison.lef_size(lef, "sg13g2_inv_1")


# Simulator output
def test_a_garbled_ngspice_print_line_fails():
    side = comparison.pairs()[0].kit
    text = "i(vvdd0) = -3.1e-11\nv(s0_y) = 1.2\ni(vvdd1) = -4.5e-1l\nv(s1_y) = 0.0\n"
    with pytest.raises(ComparisonError, match=r"i\(vvdd1\) does not parse"):
        comparison.read_leakage(side, VDD, text)


def test_a_garbled_wrdata_line_fails(tmp_path):
    path = tmp_path / "bench.txt"
    path.write_text(" 0.0 1.0 2.0 3.0 4.0\n 1e-12 1.0 2.0 3.O 4.0\n")
    with pytest.raises(ComparisonError, match="not numbers"):
        comparison.read_columns(path, 5)


def test_a_missing_leakage_print_fails():
    side = comparison.pairs()[0].kit
    text = "i(vvdd0) = -3.1e-11\nv(s0_y) = 1.2\nv(s1_y) = 0.0\n"
    with pytest.raises(ComparisonError, match=r"printed i\(vvdd1\) 0 times"):
        comparison.read_leakage(side, VDD, text)


def test_a_stored_state_that_did_not_hold_fails():
    side = comparison.pairs()[4].kit
    lines = []
    for number, (levels, stored) in enumerate(side.states):
        level = 0.0 if number == 3 else stored * VDD
        lines += [f"i(vvdd{number}) = -3e-10", f"v(s{number}_q) = {level}"]
    with pytest.raises(ComparisonError, match="did not hold Q = 1"):
        comparison.read_leakage(side, VDD, "\n".join(lines))


def test_a_failing_simulation_fails(tmp_path):
    (tmp_path / "broken.sp").write_text("* broken\nxdut a y nosuch_cell\n.control\nop\nquit\n.endc\n.end\n")
    with pytest.raises(ComparisonError, match="ngspice failed on the broken deck"):
        comparison.ngspice(tmp_path, "broken.sp", "the broken deck")


def test_a_run_that_fails_in_the_pool_fails_the_comparison(tmp_path):
    table = [comparison.pairs()[3]]
    found = comparison.libraries()
    cells = [table[0].atoll.cell, table[0].kit.cell, "atoll_inv_1", "sg13g2_inv_1"]
    netlists = {cell: tmp_path / f"{cell}.spice" for cell in cells}
    with pytest.raises(characterise.CharacteriseError, match="cannot read netlist"):
        comparison.simulate_all(table, found, netlists, tmp_path / "work", 2)


def test_the_command_stops_without_a_table_when_ngspice_fails(tmp_path):
    cells = [pair.atoll.cell for pair in comparison.pairs()]
    missing = [cell for cell in cells if not (ROOT / f"build/gds/{cell}.gds").is_file()]
    assert not missing, f"build/gds lacks {', '.join(missing)}; run make cells first"
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\necho 'Error: no simulator here'\nexit 1\n")
    (tools / "ngspice").chmod(0o755)
    out = tmp_path / "table.rst"
    command = [sys.executable, "-m", "atoll.studies.comparison", "--jobs", "2", "--out", str(out), "--work", str(tmp_path / "work"),
               "--extracted", str(tmp_path / "extracted")]
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}")
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    print(run.stdout + run.stderr)
    assert run.returncode == 1
    assert re.search(r"^comparison: error: .*ngspice (failed|exited)", run.stderr, re.M)
    assert "Traceback" not in run.stdout + run.stderr
    assert not out.exists()


# Fanout-of-4 bench
def test_a_missing_fo4_bench_fails(tmp_path):
    with pytest.raises(ComparisonError, match="FO4 bench .* is missing"):
        comparison.fo4_bench(tmp_path / "fo4.py")


def test_an_fo4_delay_that_is_missing_fails(tmp_path, monkeypatch):
    class Delays:
        rise, fall, mean = 60e-12, None, None

    monkeypatch.setattr(comparison, "fo4_bench", lambda: lambda *arguments: Delays())
    side = comparison.pairs()[0].kit
    job = (side, comparison.libraries()["kit"].corner, tmp_path / "sg13g2_inv_1.spice", tmp_path / "fo4")
    with pytest.raises(ComparisonError, match="no fall delay"):
        comparison.run_fo4(job)


def test_an_fo4_bench_failure_fails_with_its_message(tmp_path, monkeypatch):
    def failing(*arguments):
        raise RuntimeError("ngspice could not measure output_fall")

    monkeypatch.setattr(comparison, "fo4_bench", lambda: failing)
    side = comparison.pairs()[0].atoll
    job = (side, comparison.libraries()["atoll"].corner, tmp_path / "atoll_inv_1.spice", tmp_path / "fo4")
    with pytest.raises(ComparisonError, match="FO4 bench failed on atoll_inv_1: RuntimeError: ngspice could not measure"):
        comparison.run_fo4(job)


# Loaded bench measures on drawn waves
def ramp_wave(time, centre, width, before, after):
    share = np.clip((time - centre) / width + 0.5, 0, 1)
    return before + (after - before) * share


def pulse(time, centre, width, charge):
    """A triangle of current carrying the given charge."""
    return np.clip(1 - np.abs(time - centre) / width, 0, None) * charge / width


def drawn_run(side, delays, energies, standing=2e-9):
    """Waves of a loaded run: input edges, output edges after the given delays, and currents."""
    count = len(side.path)
    time = np.linspace(0, count * comparison.STEP, 150001)
    driven = np.full_like(time, side.path[0][0][side.data] * VDD)
    output = np.full_like(time, (side.path[0][0][side.data] == 0) * VDD)
    supply = np.full_like(time, -standing)
    sense = np.full_like(time, standing)
    for step, ((before, _), (after, edge)) in enumerate(zip(side.path, side.path[1:]), 1):
        if edge is None:
            continue
        centre = step * comparison.STEP + SHAPING
        driven += ramp_wave(time, centre, 20e-12, 0, (after[side.data] - before[side.data]) * VDD)
        rising = edge == "rise"
        output += ramp_wave(time, centre + delays[edge], 40e-12, 0, VDD if rising else -VDD)
        sense += pulse(time, centre, 20e-12, INPUT * VDD * (after[side.data] - before[side.data]))
        drawn = energies[edge] + (LOAD * VDD * VDD if rising else 0)
        supply -= pulse(time, centre + delays[edge], 40e-12, drawn / VDD)
    return np.array([time, driven, output, supply, sense])


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_unequal_edges_are_told_apart_in_either_order(order):
    path = comparison.inverting("A") if order == "rise first" else [({"A": 0}, None), ({"A": 1}, "fall"), ({"A": 0}, "rise")]
    side = Side("sg13g2_inv_1", "A to Y", "A", "Y", path, comparison.single("A"))
    delays, energies = {"rise": 30e-12, "fall": 20e-12}, {"rise": 3e-15, "fall": 1e-15}
    found = comparison.measure_edges(side, VDD, LOAD, drawn_run(side, delays, energies))
    print(f"{order}: {found}")
    assert found["delay"]["rise"] == pytest.approx(30e-12, abs=0.2e-12)
    assert found["delay"]["fall"] == pytest.approx(20e-12, abs=0.2e-12)
    assert found["energy"]["rise"] == pytest.approx(3e-15, rel=1e-3)
    assert found["energy"]["fall"] == pytest.approx(1e-15, rel=1e-3)
    assert found["input"]["rise"] == pytest.approx(INPUT, rel=1e-3)
    assert found["input"]["fall"] == pytest.approx(INPUT, rel=1e-3)

    # Take the means
    pair = Pair(side, side, "loaded")
    figures = comparison.side_figures(pair, (1.44, 3.78), [1e-12, 3e-12], found, None)
    assert figures["delay"] == pytest.approx(25.0, abs=0.2)
    assert figures["energy"] == pytest.approx(2.0, rel=1e-3)


def test_an_output_that_never_switches_fails_and_is_not_zero():
    side = comparison.pairs()[0].kit
    data = drawn_run(side, {"rise": 30e-12, "fall": 20e-12}, {"rise": 3e-15, "fall": 1e-15})
    data[2] = VDD
    with pytest.raises(ComparisonError, match="step 1: output Y never crossed half the supply on its rise"):
        comparison.measure_edges(side, VDD, LOAD, data)


def test_an_output_that_stops_short_fails():
    side = comparison.pairs()[0].kit
    data = drawn_run(side, {"rise": 30e-12, "fall": 20e-12}, {"rise": 3e-15, "fall": 1e-15})
    data[2] = np.minimum(data[2], 0.7 * VDD)
    with pytest.raises(ComparisonError, match="did not settle"):
        comparison.measure_edges(side, VDD, LOAD, data)


def test_a_bench_that_measures_one_edge_fails():
    path = [({"A": 1}, None), ({"A": 0}, "rise")]
    side = Side("sg13g2_inv_1", "A to Y", "A", "Y", path, comparison.single("A"))
    data = drawn_run(side, {"rise": 30e-12, "fall": 20e-12}, {"rise": 3e-15, "fall": 1e-15})
    with pytest.raises(ComparisonError, match="measured delay on rise edges, not a rise and a fall"):
        comparison.measure_edges(side, VDD, LOAD, data)


# Means of unequal states
@pytest.mark.parametrize("leakage", [[1e-12, 5e-12, 3e-12], [3e-12, 5e-12, 1e-12]])
def test_leakage_is_the_mean_of_unequal_states_in_either_order(leakage):
    pair = comparison.pairs()[3]
    assert comparison.side_figures(pair, (1.92, 5.04), leakage, None, None)["leakage"] == pytest.approx(3.0)


# Figures that are not figures
def fake_figures(**changes):
    base = {"area": 5.44, "height": 3.78, "width": 1.44, "delay_rise": 60.0, "delay_fall": 55.0, "delay": 57.5,
            "input": 3.1, "energy": 2.0, "leakage": 45.0}
    return [base | changes, dict(base)]


def test_a_zero_delay_fails():
    with pytest.raises(ComparisonError, match="came out as 0, which is not a figure"):
        comparison.rows_of(comparison.pairs()[0], fake_figures(delay_fall=0.0))


def test_a_missing_figure_fails():
    figures = fake_figures()
    del figures[1]["energy"]
    with pytest.raises(ComparisonError, match="sg13g2_inv_1 has no figure energy"):
        comparison.rows_of(comparison.pairs()[0], figures)


def test_a_negative_leakage_above_the_floor_fails():
    with pytest.raises(ComparisonError, match="Leakage"):
        comparison.rows_of(comparison.pairs()[0], fake_figures(leakage=-0.5))


def test_a_leakage_below_the_floor_is_a_bound_not_a_zero():
    pair = comparison.pairs()[0]
    corners = [{"name": "tt", "temp": 25, "vdd": 3.3, "load": 20e-15}, {"name": "kit typical", "temp": 25, "vdd": 1.2, "load": 12e-15}]
    rows = comparison.table_rows([(pair, fake_figures(leakage=-7.5e-6))], corners)
    leakage = [row for row in rows if row[0] == "Leakage (pW)"][0]
    assert leakage == ("Leakage (pW)", "< 0.001", "45.0", "< 0.000022")
    assert all(all(row) for row in rows if row[0] not in ("Corner", "Cell"))
    assert comparison.render(rows).startswith(".. Generated by python -m atoll.studies.comparison")


# Leakage against a separate operating point
def test_inverter_leakage_matches_a_separate_operating_point(tmp_path):
    netlist = comparison.extract(["sg13g2_inv_1"], to=tmp_path / "extracted", logs=tmp_path / "logs")["sg13g2_inv_1"]
    corner = comparison.libraries()["kit"].corner
    side = comparison.pairs()[0].kit
    powers = comparison.run_leakage((side, corner, netlist, tmp_path / "leakage"))

    # Simulate the input low in a deck of its own
    deck = ["* sg13g2_inv_1 with A low", *characterise.model_lines(corner), f".include {netlist}",
            "xdut y a vdd vss sg13g2_inv_1", "vvdd vdd 0 1.2", "vvss vss 0 0", "va a 0 0",
            ".control", "op", "print i(vvdd)", "quit", ".endc", ".end"]
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit())
    (tmp_path / "separate.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "separate.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    separate = -1.2 * float(re.search(r"^i\(vvdd\) = (\S+)$", run.stdout, re.M).group(1))
    print(f"sg13g2_inv_1 leakage with A low: {powers[0] * 1e12:.3f} pW, separate deck {separate * 1e12:.3f} pW")
    assert powers[0] == pytest.approx(separate, rel=1e-3)
    assert powers[0] != pytest.approx(powers[1], rel=0.05)
