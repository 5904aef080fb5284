import shutil
from pathlib import Path

import pytest

from fillband import datasheet

SPEC = Path(__file__).parent / "cases/datasheet/spec"


def table_rows(text):
    return [[cell.strip() for cell in row.split("     - ")] for row in text.split("   * - ")[2:]]


def test_least_typical_and_greatest_over_the_corners():
    rows = {row[0]: row[1:] for row in table_rows(datasheet.figure_table(SPEC))}
    assert rows["S21, least over 3.1 to 4.8 GHz, after calibration"][:4] == [">= 10", "12.5", "14", "15.5"]


def test_typical_of_a_sampled_row_is_the_mean_of_its_tt_samples():
    rows = {row[0]: row[1:] for row in table_rows(datasheet.figure_table(SPEC))}
    code = next(value for name, value in rows.items() if name.startswith("Calibrated code"))
    assert code[1:4] == ["4", "15", "16"]
    sigma = next(value for name, value in rows.items() if name.startswith("Sigma of S21"))
    assert sigma[1:4] == ["0.1", "0.2", "0.2"]


def test_spread_over_the_corners_is_greatest_less_least():
    rows = {row[0]: row[1:] for row in table_rows(datasheet.figure_table(SPEC))}
    assert rows["Spread of S21 at 4 GHz over the corners, after calibration"][3] == "2.2"


def test_spread_over_the_ranges_takes_every_crossing():
    rows = {row[0]: row[1:] for row in table_rows(datasheet.figure_table(SPEC))}
    assert rows["Spread of S21 at 4 GHz over the supply and temperature ranges, after calibration"][3] == "3.2"
    text = datasheet.ranges_table(SPEC)
    assert text.index("s21_4g_ff_hot\n") < text.index("s21_4g_ss_hot\n") < text.index("s21_4g_ff_cold_1v7\n")
    assert text.rstrip().endswith("- 3.20")
    assert text.count("s21_4g_ff_hot\n") == 1 and text.count("   * - s21_4g") == 13


def test_spread_over_the_ranges_with_a_crossing_missing_fails(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(SPEC, copy)
    table = copy / "values.csv"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True)
                             if not line.startswith("s21_4g_ff_hot,")))
    with pytest.raises(datasheet.RunError):
        datasheet.ranges_table(copy)
    rows = {row[0]: row[1:] for row in table_rows(datasheet.figure_table(copy))}
    assert rows["Spread of S21 at 4 GHz over the supply and temperature ranges, after calibration"][3] == "no figure"


def test_row_with_no_value_says_so():
    rows = {row[0]: row[1:] for row in table_rows(datasheet.figure_table(SPEC))}
    assert rows["IIP3, tones at 3.95 and 4.05 GHz"][1:4] == ["no figure"] * 3


def test_sample_gains_by_corner_in_both_orders():
    gains = datasheet.sample_gains(SPEC)
    assert gains["tt"] == [13.8, 14.4]
    assert max(gains["ff_cold"]) == 15.6 and min(gains["ss_hot"]) == 12.9
    assert "13.80 to 14.40" in datasheet.spread_table(SPEC)


def test_missing_sample_log_fails(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(SPEC, copy)
    (copy / "rf/ss_cold_sample_2/command.log").unlink()
    with pytest.raises(datasheet.RunError):
        datasheet.sample_gains(copy)


def test_garbled_sample_log_fails(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(SPEC, copy)
    (copy / "rf/tt_sample_1/command.log").write_text("s21_4g_db = \n")
    with pytest.raises(datasheet.RunError):
        datasheet.sample_gains(copy)


def test_missing_corner_of_the_code_row_fails():
    with pytest.raises(datasheet.RunError):
        datasheet.codes(SPEC)
