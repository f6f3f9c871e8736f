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


def run(case, pending="pending_unlisted"):
    return subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), "--pending", str(CASES / pending)],
                          capture_output=True, text=True)


def test_series_parallel_and_direct_terminals():
    rows = rows_of("known.spice")
    assert rows[("X1", "m1p")] == pytest.approx(7.0)
    assert rows[("X1", "INP")] == pytest.approx(1.0)
    assert rows[("X2", "m1p")] == 0.0
    assert rows[("X2", "INP")] == pytest.approx(1.0)
    assert rows[("X3", "xs1_midn")] == pytest.approx(3.0)
    assert rows[("X3", "xs1_dp")] == 0.0


def test_report_puts_the_worst_first_and_fails_over_the_limit():
    rows = [("X1", "a__1", "a", 12.0), ("X2", "b__1", "b", 3.0)]
    for order in (rows, rows[::-1]):
        lines, failures, misses = feed_resistance.report(order)
        assert lines[0].startswith("X1 a: 12.000 ohm")
        assert len(failures) == 1 and "X1" in failures[0] and misses == []
    lines, failures, misses = feed_resistance.report([("X2", "b__1", "b", 3.0)])
    assert failures == [] and misses == []


def test_damping_capacitors_have_their_own_limit():
    # 6 ohm: within the neutralisation's 10, over the damping's 5
    rows = [("X7", "xs1_midn__1", "xs1_midn", 6.0), ("X7", "xs1_dp", "xs1_dp", 0.0),
            ("X8", "m1p__1", "m1p", 6.0), ("X8", "INP", "INP", 0.0)]
    for order in (rows, rows[::-1]):
        lines, failures, misses = feed_resistance.report(order)
        assert failures == []
        assert len(misses) == 1 and "X7" in misses[0] and "over 5 ohm" in misses[0]


def test_command_passes_and_fails(tmp_path):
    good = run("known.spice")
    assert good.returncode == 0, good.stderr
    assert "X1 m1p: 7.000 ohm" in good.stdout and "X3 xs1_midn: 3.000 ohm" in good.stdout
    far = run("far.spice")
    assert far.returncode == 1 and "over 10 ohm" in far.stdout
    # a listed damping row does not cover a neutralisation failure
    assert run("far.spice", "pending_listed").returncode == 1


def test_damping_miss_stands_only_when_listed():
    unlisted = run("damping_far.spice")
    assert unlisted.returncode == 1 and "damping feed: X2 is 6.500 ohm" in unlisted.stdout
    listed = run("damping_far.spice", "pending_listed")
    assert listed.returncode == 0, listed.stdout
    assert "listed in the pending list as damping_feeds" in listed.stdout
    # a listed row under which nothing misses must go
    stale = run("known.spice", "pending_listed")
    assert stale.returncode == 1 and "remove it" in stale.stdout


def test_missing_pending_list_or_damping_fails(tmp_path):
    missing = run("known.spice", "no_such_list")
    assert missing.returncode == 1 and "pending list" in missing.stderr
    (tmp_path / "plain.spice").write_text((CASES / "known.spice").read_text().replace("X3 xs1_dp", "X3 m1p"))
    plain = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "plain.spice"), "--pending",
                            str(CASES / "pending_unlisted")], capture_output=True, text=True)
    assert plain.returncode == 1 and "no capacitor on a damping node" in plain.stderr
    usage = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "known.spice")], capture_output=True, text=True)
    assert usage.returncode == 2


@pytest.mark.parametrize("case", ["open.spice", "garbled.spice"])
def test_broken_netlists_fail(case):
    broken = run(case)
    assert broken.returncode == 1 and "feed_resistance:" in broken.stderr


def test_netlists_without_capacitors_or_resistance_fail(tmp_path):
    with pytest.raises(feed_resistance.FeedError):
        feed_resistance.read("Rw0 a a__1 2\n")
    with pytest.raises(feed_resistance.FeedError):
        feed_resistance.read("X1 a b cap_cmim w=1u l=1u\nCw0 a b 1e-15\n")
    missing = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "--pending",
                              str(CASES / "pending_unlisted")], capture_output=True, text=True)
    assert missing.returncode == 1
