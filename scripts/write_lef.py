"""Write the LEF abstract of a drawn macro from its GDS."""

import argparse
import pathlib
import sys

import klayout.db as db

# LEF name and GDS layer number, from the kit's tech LEF, bottom up
METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
DRAWN, PIN, FILL, LABEL = 0, 2, 22, 25
BOUNDARIES = [(189, 4), (189, 0)]

# The kit's tech LEF has DATABASE MICRONS 1000, so every coordinate must
# fall on 1 nm whatever the GDS's own unit.
LEF_UNITS = 1000

# port: direction, use
PINS = {
    "VCC": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "INP": ("INPUT", "ANALOG"),
    "INN": ("INPUT", "ANALOG"),
    "OUTP": ("OUTPUT", "ANALOG"),
    "OUTN": ("OUTPUT", "ANALOG"),
    "IREF": ("INPUT", "ANALOG"),
    "EN": ("INPUT", "SIGNAL"),
}

GDS_HEADER = b"\x00\x06\x00\x02"


class LefError(Exception):
    pass


def read_layout(path):
    path = pathlib.Path(path)
    try:
        start = path.read_bytes()[:4]
    except OSError as error:
        raise LefError(f"cannot read {path}: {error.strerror} (make layout writes it)")
    # KLayout reads other formats too, so a text file could pass as a layout
    if start != GDS_HEADER:
        raise LefError(f"{path} is not a GDS: it does not begin with a GDSII HEADER record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path} is not a readable GDS: {error}")
    return layout


class Writer:
    """Coordinates in microns on the LEF's grid, from database units."""

    def __init__(self, layout):
        self.dbu = layout.dbu

    def number(self, value):
        units = value * self.dbu * LEF_UNITS
        if abs(units - round(units)) > 1e-6:
            raise LefError(f"{value * self.dbu:.6g} um is off the LEF's {1 / LEF_UNITS:g} um grid")
        return f"{round(units) / LEF_UNITS:.3f}".rstrip("0").rstrip(".")

    def point(self, point):
        return f"{self.number(point.x)} {self.number(point.y)}"

    def shape(self, polygon):
        if polygon.is_box():
            box = polygon.bbox()
            return f"RECT {self.point(box.p1)} {self.point(box.p2)} ;"
        return f"POLYGON {' '.join(self.point(point) for point in polygon.each_point_hull())} ;"


def outline(cell):
    """The drawn boundary of the top cell, or else its bounding box."""
    layout = cell.layout()
    for number, datatype in BOUNDARIES:
        index = layout.find_layer(number, datatype)
        if index is not None and not cell.shapes(index).is_empty():
            return db.Region(cell.shapes(index)).bbox()
    return cell.bbox()


def metal(cell, number, datatypes):
    layout, region = cell.layout(), db.Region()
    for datatype in datatypes:
        index = layout.find_layer(number, datatype)
        if index is not None:
            region.insert(cell.begin_shapes_rec(index))
    return region


def labels(cell):
    """{text: [(LEF layer, GDS layer number, point)]} of the top cell's metal labels."""
    layout, found = cell.layout(), {}
    for name, number in METALS:
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, []).append((name, number, shape.text_pos))
    return found


def place(polygon):
    box = polygon.bbox()
    return box.bottom, box.left, box.top, box.right


def shapes_at(cell, number, datatype, point, flat=True):
    """The shapes on one layer at a point, in the top cell's coordinates, less any that another holds."""
    layout = cell.layout()
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    found = []
    if flat:
        iterator = cell.begin_shapes_rec_touching(index, db.Box(point, point))
        while not iterator.at_end():
            if iterator.shape().polygon is not None:
                found.append(iterator.shape().polygon.transformed(iterator.trans()))
            iterator.next()
    else:
        found = [shape.polygon for shape in cell.shapes(index).each_touching(db.Box(point, point))
                 if shape.polygon is not None]
    found = [polygon for number, polygon in enumerate(found) if polygon.inside(point) and polygon not in found[:number]]
    held = [polygon for polygon in found
            if any(other != polygon and (db.Region(polygon) - db.Region(other)).is_empty() for other in found)]
    return sorted((polygon for polygon in found if polygon not in held), key=place)


def port_shapes(cell, port, name, number, point):
    """The drawn metal under a port's label, narrowed to the layout's pin shape there if it draws one."""
    dbu = cell.layout().dbu
    metal_here = shapes_at(cell, number, DRAWN, point)
    if not metal_here:
        raise LefError(f"port {port}: its label at {point.to_dtype(dbu)} on {number}/{LABEL} "
                       f"sits on no {name} ({number}/{DRAWN})")
    # The top cell's pin shape marks where the layout means the port to be
    # reached: VCC's bus spans the tile, but the strap solve feeds it at the
    # middle stage. The PCells' own pin shapes are device terminals.
    boxes = shapes_at(cell, number, PIN, point, flat=False)
    if not boxes:
        return metal_here
    narrowed = (db.Region(metal_here) & db.Region(boxes)).merged()
    outside = db.Region(boxes) - db.Region(metal_here)
    if not outside.is_empty():
        raise LefError(f"port {port}: its pin shape ({number}/{PIN}) at {outside.bbox().to_dtype(dbu)} "
                       f"is off the {name} under its label")
    return list(narrowed.each())


def pieces(region):
    """Rectangles, or trapezoids where the metal is not Manhattan, in a fixed order."""
    found = []
    for polygon in region.merged().each():
        found += [db.Polygon(part) for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)]
    return sorted(found, key=place)


def edge_lane(pin, box):
    """The pin's box stretched to the nearest edge of the tile."""
    gaps = {"left": pin.left - box.left, "right": box.right - pin.right,
            "bottom": pin.bottom - box.bottom, "top": box.top - pin.top}
    side = min(gaps, key=lambda name: (gaps[name], name))
    if side == "left":
        return db.Box(box.left, pin.bottom, pin.right, pin.top)
    if side == "right":
        return db.Box(pin.left, pin.bottom, box.right, pin.top)
    if side == "bottom":
        return db.Box(pin.left, box.bottom, pin.right, pin.top)
    return db.Box(pin.left, pin.bottom, pin.right, box.top)


def abstract(gds_path, cell_name="fixgain", pins=None, source=None):
    """The LEF text of one cell of a GDS; source names the GDS in the header."""
    pins = PINS if pins is None else pins
    source = gds_path if source is None else source
    layout = read_layout(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path} has no cell {cell_name}")
    write = Writer(layout)
    box = outline(cell)
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise LefError(f"{cell_name} in {gds_path} is empty")
    for name, number in METALS:
        outside = metal(cell, number, (DRAWN, FILL)) - db.Region(box)
        if not outside.is_empty():
            raise LefError(f"{name} at {outside.bbox().to_dtype(layout.dbu)} lies outside the outline "
                           f"{box.to_dtype(layout.dbu)}")

    found = labels(cell)
    lines = [
        f"# Generated by scripts/write_lef.py from {source}; do not edit.",
        "# make lef writes it again after make layout.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {write.number(-box.left)} {write.number(-box.bottom)} ;",
        f"  FOREIGN {cell_name} {write.number(-box.left)} {write.number(-box.bottom)} ;",
        f"  SIZE {write.number(box.width())} BY {write.number(box.height())} ;",
        # flips keep the matched arrays matched; a turn puts the tracks across the layers' directions
        "  SYMMETRY X Y ;",
    ]
    taken = {name: db.Region() for name, _ in METALS}
    access = {name: [] for name, _ in METALS}
    for port, (direction, use) in pins.items():
        places = found.get(port)
        if not places:
            raise LefError(f"port {port} has no label on a metal's label layer (x/{LABEL}) in {cell_name}")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for name, number, point in sorted(places, key=lambda place: (place[1], place[2].x, place[2].y)):
            under = port_shapes(cell, port, name, number, point)
            lines += ["    PORT", f"      LAYER {name} ;"]
            for polygon in under:
                taken[name].insert(polygon)
                access[name].append((port, polygon.bbox()))
                parts = [polygon] if polygon.is_box() else pieces(db.Region(polygon))
                lines += [f"        {write.shape(part)}" for part in parts]
            lines.append("    END")
        lines.append(f"  END {port}")

    # The whole tile is obstruction on every metal it uses, less a lane from
    # each pin to its edge: the fill's keep-outs would otherwise leave
    # routing gaps right over the inner nets.
    lines.append("  OBS")
    for name, number in METALS:
        drawn = metal(cell, number, (DRAWN, FILL))
        if drawn.is_empty():
            continue
        lanes = db.Region()
        for port, pin in access[name]:
            lane = db.Region(edge_lane(pin, box))
            foreign = (drawn - taken[name]) & (lane - db.Region(pin))
            if not foreign.is_empty():
                raise LefError(f"port {port}: {name} at {foreign.bbox().to_dtype(layout.dbu)} lies between "
                               f"its pin and the edge")
            lanes += lane
        lines.append(f"    LAYER {name} ;")
        lines += [f"      {write.shape(part)}" for part in pieces(db.Region(box) - lanes)]
    lines += ["  END", f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="Write a macro's LEF abstract from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--cell", default="fixgain")
    options = parser.parse_args(arguments)
    try:
        text = abstract(options.gds, options.cell)
    except LefError as error:
        print(f"write_lef: {error}", file=sys.stderr)
        return 1
    path = pathlib.Path(options.lef)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"{path}: MACRO {options.cell}, {text.count('  PIN ')} pins, {text.count('RECT')} rectangles")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
