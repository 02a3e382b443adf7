"""Second simulation of the tri-state disable delay"""

import math
import re
from pathlib import Path

import pytest

from atoll.timing import characterise, disable
from atoll.timing.disable import DisableError

CASES = Path(__file__).parent / "cases" / "disable"
CORNER = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}


def require_netlist():
    assert disable.NETLIST.is_file(), f"no {disable.NETLIST}: run make characterise first"


def run(capsys, *arguments, work):
    code = disable.main([*arguments, "--work", str(work)])
    out = capsys.readouterr().out
    print(out)
    return code, out


def verdicts(out):
    return {edge: verdict for edge, verdict in re.findall(r"^(rise|fall|rise_transition|fall_transition) .* (agrees|DISAGREES)$", out, re.M)}


def disable_tables(text):
    """Spans of the values of the delay and transition tables in the one disable group of the committed Liberty."""
    assert text.count("timing_type : three_state_disable;") == 1
    at = text.index("timing_type : three_state_disable;")
    start = text.rindex("timing () {", 0, at) + len("timing () {")
    end = start + len(disable.group_body(text, start, "disable group"))
    spans = {}
    for table in re.finditer(r"\b(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{.*?values \((.*?)\);",
                             text[start:end], re.S):
        spans[table.group(1)] = (start + table.start(2), start + table.end(2))
    assert set(spans) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    return spans


def edited_copy(tmp_path, edit):
    """A copy of the committed Liberty with the disable delay tables {name: values text} edited."""
    text = disable.LIBERTY.read_text()
    spans = disable_tables(text)
    values = {name: text[first:last] for name, (first, last) in spans.items()}
    values = edit(values)
    for name, (first, last) in sorted(spans.items(), key=lambda item: -item[1][0]):
        text = text[:first] + values[name] + text[last:]
    path = tmp_path / disable.LIBERTY.name
    path.write_text(text)
    return path


def doubled_middle(values):
    rows = [row.split(", ") for row in re.findall(r'"([^"]*)"', values)]
    rows[2][2] = f"{2 * float(rows[2][2]):g}"
    return " \\\n" + ", \\\n".join(f'        "{", ".join(row)}"' for row in rows) + " "


# Committed Liberty and planted faults

def test_committed_liberty_agrees(capsys, tmp_path):
    require_netlist()
    code, out = run(capsys, work=tmp_path)
    assert code == 0
    assert "at slew 0.5 ns, load 0.015 pF" in out
    assert verdicts(out) == {"rise": "agrees", "fall": "agrees", "rise_transition": "agrees", "fall_transition": "agrees"}
    assert out.rstrip().endswith("disable check passed: both delays and both transitions agree")


def test_exchanged_disable_delays_fail(capsys, tmp_path):
    require_netlist()
    path = edited_copy(tmp_path, lambda values: {**values, "cell_rise": values["cell_fall"], "cell_fall": values["cell_rise"]})
    code, out = run(capsys, "--lib", str(path), work=tmp_path / "run")
    assert code == 1
    assert verdicts(out) == {"rise": "DISAGREES", "fall": "DISAGREES", "rise_transition": "agrees", "fall_transition": "agrees"}
    assert "disable check FAILED: rise and fall disagree" in out


@pytest.mark.parametrize("name, edge", [("cell_rise", "rise"), ("cell_fall", "fall"),
                                        ("rise_transition", "rise_transition"), ("fall_transition", "fall_transition")])
def test_one_doubled_disable_entry_fails(capsys, tmp_path, name, edge):
    require_netlist()
    path = edited_copy(tmp_path, lambda values: {**values, name: doubled_middle(values[name])})
    code, out = run(capsys, "--lib", str(path), work=tmp_path / "run")
    assert code == 1
    wanted = dict.fromkeys(["rise", "fall", "rise_transition", "fall_transition"], "agrees") | {edge: "DISAGREES"}
    assert verdicts(out) == wanted
    assert f"disable check FAILED: {edge} disagrees" in out


def test_the_copies_change_only_the_disable_delays(tmp_path):
    exchanged = disable.read_liberty(edited_copy(tmp_path, lambda values: {
        **values, "cell_rise": values["cell_fall"], "cell_fall": values["cell_rise"]}), CORNER)
    doubled = disable.read_liberty(edited_copy(tmp_path, lambda values: {
        **values, "cell_rise": doubled_middle(values["cell_rise"])}), CORNER)
    committed = disable.read_liberty(disable.LIBERTY, CORNER)
    assert (exchanged["rise"], exchanged["fall"]) == (committed["fall"], committed["rise"])
    assert (doubled["rise"], doubled["fall"]) == pytest.approx((2 * committed["rise"], committed["fall"]))
    assert exchanged["slew"] == doubled["slew"] == committed["slew"] == pytest.approx(0.5e-9)
    assert exchanged["load"] == doubled["load"] == committed["load"] == pytest.approx(15e-15)


# Limits of the comparison

def test_limit_is_two_percent_with_a_floor_of_10_ps():
    assert disable.limit(1e-9) == pytest.approx(20e-12)
    assert disable.limit(-1e-9) == pytest.approx(20e-12)
    assert disable.limit(0.3e-9) == pytest.approx(10e-12)
    assert disable.limit(0.5e-9) == pytest.approx(10e-12)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("second", [0.3e-9, 1.2e-9])
def test_a_delay_just_inside_agrees_and_just_past_fails(edge, second, sign):
    seconds = {"rise": second, "fall": second + 0.1e-9}
    allowed = disable.limit(seconds[edge])
    for share, agrees in ((0.99, True), (1.01, False)):
        table = {**seconds, edge: seconds[edge] + sign * share * allowed}
        rows = {row[0]: row for row in disable.compare(table, seconds)}
        assert rows[edge][4] is agrees
        assert rows["fall" if edge == "rise" else "rise"][4] is True


def test_a_delay_that_is_not_finite_disagrees():
    rows = disable.compare({"rise": math.nan, "fall": 0.4e-9}, {"rise": 0.3e-9, "fall": 0.4e-9})
    assert [row[4] for row in rows] == [False, True]


# Inputs that stop the check

def test_missing_liberty_fails(capsys, tmp_path):
    code, out = run(capsys, "--lib", str(tmp_path / "missing.lib"), work=tmp_path)
    assert code == 2
    assert f"disable check cannot run: cannot read Liberty {tmp_path / 'missing.lib'}: No such file" in out


def test_liberty_without_the_disable_group_fails(capsys, tmp_path):
    code, out = run(capsys, "--lib", str(CASES / "no_disable.lib"), work=tmp_path)
    assert code == 2
    assert "has 0 three_state_disable groups on atoll_tinv_1 pin Y, not 1" in out


def test_liberty_of_another_corner_fails(capsys, tmp_path):
    code, out = run(capsys, "--lib", str(disable.ROOT / "lib/atoll_ss_3p00V_125C.lib"), work=tmp_path)
    assert code == 2
    assert "has nom_voltage 3, not the tt corner's 3.3" in out


def test_failed_meas_in_a_run_fails(capsys, tmp_path):
    code, out = run(capsys, "--netlist", str(CASES / "tinv_stuck.spice"), work=tmp_path)
    assert code == 2
    assert "disable check cannot run: ngspice could not measure rise_delay, rise_transition (Error: measure  rise_delay" in out


def test_ngspice_failure_fails(capsys, tmp_path):
    code, out = run(capsys, "--netlist", str(CASES / "tinv_unknown_model.spice"), work=tmp_path)
    assert code == 2
    assert re.search(r"ngspice failed in \S+ with exit status 1: Error: unknown subckt", out)


# ngspice's log

def test_log_gives_both_delays_transitions_and_held_levels():
    delays, held = disable.read_measures((CASES / "ngspice.out").read_text(), 3.3)
    assert delays == {"rise": 3.348443e-10, "fall": 4.431858e-10, "rise_transition": 2.373207e-09,
                      "fall_transition": 2.372376e-09}
    assert held == {"rise": 1.284891e-01, "fall": 3.064981e+00}


def test_log_with_a_failed_meas_fails():
    with pytest.raises(DisableError, match=r"could not measure rise_delay \(Error: measure  rise_delay  trig"):
        disable.read_measures((CASES / "failed_meas.out").read_text(), 3.3)


@pytest.mark.parametrize("old, new, message", [
    ("3.348443e-10", "3.3484z3e-10", "rise_delay = 3.3484z3e-10 holds a value that is not a number"),
    ("4.431858e-10", "nan", "fall_delay = nan holds a value that is not finite"),
    ("fall_delay          =  4.431858e-10 targ=  1.859852e-09 trig=  1.416667e-09", "fall_delay =",
     "fall_delay =  holds a value that is not a number"),
    ("fall_delay          =  4.431858e-10 targ", "fall_delay =\n4.431858e-10 targ", "not a number"),
    ("rise_held           =  1.284891e-01\n", "", "rise_held 0 times"),
    ("fall_held           =  3.064981e+00\n", "fall_held = 3.064981e+00\n" * 2, "fall_held 2 times"),
    ("No. of Data Rows", "Error: no such vector\nNo. of Data Rows", "ngspice reported: Error: no such vector"),
], ids=["letter", "nan", "cut_off", "wrapped", "missing", "twice", "error"])
def test_garbled_log_fails(old, new, message):
    text = (CASES / "ngspice.out").read_text()
    assert old in text
    with pytest.raises(DisableError, match=re.escape(message)):
        disable.read_measures(text.replace(old, new), 3.3)


@pytest.mark.parametrize("edge, held", [("rise", "3.1e+00"), ("fall", "1.2e-01")])
def test_log_with_y_held_on_the_wrong_side_fails(edge, held):
    text = re.sub(rf"^{edge}_held\s*=.*$", f"{edge}_held = {held}", (CASES / "ngspice.out").read_text(), flags=re.M)
    with pytest.raises(DisableError, match=f"Y of the {edge} edge is held at .* on the wrong side"):
        disable.read_measures(text, 3.3)


# Deck

def test_deck_follows_the_definition():
    deck = disable.deck(Path("cell.spice"), CORNER, 0.5e-9, 15e-15)
    ramp = 0.5e-9 / 0.6
    assert f"ven en 0 pwl(0 3.3 1e-09 3.3 {1e-9 + ramp:.9g} 0)\n" in deck
    assert "xrise vdd en yrise vdd vss atoll_tinv_1\ncrise yrise 0 1.5e-14\nrrise yrise vdd 100000\n" in deck
    assert "xfall vss en yfall vdd vss atoll_tinv_1\ncfall yfall 0 1.5e-14\nrfall yfall vss 100000\n" in deck
    assert "let rise_target = rise_held + 0.33\n" in deck and "let fall_target = fall_held - 0.33\n" in deck
    assert "targ v(yrise) val=$&rise_target rise=1" in deck and "targ v(yfall) val=$&fall_target fall=1" in deck
    assert deck.count("trig v(en) val=1.65 fall=1 ") == 2
    assert "".join(line + "\n" for line in characterise.model_lines(CORNER)) in deck
    assert re.search(r"^\.lib \S+/cornerMOShv\.lib mos_tt$", deck, re.M) and ".temp 25\n" in deck


# Hand calculation

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Both delays at the table point and at 10 fF less load."""
    require_netlist()
    table = disable.read_liberty(disable.LIBERTY, disable.read_corner())
    work = tmp_path_factory.mktemp("hand")
    heavy, _ = disable.simulate(disable.NETLIST, disable.read_corner(), table["slew"], table["load"], work / "heavy")
    light, _ = disable.simulate(disable.NETLIST, disable.read_corner(), table["slew"], table["load"] - 10e-15,
                                work / "light")
    return table, heavy, light


def test_hand_calculation_of_the_disable_delay(simulated):
    """Once the driver is off, the pull alone moves Y by 10 % of VDD in R C ln(1/0.9).

    With R = 100 kOhm and C = 15 fF of load plus Y's own 2.1 fF from the Liberty, this RC part is
    about 180 ps. The hand calculation leaves out the time the enable inverter and the enable
    devices take to turn off, and that Y starts a little off its rail, where the driver holds it
    against the pull. At a 0.5 ns slew the turn-off time is of the same order as the RC part
    (EN takes about 0.24 ns from 50 % down to a threshold near 0.7 V), so the check is split:
    the extra delay from 10 fF more load must be R 10 fF ln(1/0.9) = 105 ps within a factor of 2,
    and what is left after the RC part must be positive and shorter than the second half of EN's
    ramp (0.42 ns).
    """
    table, heavy, light = simulated
    part = math.log(1 / (1 - disable.MOVED))
    rc = disable.PULL_OHMS * (table["load"] + table["capacitance"]) * part
    slope = disable.PULL_OHMS * 10e-15 * part
    rest = table["slew"] / disable.SLEW_SPAN / 2
    print(f"hand: RC part {rc * 1e12:.1f} ps, 10 fF more load adds {slope * 1e12:.1f} ps")
    for edge in disable.EDGES:
        added, left = heavy[edge] - light[edge], heavy[edge] - rc
        print(f"{edge}: simulated {heavy[edge] * 1e12:.1f} ps ({heavy[edge] / rc:.2f} times the RC part), "
              f"{added * 1e12:.1f} ps for 10 fF, {left * 1e12:.1f} ps left for turn-off")
        assert slope / 2 < added < 2 * slope
        assert 0 < left < rest
