import csv
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plot_model_records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model_records"


def test_transistor_points_by_corner_and_temperature():
    points = plot_model_records.transistor_points(CASES / "values.csv")
    assert points["ss_cold"][85.0] == pytest.approx(7.705)
    assert points["ff_hot"][0.0] == pytest.approx(7.921)
    assert sorted(points["tt"]) == [0.0, 27.0, 85.0]


@pytest.mark.parametrize("name", ["values_short.csv", "values_garbled.csv", "missing.csv"])
def test_transistor_points_reject_short_or_garbled_input(name):
    with pytest.raises(plot_model_records.RecordError):
        plot_model_records.transistor_points(CASES / name)


def test_missing_and_garbled_corners_are_recorded_as_failures(tmp_path):
    runs, failures = plot_model_records.model_runs(CASES / "run")
    assert list(runs) == ["tt"]
    assert set(failures) == {"ss_cold", "ff_hot"}
    points = plot_model_records.transistor_points(CASES / "values.csv")
    plot_model_records.outputs(runs, failures, points, "a test run", tmp_path)
    for name in ("gain_temperature.png", "gain_tail.png", "hd3_amplitude.png"):
        assert (tmp_path / name).stat().st_size > 1000
    with open(tmp_path / "records" / "hd3_amplitude.csv") as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#")))
    assert rows[0] == ["corner", "asked_mvppd", "output_mvppd", "hd3_dbc"]
    assert ["tt", "250", "247.0", "-28.40"] in rows
    failed = [row for row in rows if row[1].startswith("failed:")]
    assert sorted(row[0] for row in failed) == ["ff_hot", "ss_cold"]


def test_main_fails_when_a_corner_failed(tmp_path):
    status = plot_model_records.main([str(CASES / "run"), str(CASES / "values.csv"), str(tmp_path)])
    assert status == 1
