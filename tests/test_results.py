import pytest

from cruxquiet import results

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(tmp_path, name, rows):
    path = tmp_path / name
    path.write_text(HEADER + "".join(f"| {row} |\n" for row in rows))
    return path


def test_rows_stand_side_by_side_in_the_extracted_order(tmp_path):
    extracted = table(tmp_path, "extracted.md", [
        "Load regulation | at most 10 | 0.071 | mV | tt | 0.02 | 0.071 | met",
        "PSRR at 100 kHz | at least 30 | 43.3 | dB | fast_hot cload=40p | 43.3 | 44 | met on the schematic",
    ])
    schematic = table(tmp_path, "schematic.md", [
        "PSRR at 100 kHz | at least 30 | 43.9 | dB | tt cload=40p | 43.9 | 44.1 | met on the schematic",
        "Load regulation | at most 10 | 0.013 | mV | tt | 0.01 | 0.013 | met on the schematic",
    ])
    lines = results.side_by_side(results.read_table(extracted), results.read_table(schematic))
    assert lines[2] == "| Load regulation | at most 10 | 0.013 mV | 0.071 mV | tt | met |"
    assert lines[3] == "| PSRR at 100 kHz | at least 30 | 43.9 dB | 43.3 dB | fast_hot cload=40p | met |"


def test_a_row_missing_from_the_schematic_run_reads_none(tmp_path):
    extracted = table(tmp_path, "extracted.md", ["Model gap | at most 3 | - | dB | - | - | - | not built"])
    schematic = table(tmp_path, "schematic.md", ["Load regulation | at most 10 | 0.013 | mV | tt | 0.01 | 0.013 | met"])
    lines = results.side_by_side(results.read_table(extracted), results.read_table(schematic))
    assert lines[2] == "| Model gap | at most 3 | none | none | - | not built |"


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(results.ResultsError, match="no such"):
        results.read_table(tmp_path / "absent.md")
    short = table(tmp_path, "short.md", ["Load regulation | at most 10 | 0.013 | mV | tt | met"])
    with pytest.raises(results.ResultsError, match="cells"):
        results.read_table(short)
    headless = tmp_path / "headless.md"
    headless.write_text("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(results.ResultsError, match="header"):
        results.read_table(headless)


# CROSSINGS

ROWS = {"psrr_100k": {"name": "psrr_100k", "min": 30.0, "unit": "dB"},
        "release_peak": {"name": "release_peak", "max": 1.32, "unit": "V"}}


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_crossings_give_each_corner_its_range_and_mark_a_miss(tmp_path):
    path = values_file(tmp_path, [
        "psrr_100k,hot cload=5p,41.5,dB,schematic", "psrr_100k,hot cload=40p,40.25,dB,schematic",
        "psrr_100k,cold cload=5p,29.5,dB,schematic", "release_peak,hot cload=5p,1.31,V,schematic",
    ])
    lines = results.crossings_table(results.read_values(path), ROWS, ["hot", "cold"])
    text = "\n".join(lines)
    assert "   * - psrr_100k\n     - at least 30 dB\n     - 40.25 to 41.5\n     - 29.5 (missed)" in text
    assert "   * - release_peak\n     - at most 1.32 V\n     - 1.31\n     - none" in text


def test_a_high_value_misses_a_lone_max(tmp_path):
    path = values_file(tmp_path, ["release_peak,cold,1.33,V,schematic", "release_peak,cold,1.2,V,schematic"])
    lines = results.crossings_table(results.read_values(path), ROWS, ["cold"])
    assert lines[-1] == "     - 1.2 to 1.33 (missed)"


def test_crossings_refuse_unknown_rows_and_garbled_values(tmp_path):
    path = values_file(tmp_path, ["nosuchrow,hot,1,V,schematic"])
    with pytest.raises(results.ResultsError, match="no such row"):
        results.crossings_table(results.read_values(path), ROWS, ["hot"])
    with pytest.raises(results.ResultsError, match="not a row"):
        results.read_values(values_file(tmp_path, ["psrr_100k,hot,forty,dB,schematic"]))
    with pytest.raises(results.ResultsError, match="no such values"):
        results.read_values(tmp_path / "absent.csv")


def test_spec_rows_follow_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "locked"\nfigure = "a.b"\nmin = 1.0\n')
    (tmp_path / "project.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[spec]]\nname = "own"\nfigure = "c.d"\nmax = 2.0\n')
    assert set(results.spec_rows([tmp_path / "project.toml"])) == {"locked", "own"}


def test_equal_figures_at_the_printed_precision_read_as_one(tmp_path):
    path = values_file(tmp_path, ["psrr_100k,hot,42.4101,dB,schematic", "psrr_100k,hot,42.4099,dB,schematic"])
    assert results.crossings_table(results.read_values(path), ROWS, ["hot"])[-1] == "     - 42.41"
