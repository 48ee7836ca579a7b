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


# DATASHEET

SHEET_ROWS = {"psrr_100k": {"name": "psrr_100k", "about": "PSRR at 100 kHz", "min": 30.0, "unit": "dB"},
              "output_error": {"name": "output_error", "about": "Output error after trim", "min": -2.0, "max": 2.0,
                               "unit": "%", "corners": ["tt", "cold"]}}
CORNERS = ["tt", "cold", "hot"]


def run_values(folder, lines):
    folder.mkdir()
    return results.read_values(values_file(folder, lines))


def sheet(tmp_path, extracted_lines, schematic_lines):
    return results.datasheet_table(run_values(tmp_path / "extracted", extracted_lines),
                                   run_values(tmp_path / "schematic", schematic_lines),
                                   SHEET_ROWS, CORNERS, "the signoff run", "the schematic run")


def body(lines, about):
    start = lines.index(f"   * - {about}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 8]]


def test_datasheet_row_gives_min_typ_max_of_each_run(tmp_path):
    lines = sheet(tmp_path, [
        "psrr_100k,tt cload=5p,43.2,dB,schematic", "psrr_100k,cold cload=5p,44.5,dB,schematic",
        "psrr_100k,hot cload=40p,41.25,dB,schematic",
    ], [
        "psrr_100k,tt cload=5p,43.9,dB,schematic", "psrr_100k,cold cload=5p,45,dB,schematic",
        "psrr_100k,hot cload=40p,42,dB,schematic",
    ])
    assert lines[1:3] == ["   After extraction: the signoff run.", "   Schematic: the schematic run."]
    assert body(lines, "PSRR at 100 kHz") == ["at least 30 dB", "42", "43.9", "45", "41.25", "43.2", "44.5"]


def test_datasheet_picks_min_and_max_in_either_order(tmp_path):
    rising = ["psrr_100k,cold,40,dB,schematic", "psrr_100k,tt,41,dB,schematic", "psrr_100k,hot,42,dB,schematic"]
    falling = list(reversed(rising))
    assert body(sheet(tmp_path, rising, falling), "PSRR at 100 kHz")[1:] == ["40", "41", "42", "40", "41", "42"]


def test_datasheet_typical_leaves_out_mismatch_samples(tmp_path):
    sampled = ["output_error,tt sample 1,-0.5,%,schematic", "output_error,tt sample 2,0.75,%,schematic",
               "output_error,cold sample 1,1.25,%,schematic"]
    lines = sheet(tmp_path, sampled + ["output_error,tt,0.1,%,schematic"], sampled)
    assert body(lines, "Output error after trim") == ["at least -2, at most 2 %", "-0.5", "none", "1.25", "-0.5", "0.1", "1.25"]


def test_datasheet_typical_spans_the_conditions_at_the_typical_corner(tmp_path):
    lines = sheet(tmp_path, ["psrr_100k,tt cload=5p,43.5,dB,schematic", "psrr_100k,tt cload=40p,43,dB,schematic",
                             "psrr_100k,cold,44,dB,schematic", "psrr_100k,hot,42,dB,schematic"],
                  ["psrr_100k,tt,43,dB,schematic", "psrr_100k,cold,44,dB,schematic", "psrr_100k,hot,42,dB,schematic"])
    assert body(lines, "PSRR at 100 kHz")[5] == "43 to 43.5"


def test_datasheet_names_a_missing_corner_and_a_missing_row(tmp_path):
    lines = sheet(tmp_path, ["psrr_100k,tt,43,dB,schematic", "psrr_100k,cold,44,dB,schematic"],
                  ["output_error,cold sample 1,0.5,%,schematic"])
    assert body(lines, "PSRR at 100 kHz")[1:] == ["none", "none", "none", "43 (no hot)", "43", "44 (no hot)"]
    assert body(lines, "Output error after trim")[1:4] == ["0.5 (no tt)", "none", "0.5 (no tt)"]


def test_a_statistic_place_gives_its_corner(tmp_path):
    path = values_file(tmp_path, ['psrr_100k,"tt, 3sigma of 12 samples",2.6,dB,schematic'])
    assert results.read_values(path) == [results.Value("psrr_100k", "tt", 2.6, "dB", False)]


def test_datasheet_refuses_missing_garbled_and_unknown_input(tmp_path, capsys):
    configuration = tmp_path / "project.toml"
    configuration.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "psrr_100k"\nfigure = "psrr.psrr_100k_db"\nmin = 30.0\n')
    present = values_file(tmp_path, ["psrr_100k,tt,43,dB,schematic"])
    assert results.main(["datasheet", str(configuration), str(present), str(tmp_path / "absent.csv"),
                         "--extracted-run", "a", "--schematic-run", "b"]) == 1
    assert "no such values file" in capsys.readouterr().err
    headless = tmp_path / "headless.csv"
    headless.write_text("row,value\npsrr_100k,43\n")
    with pytest.raises(results.ResultsError, match="header"):
        results.read_values(headless)
    with pytest.raises(results.ResultsError, match="not a row"):
        results.read_values(values_file(tmp_path, ["psrr_100k,tt,,dB,schematic"]))
    with pytest.raises(results.ResultsError, match="no such row"):
        sheet(tmp_path, ["noise,tt,80,uV,schematic"], ["psrr_100k,tt,43,dB,schematic"])
