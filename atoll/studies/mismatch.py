"""Mismatch report of the keeper benches"""

import argparse
import json
import math
import re
import statistics
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

REPORT = "build/signoff/atoll/report.json"
LIMITS = "signoff/atoll.limits.toml"
OUT = "doc/mismatch.rst"
CONFIG = "signoff/atoll.toml"
COMMAND = f"signoff run {CONFIG}"
CORNER = "tt"


@dataclass(frozen=True)
class Variant:
    name: str
    title: str
    bench: str
    cell: str


VARIANTS = [
    Variant("gated", "Gated keeper", "keeper_gated", "atoll_c2_1"),
    Variant("weak", "Weak keeper", "keeper_weak", "atoll_c2w_1"),
]
YIELD_ROWS = ("written_yield", "held_yield")
MARGIN_ROWS = ("write_margin", "hold_margin")
STATISTIC = {"written_yield": "mean", "held_yield": "mean", "write_margin": "3sigma", "hold_margin": "3sigma"}
FLAG = 1.0

# Agreement with the report
FIGURE_SHARE = 1e-6
FIGURE_FLOOR = 1e-9
SPREAD_SHARE = 1e-4

# Item texts that signoff writes
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?inf|nan"
MEASURED = re.compile(
    r"(?P<value>\S+)(?: (?P<unit>[^(]*?))? \((?P<limits>[^)]*)\) at (?P<corner>\w+), "
    r"(?P<statistic>\S+) of (?P<samples>\d+) samples"
    r"(?:; (?P<count>\d+) values from (?P<low>\S+) to (?P<high>\S+?)(?:, (?P<outside>\d+) outside)?)?")
NO_VALUE = re.compile(r"(?P<failed>\d+) of (?P<runs>\d+) runs gave no value: .+", re.S)
NOT_BUILT = "there is no [[bench]] named {bench} yet"


class MismatchError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    least: float | None
    most: float | None
    samples: int
    statistic: str

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2].lower()

    @property
    def judged_at(self):
        """The limits as signoff words them in an item's text."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.least), ("most", self.most)) if bar is not None)

    @property
    def limit(self):
        return " and ".join(f"at {word} {bar:g}" for word, bar in (("least", self.least), ("most", self.most)) if bar is not None)


@dataclass
class Item:
    """One row of the report: measured with a value, measured without one, or not built."""

    row: Row
    status: str
    value: float | None = None
    low: float | None = None
    high: float | None = None
    failed: int = 0
    pending: str = ""
    built: bool = True


@dataclass
class Sample:
    seed: int
    values: dict = field(default_factory=dict)
    failed: dict = field(default_factory=dict)


@dataclass
class Margin:
    row: Row
    low: float
    high: float
    margin: float


@dataclass
class Outcome:
    variant: Variant
    samples: int = 0
    yields: list = field(default_factory=list)
    margins: list = field(default_factory=list)
    missed: list = field(default_factory=list)
    pending: list = field(default_factory=list)
    rows: list = field(default_factory=list)


def margin(value, least, most):
    """(distance, side) to the nearer limit, negative beyond it; the lower of the two distances wins."""
    distances = []
    if least is not None:
        distances.append((value - least, "at least"))
    if most is not None:
        distances.append((most - value, "at most"))
    if not distances:
        raise ValueError("a margin needs a limit")
    return min(distances, key=lambda pair: pair[0])


def close(found, given, share=FIGURE_SHARE):
    return math.isclose(found, given, rel_tol=share, abs_tol=FIGURE_FLOOR)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# Read the limits and the report

def load(path, what, language, parse, garbled):
    try:
        return parse(Path(path).read_text())
    except OSError as error:
        raise MismatchError(f"cannot read {what} {path}: {error.strerror}") from None
    except garbled as error:
        raise MismatchError(f"{what} {path} is not {language}: {error}") from None


def read_limits(path):
    """{row name: Row} of the keeper rows that this page shows."""
    limits = load(path, "limits", "TOML", tomllib.loads, tomllib.TOMLDecodeError)
    entries = {entry.get("name"): entry for entry in limits.get("spec", []) if isinstance(entry, dict)}
    rows = {}
    for variant in VARIANTS:
        for suffix in YIELD_ROWS + MARGIN_ROWS:
            name = f"{variant.name}_{suffix}"
            entry = entries.get(name)
            if entry is None:
                raise MismatchError(f"limits {path} has no [[spec]] row {name}")
            least, most, samples = entry.get("min"), entry.get("max"), entry.get("samples")
            if not isinstance(entry.get("figure"), str) or entry["figure"].rpartition(".")[0] != variant.bench:
                raise MismatchError(f"limits {path}: row {name} does not take its figure from bench {variant.bench}")
            if entry.get("statistic") != STATISTIC[suffix]:
                raise MismatchError(f"limits {path}: row {name} has statistic {entry.get('statistic')}, not {STATISTIC[suffix]}")
            if not isinstance(samples, int) or samples < 2:
                raise MismatchError(f"limits {path}: row {name} needs samples of 2 or more, not {samples}")
            if least is None and most is None or not all(finite(bar) for bar in (least, most) if bar is not None):
                raise MismatchError(f"limits {path}: row {name} needs a finite min or max")
            rows[name] = Row(name, entry["figure"], entry.get("unit", ""), least, most, samples, entry["statistic"])
        if len({rows[f"{variant.name}_{suffix}"].samples for suffix in YIELD_ROWS + MARGIN_ROWS}) > 1:
            raise MismatchError(f"limits {path}: the rows of bench {variant.bench} take different numbers of samples")
    return rows


def read_report(path):
    """(items by name, figures) of the report's spec section."""
    report = load(path, "report", "JSON", json.loads, json.JSONDecodeError)
    if not isinstance(report, dict):
        raise MismatchError(f"report {path} is not a JSON object")
    if report.get("name") != Path(CONFIG).stem:
        raise MismatchError(f"report {path} is of configuration {report.get('name')!r}, not {CONFIG}")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict):
        raise MismatchError(f"report {path} has no spec section")
    items, figures = spec.get("items"), spec.get("figures")
    if not isinstance(items, list) or not isinstance(figures, dict):
        raise MismatchError(f"report {path}: its spec section lacks items or figures")
    named = {}
    for item in items:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise MismatchError(f"report {path}: spec item {item!r} lacks a name, status or text")
        if item["name"] in named:
            raise MismatchError(f"report {path}: spec item {item['name']} appears twice")
        named[item["name"]] = item
    return named, figures


def parse_item(path, row, items, figures, bench):
    """The report's item of a row, with its text read and its figure checked."""
    item = items.get(row.name)
    if item is None:
        raise MismatchError(f"report {path} has no spec item {row.name}")
    text, status = item["text"].strip(), item["status"]

    # Take a row whose bench is not built
    if text == NOT_BUILT.format(bench=bench):
        return Item(row, status, pending=str(item.get("pending", "")), built=False)

    # Take a row measured without a value
    if found := NO_VALUE.fullmatch(text):
        if int(found["runs"]) != row.samples:
            raise MismatchError(f"report {path}: item {row.name} counts {found['runs']} runs, not {row.samples} samples")
        return Item(row, status, failed=int(found["failed"]))

    # Read a measured row
    found = MEASURED.fullmatch(text)
    if not found or not re.fullmatch(NUMBER, found["value"]):
        raise MismatchError(f"report {path}: the text of item {row.name} does not parse: {text!r}")
    for what, got, want in (("unit", found["unit"] or "", row.unit), ("limits", found["limits"], row.judged_at),
                            ("corner", found["corner"], CORNER), ("statistic", found["statistic"], row.statistic),
                            ("samples", found["samples"], str(row.samples))):
        if got != want:
            raise MismatchError(f"report {path}: item {row.name} gives {what} {got!r}, and the limits give {want!r}")
    spread = found["count"] is not None
    if spread != (row.statistic == "3sigma") or spread and (found["count"] != "2" or not all(
            re.fullmatch(NUMBER, found[key]) for key in ("low", "high"))):
        raise MismatchError(f"report {path}: the text of item {row.name} does not parse: {text!r}")
    key = f"spec.{row.name}"
    if key not in figures:
        raise MismatchError(f"report {path} has no figure {key}")
    if not isinstance(figures[key], dict) or not finite(value := figures[key].get("value")):
        raise MismatchError(f"report {path}: figure {key} is {figures[key]!r}, not a finite number")
    if not close(float(found["value"]), value):
        raise MismatchError(f"report {path}: item {row.name} says {found['value']}, and figure {key} is {value!r}")
    if spread:
        return Item(row, status, value=value, low=float(found["low"]), high=float(found["high"]))
    return Item(row, status, value=value)


# Read the sample logs

def read_figure(log, text, name):
    """(value, why it has none) of one figure in a sample's log."""
    failed = (re.search(rf"(?im)^\s*{name}\s*=\s*failed\s*$", text)
              or re.search(rf"(?im)^\s*error: measure\s+{name}\b", text)
              or re.search(rf"(?im)^\s*\.?meas(?:ure)?\s+\w+\s+{name}\b.*failed!", text))
    if failed:
        return None, f"{name} failed"
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise MismatchError(f"sample log {log} prints no {name}")
    if len(found) > 1:
        raise MismatchError(f"sample log {log} prints {name} {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise MismatchError(f"sample log {log}: {name} = {found[0]} is not a number")
    value = float(found[0])
    if not math.isfinite(value):
        return None, f"{name} is {found[0]}"
    return value, ""


def read_samples(folder, count, names):
    samples = []
    for seed in range(1, count + 1):
        log = folder / f"{CORNER}_sample_{seed}" / "run.log"
        try:
            text = log.read_text(errors="replace")
        except FileNotFoundError:
            raise MismatchError(f"sample log {log} is missing") from None
        except OSError as error:
            raise MismatchError(f"cannot read sample log {log}: {error.strerror}") from None
        sample = Sample(seed)
        for name in names:
            value, why = read_figure(log, text, name)
            if why:
                sample.failed[name] = why
            else:
                sample.values[name] = value
        samples.append(sample)
    return samples


# Judge a variant

def check_status(path, item, met):
    if item.status != ("pass" if met else "fail"):
        raise MismatchError(f"report {path}: item {item.row.name} is {item.status}, and its samples say "
                            f"{'met' if met else 'missed'}")


def check_failed(path, folder, item, samples):
    failed = [sample.seed for sample in samples if item.row.quantity in sample.failed]
    if len(failed) != item.failed:
        raise MismatchError(f"report {path}: item {item.row.name} counts {item.failed} samples without a value, "
                            f"and the sample logs in {folder} have {len(failed)}")
    return bool(failed)


def judge_yield(path, folder, item, samples):
    """(row, count, fraction, met); fraction is None when the report has no value."""
    row = item.row
    if check_failed(path, folder, item, samples):
        check_status(path, item, False)
        return row, None, None, False
    count = sum(sample.values[row.quantity] >= FLAG for sample in samples)
    fraction = count / len(samples)
    if not close(fraction, item.value):
        raise MismatchError(f"report {path}: figure spec.{row.name} is {item.value!r}, and {count} of "
                            f"{len(samples)} sample logs in {folder} print {row.quantity} = 1")
    met = margin(fraction, row.least, row.most)[0] >= 0
    check_status(path, item, met)
    return row, count, fraction, met


def judge_margin(path, folder, item, samples):
    row = item.row
    if check_failed(path, folder, item, samples):
        check_status(path, item, False)
        return None
    values = [sample.values[row.quantity] for sample in samples]
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    distance_low, distance_high = margin(low, row.least, row.most)[0], margin(high, row.least, row.most)[0]
    worst, distance = (low, distance_low) if distance_low <= distance_high else (high, distance_high)
    if not close(worst, item.value):
        raise MismatchError(f"report {path}: figure spec.{row.name} is {item.value!r}, and the sample logs in "
                            f"{folder} give {worst!r} at 3 sigma")
    if not (close(low, item.low, SPREAD_SHARE) and close(high, item.high, SPREAD_SHARE)):
        raise MismatchError(f"report {path}: item {row.name} spans {item.low:g} to {item.high:g}, and the sample "
                            f"logs in {folder} give {low:.5g} to {high:.5g}")
    check_status(path, item, distance >= 0)
    return Margin(row, low, high, distance)


def sample_misses(sample, margin_rows):
    """What one sample missed, in words."""
    missed = []
    for name, word in (("written", "not written"), ("held", "not held")):
        if name in sample.values and sample.values[name] < FLAG:
            missed.append(word)
    missed += sample.failed.values()
    for row in margin_rows:
        value = sample.values.get(row.quantity)
        if value is None:
            continue
        distance, side = margin(value, row.least, row.most)
        if distance < 0:
            bar = row.least if side == "at least" else row.most
            missed.append(f"{row.quantity} {value:.5g} is {'below' if side == 'at least' else 'above'} {bar:g}")
    return missed


def judge(report_path, rows, items, figures, variant):
    outcome = Outcome(variant)
    names = [f"{variant.name}_{suffix}" for suffix in YIELD_ROWS + MARGIN_ROWS]
    outcome.rows = [rows[name] for name in names]
    parsed = [parse_item(report_path, rows[name], items, figures, variant.bench) for name in names]

    # Say an unbuilt bench
    built = {item.built for item in parsed}
    if built == {False}:
        outcome.pending = list(dict.fromkeys(item.pending for item in parsed))
        print(f"{variant.name} keeper: bench {variant.bench} is not built yet", flush=True)
        return outcome
    if len(built) > 1:
        raise MismatchError(f"report {report_path}: some rows of bench {variant.bench} are measured and some "
                            f"are not built")

    # Read the samples
    outcome.samples = outcome.rows[0].samples
    folder = Path(report_path).parent / "spec" / variant.bench
    print(f"{variant.name} keeper: reading {outcome.samples} sample logs in {folder}", flush=True)
    quantities = list(dict.fromkeys(row.quantity for row in outcome.rows))
    samples = read_samples(folder, outcome.samples, quantities)

    # Compare with the report
    by_name = dict(zip(names, parsed))
    outcome.yields = [judge_yield(report_path, folder, by_name[f"{variant.name}_{suffix}"], samples)
                      for suffix in YIELD_ROWS]
    margin_rows = [rows[f"{variant.name}_{suffix}"] for suffix in MARGIN_ROWS]
    outcome.margins = [(row, judge_margin(report_path, folder, by_name[row.name], samples)) for row in margin_rows]
    outcome.missed = [(sample.seed, missed) for sample in samples if (missed := sample_misses(sample, margin_rows))]

    # Print the summary
    words = [f"{row.quantity} {count} of {outcome.samples}" if count is not None else f"{row.quantity} no value"
             for row, count, fraction, met in outcome.yields]
    words += [f"{row.quantity} margin {found.margin:.5g}" if found else f"{row.quantity} no value"
              for row, found in outcome.margins]
    print(f"{variant.name} keeper: {', '.join(words)}, {len(outcome.missed)} samples missed", flush=True)
    return outcome


# Write the page

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines += [f"   {'* -' if i == 0 else '  -'} {cell}" for i, cell in enumerate(row)]
    return lines + [""]


def heading(text, mark, over=False):
    line = mark * len(text)
    return ([line] if over else []) + [text, line, ""]


def paragraph(text):
    return textwrap.wrap(text, 79, break_on_hyphens=False, break_long_words=False) + [""]


def number(value):
    return f"{value:.5g}"


def together(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def render_variant(outcome):
    variant = outcome.variant
    lines = heading(variant.title, "=")

    # Say an unbuilt bench
    if not outcome.samples:
        text = f"The ``{variant.bench}`` bench of ``{variant.cell}`` is not built yet, so its rows have not been measured."
        reasons = [reason for reason in outcome.pending if reason]
        if len(reasons) == 1:
            lines += paragraph(f"{text} The report holds them pending because {reasons[0].rstrip('.')}.")
        elif reasons:
            lines += paragraph(f"{text} The report holds them pending for these reasons.")
            lines += [f"* {reason}" for reason in reasons] + [""]
        else:
            lines += paragraph(f"{text} The report does not hold them pending.")
        lines += paragraph("You find below the limits that the rows will be held to.")
        lines += list_table(["Row", "Figure", "Unit", "Limit"],
                            [[f"``{row.name}``", f"``{row.quantity}``", row.unit, row.limit] for row in outcome.rows],
                            [26, 14, 20, 30])
        return lines

    lines += paragraph(f"The {variant.title.lower()} ``{variant.cell}`` ran on the ``{variant.bench}`` bench in "
                       f"{outcome.samples} mismatch samples at {CORNER}.")

    # Tabulate the yields
    lines += heading("Written and held", "-")
    lines += paragraph(f"You find here how many of the {outcome.samples} samples were written and held.")
    table = []
    for row, count, fraction, met in outcome.yields:
        shown = (f"{count} of {outcome.samples}", number(fraction)) if count is not None else ("no value", "no value")
        table.append([f"``{row.name}``", f"``{row.quantity}``", *shown, row.limit, "met" if met else "missed"])
    lines += list_table(["Row", "Figure", "Samples", "Fraction", "Limit", "Status"], table, [24, 12, 14, 12, 14, 10])

    # Tabulate the margins
    lines += heading("Margins at 3 sigma", "-")
    lines += paragraph("Each value is the mean of the samples less or plus three standard deviations. The margin "
                       "is the distance from the nearer value to its limit, and a negative margin means the row "
                       "is missed.")
    table = []
    for row, found in outcome.margins:
        if found:
            table.append([f"``{row.name}``", f"``{row.quantity}``", row.unit, number(found.low), number(found.high),
                          row.limit, number(found.margin), "met" if found.margin >= 0 else "missed"])
        else:
            table.append([f"``{row.name}``", f"``{row.quantity}``", row.unit, "no value", "no value", row.limit,
                          "no value", "missed"])
    lines += list_table(["Row", "Figure", "Unit", "Mean - 3 sigma", "Mean + 3 sigma", "Limit", "Margin", "Status"],
                        table, [20, 10, 12, 10, 10, 18, 10, 10])

    # List the samples that missed
    lines += heading("Samples that missed", "-")
    lines += paragraph("A sample misses when it is not written or not held, when one of its figures failed, or "
                       "when its own write delay or hold trip lies beyond the row's limit.")
    if not outcome.missed:
        lines += paragraph(f"None of the {outcome.samples} samples missed.")
    else:
        lines += list_table(["Seed", "Missed"], [[str(seed), together(missed)] for seed, missed in outcome.missed],
                            [10, 60])
    return lines


def source_name(report_path):
    """The report's path inside the repository, or only its file name when it lies outside."""
    path = Path(report_path).resolve()
    if path.is_relative_to(Path.cwd().resolve()):
        return str(path.relative_to(Path.cwd().resolve()))
    return f"{path.name} of a run outside the repository"


def render(outcomes, report_path, commit):
    lines = [f".. Generated by python -m atoll.studies.mismatch from {source_name(report_path)}; do not edit.", ""]
    lines += heading("Keeper mismatch", "=", over=True)
    lines += paragraph("This page shows how the keeper C-elements fare under mismatch. For each keeper you find "
                       "the fraction of samples written and held, the write delay and hold trip at 3 sigma against "
                       "their limits, and every sample that missed.")
    lines += paragraph(f"The figures come from the run of ``{COMMAND}``, and this page was generated at commit "
                       f"``{commit}``. After a new run you bring the page up to date with "
                       "``python -m atoll.studies.mismatch``.")
    for outcome in outcomes:
        lines += render_variant(outcome)
    while lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


# Name the commit

def find_commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MismatchError(f"cannot name the commit with git ({error}); give it with --commit") from None
    return head.stdout.strip() + "-dirty" * bool(changes.stdout.strip())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the mismatch report of the keeper benches from signoff's report.")
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--commit", help="the commit to name, in place of asking git")
    args = parser.parse_args(argv)
    try:
        commit = args.commit or find_commit()
        print(f"reading limits {args.limits}", flush=True)
        rows = read_limits(args.limits)
        print(f"reading report {args.report}", flush=True)
        items, figures = read_report(args.report)
        outcomes = [judge(args.report, rows, items, figures, variant) for variant in VARIANTS]
        page = render(outcomes, args.report, commit)
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(page)
    except MismatchError as error:
        print(f"mismatch report cannot be made: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"wrote {args.out} at commit {commit}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
