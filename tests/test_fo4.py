"""Fanout-of-4 bench"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from atoll.timing import characterise

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/fo4.py"
CASES = Path(__file__).parent / "cases" / "fo4"
EXTRACTED = ROOT / "build/extracted"
MODELS = "libs.tech/ngspice/models/sg13g2_moshv_parm.lib"
CELL = "atoll_inv_1"

# A line that signoff would take for a figure
FIGURE = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?[A-Za-z_]\w*\s*=", re.M)

# Hand estimate window
# The estimate drives the stage with a step, but the measured stage's input is still moving
# while its output crosses half the supply, so the simulated delay is expected above it.
LOWEST, HIGHEST = 0.9, 1.6

EPSILON_0 = 8.8541878128e-12
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def load_bench():
    spec = importlib.util.spec_from_file_location("fo4_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fo4 = load_bench()
CORNER = characterise.corner_of("tt", ROOT / "signoff/atoll.limits.toml")
HEADER = characterise.model_lines(CORNER)


def extracted(cell):
    """The extracted netlist of one of the library's cells."""
    path = EXTRACTED / f"{cell}.spice"
    assert path.is_file(), f"no {path}: run make characterise first"
    return path


@pytest.fixture(scope="session")
def kit_inverter(tmp_path_factory):
    """The kit's inverter, extracted into a folder of its own."""
    folder = tmp_path_factory.mktemp("kit_inverter")
    print(f"extracting sg13g2_inv_1 into {folder}", flush=True)
    done = subprocess.run(["signoff", "extract", "signoff/atoll.toml", "sg13g2_inv_1", "-j", "1",
                           "--to", str(folder / "extracted"), "--out", str(folder / "extract")],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    path = folder / "extracted/sg13g2_inv_1.spice"
    assert path.is_file(), f"signoff extract wrote no {path}"
    return path


def run_command(*arguments, environment=None):
    done = subprocess.run([sys.executable, str(BENCH), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=600, env=environment or dict(os.environ))
    print(done.stdout + done.stderr, flush=True)
    return done


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# Take out the wiring

def test_every_wiring_capacitor_is_removed_and_nothing_else():
    text = extracted(CELL).read_text()
    bare, removed = fo4.without_wiring(text)
    wiring = re.findall(r"^Cw\d+ ", text, re.M)
    print(f"{removed} wiring capacitors removed from {CELL}")
    assert removed == len(wiring) > 0
    assert not re.search(r"^Cw", bare, re.M)
    assert len(bare.split("\n")) == len(text.split("\n")) - removed
    assert re.search(r"^Rsubstrate ", bare, re.M) and re.search(r"^X1 ", bare, re.M)


def test_a_netlist_with_includes_is_refused_without_wiring(tmp_path):
    netlist = tmp_path / "wrapped.spice"
    netlist.write_text(f'* wrapper\n.include "{CASES / "inv_no_wiring.spice"}"\n.subckt wrapped A Y VDD VSS\n'
                       f"x0 A Y VDD VSS {CELL}\n.ends wrapped\n")
    with pytest.raises(fo4.Fo4Error, match="includes other files"):
        fo4.simulate(netlist, "wrapped", CORNER["vdd"], HEADER, tmp_path, wiring=False)


# Run as signoff runs it

def test_a_netlist_without_wiring_gives_a_wiring_figure_of_zero(tmp_path):
    """Both decks then hold the same circuit, and ngspice, being deterministic, gives the same crossings.

    The tolerance 1e-4 is what the printed measures can resolve: six digits of a crossing time of
    some 3.5 ns resolve 0.01 ps, about 5e-5 of a delay of 200 ps.
    """
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + "\n".join(HEADER) + "\n.param vdd=3.3\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(CASES / "inv_no_wiring.spice"), SIGNOFF_HEADER=str(header),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(CORNER["vdd"]), SIGNOFF_CORNER="tt")
    done = run_command(environment=environment)
    assert done.returncode == 0
    found = figures(done.stdout)
    assert {"delay_ps", "wiring"} <= set(found)
    assert abs(found["wiring"]) <= 1e-4
    assert 50 < found["delay_ps"] < 500
    assert (tmp_path / f"{CELL}_wiring.sp").is_file() and (tmp_path / f"{CELL}_bare.sp").is_file()


def test_ports_in_the_kit_order_give_the_same_delays(tmp_path):
    ours = fo4.simulate(CASES / "inv_no_wiring.spice", CELL, CORNER["vdd"], HEADER, tmp_path / "ours")
    kits = fo4.simulate(CASES / "inv_kit_order.spice", CELL, CORNER["vdd"], HEADER, tmp_path / "kits")
    print(f"A Y VDD VSS: {ours.mean * 1e12:.3f} ps, Y A VDD VSS: {kits.mean * 1e12:.3f} ps")
    assert ours == kits


# Refuse what cannot be measured

def test_a_netlist_without_the_cell_fails_clearly(tmp_path):
    with pytest.raises(fo4.Fo4Error, match=f"holds no subcircuit {CELL}, only atoll_buf_1"):
        fo4.simulate(CASES / "other_cell.spice", CELL, CORNER["vdd"], HEADER, tmp_path)
    done = run_command("--netlist", CASES / "other_cell.spice", "--cell", CELL, "--corner", "tt", "--work", tmp_path)
    assert done.returncode != 0
    assert f"no subcircuit {CELL}" in done.stderr
    assert not FIGURE.search(done.stdout + done.stderr)


def test_a_cell_with_other_ports_fails(tmp_path):
    with pytest.raises(fo4.Fo4Error, match="has ports A EN Y VDD VSS"):
        fo4.simulate(CASES / "inv_extra_port.spice", CELL, CORNER["vdd"], HEADER, tmp_path)


def test_the_clean_log_reads():
    times = fo4.read_measures((CASES / "clean.out").read_text())
    delays = fo4.delays(times)
    print(f"clean log: rise {delays.rise * 1e12:.2f} ps, fall {delays.fall * 1e12:.2f} ps")
    assert delays.rise == pytest.approx(times["output_rise"] - times["input_second"])
    assert delays.fall == pytest.approx(times["output_fall"] - times["input_first"])


@pytest.mark.parametrize("case, message", [
    ("garbled_rise.out", "line for output_rise is garbled"),
    ("cut_rise.out", "output_rise of 3.59 s lies outside the run"),
    ("missing_fall.out", "printed output_fall 0 times"),
])
def test_a_garbled_ngspice_line_fails(case, message):
    with pytest.raises(fo4.Fo4Error, match=message):
        fo4.read_measures((CASES / case).read_text())


def test_a_failed_measure_in_the_log_fails():
    with pytest.raises(fo4.Fo4Error, match="could not measure output_fall"):
        fo4.read_measures((CASES / "failed_fall.out").read_text())


def test_a_cell_that_never_switches_fails_its_measures(tmp_path):
    with pytest.raises(fo4.Fo4Error, match="could not measure input_first"):
        fo4.simulate(CASES / "inv_stuck.spice", CELL, CORNER["vdd"], HEADER, tmp_path / "function")
    done = run_command("--netlist", CASES / "inv_stuck.spice", "--corner", "tt", "--work", tmp_path / "command")
    assert done.returncode != 0
    assert "could not measure" in done.stderr
    assert not FIGURE.search(done.stdout + done.stderr)


# Other cells through the same function

def test_the_kits_inverter_runs_at_its_own_supply(tmp_path, kit_inverter):
    wired = fo4.simulate(kit_inverter, "sg13g2_inv_1", 1.2, HEADER, tmp_path)
    bare = fo4.simulate(kit_inverter, "sg13g2_inv_1", 1.2, HEADER, tmp_path, wiring=False)
    wiring = wired.mean / bare.mean - 1
    print(f"sg13g2_inv_1 at tt, 1.2 V: delay {wired.mean * 1e12:.2f} ps, without wiring {bare.mean * 1e12:.2f} ps, "
          f"wiring {wiring:.4f}")
    assert 10e-12 < wired.mean < 200e-12
    assert 0 < wiring < 0.5


def test_the_buffer_runs(tmp_path):
    found = fo4.simulate(extracted("atoll_buf_1"), "atoll_buf_1", CORNER["vdd"], HEADER, tmp_path)
    print(f"atoll_buf_1 at tt: rise {found.rise * 1e12:.2f} ps, fall {found.fall * 1e12:.2f} ps")
    assert all(50e-12 < value < 1e-9 for value in found)


# Compare with a hand estimate

def number(word):
    found = re.fullmatch(r"([-+\d.eE]+)([fpnum]?)", word.lower())
    assert found, f"{word} is not a SPICE number this test reads"
    return float(found.group(1)) * UNITS.get(found.group(2), 1)


def devices(text):
    """(model, terminals, parameters) of each transistor of the netlist."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].upper().startswith("X") and len(words) > 5 and words[5].startswith("sg13_hv_"):
            parameters = {key: number(value) for key, value in (word.split("=") for word in words[6:]) if key != "pre_layout"}
            found.append((words[5], words[1:5], parameters))
    return found


def wiring_capacitors(text):
    return [(a, b, number(value)) for a, b, value in re.findall(r"^Cw\d+ (\S+) (\S+) (\S+)", text, re.M)]


def kit_parameter(text, device, name):
    """A model parameter at tt, where the corner's multiplier of it is 1."""
    found = re.search(rf"\b{name}\s*=\s*'([-+\d.eE]+)\*sg13g2_{device}_{name}'", text)
    assert found, f"{MODELS} gives no {name} of {device}"
    return float(found.group(1))


def device_currents(tmp_path, transistors, vdd):
    """Drain current of each transistor with its gate fully on, at a drain-source voltage of vdd and of vdd / 2."""
    lines = ["* Device currents at tt", *HEADER]
    for index, (model, _, parameters) in enumerate(transistors):
        settings = " ".join(f"{key}={value:g}" for key, value in parameters.items())
        for case, drain in (("full", vdd), ("half", vdd / 2)):
            name = f"{index}{case}"
            if "nmos" in model:
                lines += [f"vd{name} d{name} 0 {drain:g}", f"x{name} d{name} g{name} 0 0 {model} {settings} pre_layout=0",
                          f"vg{name} g{name} 0 {vdd:g}"]
            else:
                lines += [f"vd{name} d{name} 0 {vdd - drain:g}", f"vs{name} s{name} 0 {vdd:g}",
                          f"x{name} d{name} 0 s{name} s{name} {model} {settings} pre_layout=0"]
    names = [f"{index}{case}" for index in range(len(transistors)) for case in ("full", "half")]
    lines += [".control", "op", "print " + " ".join(f"i(vd{name})" for name in names), ".endc", ".end", ""]
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit())
    (tmp_path / "currents.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "currents.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    currents = {}
    for name in names:
        found = re.search(rf"^i\(vd{name}\) = (\S+)$", done.stdout, re.M)
        assert found, f"ngspice printed no current of {name}"
        currents[name] = abs(float(found.group(1)))
    return [(currents[f"{index}full"], currents[f"{index}half"]) for index in range(len(transistors))]


def test_the_delay_agrees_with_a_hand_estimate(tmp_path):
    """t = C_load (VDD / 2) / I per edge, with I the mean drain current over the output's first half swing.

    C_load of the measured stage is four gate capacitances Cox W L of the next stages, the wiring
    capacitors on their inputs and on its own output, and its own drain junctions at zero bias.
    A capacitor between A and Y counts twice, since its two ends swing in opposite directions.
    Gate overlaps are left out, because Cox W L already overstates the channel's share during an edge.
    """
    netlist = extracted(CELL)
    text = netlist.read_text()
    vdd = CORNER["vdd"]
    kit = (Path(os.environ["PDK_ROOT"]) / characterise.KIT / MODELS).read_text()
    transistors = devices(text)
    assert sorted(model for model, *_ in transistors) == ["sg13_hv_nmos", "sg13_hv_pmos"]

    # Add up the gate capacitance
    gate = 0.0
    for model, _, parameters in transistors:
        oxide = 3.9 * EPSILON_0 / kit_parameter(kit, model[5:], "toxo")
        gate += oxide * parameters["w"] * parameters["l"]

    # Add up the wiring on A and Y
    on_input = on_output = 0.0
    for a, b, value in wiring_capacitors(text):
        if {a, b} == {"A", "Y"}:
            on_input, on_output = on_input + 2 * value, on_output + 2 * value
        elif "A" in (a, b):
            on_input += value
        elif "Y" in (a, b):
            on_output += value

    # Add up the drain junctions on Y
    # The part of a drain's perimeter along the gate, W long, has its own sidewall capacitance.
    junction = 0.0
    for model, terminals, parameters in transistors:
        device = model[5:]
        side = "d" if terminals[0] == "Y" else "s" if terminals[2] == "Y" else None
        assert side, f"no terminal of {model} is on Y"
        area, perimeter, width = parameters[f"a{side}"], parameters[f"p{side}"], parameters["w"]
        junction += (kit_parameter(kit, device, "cjorbot") * area + kit_parameter(kit, device, "cjorsti") * (perimeter - width)
                     + kit_parameter(kit, device, "cjorgat") * width)
    load = 4 * (gate + on_input) + on_output + junction

    # Estimate each edge from the device currents
    currents = device_currents(tmp_path, transistors, vdd)
    mean_current = {model: (full + half) / 2 for (model, *_), (full, half) in zip(transistors, currents)}
    fall = load * vdd / 2 / mean_current["sg13_hv_nmos"]
    rise = load * vdd / 2 / mean_current["sg13_hv_pmos"]
    estimate = (rise + fall) / 2

    # Simulate and compare
    found = fo4.simulate(netlist, CELL, vdd, HEADER, tmp_path / "bench")
    ratio = found.mean / estimate
    print(f"load {load * 1e15:.2f} fF: gates 4 x {gate * 1e15:.3f}, input wiring 4 x {on_input * 1e15:.3f}, "
          f"output wiring {on_output * 1e15:.3f}, junctions {junction * 1e15:.3f}")
    print(f"mean currents: NMOS {mean_current['sg13_hv_nmos'] * 1e6:.1f} uA, PMOS {mean_current['sg13_hv_pmos'] * 1e6:.1f} uA")
    print(f"estimate: rise {rise * 1e12:.1f} ps, fall {fall * 1e12:.1f} ps, mean {estimate * 1e12:.1f} ps")
    print(f"bench: rise {found.rise * 1e12:.1f} ps, fall {found.fall * 1e12:.1f} ps, mean {found.mean * 1e12:.1f} ps")
    print(f"bench over estimate {ratio:.3f}, accepted {LOWEST} to {HIGHEST}")
    assert not LOWEST <= 2 * ratio <= HIGHEST and not LOWEST <= ratio / 2 <= HIGHEST
    assert LOWEST <= ratio <= HIGHEST
