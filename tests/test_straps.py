import json
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import straps  # noqa: E402

SCRIPT = pathlib.Path(straps.__file__)


def bus(sinks, ohm_each, fed_at=0):
    """A bus of equal segments with a sink at every node but the feed."""
    network = straps.Network()
    for k in range(sinks):
        network.add(f"n{k}", f"n{k + 1}", ohm_each)
    return network, [f"n{k}" for k in range(sinks + 1) if k != fed_at]


def test_single_resistor():
    network = straps.Network()
    network.add("a", "b", 2.5)
    assert network.drop(["a"], ["b"]) == pytest.approx(2.5)
    assert network.drop(["b"], ["a"]) == pytest.approx(2.5)
    assert network.drop(["a"], ["b"], sense_from=["b"], sense_to=["a"]) == pytest.approx(-2.5)


def test_sheet_and_cuts():
    network = straps.Network()
    network.wire("a", "b", "Metal1", 10.0, 1.0)
    network.cuts("b", "c", "Via1", 4)
    assert network.drop(["a"], ["c"]) == pytest.approx(1.1 + 2.25)


def test_bus_fed_at_one_end():
    # sixteen equal sinks along a bus fed at one end: the mean drop, summed by hand
    sinks, ohm = 16, 0.1
    network, nodes = bus(sinks, ohm)
    expected = sum(sum((sinks - j) / sinks * ohm for j in range(k)) for k in range(1, sinks + 1)) / sinks
    assert network.drop(nodes, ["n0"], sense_from=nodes, sense_to=["n0"]) == pytest.approx(expected)
    # continuous limit is R/3; sixteen taps sit a little above it
    assert expected == pytest.approx(sinks * ohm / 3, rel=0.1)


def test_tap_point_moves_the_figure():
    # current from one end to the other; a tap in the middle reads half
    network = straps.Network()
    network.add("a", "m", 1.0)
    network.add("m", "b", 3.0)
    assert network.drop(["a"], ["b"], sense_to=["m"]) == pytest.approx(1.0)
    assert network.drop(["a"], ["b"], sense_from=["m"]) == pytest.approx(3.0)


def test_disconnected_network_fails():
    network = straps.Network()
    network.add("a", "b", 1.0)
    network.add("c", "d", 1.0)
    with pytest.raises(straps.StrapError):
        network.drop(["a"], ["d"])


def test_unknown_node_and_bad_values_fail():
    network = straps.Network()
    network.add("a", "b", 1.0)
    with pytest.raises(straps.StrapError):
        network.drop(["a"], ["z"])
    with pytest.raises(straps.StrapError):
        network.wire("a", "b", "Metal9", 1.0, 1.0)
    with pytest.raises(straps.StrapError):
        network.cuts("a", "b", "Via1", 0)
    with pytest.raises(straps.StrapError):
        network.add("a", "b", -1.0)


def stage(network, name, load, emitter):
    """A stage of one instance a side: load straps and an emitter strap per side."""
    for side, other in (("p", "n"), ("n", "p")):
        network.add(f"{name}.vcc", f"{name}.{side}.top.c.0", load[side][0])
        network.add(f"{name}.{side}.top.e.0", f"{name}.{side}.bot.c.0", load[side][1])
        network.add(f"{name}.{side}.bot.e.0", f"{name}.{side}.tap", load[side][2])
        network.add(f"{name}.{side}.tap", f"{name}.{side}.pair.c.0", 0.0)
        network.add(f"{name}.{side}.pair.e.0", f"{name}.tail", emitter[side])


def test_stage_report_balanced_and_unbalanced_both_orders():
    network = straps.Network()
    stage(network, "s1", {"p": (0.1, 0.1, 0.0), "n": (0.1, 0.1, 0.0)}, {"p": 0.1, "n": 0.1})
    figures = straps.stage_report(network, "s1")
    assert figures["p"]["load"] == pytest.approx(0.2, abs=1e-5)
    assert figures["p"]["emitter"] == pytest.approx(0.1, abs=1e-5)
    assert figures["p"]["imbalance"] == pytest.approx(0.0, abs=1e-5)
    lines, failures = straps.check({"s1": figures})
    assert failures == []

    # 0.3 ohm of output leg on one side, then on the other
    for heavy, light in (("p", "n"), ("n", "p")):
        network = straps.Network()
        legs = {heavy: (0.1, 0.1, 0.3), light: (0.1, 0.1, 0.0)}
        stage(network, "s2", legs, {"p": 0.1, "n": 0.1})
        figures = straps.stage_report(network, "s2")
        assert figures[heavy]["imbalance"] == pytest.approx(0.3, abs=1e-5)
        assert figures[light]["imbalance"] == pytest.approx(0.0, abs=1e-5)
        _, failures = straps.check({"s2": figures})
        assert any(f"side {heavy}" in failure for failure in failures)
        assert any("sides differ" in failure for failure in failures)


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)


def test_command_reads_record_and_fails_on_garbage(tmp_path):
    network = straps.Network()
    stage(network, "s1", {"p": (0.1, 0.1, 0.0), "n": (0.1, 0.1, 0.0)}, {"p": 0.1, "n": 0.1})
    # a drawn piece with a current through it and a line along it
    network.wire("a", "m", "Metal2", 3.0, 0.5)
    network.cuts("m", "b", "Via1", 2)
    network.inject("a", 0.6e-3)
    network.inject("b", -0.6e-3)
    network.line("mid", "a", ["m", "b"], ["a", "b"])
    good = tmp_path / "straps.json"
    good.write_text(json.dumps(network.record(["s1"])))
    result = run(good)
    assert result.returncode == 0, result.stdout + result.stderr
    report = result.stdout.splitlines()
    assert report[0].startswith("s1 p: load 0.2000 ohm")
    assert report[3] == "density: 2 drawn elements checked against the kit's DC limits, 10 plain resistors against 1 uA"
    assert report[4] == "  m to b (Via1): 0.600 mA, limit 0.800 mA, ratio 0.75"
    assert report[5] == "  a to m (Metal2): 0.600 mA, limit 1.000 mA, ratio 0.60"
    # taps 0.528 ohm and 0.528 + 4.5 / 2 ohm from the feed, 4.5 ohm of cuts to the far end
    assert report[6].startswith("line mid: end to end 5.0280 ohm, effective 1.6530 ohm")

    # the same wire drawn at a third of the width
    record = json.loads(good.read_text())
    record["resistors"][-2][5] = 0.5 / 3
    over = tmp_path / "over.json"
    over.write_text(json.dumps(record))
    result = run(over)
    assert result.returncode == 1 and "a to m on Metal2 carrying 0.600 mA, 1.80 times its limit" in result.stdout

    # a wire long enough to take the line over its bound
    record = json.loads(good.read_text())
    record["resistors"][-2][2] = 10.0
    long = tmp_path / "long.json"
    long.write_text(json.dumps(record))
    result = run(long)
    assert result.returncode == 1 and result.stdout.splitlines()[-1].startswith("line mid: effective 11.1250 ohm")

    # a record written before injections were kept: strap report, then a failure
    old = tmp_path / "old.json"
    old.write_text(json.dumps({"stages": ["s1"], "resistors": [row[:3] for row in network.to_json()]}))
    result = run(old)
    assert result.returncode == 1 and "s1 p: load 0.2000 ohm" in result.stdout
    assert "density: the record carries no injections" in result.stdout

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"stages": ["s1"], "resistors": [["a", "b"]]}')
    result = run(garbled)
    assert result.returncode == 1 and "straps:" in result.stderr

    missing = tmp_path / "missing.json"
    result = run(missing)
    assert result.returncode == 1 and "straps:" in result.stderr
