"""Metastability of the mutex"""

import math

import numpy as np
import pytest

from atoll.studies import mutex_tau
from atoll.studies.mutex_tau import Trial
from atoll.timing import characterise
from atoll.timing.characterise import CharacteriseError

VDD = 3.3

# Every test that reads the measurement shares one run of it
MEASURED = pytest.mark.xdist_group("mutex_tau")


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    result = mutex_tau.measure("tt", tmp_path_factory.mktemp("mutex_tau"))
    print(mutex_tau.report(result), flush=True)
    return result


def trial(result, separation):
    return next(found for found in result.table if found.separation == separation)


# The measurement

@MEASURED
def test_the_fitted_tau_lies_within_the_band_of_the_hand_estimate(tt):
    ratio = tt.fit.tau / tt.pair.tau
    print(f"tau fitted {tt.fit.tau * 1e12:.2f} ps, hand estimate {tt.pair.tau * 1e12:.2f} ps, ratio {ratio:.3f}")
    assert 1 / mutex_tau.FACTOR <= ratio <= mutex_tau.FACTOR


@MEASURED
def test_the_earlier_request_wins_far_from_balance_and_g2_wins_at_1_ps_with_r1_first(tt):
    for separation, winner in ((1e-9, "G1"), (100e-12, "G1"), (10e-12, "G1"), (1e-12, "G2"), (-1e-12, "G2"),
                               (-10e-12, "G2"), (-100e-12, "G2"), (-1e-9, "G2")):
        found = trial(tt, separation)
        print(f"{separation * 1e12:g} ps: {found.winner} after {found.delay * 1e9:.4f} ns")
        assert found.winner == winner
    assert all(found.winner == ("G1" if found.separation > tt.balance else "G2") for found in tt.table)
    assert 1e-12 < tt.balance < 10e-12
    assert tt.bracket < 0.01e-15


@MEASURED
def test_the_fit_follows_the_logarithm_on_both_sides(tt):
    sides = {"G1": [], "G2": []}
    for point in tt.fit.points:
        sides[point.winner].append(point)
    print({side: len(points) for side, points in sides.items()}, f"residual {tt.fit.residual * 1e12:.2f} ps rms")

    # Every fit distance on both sides, and each separation of the table that lies inside the window
    table = [separation - tt.balance for separation in mutex_tau.TABLE
             if mutex_tau.FIT_NEAREST <= abs(separation - tt.balance) <= mutex_tau.FIT_FARTHEST]
    for side, sign in (("G1", 1), ("G2", -1)):
        distances = sorted(sign * (point.separation - tt.balance) for point in sides[side])
        expected = sorted(mutex_tau.FIT_DISTANCES + tuple(sign * d for d in table if sign * d > 0))
        assert distances == pytest.approx(expected, rel=1e-6)
    assert tt.fit.largest < 3e-12

    # Waiting longest nearest the balance
    for points in sides.values():
        ordered = sorted(points, key=lambda point: abs(point.separation - tt.balance))
        assert all(a.delay > b.delay for a, b in zip(ordered, ordered[1:]))


# Second simulation
# Five cells share one transient, their requests written straight into the deck rather than altered
# trial by trial. At the characteriser's tolerances cells that share a transient moved the balance
# point by up to 5 fs, so cells 50 fs either side of it must still fall to their own sides, and the
# delays away from it must agree with the table's within 1 %.
@MEASURED
def test_cells_in_one_transient_agree_with_the_trials(tt, tmp_path):
    corner = characterise.corner_of("tt")
    separations = [tt.balance - 50e-15, tt.balance + 50e-15, 1e-12, 1e-9, -1e-9]
    stop = mutex_tau.FIRST_AT + 1e-9 + mutex_tau.WINDOW
    deck = [f"* {mutex_tau.CELL} cells in one transient", *characterise.cell_models(corner),
            f".include {mutex_tau.NETLIST.resolve()}", f"vvdd vdd 0 {VDD}"]
    probes = []
    for number, separation in enumerate(separations):
        for pin, at in zip(("r1", "r2"), mutex_tau.times(separation)):
            points = " ".join(f"{t!r} {v:g}" for t, v in mutex_tau.request_points(at, VDD, stop))
            deck.append(f"v{pin}_{number} {pin}_{number} 0 pwl({points})")
        deck += [f"x{number} r1_{number} r2_{number} g1_{number} g2_{number} vdd 0 {mutex_tau.CELL}",
                 f"c1_{number} g1_{number} 0 15f", f"c2_{number} g2_{number} 0 15f"]
        probes += [f"v(g1_{number})", f"v(g2_{number})"]
    deck += [f".option {mutex_tau.OPTIONS}", ".control", "set wr_singlescale",
             f"tran 1p {stop!r} 0 {mutex_tau.MAX_STEP:g}", f"wrdata cells.txt {' '.join(probes)}", "quit", ".endc",
             ".end", ""]
    (tmp_path / ".spiceinit").write_text(characterise.spiceinit())
    (tmp_path / "cells.sp").write_text("\n".join(deck))
    characterise.ngspice(tmp_path, "cells.sp", "mutex cells in one transient")
    data = characterise.read_columns(tmp_path / "cells.txt", 1 + 2 * len(separations))
    found = []
    for number, separation in enumerate(separations):
        path = tmp_path / f"cell{number}.txt"
        np.savetxt(path, np.array([data[0], data[1 + 2 * number], data[2 + 2 * number]]).T)
        found.append(mutex_tau.read_trial(path, separation, VDD))
    for cell in found:
        print(f"{cell.separation * 1e12:.6f} ps: {cell.winner} after {cell.delay * 1e9:.4f} ns")
    assert [cell.winner for cell in found] == ["G2", "G1", "G2", "G1", "G2"]
    for cell in found[2:]:
        assert cell.delay == pytest.approx(trial(tt, cell.separation).delay, rel=0.01)


# The fit on made-up delays

TAU = 80e-12
AT_1_PS = 0.83e-9


def made_up(balance_at, extra=(), g1_later=0.0):
    """Delays on the logarithm about the balance point, G1's later by g1_later, and far points that would bend any fit."""
    trials = [Trial(balance_at + sign * distance, "G1" if sign > 0 else "G2",
                    AT_1_PS + (g1_later if sign > 0 else 0.0) - TAU * math.log(distance / 1e-12))
              for distance in mutex_tau.FIT_DISTANCES for sign in (-1, 1)]
    trials += [Trial(balance_at + sign * distance, "G1" if sign > 0 else "G2", 0.38e-9)
               for distance in (3e-12, 30e-12, 1e-9) for sign in (-1, 1)]
    return trials + [Trial(balance_at + offset, "G1" if offset > 0 else "G2", delay) for offset, delay in extra]


@pytest.mark.parametrize("balance_at", [7.5657e-12, -7.5657e-12], ids=["r1_first", "r2_first"])
@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
def test_the_fit_takes_the_slope_of_the_near_points_only(balance_at, reverse):
    trials = sorted(made_up(balance_at), key=lambda found: found.separation, reverse=reverse)
    found = mutex_tau.fit(trials, balance_at)
    assert len(found.points) == 2 * len(mutex_tau.FIT_DISTANCES)
    assert found.tau == pytest.approx(TAU, rel=1e-9)
    assert found.intercepts == {"G1": pytest.approx(AT_1_PS, rel=1e-9), "G2": pytest.approx(AT_1_PS, rel=1e-9)}
    assert found.residual < 1e-15


# One side's grant 20 ps later, either side: a single line through both would tilt and leave 10 ps
@pytest.mark.parametrize("g1_later", [20e-12, -20e-12], ids=["g1_later", "g2_later"])
def test_the_fit_gives_each_side_its_own_delay_and_one_slope(g1_later):
    found = mutex_tau.fit(made_up(7.5657e-12, g1_later=g1_later), 7.5657e-12)
    assert found.tau == pytest.approx(TAU, rel=1e-9)
    assert found.intercepts["G1"] - found.intercepts["G2"] == pytest.approx(g1_later, rel=1e-6)
    assert found.largest < 1e-15


@pytest.mark.parametrize("offset, counted", [
    (0.99e-15, False), (-0.99e-15, False), (1.01e-12, False), (-1.01e-12, False),
    (1.2e-15, True), (-1.2e-15, True), (0.99e-12, True), (-0.99e-12, True),
])
def test_a_point_just_past_the_fit_window_is_left_out(offset, counted):
    extra = [(offset, AT_1_PS - TAU * math.log(abs(offset) / 1e-12))]
    found = mutex_tau.fit(made_up(7.5657e-12, extra), 7.5657e-12)
    assert len(found.points) == 2 * len(mutex_tau.FIT_DISTANCES) + counted


def test_a_point_won_from_the_wrong_side_fails_the_fit():
    trials = made_up(7.5657e-12)
    trials[0] = Trial(trials[0].separation, "G1", trials[0].delay)
    with pytest.raises(CharacteriseError, match="wrong side of the balance point"):
        mutex_tau.fit(trials, 7.5657e-12)


def test_points_on_one_side_only_fail_the_fit():
    trials = [found for found in made_up(7.5657e-12) if found.winner == "G1"]
    with pytest.raises(CharacteriseError, match="not enough on both sides"):
        mutex_tau.fit(trials, 7.5657e-12)


# Bisection

def sided(balance_at):
    return lambda separations: [Trial(value, "G1" if value > balance_at else "G2", 1e-9) for value in separations]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_flip_is_found_in_either_order_of_the_trials(order):
    trials = sided(5e-12)([-1e-9, 1e-12, 3e-12, 10e-12, 1e-9])[::order]
    assert mutex_tau.flip(trials) == (3e-12, 10e-12)


@pytest.mark.parametrize("winners, message", [
    (["G1", "G1", "G2", "G2"], "leading R1 gives the grant to G2"),
    (["G2", "G1", "G2", "G1"], "flips 3 times"),
    (["G2", "G2", "G2", "G2"], "flips 0 times"),
])
def test_a_winner_that_does_not_flip_once_from_g2_to_g1_fails(winners, message):
    trials = [Trial(separation, winner, 1e-9) for separation, winner in zip((-1e-9, -1e-12, 1e-12, 1e-9), winners)]
    with pytest.raises(CharacteriseError, match=message):
        mutex_tau.flip(trials)


@pytest.mark.parametrize("balance_at", [7.5657123e-12, -3.2109876e-12])
def test_bisection_closes_on_the_balance_point(balance_at):
    low, high = (1e-12, 10e-12) if balance_at > 0 else (-10e-12, -1e-12)
    found, width = mutex_tau.balance(sided(balance_at), low, high)
    assert width <= mutex_tau.BALANCE_WIDTH
    assert abs(found - balance_at) <= width / 2


# Reading the trials

def waves(path, winner="G1", crossing=1.2e-9, stop=None, loser_peak=0.0):
    """A trial's grants: the winner rises through half the supply at crossing, the loser bumps to loser_peak."""
    stop = stop or mutex_tau.stop_of(7.5e-12)
    clock = np.linspace(0, stop, 3001)
    rising = np.clip((clock - crossing) / 0.1e-9 + 0.5, 0, 1) * VDD
    bump = loser_peak * np.exp(-(((clock - 1e-9) / 0.1e-9) ** 2))
    grants = (rising, bump) if winner == "G1" else (bump, rising)
    np.savetxt(path, np.array([clock, *grants]).T)
    return path


@pytest.mark.parametrize("winner", ["G1", "G2"])
def test_a_trial_reads_its_winner_and_the_delay_from_the_first_request(tmp_path, winner):
    found = mutex_tau.read_trial(waves(tmp_path / "trial.txt", winner), 7.5e-12, VDD)
    assert found.winner == winner
    assert found.delay == pytest.approx(1.2e-9 - mutex_tau.FIRST_AT, abs=1e-15)


def test_the_delay_is_taken_from_r2_when_r2_is_first(tmp_path):
    found = mutex_tau.read_trial(waves(tmp_path / "trial.txt", "G2", stop=mutex_tau.stop_of(-7.5e-12)), -7.5e-12, VDD)
    assert found.first == "R2"
    assert found.delay == pytest.approx(1.2e-9 - mutex_tau.FIRST_AT, abs=1e-15)


def test_a_missing_trial_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="wrote no"):
        mutex_tau.read_trial(tmp_path / "trial.txt", 7.5e-12, VDD)


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:1000] + ["1.0e-9 3.3"] + lines[1001:], "cut off"),
    (lambda lines: lines[:1000] + ["1.0e-9 3.3 x"] + lines[1001:], "not numbers"),
    (lambda lines: lines[:1000] + ["1.0e-9 nan 0"] + lines[1001:], "not finite"),
    (lambda lines: lines[:1500], "before the end of its window"),
    (lambda lines: [],  "cut off"),
])
def test_a_garbled_trial_fails(tmp_path, damage, message):
    path = waves(tmp_path / "trial.txt")
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(CharacteriseError, match=message):
        mutex_tau.read_trial(path, 7.5e-12, VDD)


def test_a_trial_that_has_not_resolved_fails(tmp_path):
    path = waves(tmp_path / "trial.txt", crossing=mutex_tau.stop_of(7.5e-12) - 0.02e-9)
    with pytest.raises(CharacteriseError, match="has not resolved"):
        mutex_tau.read_trial(path, 7.5e-12, VDD)


@pytest.mark.parametrize("peak, fails", [(0.49 * VDD, False), (0.51 * VDD, True)])
def test_a_loser_just_past_half_the_supply_fails(tmp_path, peak, fails):
    path = waves(tmp_path / "trial.txt", loser_peak=peak)
    if fails:
        with pytest.raises(CharacteriseError, match="both grants crossed"):
            mutex_tau.read_trial(path, 7.5e-12, VDD)
    else:
        assert mutex_tau.read_trial(path, 7.5e-12, VDD).winner == "G1"


def test_a_run_on_a_missing_netlist_fails(tmp_path):
    run = mutex_tau.Runner(characterise.corner_of("tt"), tmp_path / "delays", tmp_path / "none.spice")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        run([1e-12])


# The hand estimate

PRINTED = "\n".join(["v(mid) = 1.3656165922e+00", "y11_re = 6.5206657078e-06", "y11_im = 8.4762054738e-07",
                     "y21_re = 2.1051638625e-04", "y21_im = -2.290928734e-07", "y12_re = 2.1051638619e-04",
                     "y12_im = -2.290304257e-07", "y22_re = 6.5206580494e-06", "y22_im = 7.9792208016e-07"])
NETLIST = "\n".join([".subckt atoll_mutex_1 R1 R2 G1 G2 VDD VSS", "X0 VSS n2 n1s VSS sg13_hv_nmos w=1u l=0.6u",
                     "Cw0 n1 VSS 2e-15", "Cw1 VDD n2 1e-15", "Cw2 n1 n2 0.5e-15", "Cw3 G1 G2 9e-15",
                     ".ends atoll_mutex_1", ""])


# Hand calculation: the imaginary parts at 10 MHz give 13.49 fF at N1 and 12.70 fF at N2 with the
# other node held, each of which holds the 3.646 fF between them once, so C = 13.095 + 3.646 =
# 16.74 fF; gm - gds = 210.5 - 6.5 = 204.0 uS; tau = 82.06 ps.
def test_the_pair_reads_its_admittances():
    pair = mutex_tau.read_pair(PRINTED, NETLIST)
    assert pair.level == pytest.approx(1.3656, rel=1e-4)
    assert pair.gm == pytest.approx(210.5e-6, rel=1e-3)
    assert pair.gds == pytest.approx(6.52e-6, rel=1e-3)
    assert pair.capacitance == pytest.approx(16.74e-15, rel=1e-3)
    assert pair.tau == pytest.approx(82.06e-12, rel=1e-3)

    # 2 fF from N1 and 1 fF from N2 to other nets, a mean of 1.5 fF, and twice the 0.5 fF between them
    assert pair.wiring == pytest.approx(2.5e-15, rel=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("y12_re = 2.1051638619e-04\n", "", "printed no y12_re"),
    ("v(mid) = 1.3656165922e+00", "v(mid) = 1.36x", "cannot read v"),
    ("y22_im = 7.9792208016e-07", "y22_im = inf", "is not finite"),
    ("y21_re = 2.1051638625e-04", "y21_re = -2.1051638625e-04", "not regenerative"),
])
def test_a_missing_or_garbled_pair_print_fails(old, new, message):
    assert old in PRINTED + "\n"
    with pytest.raises(CharacteriseError, match=message):
        mutex_tau.read_pair((PRINTED + "\n").replace(old, new), NETLIST)


def test_a_garbled_wiring_capacitor_fails():
    with pytest.raises(CharacteriseError, match="cannot read the capacitor value 2f"):
        mutex_tau.wiring(NETLIST.replace("2e-15", "2f"))


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(CharacteriseError, match="no subcircuit atoll_mutex_1"):
        mutex_tau.open_netlist(NETLIST.replace("atoll_mutex_1", "atoll_mutex_2"))


@pytest.mark.parametrize("ratio, agrees", [
    (1.149, True), (1.151, False), (1 / 1.149, True), (1 / 1.151, False),
])
def test_a_fitted_tau_just_past_the_band_disagrees(ratio, agrees):
    assert mutex_tau.FACTOR == 1.15
    assert mutex_tau.agrees(ratio * 80e-12, 80e-12) is agrees


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        mutex_tau.measure("nokit", tmp_path)
