import pytest

from cruxquiet import dies, model_bench
from tests.test_model import corner, temperature_point


def write_samples(folder, count, changes=lambda index: {}, r3_fixed=142e3):
    for index in range(count):
        values = {}
        for temp, vbe in ((-20.0, 0.70), (27.0, 0.65), (85.0, 0.55)):
            point = temperature_point(temp, vbe, r3_fixed=r3_fixed)
            values.update({f"{name}_{model_bench.temperature_tag(temp)}": value for name, value in point.items()})
        values.update(corner(ea_gm=1e-3, ea_output_conductance=1e-8))
        values.update(changes(index))
        run = folder / f"tt_sample_{index + 1}"
        run.mkdir(parents=True)
        (run / "command.log").write_text("".join(f"parameter {name} {value!r} from a test\n" for name, value in values.items()))


def test_spread_known_answer(tmp_path):
    # Offsets of -1 and +1 mV alternate, so the mean is 0 and the sample sigma sqrt(30/29) mV.
    write_samples(tmp_path, 30, lambda index: {"ea_offset_p27": (-1e-3, 1e-3)[index % 2]})
    samples = dies.read_samples(tmp_path)
    mean, sigma = dies.spread(samples, ["ea_offset_p27"])["ea_offset_p27"]
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(1e-3 * (30 / 29) ** 0.5, rel=1e-9)


def test_identical_dies_trim_alike(tmp_path):
    write_samples(tmp_path, 30)
    _, results = dies.run(dies.read_samples(tmp_path), 5, seed=1)
    assert len({row[1] for row in results}) == 1
    assert len({tuple(row[2]) for row in results}) == 1
    figures = dies.summary(results)
    assert figures["yield_pct"] in (0.0, 100.0)
    assert figures["refused"] == 0
    assert figures["before_sigma_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dies_out_of_range_are_refused(tmp_path):
    write_samples(tmp_path, 30, r3_fixed=134.5e3)
    _, results = dies.run(dies.read_samples(tmp_path), 5, seed=1)
    assert all(row[1] is None and row[2] == [] for row in results)
    with pytest.raises(dies.DiesError, match="trimmed 0 of 5"):
        dies.summary(results)


def test_refused_dies_count_as_losses():
    inside, refused = (0.0, 7, [1.9, -1.9, 0.0, 0.0]), (6.5, None, [])
    figures = dies.summary([inside, refused, inside, inside])
    assert figures["yield_pct"] == 75.0
    assert figures["refused"] == 1
    assert figures["after_worst_range_pct"] == (1.9, 1.9)


def test_yield_counts_the_worst_end():
    inside, outside = (0.0, 7, [1.9, -1.9, 0.0, 0.0]), (0.0, 7, [0.0, 2.1, 0.0, 0.0])
    assert dies.summary([inside, outside, inside, inside])["yield_pct"] == 75.0
    assert dies.summary([outside, inside])["after_worst_range_pct"] == (1.9, 2.1)
    assert dies.summary([inside, outside])["after_worst_range_pct"] == (1.9, 2.1)
    assert dies.summary([(0.0, 7, [-2.5, 0.1, 0.0, 0.0]), inside])["after_worst_range_pct"] == (-2.5, 1.9)


def test_too_few_samples_fail(tmp_path):
    write_samples(tmp_path, 29)
    with pytest.raises(dies.DiesError, match="fewer than 30"):
        dies.read_samples(tmp_path)


def test_missing_or_garbled_parameter_fails(tmp_path):
    write_samples(tmp_path, 30)
    log = tmp_path / "tt_sample_3" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("parameter vbe_p85 ")))
    with pytest.raises(dies.DiesError, match="vbe_p85"):
        dies.spread(dies.read_samples(tmp_path), dies.parameter_names())
    log.write_text(log.read_text() + "\nparameter r1_p27 abc from a test\n")
    with pytest.raises(dies.DiesError, match="not a number"):
        dies.read_samples(tmp_path)
    (tmp_path / "tt_sample_4" / "command.log").write_text("model bench: ngspice stopped\n")
