import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import straps  # noqa: E402

RECORD = ROOT / "build" / "gds" / "fixgain_straps.json"
STAGES = ("s1", "s2", "s3")


@pytest.fixture(scope="module")
def network():
    if not RECORD.is_file():
        pytest.fail(f"{RECORD} is missing: run make layout first")
    network = straps.read(RECORD)
    assert tuple(network.stages) == STAGES
    return network


@pytest.fixture(scope="module")
def figures(network):
    return {stage: straps.stage_report(network, stage) for stage in STAGES}


@pytest.mark.parametrize("stage", STAGES)
@pytest.mark.parametrize("side", ("p", "n"))
def test_load_wiring_is_twice_the_emitter_wiring(figures, stage, side):
    assert abs(figures[stage][side]["imbalance"]) <= straps.LIMIT_OHM


@pytest.mark.parametrize("stage", STAGES)
def test_sides_match(figures, stage):
    assert abs(figures[stage]["p"]["imbalance"] - figures[stage]["n"]["imbalance"]) <= straps.LIMIT_OHM


@pytest.mark.parametrize("stage", STAGES)
def test_every_part_of_the_load_is_counted(figures, stage):
    # the supply, middle and output legs each come from a solve that reached its tap
    for side in ("p", "n"):
        parts = figures[stage][side]
        assert parts["load"] == pytest.approx(parts["supply"] + parts["middle"] + parts["output"])
        assert parts["supply"] > 0 and parts["middle"] > 0 and parts["emitter"] > 0


def test_current_density_within_the_kit_limits(network):
    lines, failures = straps.check_density(network)
    assert not failures, "\n".join(lines + failures)


def test_every_line_within_its_bound(network):
    lines, failures = straps.check_lines(network)
    assert not failures, "\n".join(lines + failures)
