"""Second simulation of the tri-state disable arcs"""

import math
import re
from pathlib import Path

import pytest

from atoll.timing import characterise, disable
from atoll.timing.disable import DisableError

CASES = Path(__file__).parent / "cases" / "disable"
CORNER = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 25, "res": "typ", "cap": "typ", "hbt": "typ"}
FIGURES = ["rise", "fall", "rise_transition", "fall_transition"]
TABLES = {"rise": "cell_rise", "fall": "cell_fall", "rise_transition": "rise_transition", "fall_transition": "fall_transition"}


def require_netlist():
    assert disable.NETLIST.is_file(), f"no {disable.NETLIST}: run make characterise first"


def run(capsys, *arguments, work):
    code = disable.main([*arguments, "--work", str(work)])
    out = capsys.readouterr().out
    print(out)
    return code, out


def verdicts(out):
    return {figure: verdict for figure, verdict in
            re.findall(r"^(rise|fall|rise_transition|fall_transition) .* (agrees|DISAGREES)$", out, re.M)}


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
    assert set(spans) == set(TABLES.values())
    return spans


def edited_copy(tmp_path, edit):
    """A copy of the committed Liberty with the disable tables {name: values text} edited."""
    text = disable.LIBERTY.read_text()
    spans = disable_tables(text)
    values = {name: text[first:last] for name, (first, last) in spans.items()}
    values = edit(values)
    for name, (first, last) in sorted(spans.items(), key=lambda item: -item[1][0]):
        text = text[:first] + values[name] + text[last:]
    path = tmp_path / disable.LIBERTY.name
    path.write_text(text)
    return path


def scaled_middle(values, factor):
    rows = [row.split(", ") for row in re.findall(r'"([^"]*)"', values)]
    rows[2][2] = f"{factor * float(rows[2][2]):g}"
    return " \\\n" + ", \\\n".join(f'        "{", ".join(row)}"' for row in rows) + " "


def exchanged(first, second):
    return lambda values: {**values, first: values[second], second: values[first]}


# Committed Liberty and planted faults

def test_committed_liberty_agrees(capsys, tmp_path):
    require_netlist()
    code, out = run(capsys, work=tmp_path)
    assert code == 0
    assert "at slew 0.5 ns, load 0.015 pF" in out
    assert "Y held at 1.65 V" in out
    assert verdicts(out) == dict.fromkeys(FIGURES, "agrees")
    assert out.rstrip().endswith("disable check passed: both delays and both transitions agree")


@pytest.mark.parametrize("first, second, failed", [
    ("cell_rise", "cell_fall", "rise and fall disagree"),
    ("rise_transition", "fall_transition", "rise_transition and fall_transition disagree"),
], ids=["delays", "transitions"])
def test_exchanged_edges_fail(capsys, tmp_path, first, second, failed):
    require_netlist()
    path = edited_copy(tmp_path, exchanged(first, second))
    code, out = run(capsys, "--lib", str(path), work=tmp_path / "run")
    assert code == 1
    moved = [figure for figure, name in TABLES.items() if name in (first, second)]
    assert verdicts(out) == dict.fromkeys(FIGURES, "agrees") | dict.fromkeys(moved, "DISAGREES")
    assert f"disable check FAILED: {failed}" in out


@pytest.mark.parametrize("factor", [2, 0.5], ids=["doubled", "halved"])
@pytest.mark.parametrize("figure", FIGURES)
def test_one_entry_off_by_a_factor_of_2_fails(capsys, tmp_path, figure, factor):
    require_netlist()
    name = TABLES[figure]
    path = edited_copy(tmp_path, lambda values: {**values, name: scaled_middle(values[name], factor)})
    code, out = run(capsys, "--lib", str(path), work=tmp_path / "run")
    assert code == 1
    assert verdicts(out) == dict.fromkeys(FIGURES, "agrees") | {figure: "DISAGREES"}
    assert f"disable check FAILED: {figure} disagrees" in out


def test_the_copies_change_only_the_edited_entries(tmp_path):
    committed = disable.read_liberty(disable.LIBERTY, CORNER)
    swapped = disable.read_liberty(edited_copy(tmp_path, exchanged("rise_transition", "fall_transition")), CORNER)
    doubled = disable.read_liberty(edited_copy(tmp_path, lambda values: {
        **values, "cell_rise": scaled_middle(values["cell_rise"], 2)}), CORNER)
    assert (swapped["rise_transition"], swapped["fall_transition"]) == (committed["fall_transition"], committed["rise_transition"])
    assert (swapped["rise"], swapped["fall"]) == (committed["rise"], committed["fall"])
    assert (doubled["rise"], doubled["fall"]) == pytest.approx((2 * committed["rise"], committed["fall"]), rel=1e-5)
    assert swapped["slew"] == doubled["slew"] == committed["slew"] == pytest.approx(0.5e-9)
    assert swapped["load"] == doubled["load"] == committed["load"] == pytest.approx(15e-15)


# Limits of the comparison

def test_limit_is_two_percent_with_a_floor_of_2_ps():
    assert disable.limit(1e-9) == pytest.approx(20e-12)
    assert disable.limit(-1e-9) == pytest.approx(20e-12)
    assert disable.limit(0.05e-9) == pytest.approx(2e-12)
    assert disable.limit(0.1e-9) == pytest.approx(2e-12)


SECOND = {"rise": 0.1e-9, "fall": 0.23e-9, "rise_transition": 0.43e-9, "fall_transition": 0.18e-9}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("figure", FIGURES)
@pytest.mark.parametrize("scale", [0.1, 1])
def test_a_figure_just_inside_agrees_and_just_past_fails(figure, scale, sign):
    second = {key: value * scale for key, value in SECOND.items()}
    allowed = disable.limit(second[figure])
    for share, agrees in ((0.99, True), (1.01, False)):
        table = {**second, figure: second[figure] + sign * share * allowed}
        rows = {row[0]: row for row in disable.compare(table, second)}
        assert rows[figure][4] is agrees
        assert all(row[4] for key, row in rows.items() if key != figure)
        assert disable.disagreeing(list(rows.values())) == ([] if agrees else [figure])


@pytest.mark.parametrize("bad", [("rise", "fall"), ("fall", "rise"), ("rise_transition", "fall_transition"),
                                 ("fall_transition", "rise_transition")], ids=lambda pair: "_then_".join(pair))
def test_one_disagreeing_figure_fails_in_either_order(bad):
    # The first of the pair is off by 3 limits, the second is exact, and the rows come in both orders
    table = {**SECOND, bad[0]: SECOND[bad[0]] + 3 * disable.limit(SECOND[bad[0]])}
    rows = disable.compare(table, SECOND)
    assert disable.disagreeing(rows) == [bad[0]]
    assert disable.disagreeing(list(reversed(rows))) == [bad[0]]


def test_a_figure_that_is_not_finite_disagrees():
    rows = disable.compare({**SECOND, "rise": math.nan, "fall_transition": math.inf}, SECOND)
    assert disable.disagreeing(rows) == ["rise", "fall_transition"]


# Inputs that stop the check

def test_missing_liberty_fails(capsys, tmp_path):
    code, out = run(capsys, "--lib", str(tmp_path / "missing.lib"), work=tmp_path)
    assert code == 2
    assert f"disable check cannot run: cannot read Liberty {tmp_path / 'missing.lib'}: No such file" in out


def test_missing_netlist_fails(capsys, tmp_path):
    code, out = run(capsys, "--netlist", str(tmp_path / "missing.spice"), work=tmp_path)
    assert code == 2
    assert f"disable check cannot run: cannot read netlist {tmp_path / 'missing.spice'}: No such file" in out


def test_liberty_without_the_disable_group_fails(capsys, tmp_path):
    code, out = run(capsys, "--lib", str(CASES / "no_disable.lib"), work=tmp_path)
    assert code == 2
    assert "has 0 three_state_disable groups on atoll_tinv_1 pin Y, not 1" in out


@pytest.mark.parametrize("name", ["rise_transition", "fall_transition"])
def test_liberty_without_a_transition_table_fails(capsys, tmp_path, name):
    text = disable.LIBERTY.read_text()
    first, _ = disable_tables(text)[name]
    start = text.rindex(f"{name} (", 0, first)
    path = tmp_path / disable.LIBERTY.name
    path.write_text(text[:start] + "other_table (" + text[start + len(name) + 2:])
    code, out = run(capsys, "--lib", str(path), work=tmp_path / "run")
    assert code == 2
    assert f"disable check cannot run: no table {name} of atoll_tinv_1 pin Y three_state_disable" in out


def test_liberty_with_a_garbled_entry_fails(capsys, tmp_path):
    path = edited_copy(tmp_path, lambda values: {**values, "fall_transition": values["fall_transition"].replace(", ", ", 0.1x", 1)})
    code, out = run(capsys, "--lib", str(path), work=tmp_path / "run")
    assert code == 2
    assert "fall_transition of atoll_tinv_1 pin Y three_state_disable values holds a value that is not a number" in out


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

def test_log_gives_both_delays_transitions_and_enabled_currents():
    figures, enabled = disable.read_measures((CASES / "ngspice.out").read_text())
    assert figures == {"rise": 1.028396e-10, "fall": 2.329796e-10, "rise_transition": 4.324583e-10,
                       "fall_transition": 1.772680e-10}
    assert enabled == {"rise": -2.448610e-04, "fall": 1.325200e-04}


def test_log_with_a_failed_meas_fails():
    with pytest.raises(DisableError, match=r"could not measure rise_delay, rise_transition \(Error: measure  rise_delay  trig"):
        disable.read_measures((CASES / "failed_meas.out").read_text())


@pytest.mark.parametrize("old, new, message", [
    ("1.028396e-10", "1.0283z6e-10", "rise_delay = 1.0283z6e-10 holds a value that is not a number"),
    ("1.772680e-10", "nan", "fall_transition = nan holds a value that is not finite"),
    ("fall_delay          =  2.329796e-10 targ=  1.649646e-09 trig=  1.416667e-09", "fall_delay =",
     "fall_delay =  holds a value that is not a number"),
    ("fall_delay          =  2.329796e-10 targ", "fall_delay =\n2.329796e-10 targ", "not a number"),
    ("rise_transition     =  4.324583e-10 targ=  1.519506e-09 trig=  1.087048e-09\n", "", "rise_transition 0 times"),
    ("rise_enabled        =  -2.448610e-04\n", "", "rise_enabled 0 times"),
    ("fall_enabled        =  1.325200e-04\n", "fall_enabled = 1.325200e-04\n" * 2, "fall_enabled 2 times"),
    ("No. of Data Rows", "Error: no such vector\nNo. of Data Rows", "ngspice reported: Error: no such vector"),
], ids=["letter", "nan", "cut_off", "wrapped", "missing", "missing_current", "twice", "error"])
def test_garbled_log_fails(old, new, message):
    text = (CASES / "ngspice.out").read_text()
    assert old in text
    with pytest.raises(DisableError, match=re.escape(message)):
        disable.read_measures(text.replace(old, new))


@pytest.mark.parametrize("edge, current, wanted", [("rise", "2.448610e-04", "sink"), ("fall", "-1.325200e-04", "source"),
                                                   ("rise", "0", "sink")])
def test_log_with_the_current_of_the_other_edge_fails(edge, current, wanted):
    text = re.sub(rf"^{edge}_enabled\s*=.*$", f"{edge}_enabled = {current}", (CASES / "ngspice.out").read_text(), flags=re.M)
    with pytest.raises(DisableError, match=f"the enabled cell of the {edge} edge drives .* into Y, where it must {wanted} current"):
        disable.read_measures(text)


# Deck

def test_deck_follows_the_definition():
    deck = disable.deck(Path("cell.spice"), CORNER, 0.5e-9, 15e-15)
    ramp = 0.5e-9 / 0.6
    assert f"ven en 0 pwl(0 3.3 1e-09 3.3 {1e-9 + ramp:.9g} 0)\n" in deck
    assert "xrise vdd en yrise vdd vss atoll_tinv_1\ncrise yrise 0 1.5e-14\nvholdrise yrise 0 1.65\n" in deck
    assert "xfall vss en yfall vdd vss atoll_tinv_1\ncfall yfall 0 1.5e-14\nvholdfall yfall 0 1.65\n" in deck
    assert "meas tran rise_enabled find i(vholdrise) at=1e-09\n" in deck
    assert "let rise_high = 0.9 * rise_enabled\nlet rise_low = 0.1 * rise_enabled\n" in deck
    assert "let fall_high = 0.9 * fall_enabled\nlet fall_low = 0.1 * fall_enabled\n" in deck
    assert "trig v(en) val=1.65 fall=1 targ i(vholdrise) val=$&rise_low rise=last\n" in deck
    assert "trig v(en) val=1.65 fall=1 targ i(vholdfall) val=$&fall_low fall=last\n" in deck
    assert ("meas tran fall_transition trig i(vholdfall) val=$&fall_high fall=last "
            "targ i(vholdfall) val=$&fall_low fall=last\n") in deck
    assert "".join(line + "\n" for line in characterise.model_lines(CORNER)) in deck
    assert re.search(r"^\.lib \S+/cornerMOShv\.lib mos_tt$", deck, re.M) and ".temp 25\n" in deck


# A disable arc describes the cell and not the net

def test_the_load_does_not_change_the_disable_figures(tmp_path):
    """With Y held by an ideal source, a load of 100 fF gives the figures of 15 fF."""
    require_netlist()
    corner = disable.read_corner()
    light, _ = disable.simulate(disable.NETLIST, corner, 0.5e-9, 15e-15, tmp_path / "light")
    heavy, _ = disable.simulate(disable.NETLIST, corner, 0.5e-9, 100e-15, tmp_path / "heavy")
    for figure in FIGURES:
        print(f"{figure}: {light[figure] * 1e12:.3f} ps at 15 fF, {heavy[figure] * 1e12:.3f} ps at 100 fF")
        assert heavy[figure] == pytest.approx(light[figure], abs=0.1e-12)
