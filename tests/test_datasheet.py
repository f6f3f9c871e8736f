import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_mean_sigma_known_answer():
    mean, sigma = datasheet_table.mean_sigma([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)
    mean, sigma = datasheet_table.mean_sigma([-2.0, 2.0])
    assert mean == pytest.approx(0.0, abs=1e-12)
    assert sigma == pytest.approx(2.8284271, rel=1e-6)


def test_mean_sigma_needs_two_values():
    with pytest.raises(datasheet_table.DataError):
        datasheet_table.mean_sigma([1.0])


def test_minimum_typical_maximum():
    rows = datasheet_table.read_values(CASES / "values.csv")
    assert datasheet_table.pick(rows, "gain_1g_low", "min") == pytest.approx(7.705)
    assert datasheet_table.pick(rows, "gain_1g_low", "max") == pytest.approx(7.921)
    assert datasheet_table.pick(rows, "gain_1g_low", "typ") == pytest.approx(7.858)
    assert datasheet_table.pick(rows, "gain_1g", "typ") == pytest.approx(7.858)
    assert datasheet_table.pick(rows, None, "min") is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    rows = {"bandwidth": [("tt temp=27", 8.5), ("ss_cold temp=85", 6.5), ("ff_hot temp=0", 10.6)][::order]}
    assert datasheet_table.pick(rows, "bandwidth", "min") == pytest.approx(6.5)
    assert datasheet_table.pick(rows, "bandwidth", "max") == pytest.approx(10.6)


def test_missing_row_or_typical_fails():
    rows = datasheet_table.read_values(CASES / "values.csv")
    with pytest.raises(datasheet_table.DataError):
        datasheet_table.pick(rows, "noise_1g", "max")
    with pytest.raises(datasheet_table.DataError):
        datasheet_table.typical([("ss_cold", 1.0), ("ff_hot", 2.0)])


@pytest.mark.parametrize("name", ["missing.csv", "values_garbled.csv", "values_header.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(datasheet_table.DataError):
        datasheet_table.read_values(CASES / name)


def test_log_figure():
    assert datasheet_table.log_figure(CASES / "run.log", "offset_mv") == pytest.approx(1.5)
    for path, name in ((CASES / "run_twice.log", "offset_mv"), (CASES / "run.log", "shelf_model_pct"),
                       (CASES / "missing.log", "offset_mv")):
        with pytest.raises(datasheet_table.DataError):
            datasheet_table.log_figure(path, name)
