"""Mutex grant against its Liberty, by a second simulation"""

import re
from pathlib import Path

import pytest

from atoll.timing import characterise, verilog

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/atoll_mutex_1.spice"
TYPICAL = ROOT / "lib/atoll_tt_3p30V_25C.lib"
SLEW, LOAD = 0.2e-9, 15e-15


def mutex_pin(path, name):
    """The mutex's pin group of one Liberty file."""
    lib = verilog.read_liberty(path)
    cell = next(group for group in lib.children("cell") if group.names == ["atoll_mutex_1"])
    return next(group for group in cell.children("pin") if group.names == [name])


def grant_rise_table(kind):
    """The typical Liberty's entry of G1's rise from R1 when !R2 at 0.2 ns and 15 fF."""
    pin = mutex_pin(TYPICAL, "G1")
    if kind == "delay":
        timing = next(group for group in pin.children("timing")
                      if group.get("related_pin", "") == "R1" and group.get("when", "") == "!R2")
        values = verilog.arguments(timing.children("cell_rise")[0], "values", "G1 from R1")
    else:
        power = next(group for group in pin.children("internal_power")
                     if group.get("related_pin", "") == "R1" and group.get("when", "") in ("!R2", ""))
        values = verilog.arguments(power.children("rise_power")[0], "values", "G1 power from R1")
    rows = [verilog.numbers(row, kind) for row in values]
    return rows[characterise.SLEWS.index(SLEW)][characterise.LOADS.index(LOAD)]


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """R1 rises with R2 low, as its own deck: grant delay in s and the cell's energy from VDD in J."""
    assert NETLIST.is_file(), "run make characterise first"
    folder = tmp_path_factory.mktemp("mutex")
    corner = characterise.corner_of("tt")
    vdd, ramp = corner["vdd"], SLEW / 0.6
    deck = [f"* mutex grant at tt", *characterise.cell_models(corner), f".include {NETLIST}",
            "x1 r1 0 g1 g2 vdd 0 atoll_mutex_1", f"vdd vdd 0 {vdd}", f"cg1 g1 0 {LOAD:g}", f"cg2 g2 0 {LOAD:g}",
            f"vr1 r1 0 pwl(0 0 1n 0 {1e-9 + ramp:.6g} {vdd})", ".option klu method=gear reltol=1e-4 abstol=1e-13",
            ".control", "tran 1p 12n 0 5p",
            f"meas tran delay trig v(r1) val={vdd / 2} rise=1 targ v(g1) val={vdd / 2} rise=1",
            "meas tran drawn integ i(vdd) from=0.9n to=12n", "quit", ".endc", ".end", ""]
    (folder / ".spiceinit").write_text(characterise.spiceinit())
    (folder / "grant.sp").write_text("\n".join(deck))
    text = characterise.ngspice(folder, "grant.sp", "the mutex grant")
    found = dict(re.findall(r"^(delay|drawn)\s*=\s*(\S+)", text, re.M))
    assert set(found) == {"delay", "drawn"}, text[-2000:]
    # ngspice's i(vdd) flows into the source's positive node, so the charge drawn is its negative
    energy = -float(found["drawn"]) * vdd - LOAD * vdd * vdd
    print(f"second simulation: delay {float(found['delay']) * 1e12:.1f} ps, internal energy {energy * 1e15:.2f} fJ")
    return float(found["delay"]), energy


# A rise taken for the fall (418 ps at this point) or a halved delay misses by far more than 3 %
def test_the_grant_delay_agrees_with_the_liberty(simulated):
    delay, _ = simulated
    table = grant_rise_table("delay") * 1e-9
    print(f"Liberty {table * 1e12:.1f} ps, second simulation {delay * 1e12:.1f} ps")
    assert delay == pytest.approx(table, rel=0.03)


def test_the_grant_energy_agrees_with_the_liberty(simulated):
    _, energy = simulated
    table = grant_rise_table("energy") * 1e-12
    print(f"Liberty {table * 1e15:.2f} fJ, second simulation {energy * 1e15:.2f} fJ")
    assert energy == pytest.approx(table, rel=0.05)


# The grants drive the Liberty's largest table load within max_transition at every corner, the
# slow one included, where the grant's pull-up is weakest
@pytest.mark.parametrize("corner", ["tt_3p30V_25C", "ss_3p00V_125C", "ff_3p60V_m40C"])
def test_both_grants_keep_a_max_capacitance_of_the_largest_table_load(corner):
    for name in ("G1", "G2"):
        found = mutex_pin(ROOT / f"lib/atoll_{corner}.lib", name).get("max_capacitance", f"{corner} {name}")
        assert found is not None, f"{corner} {name} has no max_capacitance"
        found = float(found)
        print(f"{corner} {name}: max_capacitance {found:g} pF")
        assert found == pytest.approx(characterise.LOADS[-1] * 1e12, abs=1e-9)
