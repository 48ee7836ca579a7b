"""Results tables for the docs: the README's rows on the schematic and after extraction side by side,
and the crossings' figures corner by corner."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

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


# CROSSINGS

def spec_rows(configurations):
    """Each [[spec]] row of the configurations and the files they include, by name."""
    rows, seen = {}, set()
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
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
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
                values.append((record["row"], record["where"].split()[0], float(record["value"]), record["unit"]))
            except (ValueError, IndexError, AttributeError):
                raise ResultsError(f"{path}:{number}: not a row, a place and a number") from None
    if not values:
        raise ResultsError(f"{path}: no values")
    return values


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
    for name, corner, value, _ in values:
        if name not in rows:
            raise ResultsError(f"{name}: no such row in the configurations")
        cells.setdefault(name, {}).setdefault(corner, []).append(value)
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
    command = commands.add_parser("crossings", help="figures corner by corner")
    command.add_argument("corners", help="the corners, with commas between them")
    command.add_argument("configurations", nargs="+", help="the configurations whose rows were run")
    command.add_argument("--values", action="append", required=True, help="spec/values.csv of a run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "readme":
            lines = side_by_side(read_table(arguments.extracted), read_table(arguments.schematic))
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
