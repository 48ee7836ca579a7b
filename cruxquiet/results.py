"""Results tables for the docs: the README's rows on the schematic and after extraction side by side,
the datasheet's minimum, typical and maximum over the corners, and the crossings' figures corner by corner."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class ResultsError(Exception):
    pass


def read_table(path):
    """Rows of a spec/table.md that signoff wrote, by their description, in their order."""
    path = Path(path)
    if not path.exists():
        raise ResultsError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != COLUMNS:
        raise ResultsError(f"{path}: the header is not {' | '.join(COLUMNS)}")
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise ResultsError(f"{path}:{number}: {len(cells)} cells where {len(COLUMNS)} were expected")
        rows[cells[0]] = dict(zip(COLUMNS, cells))
    if not rows:
        raise ResultsError(f"{path}: no rows")
    return rows


def figure(row):
    return "none" if row is None or row["Worst"] in ("", "-") else f"{row['Worst']} {row['Unit']}"


def side_by_side(extracted, schematic):
    """Markdown lines in the extracted run's order; a row that one run lacks reads none there.

    signoff calls a figure 'on the schematic' while any leaf cell is undrawn, so that phrase is left
    out of the status: the two columns say which netlists each figure comes from.
    """
    lines = ["| Row | Limit | Schematic | After extraction | Where | Status |", "|---|---|---|---|---|---|"]
    for name, row in extracted.items():
        status = row["Status"].replace(" on the schematic", "")
        lines.append(f"| {name} | {row['Limit']} | {figure(schematic.get(name))} | {figure(row)} | {row['Where']} | {status} |")
    return lines


# CONFIGURATIONS AND VALUES

def read_configurations(configurations):
    """The configurations and the files they include, each read once."""
    found, seen = [], set()
    queue = [Path(path) for path in configurations]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.exists():
            raise ResultsError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        queue += [Path(item) for item in ([included] if isinstance(included, str) else included)]
        found.append(data)
    return found


def spec_rows(configurations):
    """Each [[spec]] row of the configurations and the files they include, by name."""
    return {row["name"]: row for data in read_configurations(configurations) for row in data.get("spec", [])}


def corner_names(configurations):
    return [corner["name"] for data in read_configurations(configurations) for corner in data.get("corner", [])]


class Value(NamedTuple):
    row: str
    corner: str
    value: float
    unit: str
    sampled: bool


SAMPLE = re.compile(r"\bsample \d+\b")


def read_values(path):
    """The figures of a spec/values.csv. A statistic's place reads "tt, 3sigma of 12 samples", so the
    corner ends at a comma as well as at a space."""
    path = Path(path)
    if not path.exists():
        raise ResultsError(f"{path}: no such values file")
    with path.open() as source:
        reader = csv.DictReader(source)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ResultsError(f"{path}: the header lacks row, where, value or unit")
        values = []
        for number, record in enumerate(reader, 2):
            try:
                where = record["where"]
                values.append(Value(record["row"], where.replace(",", " ").split()[0], float(record["value"]),
                                    record["unit"], bool(SAMPLE.search(where))))
            except (ValueError, IndexError, AttributeError):
                raise ResultsError(f"{path}:{number}: not a row, a place and a number") from None
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


def rounded(value):
    return f"{value:.5g}"


def span(found):
    """One figure where the range rounds to one, else the range."""
    low, high = rounded(min(found)), rounded(max(found))
    return low if low == high else f"{low} to {high}"


# DATASHEET

TYPICAL_CORNER = "tt"


def datasheet_cells(values, corners):
    """Minimum and maximum over every value of one row in one run, samples included, and the typical
    figure from the typical corner without mismatch. A corner that the run lacks is named beside the
    minimum and maximum."""
    if not values:
        return ["none", "none", "none"]
    missing = [corner for corner in corners if corner not in {value.corner for value in values}]
    note = f" (no {', '.join(missing)})" if missing else ""
    typical = [value.value for value in values if value.corner == TYPICAL_CORNER and not value.sampled]
    figures = [value.value for value in values]
    return [rounded(min(figures)) + note, span(typical) if typical else "none", rounded(max(figures)) + note]


def datasheet_table(extracted, schematic, rows, corners, extracted_run, schematic_run):
    """RST list-table lines: a row a spec row in the extracted run's order, then the schematic's own."""
    by_run = []
    for values in (schematic, extracted):
        found = {}
        for value in values:
            if value.row not in rows:
                raise ResultsError(f"{value.row}: no such row in the configurations")
            found.setdefault(value.row, []).append(value)
        by_run.append(found)
    names = list(dict.fromkeys([value.row for value in extracted] + [value.row for value in schematic]))
    lines = [".. Written by python3 -m cruxquiet.results datasheet from the spec/values.csv of two runs.",
             f"   After extraction: {extracted_run}.", f"   Schematic: {schematic_run}.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 36 12 9 9 9 9 9 9", "",
             "   * - Row", "     - Limit", "     - Schematic min", "     - typ", "     - max",
             "     - Extracted min", "     - typ", "     - max"]
    for name in names:
        row = rows[name]
        expected = row.get("corners", corners)
        lines += [f"   * - {row.get('about', name)}", f"     - {limit_text(row)}"]
        for found in by_run:
            lines += [f"     - {cell}" for cell in datasheet_cells(found.get(name, []), expected)]
    return lines


# CROSSINGS


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + f" {row.get('unit', '')}".rstrip()


def crossings_table(values, rows, corners):
    """RST list-table lines: a row a spec row, a column a corner, each cell the range of its figures."""
    cells = {}
    for value in values:
        if value.row not in rows:
            raise ResultsError(f"{value.row}: no such row in the configurations")
        cells.setdefault(value.row, {}).setdefault(value.corner, []).append(value.value)
    lines = [".. Written by python3 -m cruxquiet.results crossings (make crossings).", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Limit"]
    lines += [f"     - {corner}" for corner in corners]
    for name, by_corner in cells.items():
        row = rows[name]
        lines += [f"   * - {name}", f"     - {limit_text(row)}"]
        for corner in corners:
            found = by_corner.get(corner)
            if not found:
                lines.append("     - none")
                continue
            low, high = min(found), max(found)
            text = f"{low:.4g}" if f"{low:.4g}" == f"{high:.4g}" else f"{low:.4g} to {high:.4g}"
            missed = ("min" in row and low < row["min"]) or ("max" in row and high > row["max"])
            lines.append(f"     - {text}{' (missed)' if missed else ''}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("readme", help="schematic and extracted worst figures side by side")
    command.add_argument("extracted", help="spec/table.md of the signoff run")
    command.add_argument("schematic", help="spec/table.md of the schematic run")
    command = commands.add_parser("datasheet", help="minimum, typical and maximum over the corners, both runs side by side")
    command.add_argument("configuration", help="the configuration whose rows were run")
    command.add_argument("extracted", help="spec/values.csv of the signoff run")
    command.add_argument("schematic", help="spec/values.csv of the schematic run")
    command.add_argument("--extracted-run", required=True, help="words naming the signoff run, for the table's comment")
    command.add_argument("--schematic-run", required=True, help="words naming the schematic run, for the table's comment")
    command = commands.add_parser("crossings", help="figures corner by corner")
    command.add_argument("corners", help="the corners, with commas between them")
    command.add_argument("configurations", nargs="+", help="the configurations whose rows were run")
    command.add_argument("--values", action="append", required=True, help="spec/values.csv of a run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "readme":
            lines = side_by_side(read_table(arguments.extracted), read_table(arguments.schematic))
        elif arguments.command == "datasheet":
            lines = datasheet_table(read_values(arguments.extracted), read_values(arguments.schematic),
                                    spec_rows([arguments.configuration]), corner_names([arguments.configuration]),
                                    arguments.extracted_run, arguments.schematic_run)
        else:
            values = [value for path in arguments.values for value in read_values(path)]
            lines = crossings_table(values, spec_rows(arguments.configurations), arguments.corners.split(","))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
