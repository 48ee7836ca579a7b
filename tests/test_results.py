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
        "PSRR at 100 kHz | at least 30 | 43.3 | dB | fast_hot cload=40p | 43.3 | 44 | met",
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
