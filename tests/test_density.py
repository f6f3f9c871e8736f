import json
import os
import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import straps  # noqa: E402

MILLI = 1e-3


def current(network, first, second):
    """Branch current of the resistor drawn from first to second."""
    currents = network.currents()
    for (a, b, _), amperes in zip(network.resistors, currents):
        if (a, b) == (first, second):
            return amperes
    raise KeyError((first, second))


def fed_bus(sinks, amperes, ohms):
    """A bus fed at n0 with equal sinks at every other node."""
    network = straps.Network()
    for k, ohm in enumerate(ohms):
        network.wire(f"n{k}", f"n{k + 1}", "Metal2", ohm / straps.SHEET_OHM["Metal2"], 1.0)
    network.inject("n0", sinks * amperes)
    for k in range(1, sinks + 1):
        network.inject(f"n{k}", -amperes)
    return network


def test_bus_fed_at_one_end_carries_the_sum_beyond_each_segment():
    # unequal segments: a chain's currents do not depend on them
    network = fed_bus(4, 1 * MILLI, [0.1, 0.3, 0.05, 0.2])
    currents = network.currents()
    assert currents == pytest.approx([4 * MILLI, 3 * MILLI, 2 * MILLI, 1 * MILLI], rel=1e-9)


def test_parallel_paths_share_inversely_to_resistance():
    network = straps.Network()
    network.add("a", "b", 1.0)
    network.add("a", "b", 3.0)
    network.inject("a", 4 * MILLI)
    network.inject("b", -4 * MILLI)
    assert network.currents() == pytest.approx([3 * MILLI, 1 * MILLI], rel=1e-9)


def test_swapped_injection_swaps_the_current():
    for sign in (1, -1):
        network = straps.Network()
        network.wire("vcc", "load", "Metal1", 5.0, 1.0)
        network.wire("load", "device", "Metal1", 5.0, 1.0)
        network.inject("vcc", sign * 2 * MILLI)
        network.inject("device", -sign * 2 * MILLI)
        assert current(network, "vcc", "load") == pytest.approx(sign * 2 * MILLI, rel=1e-9)
        assert current(network, "load", "device") == pytest.approx(sign * 2 * MILLI, rel=1e-9)


def test_pieces_solve_apart_and_an_unbalanced_piece_fails():
    network = straps.Network()
    network.wire("vcc.a", "vcc.b", "Metal2", 1.0, 1.0)
    network.wire("vss.a", "vss.b", "Metal2", 1.0, 1.0)
    network.inject("vcc.a", 1 * MILLI)
    network.inject("vcc.b", -1 * MILLI)
    network.inject("vss.b", 2 * MILLI)
    network.inject("vss.a", -2 * MILLI)
    assert network.currents() == pytest.approx([1 * MILLI, -2 * MILLI], rel=1e-9)

    network.inject("vss.a", 0.5 * MILLI)
    with pytest.raises(straps.StrapError, match="vss.a"):
        network.currents()


def test_injection_off_the_network_fails():
    network = straps.Network()
    network.wire("a", "b", "Metal2", 1.0, 1.0)
    network.inject("a", 1 * MILLI)
    network.inject("z", -1 * MILLI)
    with pytest.raises(straps.StrapError, match="'z'"):
        network.currents()


def test_short_carries_its_current():
    # a zero-ohm link stands in as 1 micro-ohm and must still close every node
    network = straps.Network()
    network.add("a", "b", 0.0)
    network.wire("b", "c", "Metal1", 1.0, 1.0)
    network.inject("a", 3 * MILLI)
    network.inject("c", -3 * MILLI)
    assert network.currents() == pytest.approx([3 * MILLI, 3 * MILLI], rel=1e-6)


def single(kind, layer, size, amperes):
    """One drawn element carrying amperes."""
    network = straps.Network()
    if kind == "wire":
        network.wire("a", "b", layer, 10.0, size)
    else:
        network.cuts("a", "b", layer, size)
    network.inject("a", amperes)
    network.inject("b", -amperes)
    return network


def test_narrow_wire_fails_and_wide_wire_passes():
    # Metal2 at 2 mA an um carrying 1.5 mA
    lines, failures = straps.check_density(single("wire", "Metal2", 0.5, 1.5 * MILLI))
    assert len(failures) == 1 and "1.50 times" in failures[0]
    lines, failures = straps.check_density(single("wire", "Metal2", 1.0, 1.5 * MILLI))
    assert failures == []
    assert "limit 2.000 mA, ratio 0.75" in "\n".join(lines)


def test_density_of_each_layer_against_its_limit():
    # just under and just over each layer's limit at 2 um or 3 cuts
    for layer, density in straps.DENSITY_MA_UM.items():
        for factor, fails in ((0.99, False), (1.01, True)):
            _, failures = straps.check_density(single("wire", layer, 2.0, factor * density * 2.0 * MILLI))
            assert bool(failures) == fails, (layer, factor)
    for layer, limit in straps.CUT_MA.items():
        for factor, fails in ((0.99, False), (1.01, True)):
            _, failures = straps.check_density(single("cuts", layer, 3, factor * limit * 3 * MILLI))
            assert bool(failures) == fails, (layer, factor)


def test_few_cuts_fail_and_enough_cuts_pass():
    # Via1 at 0.4 mA a cut carrying 1.5 mA: three cuts hold 1.2 mA, four hold 1.6 mA
    _, failures = straps.check_density(single("cuts", "Via1", 3, 1.5 * MILLI))
    assert len(failures) == 1 and "1.25 times" in failures[0]
    _, failures = straps.check_density(single("cuts", "Via1", 4, 1.5 * MILLI))
    assert failures == []


def test_worst_element_is_picked_in_both_orders():
    # 1 mA through a 1 um Metal1 wire (ratio 1.0) and three Via1 cuts (ratio 0.83)
    for order in ((0, 1), (1, 0)):
        network = straps.Network()
        parts = [lambda: network.wire("a", "m", "Metal1", 2.0, 1.0), lambda: network.cuts("m", "b", "Via1", 3)]
        for k in order:
            parts[k]()
        network.inject("a", 1 * MILLI)
        network.inject("b", -1 * MILLI)
        checked, _ = straps.density(network, network.currents())
        assert [element["layer"] for element in checked] == ["Metal1", "Via1"]
        assert checked[0]["ratio"] == pytest.approx(1.0)
        assert checked[1]["ratio"] == pytest.approx(1 / 1.2)
        lines, failures = straps.check_density(network)
        assert failures == []
        assert "a to m (Metal1)" in lines[1]


def test_failure_names_the_worst_in_both_orders():
    # 2 mA through a 1 um Metal1 wire (ratio 2.0) and three Via1 cuts (ratio 1.67)
    for order in ((0, 1), (1, 0)):
        network = straps.Network()
        parts = [lambda: network.wire("a", "m", "Metal1", 2.0, 1.0), lambda: network.cuts("m", "b", "Via1", 3)]
        for k in order:
            parts[k]()
        network.inject("a", 2 * MILLI)
        network.inject("b", -2 * MILLI)
        _, failures = straps.check_density(network)
        assert failures == ["density: 2 elements over the kit's DC limit, the worst a to m on Metal1 "
                            "carrying 2.000 mA, 2.00 times its limit"]


def test_solve_that_does_not_close_fails(monkeypatch):
    network = fed_bus(3, 1 * MILLI, [0.1, 0.1, 0.1])
    monkeypatch.setattr(straps.numpy.linalg, "solve", lambda matrix, vector: 0.5 * vector / matrix.diagonal())
    with pytest.raises(straps.StrapError, match="unaccounted"):
        network.currents()


def test_cont_has_no_limit_and_fails():
    network = single("cuts", "Cont", 10, 1e-6 * MILLI)
    _, failures = straps.check_density(network)
    assert len(failures) == 1 and "no DC limit" in failures[0]


def test_plain_resistor_fails_over_a_microampere():
    for amperes, fails in ((0.5e-6, False), (2e-6, True)):
        network = straps.Network()
        network.add("a", "b", 1.0)
        network.inject("a", amperes)
        network.inject("b", -amperes)
        lines, failures = straps.check_density(network)
        assert bool(failures) == fails
        assert "0 drawn elements checked" in lines[0] and "1 plain" in lines[0]


def test_no_injections_fail_the_density_check():
    network = straps.Network()
    network.wire("a", "b", "Metal2", 1.0, 1.0)
    lines, failures = straps.check_density(network)
    assert lines == [] and len(failures) == 1 and "no injections" in failures[0]


def test_unbalanced_injections_fail_the_density_check():
    network = single("wire", "Metal2", 1.0, 1 * MILLI)
    network.inject("b", -0.1 * MILLI)
    _, failures = straps.check_density(network)
    assert len(failures) == 1 and "not 0" in failures[0]


def test_kit_limits_match_the_tech_lef():
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk/ihp-sg13g2")) / "ihp-sg13g2"
    lef = kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    figures = {}
    for layer, body in re.findall(r"^LAYER (\w+)\n(.*?)^END \1", lef.read_text(), re.M | re.S):
        found = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+)", body)
        if found:
            figures[layer] = float(found.group(1))
    assert figures == {**straps.DENSITY_MA_UM, **straps.CUT_MA}
    assert "Cont" not in figures and "Cont" in straps.CUT_OHM


def uniform_line(taps, ohm_each, feed):
    """Taps t0 to t{taps-1} on a uniform line with equal segments between them."""
    network = straps.Network()
    for k in range(taps - 1):
        network.add(f"t{k}", f"t{k + 1}", ohm_each)
    nodes = [f"t{k}" for k in range(taps)]
    network.line("base", nodes[feed], nodes, [nodes[0], nodes[-1]])
    return network


def by_hand(taps, ohm_each, feed):
    """Mean drop from the feed to the taps, each segment carrying the share of the taps beyond it."""
    total = 0.0
    for k in range(taps):
        low, high = sorted((feed, k))
        for segment in range(low, high):
            beyond = taps - 1 - segment if k > feed else segment + 1
            total += beyond / taps * ohm_each
    return total / taps


def test_line_figures_of_a_uniform_line():
    taps, ohm = 17, 0.1
    whole = (taps - 1) * ohm
    network = uniform_line(taps, ohm, 0)
    end_to_end, effective = straps.line_figures(network, network.lines[0])
    assert end_to_end == pytest.approx(whole, rel=1e-9)
    assert effective == pytest.approx(by_hand(taps, ohm, 0), rel=1e-9)
    assert effective == pytest.approx(whole / 3, rel=0.1)

    # fed in the middle: half the length to each side and half the current
    network = uniform_line(taps, ohm, taps // 2)
    end_to_end, middle = straps.line_figures(network, network.lines[0])
    assert end_to_end == pytest.approx(whole, rel=1e-9)
    assert middle == pytest.approx(by_hand(taps, ohm, taps // 2), rel=1e-9)
    assert middle == pytest.approx(effective / 4, rel=0.1)


def test_line_bound_passes_under_and_fails_over():
    # effective 5.18 ohm at 1 ohm a segment, 0.52 ohm at 0.1 ohm
    for ohm, fails in ((0.1, False), (1.0, True)):
        lines, failures = straps.check_lines(uniform_line(17, ohm, 0))
        assert bool(failures) == fails
        assert lines[0].startswith("line base: end to end")


def test_line_off_the_network_fails():
    network = uniform_line(4, 0.1, 0)
    network.line("out", "t0", ["t1", "x"], ["t0", "t3"])
    _, failures = straps.check_lines(network)
    assert len(failures) == 1 and failures[0].startswith("line out") and "'x'" in failures[0]


def test_no_lines_fail():
    network = straps.Network()
    network.add("a", "b", 1.0)
    assert straps.check_lines(network) == ([], ["lines: the record names no lines"])


def drawn_network():
    network = straps.Network()
    network.wire("a", "m", "Metal2", 3.0, 0.5)
    network.cuts("m", "b", "Via1", 2)
    network.add("b", "c", 0.25)
    network.inject("a", 0.5 * MILLI)
    network.inject("b", -0.5 * MILLI)
    network.line("mid", "a", ["m", "b"], ["a", "c"])
    return network


def test_record_round_trip():
    network = drawn_network()
    record = json.loads(json.dumps(network.record(["s1"])))
    again = straps.Network.from_record(record)
    assert again.stages == ["s1"]
    assert again.resistors == network.resistors
    assert again.drawn == [("wire", "Metal2", 0.5), ("cuts", "Via1", 2), None]
    assert again.injections == network.injections
    assert again.lines == network.lines
    assert again.currents() == pytest.approx(network.currents())


def test_old_record_reads_without_injections():
    network = straps.Network.from_record({"stages": ["s1"], "resistors": [["a", "b", 0.5]]})
    assert network.injections == {} and network.lines == []
    assert straps.check_density(network)[1] != []
    assert straps.check_lines(network)[1] != []


@pytest.mark.parametrize("garble", [
    lambda r: r.update(stages=[]),
    lambda r: r.update(stages="s1"),
    lambda r: r.pop("resistors"),
    lambda r: r["resistors"].append(["a", "b"]),
    lambda r: r["resistors"].append(["a", "b", "one"]),
    lambda r: r["resistors"].append(["a", 3, 1.0]),
    lambda r: r["resistors"].append(["a", "b", 1.0, "wire", "Metal9", 1.0]),
    lambda r: r["resistors"].append(["a", "b", 1.0, "wire", "Metal2", 0]),
    lambda r: r["resistors"].append(["a", "b", 1.0, "cuts", "Via1", 2.5]),
    lambda r: r["resistors"].append(["a", "b", 1.0, "cuts", ["Via1"], 2]),
    lambda r: r["resistors"].append(["a", "b", 1.0, "strap", "Metal2", 1.0]),
    lambda r: r.update(injections=[["a", 1.0]]),
    lambda r: r["injections"].update(a="much"),
    lambda r: r.update(lines={}),
    lambda r: r["lines"].append({"name": "x", "feed": "a", "taps": "m"}),
    lambda r: r["lines"].append({"name": "x", "feed": "a", "taps": {"m": 1}, "ends": ["a", "c"]}),
    lambda r: r["lines"].append({"name": "x", "feed": "a", "taps": ["m"], "ends": ["a"]}),
    lambda r: r["lines"].append(dict(r["lines"][0])),
    lambda r: r.update(injection={}),
])
def test_garbled_record_fails(garble):
    record = json.loads(json.dumps(drawn_network().record(["s1"])))
    garble(record)
    with pytest.raises(straps.StrapError):
        straps.Network.from_record(record)


def test_garbled_or_missing_file_fails(tmp_path):
    for text in ("", "{", "[1, 2]", "NaN"):
        path = tmp_path / "record.json"
        path.write_text(text)
        with pytest.raises(straps.StrapError):
            straps.read(path)
    with pytest.raises(straps.StrapError):
        straps.read(tmp_path / "missing.json")
