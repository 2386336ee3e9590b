# ==============================================================================
# crossings_table.py    range-crossings table from signoff sim results
# ==============================================================================
import argparse
import csv
import datetime
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CONFIG        = "tests/crossings.toml"
RUNS          = "build/crossings"
OUTPUT        = "doc/crossings.rst"
GENERATOR     = "tests/crossings_table.py"
SECTIONS      = ("res", "cap", "hbt")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MAX_INCLUDES  = 8
TEXT_WIDTH    = 78


class CrossingsError(Exception):
    pass


@dataclass
class Case:
    name: str
    process: str
    vdd: float
    temp: float
    sections: dict


@dataclass
class Result:
    row: str
    limit: str
    figure: str
    status: str


@dataclass
class Outcome:
    case: Case
    results: list = field(default_factory=list)
    netlists: set = field(default_factory=set)


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise CrossingsError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path}: not valid TOML ({error})") from None


def included_files(path, root, depth=0):
    """The file and everything it includes, includes first."""
    if depth > MAX_INCLUDES:
        raise CrossingsError(f"{path}: includes nest deeper than {MAX_INCLUDES}")
    data = read_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    files = []
    for name in includes:
        files += included_files(root / name, root, depth + 1)
    return files + [(path, data)]


def load_config(path, root=ROOT):
    """Cases named in the configuration itself, rows and corners of all its files."""
    files = included_files(Path(path), Path(root))
    own = files[-1][1]

    cases = []
    for corner in own.get("corner", []):
        try:
            sections = {name: corner.get(name, "typ") for name in SECTIONS}
            cases.append(Case(corner["name"], corner["process"], float(corner["vdd"]),
                              float(corner["temp"]), sections))
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingsError(f"{path}: corner {corner.get('name', '?')} lacks "
                                 f"a usable {error}") from None
    if not cases:
        raise CrossingsError(f"{path}: no [[corner]] of its own to run")
    corners = [corner["name"] for _, data in files[:-1] for corner in data.get("corner", [])]
    if not corners:
        raise CrossingsError(f"{path}: includes no sign-off corner to cross")

    specs = [spec for _, data in files for spec in data.get("spec", [])]
    return cases, specs, corners


def is_limited(spec):
    return (("min" in spec or "max" in spec) and not spec.get("stretch", False)
            and "samples" not in spec)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


# ------------------------------------------------------------------------------
# signoff sim results
# ------------------------------------------------------------------------------

def read_values(path, case):
    """Figures of one case by row name, as printed, with their unit and netlist."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except FileNotFoundError:
        raise CrossingsError(f"{path}: missing; case {case} has not been run") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingsError(f"{path}:{number}: {len(line)} fields, "
                                 f"expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = line
        try:
            float(value)
        except ValueError:
            raise CrossingsError(f"{path}:{number}: value {value!r} is not a number") from None
        if where != case:
            raise CrossingsError(f"{path}:{number}: figure from {where}, not from case {case}")
        if row in values:
            raise CrossingsError(f"{path}:{number}: row {row} given twice")
        values[row] = (value, unit, netlist)
    return values


def table_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def verdict(status):
    words = status.split()
    if words and words[0] in ("met", "missed"):
        return words[0]
    if status == "not measured":
        return "missing"
    return None


def read_verdicts(path, specs):
    """signoff verdicts of one case by row name, matched through the rows' about text."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise CrossingsError(f"{path}: missing; the case has not been run") from None
    if not lines or table_cells(lines[0]) != TABLE_HEADER:
        raise CrossingsError(f"{path}: header is not the signoff table header")

    # Two rows may share their about text (function and function_typical), so
    # each match takes the first such row not yet used, in configuration order.
    used = set()
    verdicts = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise CrossingsError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells")
        about, status = cells[0], cells[-1]
        matches = [spec for spec in specs
                   if spec.get("about") == about and spec["name"] not in used]
        if not matches:
            raise CrossingsError(f"{path}:{number}: {about!r} is no row of the configuration")
        spec = matches[0]
        if is_limited(spec) and verdict(status) is None:
            raise CrossingsError(f"{path}:{number}: unknown status {status!r}")
        used.add(spec["name"])
        verdicts[spec["name"]] = verdict(status)
    return verdicts


def collect(config, runs, root=ROOT):
    """Every case with a result for each limited row that the run judged."""
    cases, specs, corners = load_config(config, root)
    runs = Path(runs)

    found = []
    for case in cases:
        folder = runs / case.name / "spec"
        found.append((case, read_values(folder / "values.csv", case.name),
                      read_verdicts(folder / "table.md", specs)))

    judged = {name for _, values, verdicts in found for name in (*values, *verdicts)}
    rows = [spec for spec in specs if is_limited(spec) and spec["name"] in judged]
    if not rows:
        raise CrossingsError(f"{runs}: no limited row was judged at any case")

    outcomes = []
    for case, values, verdicts in found:
        outcome = Outcome(case)
        for spec in rows:
            name = spec["name"]
            status = verdicts.get(name, "missing")
            measured = name in values
            if measured != (status != "missing"):
                raise CrossingsError(f"{runs / case.name}: table.md and values.csv "
                                     f"disagree on row {name}")
            if measured:
                value, unit, netlist = values[name]
                figure = f"{value} {unit}".strip()
                outcome.netlists.add(netlist)
            else:
                figure = "not measured"
            outcome.results.append(Result(name, limit_text(spec), figure, status))
        outcomes.append(outcome)
    return outcomes, rows, corners


def run_date(config, runs, root=ROOT):
    cases, _, _ = load_config(config, root)
    stamps = []
    for case in cases:
        path = Path(runs) / case.name / "spec" / "values.csv"
        try:
            stamps.append(path.stat().st_mtime)
        except FileNotFoundError:
            raise CrossingsError(f"{path}: missing; case {case.name} has not been run") from None
    return datetime.date.fromtimestamp(max(stamps)).isoformat()


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def series(words):
    words = list(words)
    if len(words) < 3:
        return " and ".join(words)
    return ", ".join(words[:-1]) + " and " + words[-1]


def source_text(outcomes):
    netlists = set().union(*(outcome.netlists for outcome in outcomes))
    if netlists <= {"schematic"}:
        return "the schematic netlists"
    if "schematic" not in netlists:
        return "the extracted layout netlists"
    return "the extracted layout netlists where a layout exists and the schematic elsewhere"


def render(outcomes, rows, corners, date):
    benches = list(dict.fromkeys(spec["figure"].split(".")[0] for spec in rows))
    misses = [f"{result.row} at {outcome.case.name}" for outcome in outcomes
              for result in outcome.results if result.status == "missed"]
    gaps = [f"{result.row} at {outcome.case.name}" for outcome in outcomes
            for result in outcome.results if result.status == "missing"]
    clean = sum(all(result.status == "met" for result in outcome.results)
                for outcome in outcomes)

    lines = [f".. Generated by make crossings ({GENERATOR}); do not edit.", "",
             "Range crossings", "===============", ""]

    plural = "corner" if len(corners) == 1 else "corners"
    intro = (f"The gain block is signed off at the {series(corners)} {plural}. The cases "
             f"below combine supply, temperature, process and the kit's res, cap and hbt "
             f"sections in ways that the sign-off corners leave out. Each case ran the "
             f"{series(benches)} testbenches once. The figures come from "
             f"{source_text(outcomes)} in the make crossings run of {date}.")
    lines += [*textwrap.wrap(intro, TEXT_WIDTH), ""]

    bound = [spec for spec in rows if spec.get("corners")]
    if bound:
        named = series(f"{spec['name']} at {series(spec['corners'])}" for spec in bound)
        note = (f"The specification binds {named} alone. Those rows are judged here "
                f"at every case against the same limit.")
        lines += [*textwrap.wrap(note, TEXT_WIDTH), ""]

    lines += ["1. Results", "----------", ""]
    if clean == len(outcomes):
        summary = f"Every row is met at all {len(outcomes)} cases."
    else:
        summary = f"Every row is met at {clean} of the {len(outcomes)} cases."
    if misses:
        summary += f" The rows missed are {series(misses)}."
    if gaps:
        summary += f" No figure was measured for {series(gaps)}."
    summary += " The table gives each case with its figures and signoff's verdict on each."
    lines += [*textwrap.wrap(summary, TEXT_WIDTH), ""]

    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 14 7 7 9 12 16 14 13 8", ""]
    header = ["Case", "Process", "Supply", "Temperature", "Sections", "Row", "Limit",
              "Figure", "Status"]
    table = [header]
    for outcome in outcomes:
        case = outcome.case
        sections = ", ".join(f"{name} {case.sections[name]}" for name in SECTIONS)
        first = [case.name, case.process, f"{case.vdd:g} V", f"{case.temp:g} C", sections]
        for index, result in enumerate(outcome.results):
            lead = first if index == 0 else [""] * len(first)
            table.append(lead + [result.row, result.limit, result.figure, result.status])

    for cells in table:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings_table.py")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--date", help="run date, default from the results' times")
    parser.add_argument("--cases", action="store_true", help="print the case names only")
    options = parser.parse_args(argv)

    config = ROOT / options.config
    try:
        if options.cases:
            cases, _, _ = load_config(config)
            print(" ".join(case.name for case in cases))
            return 0
        runs = ROOT / options.runs
        outcomes, rows, corners = collect(config, runs)
        date = options.date or run_date(config, runs)
        text = render(outcomes, rows, corners, date)
    except CrossingsError as error:
        print(f"crossings_table.py: {error}", file=sys.stderr)
        return 1

    (ROOT / options.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
