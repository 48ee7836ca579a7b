"""The README's results table: each row's worst figure on the schematic and after extraction, side by side."""

import argparse
import sys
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
    """Markdown lines in the extracted run's order; a row that one run lacks reads none there."""
    lines = ["| Row | Limit | Schematic | After extraction | Where | Status |", "|---|---|---|---|---|---|"]
    for name, row in extracted.items():
        lines.append(f"| {name} | {row['Limit']} | {figure(schematic.get(name))} | {figure(row)} | {row['Where']} | {row['Status']} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="spec/table.md of the signoff run")
    parser.add_argument("schematic", help="spec/table.md of the schematic run")
    arguments = parser.parse_args(argv)
    try:
        lines = side_by_side(read_table(arguments.extracted), read_table(arguments.schematic))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
