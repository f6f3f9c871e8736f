"""Write the crossings configuration from signoff/fixgain.toml and its locked limits."""

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAIN = "signoff/fixgain.toml"
OUTPUT = "build/crossings/fixgain_crossings.toml"
BENCHES = ("ac", "stability", "powerdown", "powerdown_en", "enable")
MACRO = "fixgain"

LOW, HIGH = 3.0, 3.6
COLD, HOT = 0, 85
FAST = {"res": "bcs", "cap": "bcs", "hbt": "bcs"}
SLOW = {"res": "wcs", "cap": "wcs", "hbt": "wcs"}

# The supply and temperature ends pull different benches to their worst
# (tail headroom and bandwidth at 3.0 V, leakage and VCE at 3.6 V and 85 C),
# so each MOS corner set against the other passives runs at all four ends.
CROSSINGS = [
    ("ff_low_cold", "ff", LOW, COLD, FAST),
    ("ff_low_hot", "ff", LOW, HOT, FAST),
    ("ss_high_cold", "ss", HIGH, COLD, SLOW),
    ("ss_high_hot", "ss", HIGH, HOT, SLOW),
    ("ss_bcs_low_cold", "ss", LOW, COLD, FAST),
    ("ss_bcs_low_hot", "ss", LOW, HOT, FAST),
    ("ss_bcs_high_cold", "ss", HIGH, COLD, FAST),
    ("ss_bcs_high_hot", "ss", HIGH, HOT, FAST),
    ("ff_wcs_low_cold", "ff", LOW, COLD, SLOW),
    ("ff_wcs_low_hot", "ff", LOW, HOT, SLOW),
    ("ff_wcs_high_cold", "ff", HIGH, COLD, SLOW),
    ("ff_wcs_high_hot", "ff", HIGH, HOT, SLOW),
    # fast HBTs with slow resistors: least bleed against the most leakage in power-down
    ("ss_mixed_high_hot", "ss", HIGH, HOT, {"res": "wcs", "cap": "wcs", "hbt": "bcs"}),
    # slow HBTs with fast MIMs: most Cbc against the least neutralisation
    ("ss_slowhbt_low_cold", "ss", LOW, COLD, {"res": "bcs", "cap": "bcs", "hbt": "wcs"}),
    ("ss_slowhbt_low_hot", "ss", LOW, HOT, {"res": "bcs", "cap": "bcs", "hbt": "wcs"}),
]


class ConfigError(Exception):
    pass


def load(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}")


def merged(path):
    """The configuration with its included files, lists joined as signoff joins them."""
    config = load(path)
    include = config.pop("include", [])
    for name in [include] if isinstance(include, str) else include:
        for key, value in merged(name).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            elif isinstance(value, dict) and isinstance(config.get(key), dict):
                config[key] = {**value, **config[key]}
            else:
                config.setdefault(key, value)
    return config


def crossing_rows(rows):
    chosen = []
    for locked in rows:
        if locked.get("figure", "").split(".")[0] not in BENCHES or "samples" in locked:
            continue
        row = {key: value for key, value in locked.items() if key not in ("at", "corners", "reason")}
        if "corners" in locked:
            bound = ", ".join(locked["corners"])
            row["about"] = f"{row.get('about', row['name'])}; bound at {bound} alone, printed at every crossing as information"
            row["stretch"] = True
        chosen.append(row)
    return chosen


def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        escaped = value.replace("\\", "\\\\").replace('"', '\\"')
        return f'"{escaped}"'
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise ConfigError(f"no TOML form for {value!r}")


def pairs_text(table):
    return "\n".join(f"{key} = {value_text(value)}" for key, value in table.items())


def table_text(header, table):
    return f"{header}\n{pairs_text(table)}"


def configuration(config):
    for key in ("kind", "kit"):
        if key not in config:
            raise ConfigError(f"{MAIN} and its limits set no {key}")
    benches = {bench.get("name"): bench for bench in config.get("bench", [])}
    missing = [name for name in BENCHES if name not in benches]
    if missing:
        raise ConfigError(f"{MAIN} defines no bench {', '.join(missing)}")
    # the three decks simulate the macro alone; the model's cells stay out
    cells = [cell for cell in config.get("cell", []) if cell.get("name") == MACRO]
    if not cells:
        raise ConfigError(f"{MAIN} defines no cell {MACRO}")
    rows = crossing_rows(config.get("spec", []))
    if not rows:
        raise ConfigError(f"no locked row reads the benches {', '.join(BENCHES)}")

    parts = [
        f"# fixgain at the crossings of the supply and temperature ranges, written by\n"
        f"# scripts/crossings_config.py from {MAIN} and its limits",
        pairs_text({"kind": config["kind"], "kit": config["kit"]}),
    ]
    for key in ("vars", "models", "spice"):
        if key in config:
            parts.append(table_text(f"[{key}]", config[key]))

    parts.append("# Crossings")
    for name, process, vdd, temp, passives in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp, **passives}
        parts.append(table_text("[[corner]]", corner))

    parts.append("# The macro and the benches, as the main configuration has them")
    parts += [table_text("[[cell]]", cell) for cell in cells]
    parts += [table_text("[[bench]]", benches[name]) for name in BENCHES]

    parts.append("# Rows of those benches, locked and the project's, with no corner, supply or temperature of their own")
    parts += [table_text("[[spec]]", row) for row in rows]
    return "\n\n".join(parts) + "\n"


def main():
    try:
        text = configuration(merged(MAIN))
    except ConfigError as error:
        print(f"crossings_config: {error}", file=sys.stderr)
        return 1
    output = ROOT / OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)

    # corner list for signoff sim --corner
    print(",".join(name for name, *_ in CROSSINGS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
