"""Mean and sigma of one printed figure over the samples of a run, for each place it is printed in a run."""

import argparse
import re
import statistics
import sys
from pathlib import Path


class SpreadError(Exception):
    pass


def values(text, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    try:
        return [float(value) for value in found]
    except ValueError:
        raise SpreadError(f"{name} is printed with a value that is no number") from None


def spread(logs, name):
    """One row for each place of the figure: count, mean, sigma, least and greatest over the samples.

    Every sample must print the figure the same number of times, at least once, since the places
    stand for conditions in the bench's order.
    """
    columns = None
    for path, text in logs:
        row = values(text, name)
        if not row:
            raise SpreadError(f"{path}: {name} is not printed")
        if columns is None:
            columns = [[] for _ in row]
        if len(row) != len(columns):
            raise SpreadError(f"{path}: {name} is printed {len(row)} times, not {len(columns)}")
        for column, value in zip(columns, row):
            column.append(value)
    if columns is None or len(columns[0]) < 2:
        raise SpreadError("fewer than two samples")
    return [(len(c), statistics.mean(c), statistics.stdev(c), min(c), max(c)) for c in columns]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a bench's folder of a sample run, with one folder a sample")
    parser.add_argument("name", help="the printed figure")
    parser.add_argument("--log", default="run.log", help="the log in each sample folder (command.log for a command bench)")
    arguments = parser.parse_args(argv)
    folders = sorted(path for path in arguments.folder.glob("*_sample_*") if path.is_dir())
    try:
        rows = spread([(folder, (folder / arguments.log).read_text()) for folder in folders if (folder / arguments.log).exists()], arguments.name)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print("place  samples  mean  sigma  3sigma  least  greatest")
    for place, (count, mean, sigma, least, greatest) in enumerate(rows, 1):
        print(f"{place} {count} {mean:.4g} {sigma:.4g} {3 * sigma:.4g} {least:.4g} {greatest:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
