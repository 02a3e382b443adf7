"""Second simulation of the keeper bench"""

import itertools
import multiprocessing
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from atoll.studies import crosscheck
from atoll.studies.crosscheck import CrosscheckError, compare

# Second values, and bench figures that match them exactly
DELAYS = {"up_b": 0.5976e-9, "down_a": 0.6232e-9, "up_a": 0.4924e-9, "down_b": 0.7286e-9}
TRIPS = {("ab", "low"): 0.4737, ("ab", "high"): 0.5263, ("ba", "low"): 0.4741, ("ba", "high"): 0.5259}
BENCH = {**DELAYS, "write_ns": 0.7286, "trip_ab": 0.4737, "trip_ba": 0.4741, "hold_trip": 0.4737}

LOG = """\
Circuit: * run at tt, 3.3 v, 25 c
trip_ab             =  4.741690e-01
trip_ba             =  4.741690e-01
hold_trip = 4.7416900000e-01
x1.x                               4.27217e-10
x_up_b              =  3.300000e+00
x_down_a            =  4.495856e-06
written             =  1.00000e+00
up_b                =  5.994630e-10 targ=  1.468280e-08 trig=  1.408333e-08
down_a              =  6.238124e-10 targ=  3.470715e-08 trig=  3.408333e-08
up_a                =  4.932995e-10 targ=  5.457663e-08 trig=  5.408333e-08
down_b              =  7.296440e-10 targ=  7.481298e-08 trig=  7.408333e-08
write_ns            =  7.29644e-01
held                =  1.00000e+00
"""

NETLIST = """\
* atoll_c2_1, extracted by Magic
.subckt atoll_c2_1 A B Q VDD VSS
X0 x bn sp VDD sg13_hv_pmos w=1.5u l=0.5u
Cw0 A VDD 2.033e-17
.ends atoll_c2_1
"""

RUN_DECK = """\
* run at tt, 3.3 V, 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 25
.param vdd=3.3
.include cells.spice
.end
"""


def rows_by_figure(bench=BENCH, delays=DELAYS, trips=TRIPS):
    return {row.figure: row for row in compare(bench, delays, trips)}


def disagreeing(bench=BENCH, delays=DELAYS, trips=TRIPS):
    return sorted(figure for figure, row in rows_by_figure(bench, delays, trips).items() if not row.agrees)


# Limits of the comparison

def test_matching_figures_agree():
    rows = rows_by_figure()
    assert list(rows) == ["up_b", "down_a", "up_a", "down_b", "write_ns", "trip ab low", "trip ab high",
                          "trip ba low", "trip ba high", "hold_trip"]
    assert all(row.agrees and row.difference == pytest.approx(0, abs=1e-12) for row in rows.values())


def test_delay_limit_is_two_percent_with_a_floor_of_10_ps():
    assert crosscheck.delay_limit(1e-9) == pytest.approx(20e-12)
    assert crosscheck.delay_limit(0.3e-9) == pytest.approx(10e-12)
    assert crosscheck.delay_limit(0.5e-9) == pytest.approx(10e-12)
    assert rows_by_figure()["up_a"].limit == pytest.approx(0.010)
    assert rows_by_figure()["down_b"].limit == pytest.approx(0.02 * 0.7286)


def moved(figure, delta):
    """Bench figures with the bench value of one row moved by delta, in the row's unit."""
    bench = dict(BENCH)
    if figure in DELAYS:
        bench[figure] += delta * 1e-9
    elif figure.startswith("trip "):
        _, state, stored = figure.split()
        bench[f"trip_{state}"] += delta if stored == "low" else -delta
    else:
        bench[figure] += delta
    return bench


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", list(rows_by_figure()))
def test_each_figure_agrees_just_inside_and_fails_just_past_its_limit(figure, sign):
    limit = rows_by_figure()[figure].limit
    inside = rows_by_figure(moved(figure, sign * 0.99 * limit))[figure]
    past = rows_by_figure(moved(figure, sign * 1.01 * limit))[figure]
    assert inside.agrees and inside.difference == pytest.approx(sign * 0.99 * limit)
    assert not past.agrees and past.difference == pytest.approx(sign * 1.01 * limit)


def test_a_bench_value_that_is_not_finite_disagrees():
    assert disagreeing({**BENCH, "write_ns": float("nan")}) == ["write_ns"]


# Worst of several values

@pytest.mark.parametrize("order", [list(DELAYS), list(reversed(DELAYS))])
def test_slowest_is_the_largest_delay_in_either_order(order):
    assert crosscheck.slowest({name: DELAYS[name] for name in order}) == DELAYS["down_b"]


@pytest.mark.parametrize("order", [list(TRIPS), list(reversed(TRIPS))])
def test_least_is_the_smallest_trip_in_either_order(order):
    assert crosscheck.least({case: TRIPS[case] for case in order}) == TRIPS["ab", "low"]


@pytest.mark.parametrize("slow", list(DELAYS))
def test_write_ns_is_compared_with_the_slowest_write(slow):
    delays = {name: 0.5e-9 + 0.01e-9 * index for index, name in enumerate(DELAYS)}
    delays[slow] = 0.9e-9
    bench = {**BENCH, **delays, "write_ns": 0.9}
    assert rows_by_figure(bench, delays)["write_ns"].second == pytest.approx(0.9)
    assert disagreeing(bench, delays) == []
    assert disagreeing({**bench, "write_ns": min(delays.values()) * 1e9}, delays) == ["write_ns"]


@pytest.mark.parametrize("weak", list(TRIPS))
def test_hold_trip_is_compared_with_the_least_trip(weak):
    trips = {case: 0.45 + 0.02 * index for index, case in enumerate(TRIPS)}
    trips[weak] = 0.30
    bench = {**BENCH, "hold_trip": 0.30}
    assert rows_by_figure(bench, trips=trips)["hold_trip"].second == pytest.approx(0.30)
    assert "hold_trip" not in disagreeing(bench, trips=trips)
    assert "hold_trip" in disagreeing({**bench, "hold_trip": max(trips.values())}, trips=trips)


# Planted bugs of the bench

@pytest.mark.parametrize("first, second", list(itertools.combinations(DELAYS, 2)))
def test_a_swapped_edge_is_caught(first, second):
    bench = {**BENCH, first: BENCH[second], second: BENCH[first]}
    assert disagreeing(bench) == sorted([first, second])


@pytest.mark.parametrize("factor", [2, 0.5])
@pytest.mark.parametrize("figure", list(DELAYS) + ["write_ns"])
def test_a_delay_off_by_a_factor_of_two_is_caught(figure, factor):
    assert figure in disagreeing({**BENCH, figure: BENCH[figure] * factor})


@pytest.mark.parametrize("figure, value", [
    ("write_ns", 0.7286e-9),
    ("write_ns", 728.6),
    ("up_b", 0.5976),
    ("down_b", 728.6),
    ("hold_trip", 47.37),
])
def test_a_figure_in_the_wrong_unit_is_caught(figure, value):
    assert figure in disagreeing({**BENCH, figure: value})


@pytest.mark.parametrize("state", ["ab", "ba"])
def test_a_trip_from_the_wrong_rail_is_caught(state):
    bench = {**BENCH, f"trip_{state}": 1 - BENCH[f"trip_{state}"]}
    assert disagreeing(bench) == [f"trip {state} high", f"trip {state} low"]


def test_a_hold_trip_from_the_wrong_rail_is_caught():
    assert disagreeing({**BENCH, "hold_trip": 1 - BENCH["hold_trip"]}) == ["hold_trip"]


def test_a_hold_trip_that_is_the_greatest_trip_is_caught():
    assert disagreeing({**BENCH, "hold_trip": max(TRIPS.values())}) == ["hold_trip"]


# Bench log

def test_bench_log_gives_every_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert crosscheck.read_bench(log) == {
        "up_b": 5.994630e-10, "down_a": 6.238124e-10, "up_a": 4.932995e-10, "down_b": 7.296440e-10,
        "write_ns": 0.729644, "trip_ab": 0.474169, "trip_ba": 0.474169, "hold_trip": 0.474169,
    }


def test_missing_bench_log_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="cannot read bench log"):
        crosscheck.read_bench(tmp_path / "run.log")


@pytest.mark.parametrize("figure", crosscheck.FIGURES)
def test_bench_log_without_a_figure_fails(tmp_path, figure):
    log = tmp_path / "run.log"
    log.write_text(re.sub(rf"^{figure}\s*=.*\n", "", LOG, flags=re.M))
    with pytest.raises(CrosscheckError, match=f"prints no {figure}$"):
        crosscheck.read_bench(log)


def test_x_up_b_is_not_read_as_up_b(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(re.sub(r"^up_b\s*=.*\n", "", LOG, flags=re.M))
    with pytest.raises(CrosscheckError, match="prints no up_b$"):
        crosscheck.read_bench(log)


@pytest.mark.parametrize("garbled", ["7.29644e-0l", "nan", "inf", "-", "7,29644"])
def test_bench_log_with_a_garbled_number_fails(tmp_path, garbled):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("7.29644e-01", garbled))
    with pytest.raises(CrosscheckError, match="write_ns"):
        crosscheck.read_bench(log)


def test_bench_log_printing_a_figure_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG + "hold_trip = 5.2e-01\n")
    with pytest.raises(CrosscheckError, match="prints hold_trip 2 times"):
        crosscheck.read_bench(log)


# Netlist and the bench's run

def test_netlist_is_read(tmp_path):
    path = tmp_path / "atoll_c2_1.spice"
    path.write_text(NETLIST)
    assert crosscheck.read_netlist(path) == NETLIST


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CrosscheckError, match="cannot read netlist"):
        crosscheck.read_netlist(tmp_path / "atoll_c2_1.spice")


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("atoll_c2_1 A", "atoll_inv_1 A"), "has no subcircuit atoll_c2_1"),
    (NETLIST.replace("A B Q VDD VSS", "B A Q VDD VSS"), "has ports B A Q VDD VSS"),
    ("", "has no subcircuit"),
])
def test_netlist_without_the_cell_or_its_port_order_fails(tmp_path, text, message):
    path = tmp_path / "atoll_c2_1.spice"
    path.write_text(text)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_netlist(path)


def bench_run(tmp_path, cells=None, deck=RUN_DECK):
    folder = tmp_path / "tt"
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text("* The cells of bench keeper_gated\n" + NETLIST if cells is None else cells)
    (folder / "run.sp").write_text(deck)
    return folder


def test_bench_run_on_the_same_netlist_at_tt_passes(tmp_path):
    crosscheck.check_bench_run(bench_run(tmp_path), NETLIST)


def test_bench_run_on_another_netlist_fails(tmp_path):
    folder = bench_run(tmp_path, NETLIST.replace("w=1.5u", "w=3u"))
    with pytest.raises(CrosscheckError, match="ran another netlist"):
        crosscheck.check_bench_run(folder, NETLIST)


@pytest.mark.parametrize("old, new, what", [
    ("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_ss", "models mos_tt"),
    (".temp 25", ".temp 125", "temperature 25"),
    (".param vdd=3.3", ".param vdd=3.0", "supply 3.3"),
])
def test_bench_run_away_from_tt_fails(tmp_path, old, new, what):
    folder = bench_run(tmp_path, deck=RUN_DECK.replace(old, new))
    with pytest.raises(CrosscheckError, match=f"does not set {what}"):
        crosscheck.check_bench_run(folder, NETLIST)


def test_bench_run_without_its_deck_fails(tmp_path):
    folder = bench_run(tmp_path)
    (folder / "run.sp").unlink()
    with pytest.raises(CrosscheckError, match="cannot read the bench's run"):
        crosscheck.check_bench_run(folder, NETLIST)


# Decks

def test_input_edges_are_straight_ramps_of_slew_over_0_6():
    text = crosscheck.pwl([(2e-9, True), (32e-9, False)])
    values = [float(field) for field in re.fullmatch(r"pwl\((.*)\)", text).group(1).split()]
    ramp = 2.5e-9 / 0.6
    assert values == pytest.approx([0, 0, 2e-9, 0, 2e-9 + ramp, 3.3, 32e-9, 3.3, 32e-9 + ramp, 0])


@pytest.mark.parametrize("state, stored, distance, a, b, start", [
    ("ab", "low", 0.3, "3.3", "0.0", "0.99"),
    ("ab", "high", 0.3, "3.3", "0.0", "2.31"),
    ("ba", "low", 0.25, "0.0", "3.3", "0.825"),
    ("ba", "high", 0.25, "0.0", "3.3", "2.475"),
])
def test_hold_deck_starts_x_from_its_stored_rail_without_uic(state, stored, distance, a, b, start):
    deck = crosscheck.hold_deck(Path("kit"), Path("cell.spice"), state, stored, distance)
    assert f"va a 0 {a}\n" in deck and f"vb b 0 {b}\n" in deck
    assert f".ic v(x1.x)={start}\n" in deck
    assert "uic" not in deck
    assert "tran 1e-11 1e-08\n" in deck


def test_kit_root_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CrosscheckError, match="PDK_ROOT is not set"):
        crosscheck.kit_root()


def test_kit_root_without_the_models_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CrosscheckError, match="cornerMOShv.lib is missing"):
        crosscheck.kit_root()


# Waveforms and crossings

def test_wave_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time v(x1.x)\n 0 0.1\n 1e-9 0.2x\n")
    with pytest.raises(CrosscheckError, match="is garbled"):
        crosscheck.read_wave(path, ["v(x1.x)"])


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (" time v(x1.x)\n", "holds no waveform"),
    (" time v(x1.x)\n 0 0.1\n", "holds no waveform"),
    (" time v(q)\n 0 0.1\n 1e-9 0.2\n", "has columns time v\\(q\\)"),
    (" time v(x1.x)\n 0 0.1\n 0 0.2\n", "out of order"),
])
def test_wave_without_data_fails(tmp_path, text, message):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.read_wave(path, ["v(x1.x)"])


def test_crossing_interpolates_in_its_direction_and_window():
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([0.0, 2.0, 0.0, 0.0, 4.0, 4.0])
    assert crosscheck.crossing(time_axis, values, 1.0, True, 0, 5) == pytest.approx(0.5)
    assert crosscheck.crossing(time_axis, values, 1.0, False, 0, 5) == pytest.approx(1.5)
    assert crosscheck.crossing(time_axis, values, 1.0, True, 2, 5) == pytest.approx(3.25)
    with pytest.raises(CrosscheckError, match="no falling crossing"):
        crosscheck.crossing(time_axis, values, 1.0, False, 2.5, 5)


def ideal_wave(delays, step=1e-12):
    """Inputs as in the bench, X a ramp as steep as the inputs' that lags each written edge."""
    time_axis = np.arange(0, crosscheck.WRITE_STOP + step / 2, step)
    ramp = crosscheck.RAMP

    def edges(list_of_edges, lag=None):
        values = np.zeros_like(time_axis)
        level = 0.0
        for start, rising in list_of_edges:
            start += lag[start] if lag else 0.0
            target = crosscheck.VDD if rising else 0.0
            share = np.clip((time_axis - start) / ramp, 0, 1)
            values = np.where(time_axis >= start, level + (target - level) * share, values)
            level = target
        return values

    written = [(start, rising) for _, rising, start in crosscheck.WRITES.values()]
    lag = {start: delays[name] for name, (_, _, start) in crosscheck.WRITES.items()}
    return {"time": time_axis, "v(a)": edges(crosscheck.A_EDGES), "v(b)": edges(crosscheck.B_EDGES),
            "v(x1.x)": edges(sorted(written), lag)}


def test_write_delays_of_an_ideal_wave():
    assert crosscheck.write_delays(ideal_wave(DELAYS)) == pytest.approx(DELAYS, abs=1e-15)


def test_write_that_never_switches_x_fails():
    wave = ideal_wave(DELAYS)
    wave["v(x1.x)"] = np.where(wave["time"] > 50e-9, 0.0, wave["v(x1.x)"])
    with pytest.raises(CrosscheckError, match="write up_a: no rising crossing"):
        crosscheck.write_delays(wave)


# Trip search

@pytest.mark.parametrize("stored, end, restored", [
    ("low", 0.2, True), ("low", 3.1, False), ("high", 3.1, True), ("high", 0.2, False),
])
def test_outcome_reads_the_end_against_the_stored_rail(stored, end, restored):
    assert crosscheck.outcome(end, stored) is restored


@pytest.mark.parametrize("stored", ["low", "high"])
def test_outcome_between_the_rails_is_undecided(stored):
    with pytest.raises(CrosscheckError, match="undecided"):
        crosscheck.outcome(1.65, stored)


def step_cell(trips, end=None):
    """An evaluator whose X flips when it starts beyond each case's trip, counting its calls."""
    calls = []

    def evaluate(runs):
        calls.append(len(runs))
        ends = []
        for case, number, index, distance in runs:
            rail = 0.0 if case[1] == "low" else crosscheck.VDD
            flipped = crosscheck.VDD - rail
            ends.append(end(case, distance) if end else (rail if distance <= trips[case] else flipped))
        return ends

    return evaluate, calls


@pytest.mark.parametrize("points", [1, 2, 3])
def test_search_finds_each_trip_within_the_resolution(points):
    evaluate, calls = step_cell(TRIPS)
    found = crosscheck.search(evaluate, points, report=lambda line: None)
    for case, trip in TRIPS.items():
        assert trip - crosscheck.RESOLUTION <= found[case] <= trip
    rounds = {1: 10, 2: 7, 3: 5}[points]
    assert calls == [8] + [4 * points] * rounds


def test_search_with_an_undecided_run_fails():
    def end(case, distance):
        low = case[1] == "low"
        if distance <= 0.4:
            return 0.0 if low else 3.3
        return 1.65 if distance < 0.6 else (3.3 if low else 0.0)

    evaluate, _ = step_cell(TRIPS, end=end)
    with pytest.raises(CrosscheckError, match="undecided"):
        crosscheck.search(evaluate, 1, report=lambda line: None)


def test_search_with_restored_and_flipped_alternating_fails():
    def end(case, distance):
        restored = distance < 0.3 or 0.5 < distance < 0.9
        low = case[1] == "low"
        return (0.0 if low else 3.3) if restored else (3.3 if low else 0.0)

    evaluate, _ = step_cell(TRIPS, end=end)
    with pytest.raises(CrosscheckError, match="alternate"):
        crosscheck.search(evaluate, 2, report=lambda line: None)


@pytest.mark.parametrize("trip, message", [(-0.1, "d=0 is not restored"), (1.1, "d=1 is restored")])
def test_search_without_a_trip_between_the_rails_fails(trip, message):
    evaluate, _ = step_cell({case: trip for case in TRIPS})
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.search(evaluate, 1, report=lambda line: None)


# ngspice runs

SIMPLE = """\
Crosscheck harness
vsupply vdd 0 pwl(0 0 1p 1)
r1 vdd x 1k
c1 x 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 1n
{write}
.endc
.end
"""
INIT = "set num_threads=1\n"


def test_simulate_reads_the_dumped_wave(tmp_path):
    wave = crosscheck.simulate(tmp_path / "run", SIMPLE.format(write="wrdata data.txt v(x)"), INIT, ["v(x)"], 1e-9)
    assert wave["time"][-1] == pytest.approx(1e-9)
    assert wave["v(x)"][-1] == pytest.approx(1 - np.exp(-1), rel=1e-2)


def test_simulate_failing_ngspice_run_fails(tmp_path):
    deck = SIMPLE.format(write="wrdata data.txt v(x)").replace("c1 x 0 1p", "x9 x 0 nocell")
    with pytest.raises(CrosscheckError, match="ngspice failed .*unknown subckt"):
        crosscheck.simulate(tmp_path / "run", deck, INIT, ["v(x)"], 1e-9)


@pytest.mark.parametrize("write, message", [
    ("", "ngspice wrote no data"),
    ("wrdata data.txt v(nonode)", "no such vector"),
    ("wrdata data.txt v(vdd)", "has columns time v\\(vdd\\)"),
])
def test_simulate_run_that_prints_no_data_fails(tmp_path, write, message):
    with pytest.raises(CrosscheckError, match=message):
        crosscheck.simulate(tmp_path / "run", SIMPLE.format(write=write), INIT, ["v(x)"], 1e-9)


def test_simulate_run_that_stops_early_fails(tmp_path):
    deck = SIMPLE.format(write="wrdata data.txt v(x)").replace("tran 10p 1n", "tran 10p 0.5n")
    with pytest.raises(CrosscheckError, match="stopped at 5e-10 s"):
        crosscheck.simulate(tmp_path / "run", deck, INIT, ["v(x)"], 1e-9)


def test_simulate_leaves_no_old_data_behind(tmp_path):
    crosscheck.simulate(tmp_path / "run", SIMPLE.format(write="wrdata data.txt v(x)"), INIT, ["v(x)"], 1e-9)
    with pytest.raises(CrosscheckError, match="ngspice wrote no data"):
        crosscheck.simulate(tmp_path / "run", SIMPLE.format(write=""), INIT, ["v(x)"], 1e-9)


def test_simulate_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(CrosscheckError, match="ngspice is not on the PATH"):
        crosscheck.simulate(tmp_path / "run", SIMPLE.format(write=""), INIT, ["v(x)"], 1e-9)


def test_second_simulation_of_a_netlist_that_ngspice_refuses_fails(tmp_path):
    netlist = tmp_path / "atoll_c2_1.spice"
    netlist.write_text(NETLIST.replace("sg13_hv_pmos", "nokit_pmos"))
    with pytest.raises(CrosscheckError, match="ngspice failed"):
        crosscheck.second_simulation(netlist, tmp_path / "work", 2)


def test_a_pool_that_gives_no_result_fails():
    class Silent:
        def get(self, seconds):
            raise multiprocessing.TimeoutError

    with pytest.raises(CrosscheckError, match="gave no result in 600 s"):
        crosscheck._wait(Silent(), 4, 8)


# signoff runs

def fake_signoff(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "signoff"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_signoff_that_fails_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, "echo extraction failed\nexit 1\n")
    with pytest.raises(CrosscheckError, match="exited with status 1:\nextraction failed"):
        crosscheck.run_signoff(["extract"], tmp_path / "out.spice", 10)


def test_signoff_that_leaves_an_old_product_fails(tmp_path, monkeypatch):
    product = tmp_path / "out.spice"
    product.write_text(NETLIST)
    fake_signoff(tmp_path, monkeypatch, "exit 0\n")
    with pytest.raises(CrosscheckError, match="did not write"):
        crosscheck.run_signoff(["extract"], product, 10)


def test_signoff_that_writes_its_product_passes(tmp_path, monkeypatch):
    product = tmp_path / "out.spice"
    fake_signoff(tmp_path, monkeypatch, f"echo x > {product}\n")
    crosscheck.run_signoff(["extract"], product, 10)


def test_main_without_signoff_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert crosscheck.main(["--work", str(tmp_path / "work")]) == 2
    assert "crosscheck cannot run: signoff is not on the PATH" in capsys.readouterr().out


def test_main_keeps_the_netlist_and_the_bench_run_under_work(tmp_path, monkeypatch, capsys):
    work = (tmp_path / "work").resolve()
    run = work / "sim/spec/keeper_gated/tt"
    made = bench_run(tmp_path)
    (made / "run.log").write_text(re.sub(r"^hold_trip\s*=.*\n", "", LOG, flags=re.M))
    (tmp_path / "atoll_c2_1.spice").write_text(NETLIST)
    calls = tmp_path / "calls"
    fake_signoff(tmp_path, monkeypatch, f'echo "$@" >> {calls}\ncase $1 in\n'
                 f"extract) mkdir -p {work}/extracted && cp {tmp_path}/atoll_c2_1.spice {work}/extracted/ ;;\n"
                 f"sim) mkdir -p {run} && cp {made}/* {run}/ ;;\nesac\n")
    assert crosscheck.main(["--work", str(work), "--jobs", "2"]) == 2
    assert calls.read_text().splitlines() == [
        f"extract signoff/atoll.toml atoll_c2_1 -j 2 --to {work}/extracted --out {work}/extract",
        f"sim signoff/atoll.toml keeper_gated --corner tt --samples 0 -j 2 --out {work}/sim",
    ]
    assert f"crosscheck cannot run: bench log {run}/run.log prints no hold_trip" in capsys.readouterr().out


# Whole comparison

def test_second_simulation_agrees_with_the_bench(tmp_path, capsys):
    for tool in ("signoff", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    layout = crosscheck.ROOT / "build/gds" / f"{crosscheck.CELL}.gds"
    assert layout.is_file(), f"no {layout}: run make cells first"
    code = crosscheck.main(["--work", str(tmp_path / "work"), "--jobs", "4"])
    out = capsys.readouterr().out
    print(out)
    assert code == 0, out
    assert out.count(" agrees") == 10
