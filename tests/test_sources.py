import csv
import pathlib
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sources"
sys.path.insert(0, str(ROOT / "scripts"))

import sources_config  # noqa: E402
import sources_table  # noqa: E402
from crossings_config import ConfigError  # noqa: E402

CORNERS = [
    {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
    {"name": "ss_cold", "process": "ss", "vdd": 3.0, "temp": 0, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    {"name": "ff_hot", "process": "ff", "vdd": 3.6, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
]
VERSION = "signoff 9.9z"


def main_config(**changes):
    config = {
        "kind": "models",
        "kit": "ihp-sg13g2",
        "spice": {"options": "reltol=1e-4"},
        "corner": [dict(corner) for corner in CORNERS],
        "cell": [{"name": "fixgain", "schematic": "design/fixgain.spice", "layout": "build/gds/fixgain.gds"},
                 {"name": "gain_stage", "schematic": "design/gain_stage.spice"}],
    }
    config.update(changes)
    return config


# configuration

def test_configuration_rows_and_points():
    config = tomllib.loads(sources_config.configuration(main_config()))
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_cold", "ff_hot"]
    assert [cell["name"] for cell in config["cell"]] == ["fixgain", "gain_stage"]
    assert [bench["name"] for bench in config["bench"]] == [
        "step_series", "loop_series", "kick_series", "step_follower", "loop_follower", "kick_follower"]
    assert all(row["stretch"] for row in config["spec"])
    names = [row["name"] for row in config["spec"]]
    assert len(names) == len(set(names))
    series = [row for row in config["spec"] if row["figure"].split(".")[0].endswith("_series")]
    follower = [row for row in config["spec"] if row["figure"].split(".")[0].endswith("_follower")]
    # every point of 12.5, 25 and 50 ohm with 0, 0.5, 1 and 2 nH, once for each loop figure
    loop = [row for row in series if row["figure"] == "loop_series.loop_cm_re_min_ohm"]
    assert sorted((row["at"]["source_resistance"], row["at"]["source_inductance"]) for row in loop) == [
        (resistance, inductance) for resistance in (12.5, 25.0, 50.0) for inductance in (0.0, 0.5e-9, 1e-9, 2e-9)]
    assert all(row["min"] == 0.0 and "max" not in row and "corners" not in row for row in loop)
    assert next(row for row in loop if row["at"] == {"source_resistance": 12.5, "source_inductance": 0.5e-9}
                )["name"] == "loop_series_loop_cm_re_min_ohm_12_5ohm_500ph"
    # a step row for each point and corner
    step = [row for row in series if row["figure"] == "step_series.overshoot_pct"]
    assert len(step) == 36 and {row["corners"][0] for row in step} == {"tt", "ss_cold", "ff_hot"}
    assert follower and not any("at" in row for row in follower)
    overshoot = [row for row in follower if row["figure"] == "step_follower.overshoot_pct"]
    assert [row["corners"] for row in overshoot] == [["tt"], ["ss_cold"], ["ff_hot"]]
    assert all(row["max"] == 2.0 and row["unit"] == "%" for row in overshoot)


def test_configuration_needs_corners_and_layout():
    with pytest.raises(ConfigError, match="ff_hot"):
        sources_config.configuration(main_config(corner=[dict(corner) for corner in CORNERS[:2]]))
    with pytest.raises(ConfigError, match="no layout"):
        sources_config.configuration(main_config(cell=[{"name": "fixgain", "schematic": "design/fixgain.spice"}]))
    config = main_config()
    del config["kit"]
    with pytest.raises(ConfigError, match="kit"):
        sources_config.configuration(config)


# a run as signoff sim leaves it

def where(corner, conditions):
    return " ".join([corner, *(f"{name}={value}" for name, value in sorted(conditions.items()))])


def plain_figures():
    """Figures of a well-behaved source at one corner."""
    return {
        "overshoot_pct": 1.0,
        "loop_re_min_ohm": 40.0, "loop_re_min_ghz": 30.0, "loop_cm_re_min_ohm": 20.0, "loop_cm_re_min_ghz": 0.8,
        "zin_re_min_ohm": 3.3, "zin_cm_re_min_ohm": -100.0,
        "kick_pp_mv": 1e-5, "kick_ratio": 1e-6, "kick_cm_pp_mv": 1e-8, "kick_cm_ratio": 1e-6,
        "kick_cm_input_pp_mv": 1e-8, "kick_cm_input_ratio": 1e-8,
        "emitter_offset_p_mv": 4.8, "emitter_offset_n_mv": 4.8,
    }


def make_run(tmp_path, changed=None, reverse=False, skip=(), header="* fixgain, extracted by Magic"):
    """Config and run folder; changed maps (resistance, inductance or None for the follower, corner) to figures."""
    changed = changed or {}
    config_path = tmp_path / "fixgain_sources.toml"
    config_path.write_text(sources_config.configuration(main_config()))
    config = tomllib.loads(config_path.read_text())
    run = tmp_path / "run"
    lines = []
    for row in config["spec"]:
        bench, quantity = row["figure"].split(".")
        conditions = row.get("at", {})
        for corner in CORNERS:
            if corner["name"] not in row.get("corners", [corner["name"]]):
                continue
            key = (conditions.get("source_resistance"), conditions.get("source_inductance"), corner["name"])
            if key in skip:
                continue
            figures = {**plain_figures(), **changed.get(key, {})}
            place = where(corner["name"], conditions)
            folder = run / "spec" / bench / sources_table.re.sub(r"[^\w.+-]", "_", place)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{header}\n")
            lines.append((row["name"], place, repr(figures[quantity]), row.get("unit", ""), "configured"))
    if reverse:
        lines.reverse()
    with open(run / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("row", "where", "value", "unit", "netlist"))
        writer.writerows(lines)
    return config_path, run


def table(config_path, run, doc):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "sources_table.py"), str(config_path), str(run),
                           VERSION, str(doc)], capture_output=True, text=True)


def page_lines(doc):
    """The results table's lines, by source."""
    text = (doc / "sources.rst").read_text()
    results = text.split("Results\n-------\n")[1].strip().split("\n\n")[0]
    cells = [sources_table.re.split(r"\s{2,}", line) for line in results.splitlines()[3:-1]]
    return {line[0]: line[1:] for line in cells}


def record(doc):
    with open(doc / "records" / "sources.csv") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


# table: known answers

# Overshoot worst at ss_cold for 25 ohm, 0 nH and at tt for 50 ohm, 2 nH; loop and kicks fail one at a time.
CHANGED = {
    (25.0, 0.0, "tt"): {"overshoot_pct": 1.2},
    (25.0, 0.0, "ss_cold"): {"overshoot_pct": 2.4},
    (25.0, 0.0, "ff_hot"): {"overshoot_pct": 0.9},
    (50.0, 2e-9, "tt"): {"overshoot_pct": 1.9, "loop_re_min_ohm": 12.5},
    (50.0, 2e-9, "ss_cold"): {"overshoot_pct": 0.6, "loop_re_min_ohm": 30.0},
    (50.0, 2e-9, "ff_hot"): {"overshoot_pct": 1.1, "loop_re_min_ohm": 7.25},
    (12.5, 0.0, "ff_hot"): {"loop_cm_re_min_ohm": -3.5},
    (12.5, 5e-10, "ss_cold"): {"kick_ratio": 1.2},
    (12.5, 1e-9, "tt"): {"kick_cm_input_ratio": 1.01},
    (None, None, "ss_cold"): {"overshoot_pct": 2.47, "loop_cm_re_min_ohm": -86.2, "zin_cm_re_min_ohm": -109.4},
}


@pytest.mark.parametrize("reverse", [False, True])
def test_known_answers_in_both_orders(tmp_path, reverse):
    config_path, run = make_run(tmp_path, CHANGED, reverse=reverse)
    result = table(config_path, run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    lines = page_lines(tmp_path / "doc")
    assert len(lines) == 13
    # overshoot, loop diff, loop CM, decays, stable, step
    assert lines["25 ohm, 0 nH"] == ["2.4 (ss_cold)", "40 (tt)", "20 (tt)", "yes", "yes", "no"]
    assert lines["50 ohm, 2 nH"] == ["1.9 (tt)", "7.25 (ff_hot)", "20 (tt)", "yes", "yes", "yes"]
    assert lines["12.5 ohm, 0 nH"][2:] == ["-3.5 (ff_hot)", "yes", "no", "yes"]
    assert lines["12.5 ohm, 0.5 nH"][3:] == ["no", "no", "yes"]
    assert lines["12.5 ohm, 1 nH"][3:] == ["no", "no", "yes"]
    assert lines["npn13G2 emitter follower"] == ["2.47 (ss_cold)", "40 (tt)", "-86.2 (ss_cold)", "yes", "no",
                                                 "no"]
    assert lines["25 ohm, 1 nH"][3:] == ["yes", "yes", "yes"]


def test_record_holds_every_corner(tmp_path):
    config_path, run = make_run(tmp_path, CHANGED)
    assert table(config_path, run, tmp_path / "doc").returncode == 0
    lines = record(tmp_path / "doc")
    assert len(lines) == 13 * 3
    first = lines[0]
    assert (first["source"], first["source_resistance_ohm"], first["source_inductance_nh"], first["corner"]) == (
        "12.5 ohm, 0 nH", "12.5", "0", "tt")
    half = next(line for line in lines if line["source_inductance_nh"] == "0.5")
    assert half["source"] == "12.5 ohm, 0.5 nH"
    follower = [line for line in lines if line["source"] == "npn13G2 emitter follower"]
    assert [line["corner"] for line in follower] == ["tt", "ss_cold", "ff_hot"]
    assert float(follower[1]["loop_cm_re_min_ohm"]) == -86.2
    assert float(follower[1]["zin_cm_re_min_ohm"]) == -109.4
    assert float(follower[0]["emitter_offset_p_mv"]) == 4.8
    assert follower[0]["source_resistance_ohm"] == ""
    assert all(line["status"] == "measured" for line in lines)
    text = (tmp_path / "doc" / "records" / "sources.csv").read_text()
    assert text.startswith("# Generated by scripts/sources_table.py")
    assert VERSION in text.splitlines()[0]


def test_page_names_the_run(tmp_path):
    config_path, run = make_run(tmp_path, CHANGED)
    assert table(config_path, run, tmp_path / "doc").returncode == 0
    text = (tmp_path / "doc" / "sources.rst").read_text()
    assert text.startswith(".. Generated by scripts/sources_table.py")
    text = " ".join(text.split())
    assert VERSION in text and str(config_path) in text and "build/gds/fixgain.gds" in text
    assert "12.5, 25 and 50 ohm" in text and "0, 0.5, 1 and 2 nH" in text
    assert "emitters sat 4.8 to 4.8 mV above VCC - 1.8 V" in text
    # the macro's own input, lowest and highest over the sources
    assert "ss_cold 3.3 to 3.3" in text and "-109 to -100" in text


# table: missing and garbled input

def test_missing_point_fails_and_is_recorded(tmp_path):
    config_path, run = make_run(tmp_path, CHANGED, skip={(25.0, 1e-9, "ff_hot")})
    result = table(config_path, run, tmp_path / "doc")
    assert result.returncode == 1
    assert "25 ohm, 1 nH at ff_hot" in result.stderr
    lines = page_lines(tmp_path / "doc")
    assert lines["25 ohm, 1 nH"] == ["at least 1 (tt)", "at most 40 (tt)", "at most 20 (tt)",
                                     "not known", "not known", "not known"]
    assert "- 25 ohm, 1 nH at ff_hot: signoff recorded no overshoot_pct of step_series" in (
        tmp_path / "doc" / "sources.rst").read_text()
    failed = [line for line in record(tmp_path / "doc") if line["status"] != "measured"]
    assert [(line["source"], line["corner"]) for line in failed] == [("25 ohm, 1 nH", "ff_hot")]
    assert failed[0]["status"].startswith("failed: signoff recorded no")


def test_schematic_run_fails(tmp_path):
    config_path, run = make_run(tmp_path, header="* fixgain, from its schematic")
    result = table(config_path, run, tmp_path / "doc")
    assert result.returncode == 1
    assert "not the extracted layout" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("values_garbled.csv", "line 3: not a number"),
    ("values_no_header.csv", "no header"),
    ("values_bad_place.csv", "unreadable place"),
    ("values_unknown_row.csv", "no row step_series_overshoot_pct"),
    ("absent.csv", "cannot read"),
])
def test_bad_values_fail(tmp_path, name, message):
    config_path, run = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.unlink()
    if (CASES / name).exists():
        values.write_text((CASES / name).read_text())
    result = table(config_path, run, tmp_path / "doc")
    assert result.returncode == 1
    assert message in result.stderr
    assert not (tmp_path / "doc").exists()


def test_two_values_for_one_point_fail(tmp_path):
    config_path, run = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    name, place, value, *rest = lines[1].split(",")
    values.write_text("\n".join(lines + [",".join([name, place, str(float(value) * 2), *rest])]) + "\n")
    result = table(config_path, run, tmp_path / "doc")
    assert result.returncode == 1
    assert "a second value" in result.stderr


def test_missing_config_and_usage(tmp_path):
    config_path, run = make_run(tmp_path)
    result = table(tmp_path / "absent.toml", run, tmp_path / "doc")
    assert result.returncode == 1 and "cannot read" in result.stderr
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sources_table.py"), str(config_path)],
                            capture_output=True, text=True)
    assert result.returncode == 2 and "usage" in result.stderr


def test_place():
    assert sources_table.place("tt source_inductance=5e-10 source_resistance=12.5") == (
        "tt", {"source_inductance": 5e-10, "source_resistance": 12.5})
    assert sources_table.place("ff_hot") == ("ff_hot", {})
    for text in ("tt source_resistance", "tt source_resistance=ten", ""):
        with pytest.raises(sources_table.TableError):
            sources_table.place(text)


def test_known_failure_decides_beside_a_missing_corner(tmp_path):
    changed = {(50.0, 1e-9, "tt"): {"overshoot_pct": 12.7, "kick_cm_ratio": 3.0},
               (50.0, 1e-9, "ss_cold"): {"loop_re_min_ohm": 55.0}}
    config_path, run = make_run(tmp_path, changed, skip={(50.0, 1e-9, "ff_hot")})
    step = run / "spec" / "step_series" / "ff_hot_source_inductance_1e-09_source_resistance_50.0"
    step.mkdir(parents=True)
    (step / "post.log").write_text("records_measure: never settles: the last 500 ps spread by 0.68%\n")
    result = table(config_path, run, tmp_path / "doc")
    assert result.returncode == 1
    assert "never settles" in result.stderr
    lines = page_lines(tmp_path / "doc")
    # a step over 2% and a growing kick are known, so both verdicts are no
    assert lines["50 ohm, 1 nH"] == ["at least 12.7 (tt)", "at most 40 (tt)", "at most 20 (tt)", "no", "no", "no"]
    failed = [line for line in record(tmp_path / "doc") if line["status"] != "measured"]
    assert "records_measure: never settles" in failed[0]["status"]
