"""Clear arcs, reset pulse width and SDF conditions of the Liberty"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from atoll.timing import characterise, liberty, verilog
from atoll.timing.characterise import SLEWS, CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
LIBS = {"tt": "atoll_tt_3p30V_25C.lib", "ss": "atoll_ss_3p00V_125C.lib", "ff": "atoll_ff_3p60V_m40C.lib"}
VDD = 3.3


def cell_of(corner, name):
    lib = verilog.read_liberty(ROOT / "lib" / LIBS[corner])
    found = [group for group in lib.children("cell") if group.names == [name]]
    assert len(found) == 1, f"{LIBS[corner]} has {len(found)} cells {name}"
    return lib, found[0]


def pin_of(cell, name):
    found = [group for group in cell.children("pin") if group.names == [name]]
    assert len(found) == 1, f"{cell.names[0]} has {len(found)} pins {name}"
    return found[0]


def attribute(group, name):
    return group.get(name, f"{group.kind} line {group.line}")


# The committed Liberty
@pytest.mark.parametrize("corner", LIBS)
def test_reset_falls_are_clear_arcs_beside_the_combinational_rise(corner):
    _, cell = cell_of(corner, "atoll_c2r_1")
    groups = [timing for timing in pin_of(cell, "Q").children("timing") if attribute(timing, "related_pin") == "RESET_B"]
    found = sorted((attribute(timing, "timing_type"), attribute(timing, "timing_sense"), attribute(timing, "when"),
                    " ".join(edge for edge in ("rise", "fall") if timing.children(f"cell_{edge}"))) for timing in groups)
    print(f"{corner}: RESET_B to Q groups {found}")
    assert found == [("clear", "positive_unate", "!A & B", "fall"), ("clear", "positive_unate", "A & !B", "fall"),
                     ("clear", "positive_unate", "A & B", "fall"), ("combinational", "positive_unate", "A & B", "rise")]


@pytest.mark.parametrize("corner", LIBS)
def test_reset_has_a_measured_pulse_width_at_each_table_slew(corner):
    lib, cell = cell_of(corner, "atoll_c2r_1")
    groups = [timing for timing in pin_of(cell, "RESET_B").children("timing")
              if attribute(timing, "timing_type") == "min_pulse_width"]
    assert len(groups) == 1, "RESET_B has no min_pulse_width group"
    group = groups[0]
    assert attribute(group, "related_pin") == "RESET_B" and not group.children("rise_constraint")
    table, = group.children("fall_constraint")
    template, = [found for found in lib.children("lu_table_template") if found.names == table.names]
    assert attribute(template, "variable_1") == "constrained_pin_transition"
    index = verilog.numbers(attribute(table, "index_1")[0], "index_1")
    values = verilog.numbers(attribute(table, "values")[0], "values")
    print(f"{corner}: RESET_B low pulse {', '.join(f'{value:g} ns at {slew:g} ns' for slew, value in zip(index, values))}")
    assert np.allclose(index, np.array(SLEWS) * 1e9) and len(values) == len(SLEWS)
    assert all(0 < value < characterise.PULSE_RANGE * 1e9 for value in values)


@pytest.mark.parametrize("corner", LIBS)
def test_every_when_of_a_timing_group_has_its_sdf_cond(corner):
    lib = verilog.read_liberty(ROOT / "lib" / LIBS[corner])
    seen, wrong = 0, []
    for cell in lib.children("cell"):
        for pin in cell.children("pin"):
            for timing in pin.children("timing"):
                when = attribute(timing, "when")
                if when is None:
                    continue
                seen += 1
                if attribute(timing, "sdf_cond") != liberty.sdf_condition(when):
                    wrong.append(f"{cell.names[0]} {pin.names[0]} from {attribute(timing, 'related_pin')} when {when}: "
                                 f"sdf_cond {attribute(timing, 'sdf_cond')}")
    assert seen >= 12 and wrong == []


# SDF conditions
@pytest.mark.parametrize("when, expected", [
    ("B & RESET_B", "B == 1'b1 && RESET_B == 1'b1"),
    ("!A & B", "A == 1'b0 && B == 1'b1"),
    ("EN", "EN == 1'b1"),
    ("!B&!RESET_B", "B == 1'b0 && RESET_B == 1'b0"),
])
def test_sdf_condition_of_a_product_of_pins(when, expected):
    assert liberty.sdf_condition(when) == expected


@pytest.mark.parametrize("when", ["A | B", "(A & B)", "A & ", "A ^ B", ""])
def test_sdf_condition_of_anything_else_fails(when):
    with pytest.raises(CharacteriseError, match="not a product of pins"):
        liberty.sdf_condition(when)


# Pulse width group
def pulse_runs(first, second):
    spec = characterise.cells()["atoll_c2r_1"]
    names = [pulse.name for pulse in spec.pulses]
    return spec, {names[0]: {"slews": list(SLEWS), "width": first}, names[1]: {"slews": list(SLEWS), "width": second}}


@pytest.mark.parametrize("swap", [False, True])
def test_pulse_width_is_the_longer_of_unequal_states_in_either_order(swap):
    one, two = [0.25e-9, 0.4e-9, 0.5e-9, 0.9e-9, 1.3e-9], [0.27e-9, 0.35e-9, 0.55e-9, 0.8e-9, 1.4e-9]
    spec, runs = pulse_runs(*((two, one) if swap else (one, two)))
    lines = liberty.pulse_group("atoll_c2r_1", spec, runs, "RESET_B")
    assert 'values ("0.27, 0.4, 0.55, 0.9, 1.4");' in [line.strip() for line in lines]
    assert "timing_type : min_pulse_width;" in [line.strip() for line in lines]


def test_a_pin_without_pulses_has_no_pulse_group():
    spec, runs = pulse_runs([1e-9] * 5, [1e-9] * 5)
    assert liberty.pulse_group("atoll_c2r_1", spec, runs, "A") == []


@pytest.mark.parametrize("change, message", [
    (lambda runs, name: runs.pop(name), "is missing"),
    (lambda runs, name: runs[name].update(slews=list(SLEWS[:4])), "not the table's"),
    (lambda runs, name: runs[name].update(width=[1e-9] * 4), "not 5 positive"),
    (lambda runs, name: runs[name].update(width=[1e-9, 0.0, 1e-9, 1e-9, 1e-9]), "not 5 positive"),
    (lambda runs, name: runs[name].update(width=[1e-9, float("nan"), 1e-9, 1e-9, 1e-9]), "not 5 positive"),
    (lambda runs, name: runs[name].update(width=["wide"] * 5), "garbled"),
])
def test_a_missing_or_garbled_pulse_run_fails(change, message):
    spec, runs = pulse_runs([1e-9] * 5, [1e-9] * 5)
    change(runs, spec.pulses[1].name)
    with pytest.raises(CharacteriseError, match=message):
        liberty.pulse_group("atoll_c2r_1", spec, runs, "RESET_B")


# Pulse shape and the clear
def half_swing_crossings(points, vdd):
    times = np.array([t for t, _ in points])
    volts = np.array([v for _, v in points])
    fine = np.linspace(times[0], times[-1], 2_000_001)
    wave = np.interp(fine, times, volts)
    below = wave < vdd / 2
    edges = np.flatnonzero(np.diff(below.astype(int)))
    return fine[edges]


@pytest.mark.parametrize("width, slew", [(0.3e-9, 0.05e-9), (0.4e-9, 1.2e-9), (2e-9, 2.5e-9)])
def test_a_pulse_is_its_width_at_half_swing_with_edges_of_its_slew(width, slew):
    points, back = characterise.pulse_points(VDD, width, slew)
    down, up = half_swing_crossings(points, VDD)
    assert up - down == pytest.approx(width, abs=1e-14)
    assert down == pytest.approx(characterise.PULSE_LEAD + characterise.ramp(slew) / 2, abs=1e-14)
    assert back == pytest.approx(points[-1][0]) and points[-1][1] == VDD
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))
    falling = (points[1], points[2])
    assert (falling[0][1] - falling[1][1]) / (falling[1][0] - falling[0][0]) == pytest.approx(VDD / characterise.ramp(slew))


def pulse_data(back, output_end, storage_end=0.0, start=VDD):
    time = np.linspace(0, back + characterise.PULSE_SETTLE, 2001)
    output = np.where(time <= characterise.PULSE_LEAD, start, output_end)
    storage = np.where(time <= characterise.PULSE_LEAD, VDD, storage_end)
    return np.array([time, np.full_like(time, VDD), output, storage])


@pytest.mark.parametrize("level, cleared", [(0.099 * VDD, True), (0.101 * VDD, False)])
def test_a_clear_is_q_within_a_tenth_of_vss(level, cleared):
    assert characterise.pulse_cleared(pulse_data(2e-9, level), VDD, 2e-9, "case") is cleared


def test_q_that_rises_again_late_is_no_clear():
    data = pulse_data(2e-9, 0.0)
    data[2][-50:] = 0.5 * VDD
    assert characterise.pulse_cleared(data, VDD, 2e-9, "case") is False


def test_a_storage_node_still_high_is_no_clear():
    assert characterise.pulse_cleared(pulse_data(2e-9, 0.0, storage_end=0.2 * VDD), VDD, 2e-9, "case") is False


def test_a_cell_that_held_no_1_before_the_pulse_fails():
    with pytest.raises(CharacteriseError, match="did not hold its 1"):
        characterise.pulse_cleared(pulse_data(2e-9, 0.0, start=0.0), VDD, 2e-9, "case")


def test_a_run_cut_off_before_its_wait_ends_fails():
    data = pulse_data(2e-9, 0.0)[:, :1500]
    with pytest.raises(CharacteriseError, match="before the end of its wait"):
        characterise.pulse_cleared(data, VDD, 2e-9, "case")


@pytest.mark.parametrize("threshold", [0.2634e-9, 1.3e-9, 3.9e-9, 0.0005e-9])
def test_halving_finds_the_shortest_clearing_width_to_its_resolution(threshold):
    tried = []
    found = characterise.shortest(lambda width: tried.append(width) or width >= threshold, "case")
    resolution = characterise.PULSE_RANGE / 2 ** characterise.PULSE_STEPS
    assert resolution == pytest.approx(1e-12)
    assert threshold <= found < threshold + resolution + 1e-18 and len(tried) == characterise.PULSE_STEPS


def test_a_pin_that_never_clears_fails():
    with pytest.raises(CharacteriseError, match="no pulse up to 4.095 ns clears Q"):
        characterise.shortest(lambda width: False, "case")


def test_the_pulses_start_from_the_states_that_hold_a_1():
    spec = characterise.cells()["atoll_c2r_1"]
    assert [pulse.levels for pulse in spec.pulses] == [{"A": 1, "B": 0, "RESET_B": 1}, {"A": 0, "B": 1, "RESET_B": 1}]
    assert [pulse.name for pulse in spec.pulses] == ["RESET_B_Q_min_pulse_width_fall_A_not_B",
                                                    "RESET_B_Q_min_pulse_width_fall_not_A_B"]
    assert all(not cell.pulses for name, cell in characterise.cells().items() if name != "atoll_c2r_1")


# Second simulation at a point that signoff does not simulate
SECOND_SLEW = 1
SECOND_SHORT = 5e-12


def second_deck(corner, levels, width, slew):
    """A PULSE source on RESET_B, written apart from the characteriser's PWL deck."""
    vdd, edge = corner["vdd"], characterise.ramp(slew)
    netlist = (ROOT / "build/extracted/atoll_c2r_1.spice").resolve()
    return "\n".join([
        f"* second simulation of the RESET_B pulse width, {width * 1e12:.0f} ps",
        *characterise.model_lines(corner), f".include {netlist}",
        "xdut a b reset_b q vdd vss atoll_c2r_1", f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "cq q 0 1f",
        f"va a 0 {levels['A'] * vdd}", f"vb b 0 {levels['B'] * vdd}",
        f"vr reset_b 0 pulse({vdd} 0 1n {edge:.6g} {edge:.6g} {width - edge:.6g} 1)",
        f".nodeset v(xdut.x)={vdd} v(xdut.xn)=0",
        f".option {characterise.OPTIONS}", ".control", "tran 1p 6n 0 10p",
        "meas tran qend find v(q) at=5.9n", "meas tran xend find v(xdut.x) at=5.9n", "quit", ".endc", ".end", ""])


def second_cleared(folder, corner, levels, width, slew):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "pulse.sp").write_text(second_deck(corner, levels, width, slew))
    run = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = dict(re.findall(r"^\s*(qend|xend)\s*=\s*(\S+)", run.stdout, re.M)) if run.returncode == 0 else {}
    assert set(found) == {"qend", "xend"}, f"ngspice gave no qend and xend:\n{run.stdout[-2000:]}{run.stderr[-2000:]}"
    q, x = float(found["qend"]), float(found["xend"])
    print(f"  A={levels['A']} B={levels['B']} width {width * 1e12:.1f} ps: Q {q:.3f} V, X {x:.3f} V")
    return q < 0.1 * corner["vdd"] and x < 0.1 * corner["vdd"]


def test_second_simulation_clears_at_the_stated_width_and_not_just_short_of_it(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    corner = characterise.corner_of("tt", ROOT / "signoff/atoll.limits.toml")
    lib, cell = cell_of("tt", "atoll_c2r_1")
    timing = [group for group in pin_of(cell, "RESET_B").children("timing") if attribute(group, "timing_type") == "min_pulse_width"]
    assert len(timing) == 1 and len(timing[0].children("fall_constraint")) == 1, "RESET_B has no min_pulse_width fall_constraint"
    table = timing[0].children("fall_constraint")[0]
    width = verilog.numbers(attribute(table, "values")[0], "values")[SECOND_SLEW] * 1e-9
    slew = SLEWS[SECOND_SLEW]
    assert width > characterise.ramp(slew), "the point must be a pulse that reaches the rail, which a PULSE source draws"
    print(f"tt, slew {slew * 1e9:g} ns: the Liberty gives {width * 1e12:.1f} ps")
    states = [pulse.levels for pulse in characterise.cells()["atoll_c2r_1"].pulses]
    assert all(second_cleared(tmp_path / f"s{k}", corner, levels, width, slew) for k, levels in enumerate(states))
    assert not all(second_cleared(tmp_path / f"t{k}", corner, levels, width - SECOND_SHORT, slew)
                   for k, levels in enumerate(states))
