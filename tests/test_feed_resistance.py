import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import feed_resistance  # noqa: E402

CASES = ROOT / "tests" / "cases" / "feeds"
SCRIPT = ROOT / "scripts" / "feed_resistance.py"


def rows_of(name):
    network, capacitors = feed_resistance.read((CASES / name).read_text())
    return {(row[0], row[2]): row[3] for row in feed_resistance.feeds(network, capacitors)}


def test_series_parallel_and_direct_terminals():
    rows = rows_of("known.spice")
    assert rows[("X1", "m1p")] == pytest.approx(7.0)
    assert rows[("X1", "INP")] == pytest.approx(1.0)
    assert rows[("X2", "m1p")] == 0.0
    assert rows[("X2", "INP")] == pytest.approx(1.0)


def test_report_puts_the_worst_first_and_fails_over_the_limit():
    rows = [("X1", "a__1", "a", 12.0), ("X2", "b__1", "b", 3.0)]
    for order in (rows, rows[::-1]):
        lines, failures = feed_resistance.report(order)
        assert lines[0].startswith("X1 a: 12.000 ohm")
        assert len(failures) == 1 and "X1" in failures[0]
    lines, failures = feed_resistance.report([("X2", "b__1", "b", 3.0)])
    assert failures == []


def test_command_passes_and_fails(tmp_path):
    good = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "known.spice")], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert "X1 m1p: 7.000 ohm" in good.stdout
    far = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "far.spice")], capture_output=True, text=True)
    assert far.returncode == 1 and "over 10 ohm" in far.stdout


@pytest.mark.parametrize("case", ["open.spice", "garbled.spice"])
def test_broken_netlists_fail(case):
    run = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case)], capture_output=True, text=True)
    assert run.returncode == 1 and "feed_resistance:" in run.stderr


def test_netlists_without_capacitors_or_resistance_fail(tmp_path):
    with pytest.raises(feed_resistance.FeedError):
        feed_resistance.read("Rw0 a a__1 2\n")
    with pytest.raises(feed_resistance.FeedError):
        feed_resistance.read("X1 a b cap_cmim w=1u l=1u\nCw0 a b 1e-15\n")
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice")], capture_output=True, text=True)
    assert missing.returncode == 1
