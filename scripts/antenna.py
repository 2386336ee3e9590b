# ==============================================================================
# antenna.py    kit antenna rules on the drawn cell
# ==============================================================================
import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
DECK     = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc"
LAYOUT   = "build/layout/gain_block.gds"
REPORT   = "build/antenna/gain_block.lyrdb"
CELL     = "gain_block"
KLAYOUT  = "klayout"
TIMEOUT  = 900


class AntennaError(Exception):
    """Raised when the antenna run or its report cannot be trusted."""


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def read_report(path, cell=CELL):
    """Rules that ran and the violations of each, from a KLayout report database."""
    path = Path(path)
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise AntennaError(f"no report at {path}") from None
    except (OSError, ElementTree.ParseError) as error:
        raise AntennaError(f"{path}: unreadable report: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path}: '{root.tag}' is not a KLayout report database")

    top = root.findtext("top-cell")
    if top != cell:
        raise AntennaError(f"{path}: the report is for cell {top}, not {cell}")

    categories = root.find("categories")
    rules = [] if categories is None else [
        category.findtext("name") for category in categories.findall("category")]
    if not rules:
        raise AntennaError(f"{path}: no rule ran")
    if None in rules or len(set(rules)) != len(rules):
        raise AntennaError(f"{path}: a rule is unnamed or named twice")

    items = root.find("items")
    if items is None:
        raise AntennaError(f"{path}: the report has no item list")
    violations = {rule: 0 for rule in rules}
    for item in items.findall("item"):
        # Item categories are quoted, since rule names hold dots
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in violations:
            raise AntennaError(f"{path}: a violation names the unknown rule '{rule}'")
        violations[rule] += 1
    return violations


# ------------------------------------------------------------------------------
# KLayout run
# ------------------------------------------------------------------------------

def run_deck(layout, report, deck, klayout=KLAYOUT, cell=CELL):
    """Run the antenna deck on one thread; fail unless KLayout writes a new report."""
    # KLayout reads a relative report path from the layout's folder
    layout, report = Path(layout).resolve(), Path(report).resolve()
    if not layout.is_file():
        raise AntennaError(f"no layout at {layout}")
    if not Path(deck).is_file():
        raise AntennaError(f"no antenna deck at {deck}")
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    log = report.with_suffix(".log")
    command = [klayout, "-b", "-r", str(deck), "-rd", f"input={layout}",
               "-rd", f"topcell={cell}", "-rd", f"report={report}",
               "-rd", f"log={log}", "-rd", "threads=1"]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise AntennaError(f"KLayout did not run: {error}") from None
    output = result.stdout + result.stderr
    report.with_suffix(".out").write_text(output)
    if result.returncode != 0:
        raise AntennaError(f"KLayout ended with status {result.returncode}, "
                           f"see {report.with_suffix('.out')}")

    # An error while the report is saved still ends KLayout with status 0
    errors = [line for line in output.splitlines() if line.startswith("ERROR")]
    if errors:
        raise AntennaError(f"KLayout: {errors[0]}")
    return read_report(report, cell)


def default_deck():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise AntennaError("set PDK_ROOT or pass --deck")
    return Path(kit) / DECK


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="antenna.py")
    parser.add_argument("layout", nargs="?", default=LAYOUT,
                        help=f"GDS of the drawn cell (default {LAYOUT})")
    parser.add_argument("--report", default=REPORT, help=f"report database (default {REPORT})")
    parser.add_argument("--cell", default=CELL, help=f"top cell (default {CELL})")
    parser.add_argument("--deck", help="antenna deck (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--klayout", default=KLAYOUT, help=f"KLayout binary (default {KLAYOUT})")
    options = parser.parse_args(argv)

    try:
        deck = options.deck or default_deck()
        violations = run_deck(options.layout, options.report, deck, options.klayout,
                              options.cell)
    except AntennaError as error:
        print(f"antenna.py: error: {error}", file=sys.stderr)
        return 1

    failed = {rule: count for rule, count in violations.items() if count}
    for rule, count in failed.items():
        print(f"antenna.py: {rule}: {count} violation(s)", file=sys.stderr)
    total = sum(failed.values())
    print(f"antenna: {len(violations)} rules on {options.cell}, {total} violation(s), "
          f"report {options.report}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
