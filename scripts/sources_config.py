"""Write the sources configuration from signoff/fixgain.toml and its locked limits."""

import itertools
import pathlib
import sys

from crossings_config import ConfigError, merged, table_text
from records_config import frame

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAIN = "signoff/fixgain.toml"
OUTPUT = "build/sources/fixgain_sources.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# series source a side, every combination at each corner
SERIES = {
    "source_resistance": [12.5, 25.0, 50.0],
    "source_inductance": [0.0, 0.5e-9, 1e-9, 2e-9],
}

# Each source kind has a step, a loop and a kick bench. The post script of
# the step benches is the one the main configuration's step bench runs.
KINDS = {
    "series": {
        "about": "series R and L a side",
        "at": SERIES,
        "benches": {
            "step": {"deck": "benches/sources/step_series.sp", "post": "python3 scripts/records_measure.py short_step"},
            "loop": {"deck": "benches/sources/loop_series.sp"},
            "kick": {"deck": "benches/sources/kick_series.sp"},
        },
    },
    "follower": {
        "about": "an npn13G2 emitter follower a side",
        "at": None,
        "benches": {
            "step": {"deck": "benches/step_follower.sp", "post": "python3 scripts/records_measure.py short_step"},
            "loop": {"deck": "benches/sources/loop_follower.sp"},
            "kick": {"deck": "benches/sources/kick_follower.sp"},
        },
    },
}

# figures of each bench family: name, unit, limits, words
# The limits only mark a row met or missed in the run's table; every row is
# a stretch row, and the verdicts are the sources table's.
FIGURES = {
    "step": [
        ("overshoot_pct", "%", {"max": 2.0}, "overshoot of a 4 mV differential step at the source EMF"),
    ],
    "loop": [
        ("loop_re_min_ohm", "ohm", {"min": 0.0},
         "lowest real part of the differential loop impedance, source and macro input, 10 MHz to 60 GHz"),
        ("loop_re_min_ghz", "GHz", {}, "frequency of that lowest differential loop resistance"),
        ("loop_cm_re_min_ohm", "ohm", {"min": 0.0},
         "lowest real part of either side's loop impedance with both pins driven together, 10 MHz to 60 GHz"),
        ("loop_cm_re_min_ghz", "GHz", {}, "frequency of that lowest common-mode loop resistance"),
        ("zin_re_min_ohm", "ohm", {}, "the macro's own lowest differential input resistance, at the pins"),
        ("zin_cm_re_min_ohm", "ohm", {}, "the macro's own lowest input resistance of either pin, both driven together"),
    ],
    "kick": [
        ("kick_pp_mv", "mV", {}, "differential output peak-to-peak 3 to 4 ns after a 2 mV, 50 ps differential kick"),
        ("kick_ratio", "V/V", {"max": 1.0}, "that peak-to-peak over the one from 0.5 to 1.5 ns"),
        ("kick_cm_pp_mv", "mV", {}, "differential output peak-to-peak 3 to 4 ns after a 2 mV, 50 ps common-mode kick"),
        ("kick_cm_ratio", "V/V", {"max": 1.0}, "that peak-to-peak over the one from 0.5 to 1.5 ns"),
        ("kick_cm_input_pp_mv", "mV", {}, "input common-mode peak-to-peak 3 to 4 ns after the common-mode kick"),
        ("kick_cm_input_ratio", "V/V", {"max": 1.0}, "that peak-to-peak over the one from 0.5 to 1.5 ns"),
    ],
}

# the follower's emitters against vcc - 1.8 V, recorded beside its step
FOLLOWER_LEVEL = [
    ("emitter_offset_p_mv", "mV", {}, "follower emitter at INP against vcc - 1.8 V, before the step"),
    ("emitter_offset_n_mv", "mV", {}, "follower emitter at INN against vcc - 1.8 V, before the step"),
]


def family_figures(kind, family):
    return FIGURES[family] + (FOLLOWER_LEVEL if kind == "follower" and family == "step" else [])


def bench_name(kind, family):
    return f"{family}_{kind}"


def benches():
    return [{"name": bench_name(kind, family), **settings}
            for kind, entry in KINDS.items() for family, settings in entry["benches"].items()]


def points(kind):
    """The source's conditions, one dict a point; the follower has one point with none."""
    at = KINDS[kind]["at"]
    if not at:
        return [{}]
    return [dict(zip(at, values)) for values in itertools.product(*at.values())]


def point_text(conditions):
    """Conditions as a row name's tail, such as _12_5ohm_500ph."""
    parts = []
    if "source_resistance" in conditions:
        parts.append(f"{conditions['source_resistance']:g}ohm")
    if "source_inductance" in conditions:
        parts.append(f"{1e12 * conditions['source_inductance']:.0f}ph")
    return "".join(f"_{part}" for part in parts).replace(".", "_")


def rows(corners=CORNERS):
    """One row for each source point and figure. signoff records none of a row's
    values when one of its runs gives none, and the step measure refuses a
    record that has not settled, so each step row also holds one corner."""
    chosen = []
    for kind, entry in KINDS.items():
        for conditions in points(kind):
            for family in entry["benches"]:
                bench = bench_name(kind, family)
                for quantity, unit, limits, about in family_figures(kind, family):
                    for corner in corners if family == "step" else [None]:
                        row = {"name": f"{bench}_{quantity}{point_text(conditions)}" + (f"_{corner}" if corner else ""),
                               "figure": f"{bench}.{quantity}", **limits, "unit": unit,
                               "about": f"{about}, {entry['about']}", "stretch": True}
                        if conditions:
                            row["at"] = conditions
                        if corner:
                            row["corners"] = [corner]
                        chosen.append(row)
    return chosen


def configuration(config):
    parts = frame(config, "scripts/sources_config.py", "fixgain against its source")
    parts.append("# Source benches and their rows")
    parts += [table_text("[[bench]]", bench) for bench in benches()]
    parts += [table_text("[[spec]]", row) for row in rows()]
    return "\n\n".join(parts) + "\n"


def main():
    try:
        text = configuration(merged(MAIN))
    except ConfigError as error:
        print(f"sources_config: {error}", file=sys.stderr)
        return 1
    output = ROOT / OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)

    # Benches for signoff sim. A --corner list would run every row at each of
    # its corners, the step rows of one corner too; without it each row runs
    # at its own corners, and the configuration holds only these three.
    print(" ".join(bench["name"] for bench in benches()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
