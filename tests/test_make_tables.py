# ============================================================================
# test_make_tables.py    datasheet table generator
# ============================================================================

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import make_tables  # noqa: E402


def test_summary_picks_least_typical_greatest():
    least, typical, greatest = make_tables.summary({"ss_cold": [10.6], "tt": [12.4], "ff_hot": [14.6]})
    assert (least, typical, greatest) == (10.6, 12.4, 14.6)


def test_summary_in_the_other_order():
    least, typical, greatest = make_tables.summary({"ff_hot": [10.6], "tt": [14.6], "ss_cold": [12.4]})
    assert (least, typical, greatest) == (10.6, 14.6, 14.6)


def test_summary_takes_the_worse_of_two_typical_values():
    by_where = {"tt": [7.8, 0.0], "ss_cold": [11.0, 0.0]}
    assert make_tables.summary(by_where, upper=True) == (0.0, 7.8, 11.0)
    assert make_tables.summary({"tt": [0.0, 7.8]}, upper=False) == (0.0, 0.0, 7.8)


def test_summary_of_samples_only_takes_their_mean():
    least, typical, greatest = make_tables.summary({"tt sample 1": [90.0], "tt sample 2": [100.0]})
    assert (least, typical, greatest) == (90.0, 95.0, 100.0)


def test_values_are_read_by_row_and_place():
    values = make_tables.load_values(CASES / "tables_values.csv")
    assert values["gain"]["ss_cold"] == [pytest.approx(39.91)]
    assert values["cmrr"]["tt sample 2"] == [pytest.approx(90.3)]


def test_garbled_value_fails():
    with pytest.raises(make_tables.TableError):
        make_tables.load_values(CASES / "tables_values_garbled.csv")


def test_missing_values_fail(tmp_path):
    with pytest.raises(make_tables.TableError):
        make_tables.load_values(tmp_path / "values.csv")


def test_figures_are_read_from_echo_and_measure_lines(tmp_path):
    shutil.copy(CASES / "tables_run.log", tmp_path / "run.log")
    figures = make_tables.read_figures(tmp_path)
    assert figures == {"swing_pos_v": 0.5125, "slew_rise_v_per_us": 0.125}


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "output" / "tt"
    run.mkdir(parents=True)
    shutil.copy(CASES / "tables_run.log", run / "run.log")
    with pytest.raises(make_tables.TableError):
        make_tables.extra_table(tmp_path, ["tt"])


def test_numbers_keep_four_figures():
    assert make_tables.number(39.9162) == "39.92"
    assert make_tables.number(0.30912) == "0.3091"
    assert make_tables.number(-66.4) == "-66.40"
    assert make_tables.number(12345.6) == "12346"


def test_model_table_needs_every_figure(tmp_path):
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("gain_db = 39.92\nmodel_gain_db = 39.92\n")
    with pytest.raises(make_tables.TableError):
        make_tables.model_table(tmp_path, ["tt"])
