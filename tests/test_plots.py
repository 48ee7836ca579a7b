import pytest

from cruxquiet import plots


def psrr_runs(root):
    for corner in plots.CORNERS:
        for cload in ("5p", "40p"):
            folder = root / "psrr_sweep" / "spec" / "psrr_sweep" / f"{corner}_cload_{cload}"
            folder.mkdir(parents=True)
            (folder / "psrr.txt").write_text(" 1.0e+03  6.0e+01\n 1.0e+05  4.3e+01\n 1.0e+07  1.8e+01\n")
        folder = root / "model" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "psrr_model.txt").write_text("1e3 61\n1e5 44\n1e7 20\n")
    return root


def test_psrr_draws_transistors_and_model(tmp_path):
    runs = psrr_runs(tmp_path / "runs")
    plots.psrr(runs, tmp_path)
    assert (tmp_path / "psrr.png").stat().st_size > 0


def test_a_missing_run_names_its_file(tmp_path):
    with pytest.raises(SystemExit, match="psrr.txt: missing"):
        plots.psrr(tmp_path, tmp_path)


def test_a_model_file_of_the_wrong_form_fails(tmp_path):
    runs = psrr_runs(tmp_path / "runs")
    (runs / "model" / "spec" / "model" / "tt" / "psrr_model.txt").write_text("1e3 61 0\n")
    with pytest.raises(SystemExit, match="expected 2 columns"):
        plots.psrr(runs, tmp_path)
