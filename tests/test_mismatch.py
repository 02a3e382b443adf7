"""Mismatch report of the keeper benches"""

import csv
import json
import shutil
import statistics
from pathlib import Path

import pytest

from atoll.studies import mismatch

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"
REPORT = Path("build/signoff/atoll/report.json")
SAMPLES = Path("build/signoff/atoll/spec/keeper_gated")
OUT = Path("doc/mismatch.rst")
COMMIT = "abc1234"
ROWS = {"gated_written_yield": "written", "gated_held_yield": "held",
        "gated_write_margin": "write_ns", "gated_hold_margin": "hold_trip"}
LIMITS = {"gated_written_yield": (1, None, "fraction"), "gated_held_yield": (1, None, "fraction"),
          "gated_write_margin": (0.05, 2.5, "ns"), "gated_hold_margin": (0.3, None, "fraction of VDD")}


def read_samples():
    with open(CASES / "samples.csv") as table:
        return {int(line["seed"]): {name: float(line[name]) for name in ROWS.values()} for line in csv.DictReader(table)}


def write_log(folder, values):
    """A sample's log, with its figures printed as ngspice prints them."""
    folder.mkdir(parents=True, exist_ok=True)

    def meas(name):
        value = values[name]
        return f"{name:<20}=  {value:.5e}" if isinstance(value, float) else f"{name:<20}=  {value}"

    hold = values["hold_trip"]
    lines = ["Circuit: * run at tt, 3.3 v, 25 c", "", "  Measurements for Transient Analysis", "",
             "trip_ab             =  4.770990e-01", "trip_ba             =  4.723082e-01",
             f"hold_trip = {hold:.10e}" if isinstance(hold, float) else f"hold_trip = {hold}", "",
             "  Measurements for Transient Analysis", "",
             meas("written"), "up_b                =  6.032371e-10 targ=  1.468657e-08 trig=  1.408333e-08",
             meas("write_ns"), meas("held"), "", "Total analysis time (seconds) = 4.63643"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def measure(report, samples):
    """Put the gated rows of these samples into the report, worded as signoff words them."""
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    for name, quantity in ROWS.items():
        least, most, unit = LIMITS[name]
        limits = ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", least), ("most", most)) if bar is not None)
        numbers = [values[quantity] for values in samples.values()]
        spec["figures"].pop(f"spec.{name}", None)
        if not all(isinstance(number, float) for number in numbers):
            seed = next(seed for seed, values in samples.items() if not isinstance(values[quantity], float))
            missing = sum(not isinstance(number, float) for number in numbers)
            items[name].update(status="fail", text=f"{missing} of {len(numbers)} runs gave no value: at tt sample "
                               f"{seed}, {quantity} has no value: its measure found nothing, or it is not one finite "
                               f"real number; see build/signoff/atoll/spec/keeper_gated/tt_sample_{seed}/run.log")
            continue
        if name.endswith("_yield"):
            values, statistic = [statistics.fmean(numbers)], "mean"
        else:
            mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
            values, statistic = [mean - 3 * sigma, mean + 3 * sigma], "3sigma"
        distances = [value - least if most is None else min(value - least, most - value) for value in values]
        worst = values[distances.index(min(distances))]
        outside = sum(distance < 0 for distance in distances)
        text = f"{worst:.7g} {unit} ({limits}) at tt, {statistic} of {len(numbers)} samples"
        if len(values) > 1:
            text += f"; 2 values from {min(values):.5g} to {max(values):.5g}" + f", {outside} outside" * bool(outside)
        items[name].update(status="pass" if min(distances) >= 0 else "fail", text=text)
        spec["figures"][f"spec.{name}"] = {"value": worst, "recorded": False, "scale": None}
    return report


def make_run(tmp_path, monkeypatch, samples=None):
    """The committed case in a project folder under tmp_path, with the gated rows taken from the samples given."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(CASES / "limits.toml", tmp_path / mismatch.LIMITS)
    report = json.loads((CASES / "report.json").read_text())
    if samples is not None:
        report = measure(report, samples)
    samples = samples or read_samples()
    REPORT.parent.mkdir(parents=True)
    REPORT.write_text(json.dumps(report, indent=1))
    for seed, values in samples.items():
        write_log(SAMPLES / f"tt_sample_{seed}", values)
    return report


def run(capsys):
    code = mismatch.main(["--commit", COMMIT])
    out, err = capsys.readouterr()
    return code, out, err


def page():
    return OUT.read_text().splitlines()


def table_row(lines, first):
    """The cells of the list-table row whose first cell is given."""
    start = lines.index(f"   * - {first}")
    cells = [first]
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line.removeprefix("     - "))
    return cells


def spread(centre, step):
    """Five values whose mean is centre and whose standard deviation is step."""
    return [centre - step, centre - step, centre, centre + step, centre + step]


def with_values(quantity, values):
    samples = read_samples()
    for seed, value in zip(samples, values):
        samples[seed][quantity] = value
    return samples


# Checks that cannot run

def test_report_without_spec_section_fails(tmp_path, monkeypatch, capsys):
    report = make_run(tmp_path, monkeypatch)
    del report["checks"]["spec"]
    REPORT.write_text(json.dumps(report))
    code, out, err = run(capsys)
    assert code != 0
    assert f"report {REPORT} has no spec section" in err
    assert not OUT.exists()


@pytest.mark.parametrize("value", ["0.70x", None, float("nan")])
def test_garbled_figure_fails(tmp_path, monkeypatch, capsys, value):
    report = make_run(tmp_path, monkeypatch)
    report["checks"]["spec"]["figures"]["spec.gated_write_margin"]["value"] = value
    REPORT.write_text(json.dumps(report))
    code, out, err = run(capsys)
    assert code != 0
    assert f"report {REPORT}: figure spec.gated_write_margin is" in err
    assert "not a finite number" in err
    assert not OUT.exists()


def test_missing_sample_log_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch)
    log = SAMPLES / "tt_sample_4" / "run.log"
    log.unlink()
    code, out, err = run(capsys)
    assert code != 0
    assert f"sample log {log} is missing" in err
    assert not OUT.exists()


def test_log_without_figure_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch)
    log = SAMPLES / "tt_sample_2" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("hold_trip")))
    code, out, err = run(capsys)
    assert code != 0
    assert f"sample log {log} prints no hold_trip" in err


def test_missing_report_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch)
    REPORT.unlink()
    code, out, err = run(capsys)
    assert code != 0
    assert f"cannot read report {REPORT}" in err


def test_item_text_that_does_not_parse_fails(tmp_path, monkeypatch, capsys):
    report = make_run(tmp_path, monkeypatch)
    item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "gated_hold_margin")
    item["text"] = item["text"].replace("3sigma of 5 samples;", "3sigma of 5 samples,")
    REPORT.write_text(json.dumps(report))
    code, out, err = run(capsys)
    assert code != 0
    assert f"report {REPORT}: the text of item gated_hold_margin does not parse" in err


def test_report_disagreeing_with_the_logs_fails(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch)
    write_log(SAMPLES / "tt_sample_5", read_samples()[5] | {"write_ns": 0.9})
    code, out, err = run(capsys)
    assert code != 0
    assert f"report {REPORT}: figure spec.gated_write_margin is" in err


# Pages

def test_normal_case_renders_the_expected_lines(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch)
    code, out, err = run(capsys)
    assert (code, err) == (0, "")
    assert "gated keeper: written 5 of 5, held 5 of 5" in out
    assert OUT.read_text() == (CASES / "expected.rst").read_text()


def test_unbuilt_variant_is_said_to_be_not_built(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch)
    assert run(capsys)[0] == 0
    text = " ".join(page())
    assert ("The ``keeper_weak`` bench of ``atoll_c2w_1`` is not built yet, so its rows have not been measured. "
            "The report holds them pending because the keeper_weak bench is not built yet, and atoll_c2w_1 is a "
            "second-release cell.") in text


def test_sample_that_missed_is_listed_by_seed(tmp_path, monkeypatch, capsys):
    samples = read_samples()
    samples[3]["written"] = 0.0
    make_run(tmp_path, monkeypatch, samples)
    code, out, err = run(capsys)
    assert (code, err) == (0, "")
    lines = page()
    assert table_row(lines, "3") == ["3", "not written"]
    assert table_row(lines, "``gated_written_yield``") == [
        "``gated_written_yield``", "``written``", "4 of 5", "0.8", "at least 1", "missed"]
    assert "None of the 5 samples missed." not in lines


def test_failed_figure_is_listed_by_seed(tmp_path, monkeypatch, capsys):
    samples = read_samples()
    samples[2]["write_ns"] = "failed"
    make_run(tmp_path, monkeypatch, samples)
    code, out, err = run(capsys)
    assert (code, err) == (0, "")
    lines = page()
    assert table_row(lines, "2") == ["2", "write_ns failed"]
    assert table_row(lines, "``gated_write_margin``")[3:] == [
        "no value", "no value", "at least 0.05 and at most 2.5", "no value", "missed"]


# Margins

def test_margin_is_the_lower_distance_in_either_order():
    assert mismatch.margin(0.2, 0.05, 2.5) == pytest.approx((0.15, "at least"))
    assert mismatch.margin(2.4, 0.05, 2.5) == pytest.approx((0.1, "at most"))
    assert mismatch.margin(0.4, 0.3, None) == pytest.approx((0.1, "at least"))


def test_lower_margin_at_the_low_value(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch, with_values("write_ns", spread(0.5, 0.1)))
    assert run(capsys)[0] == 0
    low, high, limit, distance, status = table_row(page(), "``gated_write_margin``")[3:]
    assert (low, high, limit, distance, status) == ("0.2", "0.8", "at least 0.05 and at most 2.5", "0.15", "met")


def test_lower_margin_at_the_high_value(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch, with_values("write_ns", spread(2.1, 0.1)))
    assert run(capsys)[0] == 0
    low, high, limit, distance, status = table_row(page(), "``gated_write_margin``")[3:]
    assert (low, high, limit, distance, status) == ("1.8", "2.4", "at least 0.05 and at most 2.5", "0.1", "met")


def test_value_just_past_a_limit_gives_a_negative_margin(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch, with_values("hold_trip", spread(0.5999, 0.1)))
    code, out, err = run(capsys)
    assert (code, err) == (0, "")
    low, high, limit, distance, status = table_row(page(), "``gated_hold_margin``")[3:]
    assert (low, limit, distance, status) == ("0.2999", "at least 0.3", "-0.0001", "missed")


def test_report_outside_the_repository_is_named_without_its_path(tmp_path, monkeypatch, capsys):
    make_run(tmp_path, monkeypatch)
    elsewhere = tmp_path / "elsewhere"
    shutil.copytree(REPORT.parent, elsewhere / "atoll")
    project = tmp_path / "project"
    (project / "signoff").mkdir(parents=True)
    shutil.copy(mismatch.LIMITS, project / mismatch.LIMITS)
    monkeypatch.chdir(project)
    code = mismatch.main(["--commit", COMMIT, "--report", str(elsewhere / "atoll" / "report.json")])
    assert code == 0
    first = OUT.read_text().splitlines()[0]
    assert first == ".. Generated by python -m atoll.studies.mismatch from report.json of a run outside the repository; do not edit."
    assert str(tmp_path) not in OUT.read_text()
