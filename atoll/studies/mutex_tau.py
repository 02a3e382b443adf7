"""Metastability of the mutex"""

import argparse
import math
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..timing.characterise import (EXTRACTED, CharacteriseError, cell_models, corner_of, crossing, fresh_folder, ngspice,
                                   ramp, read_columns)

COMMAND = "python -m atoll.studies.mutex_tau"
CELL = "atoll_mutex_1"
NETLIST = EXTRACTED / f"{CELL}.spice"
WORK = Path("build/mutex_tau")
PAIR = ("n1", "n2")

# Requests as on the mutex bench: straight ramps of 0.2 ns from 20 % to 80 %, 15 fF on each grant
SLEW = 0.2e-9
LOAD = 15e-15
FIRST_AT = 0.3e-9

# A trial ends this long after the later request
WINDOW = 3e-9

# Solver
# The characteriser's reltol of 1e-3 scattered the delays within 30 fs of the balance by up to 8 ps
# about the logarithm. At reltol 1e-5 the balance point lies 0.4 fs from where reltol 1e-6 with 5 ps
# steps puts it, and tau within 0.2 %; at reltol 1e-4 it lay 1.1 fs off.
MAX_STEP = 20e-12
OPTIONS = "klu method=gear reltol=1e-5 chgtol=1e-18 trtol=1 abstol=1e-14 vntol=1e-9"

# Separations of the table, R2's half-supply time less R1's, so that a positive one has R1 first
TABLE = tuple(sign * value for value in (1e-12, 3e-12, 10e-12, 30e-12, 100e-12, 300e-12, 1e-9) for sign in (1, -1))

# Balance point
# Every trial is a transient of its own with one cell. Cells that share a transient share its time
# steps, and at the characteriser's tolerances that moved the separation at which one of them flips
# by up to 5 fs from one deck to the next.
SPLITS = 4
BALANCE_WIDTH = 1e-17

# Fit window: distances from the balance point, half a decade apart
# Nearer than 1 fs the balance point's bracket grows past a few tenths of a percent of the distance.
# From about 10 ps on the delay falls more slowly than the logarithm, and 1 ps keeps a margin of ten.
FIT_NEAREST = 1e-15
FIT_FARTHEST = 1e-12
FIT_DISTANCES = tuple(FIT_NEAREST * 10 ** (k / 2) for k in range(7))
FIT_UNIT = 1e-12
WINDOW_SLACK = 1e-6

# A grant has resolved when it is within a tenth of the supply of its rail at the end of the trial
SETTLED = 0.1

# Hand estimate: both requests high, N1 and N2 held together, and an AC probe at a frequency where
# the pair's admittance is still a conductance and a capacitance
PROBE_HZ = 10e6

# Fitted tau against the hand estimate
# The estimate is the pair's pole from its admittances at 10 MHz, so it leaves out every node that
# lags the pair at the pair's own rate, and the two should lie within a few percent. The band refuses
# a capacitance, a gm or a slope off by a factor of 2.
FACTOR = 1.15


@dataclass
class Trial:
    separation: float
    winner: str
    delay: float

    @property
    def first(self):
        return "R1" if self.separation >= 0 else "R2"


@dataclass
class Fit:
    tau: float
    intercepts: dict  # winner -> delay at FIT_UNIT from the balance point
    residual: float
    largest: float
    points: list


@dataclass
class Pair:
    level: float
    gm: float
    gds: float
    capacitance: float
    wiring: float

    @property
    def tau(self):
        return self.capacitance / (self.gm - self.gds)


@dataclass
class Result:
    corner: str
    table: list
    balance: float
    bracket: float
    fit: Fit
    pair: Pair
    runs: int
    trials: int


def request_points(at, vdd, stop):
    half = ramp(SLEW) / 2
    return [(0.0, 0.0), (at - half, 0.0), (at + half, vdd), (stop + 1e-9, vdd)]


def times(separation):
    """Half-supply times of R1 and R2, the first of them at FIRST_AT."""
    return (FIRST_AT, FIRST_AT + separation) if separation >= 0 else (FIRST_AT - separation, FIRST_AT)


def stop_of(separation):
    return FIRST_AT + abs(separation) + WINDOW


# Delay runs

def delay_deck(corner, netlist, separations):
    """One cell, one transient each separation, each trial's grants written to trial<n>.txt."""
    vdd = corner["vdd"]
    lines = [f"* {CELL} grant delays at {corner['name']}", *cell_models(corner), f".include {Path(netlist).resolve()}",
             f"vvdd vdd 0 {vdd}", "vr1 r1 0 pwl(0 0 1 0)", "vr2 r2 0 pwl(0 0 1 0)",
             f"xdut r1 r2 g1 g2 vdd 0 {CELL}", f"cg1 g1 0 {LOAD:g}", f"cg2 g2 0 {LOAD:g}",
             f".option {OPTIONS}", ".control", "set wr_singlescale"]
    for number, separation in enumerate(separations):
        stop = stop_of(separation)
        lines.append(f"* Trial {number}: {separation * 1e12:.9g} ps")
        for source, at in zip(("vr1", "vr2"), times(separation)):
            points = " ".join(f"{t!r} {v:g}" for t, v in request_points(at, vdd, stop))
            lines.append(f"alter @{source}[pwl] = [ {points} ]")
        lines += [f"tran 1p {stop!r} 0 {MAX_STEP:g}", f"wrdata trial{number}.txt v(g1) v(g2)", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def read_trial(path, separation, vdd):
    """Winner and delay of one trial, from its grants' waves."""
    what = f"the trial at {separation * 1e12:.9g} ps"
    clock, g1, g2 = read_columns(path, 3)
    if clock[-1] < stop_of(separation) - 1e-12:
        raise CharacteriseError(f"{what} stops at {clock[-1] * 1e9:.4g} ns, before the end of its window")
    ends = {"G1": g1[-1], "G2": g2[-1]}
    winner = max(ends, key=ends.get)
    loser = min(ends, key=ends.get)
    if ends[winner] < (1 - SETTLED) * vdd or ends[loser] > SETTLED * vdd:
        raise CharacteriseError(f"{what} has not resolved: G1 ends at {g1[-1]:.3g} V, G2 at {g2[-1]:.3g} V")
    grant, other = (g1, g2) if winner == "G1" else (g2, g1)
    if other.max() > vdd / 2:
        raise CharacteriseError(f"{what}: both grants crossed half the supply")
    risen = crossing(clock, grant, vdd / 2, True, -math.inf) if grant[0] <= vdd / 2 else None
    if risen is None:
        raise CharacteriseError(f"{what}: {winner} never rises through half the supply")
    return Trial(separation, winner, risen - min(times(separation)))


class Runner:
    """Runs of the delay deck in one folder, counted."""

    def __init__(self, corner, folder, netlist=NETLIST):
        self.corner, self.folder, self.netlist = corner, Path(folder), netlist
        self.runs = self.trials = 0
        fresh_folder(self.folder)

    def __call__(self, separations):
        self.runs += 1
        self.trials += len(separations)
        print(f"  run {self.runs}: {len(separations)} trials", flush=True)
        for stale in self.folder.glob("trial*.txt"):
            stale.unlink()
        name = f"delays{self.runs}.sp"
        (self.folder / name).write_text(delay_deck(self.corner, self.netlist, separations))
        ngspice(self.folder, name, f"{CELL} grant delays, run {self.runs}, at {self.corner['name']}")
        return [read_trial(self.folder / f"trial{number}.txt", separation, self.corner["vdd"])
                for number, separation in enumerate(separations)]


# Balance point and fit

def flip(trials):
    """(last separation that G2 wins, first that G1 wins); the winner must flip exactly once."""
    ordered = sorted(trials, key=lambda trial: trial.separation)
    flips = [(a, b) for a, b in zip(ordered, ordered[1:]) if a.winner != b.winner]
    if len(flips) != 1:
        raise CharacteriseError(f"the winner flips {len(flips)} times over the separations tried, not once")
    low, high = flips[0]
    if (low.winner, high.winner) != ("G2", "G1"):
        raise CharacteriseError(f"G1 wins at {low.separation * 1e12:.9g} ps and G2 at {high.separation * 1e12:.9g} ps, "
                                f"so leading R1 gives the grant to G2")
    return low.separation, high.separation


def balance(run, low, high, width=BALANCE_WIDTH):
    """The separation at which the winner flips, by bisection.

    Each run tries the SPLITS - 1 separations that divide the bracket into SPLITS, so that it takes
    log2(SPLITS) bisection steps at once."""
    while high - low > width:
        inside = [float(x) for x in np.linspace(low, high, SPLITS + 1)[1:-1]]
        low, high = flip([Trial(low, "G2", 0.0), *run(inside), Trial(high, "G1", 0.0)])
        print(f"  balance between {low * 1e12:.9f} and {high * 1e12:.9f} ps", flush=True)
    return (low + high) / 2, high - low


def fit(trials, balance_at, nearest=FIT_NEAREST, farthest=FIT_FARTHEST):
    """tau, the slope of delay against -ln(distance from the balance), over the metastable points.

    The slope is common to both sides and each side has its own intercept, because the grant that
    wins carries its own wiring and load once the pair has decided."""
    # Widen the window by a millionth, so that a distance of the grid that rounds off stays in
    chosen = [trial for trial in trials
              if nearest * (1 - WINDOW_SLACK) <= abs(trial.separation - balance_at) <= farthest * (1 + WINDOW_SLACK)]
    sides = {"G1" if trial.separation > balance_at else "G2" for trial in chosen}
    if len(chosen) < 4 or sides != {"G1", "G2"}:
        raise CharacteriseError(f"{len(chosen)} points lie between {nearest * 1e15:g} fs and {farthest * 1e12:g} ps "
                                f"of the balance point, not enough on both sides to fit")
    wrong = [trial for trial in chosen if trial.winner != ("G1" if trial.separation > balance_at else "G2")]
    if wrong:
        raise CharacteriseError(f"{wrong[0].winner} wins at {wrong[0].separation * 1e12:.9g} ps, "
                                f"on the wrong side of the balance point")
    x = np.array([-math.log(abs(trial.separation - balance_at) / FIT_UNIT) for trial in chosen])
    y = np.array([trial.delay for trial in chosen])
    won = {side: np.array([trial.winner == side for trial in chosen], dtype=float) for side in ("G1", "G2")}
    (slope, at_g1, at_g2), *_ = np.linalg.lstsq(np.column_stack([x, won["G1"], won["G2"]]), y, rcond=None)
    left = y - (slope * x + at_g1 * won["G1"] + at_g2 * won["G2"])
    return Fit(float(slope), {"G1": float(at_g1), "G2": float(at_g2)}, float(np.sqrt(np.mean(left ** 2))),
               float(np.abs(left).max()), chosen)


# Hand estimate

def open_netlist(text):
    """The extracted cell with N1 and N2 brought out as ports of atoll_mutex_1_pair."""
    header = re.compile(rf"^\.subckt\s+{CELL}\s+(.*)$", re.M | re.I)
    found = header.search(text)
    if not found:
        raise CharacteriseError(f"the netlist has no subcircuit {CELL}")
    return header.sub(f".subckt {CELL}_pair {found.group(1)} {' '.join(PAIR)}", text).replace(
        f".ends {CELL}", f".ends {CELL}_pair")


def wiring(text):
    """Wiring capacitance of one node of the pair as N1 and N2 move apart, the mean of the two, from the netlist's capacitors."""
    # A capacitor from N1 to N2 sees twice the move of either node, so it counts twice at each
    to_others, between = 0.0, 0.0
    for node_a, node_b, value in re.findall(r"^C\w*\s+(\S+)\s+(\S+)\s+(\S+)", text, re.M | re.I):
        on = sum(node.lower() in PAIR for node in (node_a, node_b))
        if not on:
            continue
        try:
            farads = float(value)
        except ValueError:
            raise CharacteriseError(f"cannot read the capacitor value {value} on {node_a} to {node_b}") from None
        if on == 2:
            between += farads
        else:
            to_others += farads
    return to_others / 2 + 2 * between


def pair_deck(corner):
    """A copy with N1 tied to N2, whose operating point is the metastable level, and two copies held there.

    The held copies each take a 1 V AC probe on one node, so that their currents give the pair's
    admittances at PROBE_HZ."""
    vdd = corner["vdd"]
    lines = [f"* {CELL} pair at its metastable point at {corner['name']}", *cell_models(corner), ".include pair.spice",
             f"vvdd vdd 0 {vdd}", f"vreq req 0 {vdd}"]
    for copy in ("t", "a", "b"):
        lines += [f"x{copy} req req {copy}g1 {copy}g2 vdd 0 {copy}n1 {copy}n2 {CELL}_pair",
                  f"c{copy}1 {copy}g1 0 {LOAD:g}", f"c{copy}2 {copy}g2 0 {LOAD:g}"]
    lines += ["vt1 mid tn1 0", "vt2 mid tn2 0"]
    for copy, probed in (("a", "n1"), ("b", "n2")):
        lines += [f"e{copy} {copy}hold 0 mid 0 1"]
        for node in PAIR:
            lines.append(f"v{copy}{node} {copy}{node} {copy}hold dc 0 ac {1 if node == probed else 0}")
    lines += [f".option {OPTIONS}", ".control", "op", "print v(mid)", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for name, source in (("y11", "van1"), ("y21", "van2"), ("y12", "vbn1"), ("y22", "vbn2")):
        lines += [f"let {name}_re = -real(i({source}))", f"let {name}_im = -imag(i({source}))",
                  f"print {name}_re {name}_im"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def read_pair(text, netlist_text):
    """The pair's level, transconductance, output conductance and differential capacitance."""
    found = {}
    for name in ("v(mid)", *(f"y{ij}_{part}" for ij in ("11", "21", "12", "22") for part in ("re", "im"))):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise CharacteriseError(f"ngspice printed no {name} for the pair")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise CharacteriseError(f"cannot read {name} = {match.group(1)}") from None
        if not math.isfinite(found[name]):
            raise CharacteriseError(f"{name} = {match.group(1)} is not finite")
    omega = 2 * math.pi * PROBE_HZ
    gm = (found["y12_re"] + found["y21_re"]) / 2
    gds = (found["y11_re"] + found["y22_re"]) / 2
    capacitance = (found["y11_im"] + found["y22_im"] - found["y12_im"] - found["y21_im"]) / (2 * omega)
    if not gm > gds > 0 or not capacitance > 0:
        raise CharacteriseError(f"the pair is not regenerative: gm {gm:.3g} S, gds {gds:.3g} S, C {capacitance:.3g} F")
    return Pair(found["v(mid)"], gm, gds, capacitance, wiring(netlist_text))


def agrees(fitted, estimate, factor=FACTOR):
    """Whether the fitted tau lies within factor of the hand estimate, either way."""
    if not fitted > 0 or not estimate > 0:
        raise CharacteriseError(f"tau of {fitted:.3g} s fitted and {estimate:.3g} s estimated cannot be compared")
    return 1 / factor <= fitted / estimate <= factor


def hand_estimate(corner, folder, netlist=NETLIST):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise CharacteriseError(f"cannot read netlist {netlist}: {error.strerror}") from None
    folder = Path(folder)
    fresh_folder(folder)
    (folder / "pair.spice").write_text(f"* {CELL} with N1 and N2 as ports, written by {COMMAND}\n" + open_netlist(text))
    (folder / "pair.sp").write_text(pair_deck(corner))
    return read_pair(ngspice(folder, "pair.sp", f"{CELL} pair at {corner['name']}"), text)


# Study

def measure(corner_name="tt", work=WORK, netlist=NETLIST):
    corner = corner_of(corner_name)
    folder = Path(work) / corner_name
    pair = hand_estimate(corner, folder / "pair", netlist)
    print(f"  pair at {pair.level:.3f} V: tau {pair.tau * 1e12:.2f} ps in the hand estimate", flush=True)

    # Find the balance from the table's flip, then fit on both sides of it
    run = Runner(corner, folder / "delays", netlist)
    table = run(list(TABLE))
    balance_at, bracket = balance(run, *flip(table))
    near = [balance_at + sign * distance for distance in FIT_DISTANCES for sign in (-1, 1)]
    trials = sorted(table + run(near), key=lambda trial: trial.separation)
    fitted = fit(trials, balance_at)
    if not agrees(fitted.tau, pair.tau):
        raise CharacteriseError(f"tau fitted, {fitted.tau * 1e12:.2f} ps, and in the hand estimate, {pair.tau * 1e12:.2f} ps, "
                                f"differ by more than a factor of {FACTOR:g}")
    return Result(corner_name, trials, balance_at, bracket, fitted, pair, run.runs, run.trials)


def report(result):
    lines = [f"{'separation':>14}  {'first':>5}  {'winner':>6}  {'delay':>9}"]
    for trial in result.table:
        lines.append(f"{trial.separation * 1e12:11.6f} ps  {trial.first:>5}  {trial.winner:>6}  {trial.delay * 1e9:6.4f} ns")
    fit_, pair = result.fit, result.pair
    lines += [f"balance point: R1 first by {result.balance * 1e12:.6f} ps, bracket {result.bracket * 1e15:.3g} fs",
              f"fit over {len(fit_.points)} points {FIT_NEAREST * 1e15:g} fs to {FIT_FARTHEST * 1e12:g} ps from the balance: "
              f"tau {fit_.tau * 1e12:.2f} ps, delay at {FIT_UNIT * 1e12:g} ps {fit_.intercepts['G2'] * 1e9:.4f} ns "
              f"below it (G2) and {fit_.intercepts['G1'] * 1e9:.4f} ns above it (G1), "
              f"residual {fit_.residual * 1e12:.2f} ps rms, {fit_.largest * 1e12:.2f} ps largest",
              f"hand estimate at N1 = N2 = {pair.level:.3f} V: gm {pair.gm * 1e6:.1f} uS, gds {pair.gds * 1e6:.1f} uS, "
              f"C {pair.capacitance * 1e15:.2f} fF ({pair.wiring * 1e15:.2f} fF wiring), tau {pair.tau * 1e12:.2f} ps, "
              f"{result.fit.tau / pair.tau:.3f} of it fitted",
              f"{result.runs} ngspice runs of the delay deck, {result.trials} trials"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    print(f"mutex_tau: {CELL} at {args.corner}, {SLEW * 1e9:g} ns requests, {LOAD * 1e15:g} fF on each grant", flush=True)
    try:
        result = measure(args.corner, args.work)
    except CharacteriseError as error:
        print(f"mutex_tau: error: {error}", file=sys.stderr)
        return 1
    print(report(result), flush=True)
    spent = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"mutex_tau: done in {sum(use.ru_utime + use.ru_stime for use in spent):.1f} s of CPU, "
          f"{spent[1].ru_utime + spent[1].ru_stime:.1f} s of it in ngspice", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
