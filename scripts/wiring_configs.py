"""Scratch copies of the layout configuration for the wiring capacitance table."""

import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/fixgain_layout.toml"
LAYOUT = 'layout = "build/gds/fixgain.gds"'
OPTIONS = 'options = "reltol=1e-4"'
# 1 Tohm from every node, the floating tiles' only DC path
FLOATING = 'options = "reltol=1e-4 rshunt=1e12"'
DRAWN = "build/gds/fixgain_drawn.gds"
FILLED = "build/gds/fixgain.gds"
FOLDER = "build/wiring"
METALS = (8, 10, 30, 50, 67)
FILLER = 22


class ConfigError(Exception):
    pass


def replaced(lines, old, new):
    found = [number for number, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise ConfigError(f"{CONFIG} must hold the line {old} once, not {len(found)} times")
    lines[found[0]] = new


def copy(text, layout, path, options=None):
    lines = text.splitlines()
    replaced(lines, LAYOUT, f'layout = "{layout}"')
    if options:
        replaced(lines, OPTIONS, options)
    (ROOT / path).write_text("\n".join(lines) + "\n")


def fill_as_metal(source, target):
    """The filled macro with its metal fill on the drawn datatype.  Magic's
    IHP technology gives the filler datatypes no capacitance of their own, so
    only this copy shows the fill's coupling, each tile as a floating net."""
    layout = db.Layout()
    try:
        layout.read(str(ROOT / source))
    except RuntimeError as error:
        raise ConfigError(f"cannot read {source}: {error}")
    moved = 0
    for number in METALS:
        filler = layout.find_layer(number, FILLER)
        if filler is None:
            continue
        drawn = layout.layer(number, 0)
        for cell in layout.each_cell():
            shapes = cell.shapes(filler)
            moved += shapes.size()
            cell.shapes(drawn).insert(shapes)
            shapes.clear()
    if not moved:
        raise ConfigError(f"{source} holds no metal fill")
    layout.write(str(ROOT / target))


def main():
    try:
        text = (ROOT / CONFIG).read_text()
    except OSError as error:
        print(f"wiring_configs: cannot read {CONFIG}: {error.strerror}", file=sys.stderr)
        return 1
    (ROOT / FOLDER).mkdir(parents=True, exist_ok=True)
    try:
        copy(text, DRAWN, f"{FOLDER}/fixgain_drawn.toml")
        fill_as_metal(FILLED, f"{FOLDER}/fixgain_fill_metal.gds")
        copy(text, f"{FOLDER}/fixgain_fill_metal.gds", f"{FOLDER}/fixgain_fill_metal.toml", FLOATING)
    except ConfigError as error:
        print(f"wiring_configs: {error}", file=sys.stderr)
        return 1
    print(f"wrote {FOLDER}/fixgain_drawn.toml, {FOLDER}/fixgain_fill_metal.toml and {FOLDER}/fixgain_fill_metal.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
