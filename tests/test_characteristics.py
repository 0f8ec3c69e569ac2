# ---------------------------------------------------------------------------
# test_characteristics.py   datasheet table from a sign-off run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import characteristics  # noqa: E402
from characteristics import TableError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CONFIG = CASES / "characteristics_config.toml"
VALUES = CASES / "characteristics_values.csv"


def table_cells():
    """{row: {column: cell}} cut at the column rules."""
    text = characteristics.table(characteristics.rows(CONFIG), characteristics.figures(VALUES), "test run")
    lines = text.splitlines()
    rule = next(line for line in lines if line.startswith("="))
    spans, start = [], 0
    for width in map(len, rule.split("  ")):
        spans.append((start, start + width))
        start += width + 2
    cells = [[line[begin:end].strip() for begin, end in spans] for line in lines if line and line[0].isalpha()]
    header = cells[0]
    return {line[0]: dict(zip(header, line)) for line in cells[1:]}


def test_worst_of_each_column():
    cells = table_cells()
    assert [cells["range_high"][column] for column in ("tt", "ss", "ss cold")] == ["1.914", "1.587", "1.643"]
    assert cells["static_phase_error"]["tt"] == "53.7"
    assert [cells["output_duty"][column] for column in ("ff", "ff hot")] == ["0.474", "0.525"]
    assert cells["output_duty"]["Limit"] == "0.47 to 0.53"


def test_row_without_figures_reads_not_run():
    cells = table_cells()
    assert cells["reference_spur"]["tt"] == "not run"
    assert cells["reference_spur"]["Limit"] == "at most -35 (stretch)"


@pytest.mark.parametrize("values, low, high, expected", [
    ([1.9, 1.6], 1.2, None, 1.6), ([1.6, 1.9], 1.2, None, 1.6),
    ([12.5, 53.7], None, 80, 53.7), ([53.7, 12.5], None, 80, 53.7),
    ([0.474, 0.525], 0.47, 0.53, 0.474), ([0.525, 0.474], 0.47, 0.53, 0.474),
    ([0.46, 0.50], 0.47, 0.53, 0.46), ([0.50, 0.46], 0.47, 0.53, 0.46)])
def test_worst_in_both_orders(values, low, high, expected):
    assert characteristics.worst(values, low, high) == expected


def test_worst_rejects_empty_and_unlimited():
    with pytest.raises(TableError):
        characteristics.worst([], 1.0, None)
    with pytest.raises(TableError):
        characteristics.worst([1.0], None, None)


@pytest.mark.parametrize("text", [
    "row,where,value\nrange_high,xx,1.0\n",
    "row,where,value\nrange_high,tt,fast\n",
    "row,place,value\nrange_high,tt,1.0\n",
    "row,where,value\n"])
def test_figures_reject_garbled(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        characteristics.figures(path)


def test_missing_file_fails(tmp_path):
    assert characteristics.main([str(tmp_path / "none.csv"), "run", "--config", str(CONFIG)]) == 1


def test_row_without_limit_rejected(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "bands.a"\n')
    with pytest.raises(TableError):
        characteristics.rows(path)


def test_row_of_an_unknown_bench_rejected(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[spec]]\nname = "a"\nfigure = "nobench.a"\nmax = 1\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\na,tt,0.5\n")
    with pytest.raises(TableError):
        characteristics.table(characteristics.rows(path), characteristics.figures(values), "run")


# ---------------------------------------------------------------------------
# Half-rate output rows
# ---------------------------------------------------------------------------
OUTPUT_ROWS = '''
[[spec]]
name   = "half_rate_duty"
figure = "outputs.duty"
min    = 0.48
max    = 0.52

[[spec]]
name    = "half_rate_spacing_mismatch"
figure  = "outputs_mismatch.spacing_deg"
min     = 178
max     = 182
unit    = "deg"
samples = 8

[[spec]]
name   = "half_rate_hold"
figure = "outputs_hold.duty_shift_pct"
max    = 0.5
unit   = "%"
'''


def output_cells(tmp_path, figures):
    config = tmp_path / "config.toml"
    config.write_text(OUTPUT_ROWS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\n" + figures)
    text = characteristics.table(characteristics.rows(config), characteristics.figures(values), "run")
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("half_rate")}


@pytest.mark.parametrize("figures", [
    "half_rate_duty,tt,0.4969\nhalf_rate_duty,tt,0.5019\n"
    "half_rate_spacing_mismatch,tt sample 1,180.41\nhalf_rate_spacing_mismatch,tt sample 2,179.21\n"
    "half_rate_hold,ff temp=125 vdd=1.71,0.31\n",
    "half_rate_duty,tt,0.5019\nhalf_rate_duty,tt,0.4969\n"
    "half_rate_spacing_mismatch,tt sample 2,179.21\nhalf_rate_spacing_mismatch,tt sample 1,180.41\n"
    "half_rate_hold,ff temp=125 vdd=1.71,0.31\n"])
def test_output_rows_take_worst_and_source(tmp_path, figures):
    cells = output_cells(tmp_path, figures)
    assert "0.4969" in cells["half_rate_duty"].split()
    assert "0.5019" not in cells["half_rate_duty"].split()
    assert "179.2" in cells["half_rate_spacing_mismatch"].split()
    assert "180.4" not in cells["half_rate_spacing_mismatch"].split()
    assert "0.31" in cells["half_rate_hold"].split()
    assert all(line.endswith("schematic, drawn cco") for line in cells.values())


def test_output_hold_lands_in_ff_hot(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(OUTPUT_ROWS)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nhalf_rate_hold,ff temp=125 vdd=1.71,0.31\n")
    found = characteristics.figures(values)
    assert found == {("half_rate_hold", "ff hot"): [0.31]}


def test_output_row_with_garbled_figure_fails(tmp_path):
    with pytest.raises(TableError):
        output_cells(tmp_path, "half_rate_duty,tt,nan-ish\n")
