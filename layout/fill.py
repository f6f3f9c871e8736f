"""Fill of the finished fixgain tile, on the kit's filler datatypes."""

import json
import sys

import pya

FILLER = 22
# Magic reads the nofill datatypes (x/23) as obstructions: on Activ one
# overwrites the devices under it, and on GatPoly and the metals they shield
# the nets in the capacitance extraction.  NoMetFiller lies on Magic's comment
# plane, so the keep-out is drawn there alone.
KEEP_OUT = (160, 0)
GRID = 0.005

LAYERS = {
    "Activ": (1, 0), "Activ mask": (1, 20), "GatPoly": (5, 0), "Cont": (6, 0), "nSD block": (7, 21),
    "pSD": (14, 0), "TRANS": (26, 0), "SalBlock": (28, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "MIM": (36, 0), "PWell block": (46, 21),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2"]
CONDUCTORS = STACK[::2]
METALS = CONDUCTORS[:5]

# Metaln:filler, from the kit's decks (5.18 and the filler rules)
METAL_SPACE = 0.42            # MnFil.b
METAL_TO_METAL = 0.42         # MnFil.c
METAL_TO_TRANS = 1.0          # MnFil.d
METAL_DENSITY = (0.35, 0.60)  # Mn.j, Mn.k
# squares from MnFil.a2's 5 um down to MnFil.a1's 1 um
METAL_TILES = (5.0, 3.0, 2.0, 1.4, 1.0)

# Activ:filler (5.6)
ACTIV_SPACE = 0.42            # AFil.b
ACTIV_TO_ACTIV = 0.42         # AFil.c1
ACTIV_TO_GATE = 1.1           # AFil.c, to Cont and GatPoly
ACTIV_TO_WELL = 1.0           # AFil.d, to NWell and nBuLay, either side
ACTIV_TO_TRANS = 1.0          # AFil.e
ACTIV_TO_PWELL_BLOCK = 1.5    # AFil.i
ACTIV_DENSITY = (0.35, 0.55)  # AFil.g, AFil.g1
# squares up to AFil.a's 5 um less the GatPoly:filler overhang on both sides
ACTIV_TILES = (4.6, 3.0, 2.0, 1.4, 1.0)

# GatPoly:filler (5.9)
POLY_SPACE = 0.8              # GFil.c
POLY_TO_DRAWN = 1.1           # GFil.d, to Activ, GatPoly, Cont, pSD, nSD:block and SalBlock
POLY_TO_WELL = 1.1            # GFil.e
POLY_TO_TRANS = 1.1           # GFil.f
POLY_OVER_ACTIV = 0.2         # GFil.j asks 0.18
POLY_DENSITY = 0.15           # GFil.g

# Each layer is filled to its minimum density and this much more, with the
# fill as far from the inner nets as that allows.
DENSITY_MARGIN = 0.01
# keep-out margins round the inner nets, widest first
MARGINS = tuple(step / 2 for step in range(40, -1, -1))
# round each neutralisation capacitor's MIM, on every layer
MIM_MARGIN = 3.0
# Fill keeps these shares of the margin from the inner nets on its own level
# and the levels above and below it (Activ and GatPoly are level 0, Metal1
# level 1), and ignores those farther off.  Two levels each way held the
# stage outputs' coupling to the fill lowest of the spans tried (Layout,
# fill).
LEVEL_WEIGHTS = (1.0, 1.0, 1.0)


class FillError(Exception):
    pass


def um(value):
    return int(round(value / 0.001))


def grown(region, distance):
    """Sized by distance on the manufacturing grid, so that the tiles land on it."""
    step = um(GRID)
    size = int(round(distance / GRID)) * step
    return region.sized(size, size, 2)


class Tile:
    """The drawn layers of one layout, flattened, in database units."""

    def __init__(self, layout, top):
        if abs(layout.dbu - 0.001) > 1e-12:
            raise FillError(f"database unit {layout.dbu} um, expected 0.001")
        self.layout = layout
        self.top = top
        self.boundary = top.bbox()
        self.area = self.boundary.area()
        if self.area == 0:
            raise FillError(f"{top.name} is empty")
        self.regions = {}

    def drawn(self, *names):
        region = pya.Region()
        for name in names:
            if name not in self.regions:
                shapes = pya.Region(self.top.begin_shapes_rec(self.layout.layer(*LAYERS[name])))
                self.regions[name] = shapes.merged()
            region += self.regions[name]
        return region.merged()

    def inset(self, distance):
        return pya.Region(self.boundary).sized(-um(distance), -um(distance), 2)

    def density(self, name, fill, *others):
        return (self.drawn(name, *others) + fill).merged().area() / self.area


class Inner:
    """The inner nets' drawn metal and cuts, each with its share of the margin."""

    def __init__(self, tile, seeds):
        # traced on a flat copy, so that every net comes in the tile's frame
        flat = pya.Layout()
        flat.dbu = tile.layout.dbu
        cell = flat.create_cell("flat")
        netlist = pya.LayoutToNetlist(pya.RecursiveShapeIterator(flat, cell, []))
        layers = {}
        for name in STACK:
            index = flat.layer(*LAYERS[name])
            cell.shapes(index).insert(tile.drawn(name))
            layers[name] = netlist.make_layer(index, name)
            netlist.connect(layers[name])
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            netlist.connect(layers[lower], layers[cut])
            netlist.connect(layers[cut], layers[upper])
        netlist.extract_netlist()

        self.tile = tile
        self.shapes = {}
        found = {}
        for net, (metal, box, share) in seeds.items():
            if metal not in CONDUCTORS:
                raise FillError(f"net {net}: no metal {metal!r}")
            left, bottom, right, top = box
            point = pya.DPoint((left + right) / 2, (bottom + top) / 2)
            traced = netlist.probe_net(layers[metal], point)
            if traced is None:
                raise FillError(f"net {net}: nothing on {metal} at {point}")
            if traced.cluster_id in found:
                raise FillError(f"nets {found[traced.cluster_id]} and {net} are one drawn net")
            found[traced.cluster_id] = net
            by_layer = self.shapes.setdefault(share, {name: pya.Region() for name in STACK})
            for name in STACK:
                by_layer[name] += netlist.shapes_of_net(traced, layers[name], True)
        for by_layer in self.shapes.values():
            for region in by_layer.values():
                region.merge()

    def keep_out(self, level, margin):
        """Round the inner nets, seen from a fill level, and round the
        neutralisation capacitors."""
        region = grown(self.tile.drawn("MIM"), MIM_MARGIN)
        for share, by_layer in self.shapes.items():
            for number, name in enumerate(CONDUCTORS, 1):
                if abs(number - level) < len(LEVEL_WEIGHTS):
                    region += grown(by_layer[name], share * LEVEL_WEIGHTS[abs(number - level)] * margin)
        return (region & pya.Region(self.tile.boundary)).merged()


def metal_room(tile, name, keep):
    room = tile.inset(METAL_TO_METAL)
    room -= grown(tile.drawn(name), METAL_TO_METAL)
    room -= grown(tile.drawn("TRANS"), METAL_TO_TRANS)
    return room - keep


def poly_room(tile, keep):
    room = tile.inset(POLY_TO_DRAWN)
    room -= grown(tile.drawn("Activ", "GatPoly", "Cont", "pSD", "nSD block", "SalBlock"), POLY_TO_DRAWN)
    room -= grown(tile.drawn("NWell", "nBuLay"), POLY_TO_WELL)
    room -= grown(tile.drawn("TRANS"), POLY_TO_TRANS)
    return room - keep


def activ_room(tile, keep):
    """As in the kit's Activ and GatPoly filler, Activ:filler keeps out of
    GatPoly:filler's keep-out too, which holds it off the resistors' implants."""
    room = poly_room(tile, keep)
    room -= grown(tile.drawn("Activ"), ACTIV_TO_ACTIV)
    room -= grown(tile.drawn("Cont", "GatPoly"), ACTIV_TO_GATE)
    room -= grown(tile.drawn("NWell", "nBuLay"), ACTIV_TO_WELL)
    room -= grown(tile.drawn("TRANS"), ACTIV_TO_TRANS)
    room -= grown(tile.drawn("PWell block"), ACTIV_TO_PWELL_BLOCK)
    return room


def tiles(cell, layers, region, sides, space, name):
    """Square tiles inside region, largest first, each tile's outermost shape
    at least space from every other tile's.  layers holds (layer, overhang)
    pairs: each tile draws a square of its side on each layer, grown by the
    overhang, and region bounds the squares of no overhang.  Returns the
    squares on each layer as a region."""
    layout = cell.layout()
    reach = max(overhang for _, overhang in layers)
    halo = um(reach + space / 2)
    free = grown(region, space / 2 + reach).merged()
    for side in sides:
        size = um(side)
        cell_name = f"{name}_fill_{size}"
        fill_cell = layout.cell(cell_name)
        if fill_cell is None:
            fill_cell = layout.create_cell(cell_name)
            for layer, overhang in layers:
                fill_cell.shapes(layer).insert(pya.Box(0, 0, size, size).enlarged(um(overhang), um(overhang)))
        footprint = pya.Box(-halo, -halo, size + halo, size + halo)
        step = size + 2 * halo
        parts, untouched = pya.Region(), pya.Region()
        cell.fill_region(free, fill_cell.cell_index(), footprint, pya.Vector(step, 0), pya.Vector(0, step),
                         None, parts, pya.Vector(0, 0), untouched)
        free = (parts + untouched).merged()
    for instance in cell.each_inst():
        for at in (instance.trans.disp, instance.trans.disp + instance.a, instance.trans.disp + instance.b):
            if at.x % um(GRID) or at.y % um(GRID):
                raise FillError(f"{name} tiles off the {GRID} um grid at {at}")
    return {layer: pya.Region(cell.begin_shapes_rec(layer)).merged() for layer, _ in layers}


def metal_layer(tile, cell, inner, name):
    """One metal, with the widest keep-out that meets its density."""
    low, high = METAL_DENSITY
    layer = tile.layout.layer(LAYERS[name][0], FILLER)
    for margin in MARGINS:
        keep = inner.keep_out(CONDUCTORS.index(name) + 1, margin)
        trial = tile.layout.create_cell(f"{name}_trial")
        placed = tiles(trial, [(layer, 0.0)], metal_room(tile, name, keep), METAL_TILES, METAL_SPACE, name)[layer]
        density = tile.density(name, placed)
        if density >= low + DENSITY_MARGIN or margin == MARGINS[-1]:
            break
        delete(trial)
    if density > high:
        raise FillError(f"{name} would reach {density:.1%}, over its {high:.0%} maximum")
    adopt(cell, trial)
    return {name: (density, low, margin, placed.area(), placed.count())}, keep


def front_layers(tile, cell, inner):
    """Activ:filler, most of it under a GatPoly:filler that overhangs it, with
    the widest keep-out that meets both densities."""
    low, high = ACTIV_DENSITY
    activ, poly = tile.layout.layer(1, FILLER), tile.layout.layer(5, FILLER)
    for margin in MARGINS:
        keep = inner.keep_out(0, margin)
        trial = tile.layout.create_cell("front_trial")
        room = activ_room(tile, keep)
        stacked = room & poly_room(tile, keep).sized(-um(POLY_OVER_ACTIV), -um(POLY_OVER_ACTIV), 2)
        pairs = tiles(trial, [(activ, 0.0), (poly, POLY_OVER_ACTIV)], stacked, ACTIV_TILES, POLY_SPACE, "ActivGatPoly")
        # Activ alone in the gaps, clear of every GatPoly:filler
        alone = tiles(trial, [(activ, 0.0)], room - grown(pairs[poly], ACTIV_SPACE), ACTIV_TILES, ACTIV_SPACE, "Activ")
        placed = (pairs[activ] + alone[activ]).merged()
        densities = tile.density("Activ", placed, "Activ mask"), tile.density("GatPoly", pairs[poly])
        if (densities[0] >= low + DENSITY_MARGIN and densities[1] >= POLY_DENSITY + DENSITY_MARGIN) \
                or margin == MARGINS[-1]:
            break
        delete(trial)
    if densities[0] > high:
        raise FillError(f"Activ would reach {densities[0]:.1%}, over its {high:.0%} maximum")
    adopt(cell, trial)
    return {"Activ": (densities[0], low, margin, placed.area(), placed.count()),
            "GatPoly": (densities[1], POLY_DENSITY, margin, pairs[poly].area(), pairs[poly].count())}


def delete(cell):
    cell.layout().delete_cell(cell.cell_index())


def adopt(cell, trial):
    """A trial's tiles into the fill cell."""
    for instance in trial.each_inst():
        cell.insert(instance.cell_inst)
    delete(trial)


def fill(layout, top, seeds):
    """Fill top in place.  Returns {layer: (density, minimum, margin, fill
    area, tiles)}, the margin being the stage outputs' keep-out."""
    tile = Tile(layout, top)
    inner = Inner(tile, seeds)
    cell = layout.create_cell(f"{top.name}_fill")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    report = front_layers(tile, cell, inner)
    keep = pya.Region()
    for name in METALS:
        figures, region = metal_layer(tile, cell, inner, name)
        report.update(figures)
        keep += region
    # one marker for every metal, so that no later fill comes nearer than this fill
    top.shapes(layout.layer(*KEEP_OUT)).insert(keep.merged())
    # tiles of the trials not taken
    for orphan in [other for other in layout.top_cells() if other.cell_index() != top.cell_index()]:
        delete(orphan)
    if top.bbox() != tile.boundary:
        raise FillError(f"the fill reaches out of {top.name}'s {tile.boundary}")
    return report


def read_seeds(path):
    """{net: [metal, [left, bottom, right, top], share of the margin]}."""
    try:
        with open(path) as handle:
            seeds = json.load(handle)
    except OSError as error:
        raise FillError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise FillError(f"{path}: {error}")
    if not isinstance(seeds, dict) or not seeds:
        raise FillError(f"{path}: no nets")
    for net, seed in seeds.items():
        if not (isinstance(seed, list) and len(seed) == 3 and isinstance(seed[0], str)
                and isinstance(seed[1], list) and len(seed[1]) == 4
                and all(isinstance(value, (int, float)) for value in seed[1])
                and isinstance(seed[2], (int, float)) and 0 <= seed[2] <= 1):
            raise FillError(f"{path}: net {net} is not [metal, [left, bottom, right, top], share]")
    return seeds


def main(drawn, nets, output):
    layout = pya.Layout()
    try:
        layout.read(drawn)
    except RuntimeError as error:
        raise FillError(f"cannot read {drawn}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FillError(f"{drawn} has {len(tops)} top cells, expected one")
    report = fill(layout, tops[0], read_seeds(nets))
    layout.write(output)
    print(f"{output}: {tops[0].name} filled from {drawn}")
    for name, (density, minimum, margin, area, count) in report.items():
        print(f"  {name:8s} {density:6.1%} against {minimum:.0%}, {area / 1e6:6.0f} um2 of fill in {count:4d} tiles, "
              f"{margin:g} um off the stage outputs")
    for name, (density, minimum, *_) in report.items():
        if density < minimum:
            print(f"  short: {name} reaches {density:.1%} of its {minimum:.0%}")


if __name__ == "__main__":
    try:
        main(globals().get("drawn", "build/gds/fixgain_drawn.gds"), globals().get("nets", "build/gds/fixgain_nets.json"),
             globals().get("gds", "build/gds/fixgain.gds"))
    except FillError as error:
        print(f"fill: {error}", file=sys.stderr)
        sys.exit(1)
