"""Production trim on model dies drawn from the mismatch spread of the model bench's block runs.

Each sample of the model bench prints every parameter of the model with the run that gave it. Over
the samples, each parameter has a mean and a sigma at each temperature. A die draws one standard
normal number for each parameter, shared by its three temperatures, so a die keeps its mismatch as
the temperature moves. Parameters are drawn independently of each other, which ignores correlations
between them (for instance between the bandgap's VBE and its PTAT voltage).

ngspice draws each instance's mismatch in the order of the netlist, so the block decks of one sample
draw other values than the whole macro's deck of that sample. A sample's block runs are therefore
another die of the same spread, which is all that the sigmas here need.
"""

import argparse
import math
import re
import statistics
from pathlib import Path

from cruxquiet import model
from cruxquiet.trim import TrimError
from cruxquiet.model_bench import TARGET_V, TEMPERATURES_C, TRIM_CONDITION, UNTRIMMED_CODE, temperature_tag, trim_on_model

MINIMUM_SAMPLES = 30
LIMIT_PCT = 2.0
PARAMETER = re.compile(r"^parameter (\S+) (\S+) from ")


class DiesError(Exception):
    pass


def read_samples(folder):
    """The parameters of each sample run under folder, one dict per run."""
    logs = sorted(Path(folder).glob("*sample_*/command.log"))
    samples = []
    for log in logs:
        values = {}
        for line in log.read_text().splitlines():
            match = PARAMETER.match(line)
            if match:
                try:
                    values[match[1]] = float(match[2])
                except ValueError:
                    raise DiesError(f"{log}: {match[1]} reads {match[2]!r}, not a number")
        if not values:
            raise DiesError(f"{log} holds no parameters, so that sample failed")
        samples.append(values)
    if len(samples) < MINIMUM_SAMPLES:
        raise DiesError(f"{len(samples)} sample runs under {folder}, fewer than {MINIMUM_SAMPLES}")
    return samples


def spread(samples, names):
    """Mean and sigma of each named parameter over the samples."""
    result = {}
    for name in names:
        values = [sample.get(name) for sample in samples]
        if any(value is None or not math.isfinite(value) for value in values):
            raise DiesError(f"a sample has no value of {name}")
        result[name] = (statistics.fmean(values), statistics.stdev(values))
    return result


def parameter_names():
    per_temperature = [f"{name}_{temperature_tag(temp)}" for name in model.PER_TEMPERATURE for temp in TEMPERATURES_C]
    return per_temperature + list(model.AT_CORNER)


def draw(statistics_by_name, normal):
    """One die: each parameter at mean + z·sigma, with z = normal(base name) shared by the temperatures."""
    by_temperature = {temp: {} for temp in TEMPERATURES_C}
    for name in model.PER_TEMPERATURE:
        z = normal(name)
        for temp in TEMPERATURES_C:
            mean, sigma = statistics_by_name[f"{name}_{temperature_tag(temp)}"]
            by_temperature[temp][name] = mean + z * sigma
    corner = {}
    for name in model.AT_CORNER:
        mean, sigma = statistics_by_name[name]
        corner[name] = mean + normal(name) * sigma
    return model.Regulator(by_temperature, corner)


def trim_die(regulator):
    """Before-trim error at code 1000, the trimmed code, and the trimmed errors at the four ends.

    A die that the procedure refuses has no code and no trimmed errors, and counts as a loss.
    """
    before = 100.0 * (regulator.vout(UNTRIMMED_CODE, TRIM_CONDITION[1], TRIM_CONDITION[0]) / TARGET_V - 1.0)
    try:
        result, errors = trim_on_model(regulator)
    except TrimError:
        return before, None, []
    return before, result.code, list(errors.values())


def run(samples, count, seed):
    import numpy

    generator = numpy.random.default_rng(seed)
    statistics_by_name = spread(samples, parameter_names())
    results = []
    for _ in range(count):
        draws = {}
        results.append(trim_die(draw(statistics_by_name, lambda name: draws.setdefault(name, generator.standard_normal()))))
    return statistics_by_name, results


def summary(results, limit_pct=LIMIT_PCT):
    before = [row[0] for row in results]
    trimmed = [row for row in results if row[1] is not None]
    if len(trimmed) < 2:
        raise DiesError(f"the procedure trimmed {len(trimmed)} of {len(results)} dies, too few for a spread")
    worst = [max(row[2], key=abs) for row in trimmed]
    passing = sum(1 for row in trimmed if all(abs(error) <= limit_pct for error in row[2]))
    return {
        "dies": len(results),
        "before_mean_pct": statistics.fmean(before),
        "before_sigma_pct": statistics.stdev(before),
        "before_range_pct": (min(before), max(before)),
        "after_worst_range_pct": (min(worst), max(worst)),
        "after_sigma_pct": statistics.stdev(worst),
        "yield_pct": 100.0 * passing / len(results),
        "codes_at_the_ends": sum(1 for row in trimmed if row[1] in (0, 15)),
        "refused": len(results) - len(trimmed),
    }


def plot(results, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.hist([row[0] for row in results], bins=80, alpha=0.6, label="before trim, code 1000, 27 C, 3.3 V")
    axes.hist([max(row[2], key=abs) for row in results if row[1] is not None], bins=80, alpha=0.6, label="after trim, worst of -20/85 C, 3.0/3.6 V")
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axes.axvline(limit, color="k", lw=0.8)
    axes.set(xlabel="output error at 1.2 V (%)", ylabel="dies", title=title)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's run folders, one per sample")
    parser.add_argument("--dies", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--title", default="Model dies")
    arguments = parser.parse_args(argv)
    try:
        samples = read_samples(arguments.folder)
        statistics_by_name, results = run(samples, arguments.dies, arguments.seed)
    except (DiesError, model.ModelError) as error:
        raise SystemExit(f"dies: {error}")
    print(f"samples = {len(samples)}")
    for name, (mean, sigma) in statistics_by_name.items():
        print(f"parameter {name} mean {mean:.6g} sigma {sigma:.4g}")
    for name, value in summary(results).items():
        print(f"{name} = {value}")
    if arguments.plot:
        plot(results, arguments.plot, arguments.title)


if __name__ == "__main__":
    main()
