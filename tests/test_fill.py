import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import fill  # noqa: E402
import pya  # noqa: E402

DRAWN = ROOT / "build" / "gds" / "fixgain_drawn.gds"
FILLED = ROOT / "build" / "gds" / "fixgain.gds"
NETS = ROOT / "build" / "gds" / "fixgain_nets.json"

# global minima and maxima of the kit's density deck (AFil.g, GFil.g, Mn.j, Mn.k)
DENSITY = {"Activ": (1, 0.35, 0.55), "GatPoly": (5, 0.15, 1.0), "Metal1": (8, 0.35, 0.60),
           "Metal2": (10, 0.35, 0.60), "Metal3": (30, 0.35, 0.60), "Metal4": (50, 0.35, 0.60),
           "Metal5": (67, 0.35, 0.60)}
OUTPUTS = ("M1P", "M1N", "M2P", "M2N", "OUTP", "OUTN")
NODES = ("xs1_midp", "xs1_midn", "xs2_midp", "xs2_midn", "xs3_midp", "xs3_midn", "xs1_tail", "xs2_tail", "xs3_tail")


def read(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make layout first")
    layout = pya.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{path} has {len(tops)} top cells"
    return layout, tops[0]


def region(layout, top, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def drawn():
    return read(DRAWN)


@pytest.fixture(scope="module")
def filled():
    return read(FILLED)


def test_drawn_macro_holds_no_fill(drawn):
    layout, top = drawn
    for number, _, _ in DENSITY.values():
        assert region(layout, top, number, fill.FILLER).is_empty()
    assert region(layout, top, *fill.KEEP_OUT).is_empty()


def test_fill_leaves_every_drawn_layer_as_drawn(drawn, filled):
    layout, top = drawn
    other, other_top = filled
    assert top.bbox() == other_top.bbox()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        assert info.datatype != fill.FILLER
        mine = region(layout, top, info.layer, info.datatype)
        theirs = region(other, other_top, info.layer, info.datatype)
        assert (mine ^ theirs).is_empty(), f"{info.layer}/{info.datatype} differs after the fill"


def test_fill_adds_only_the_filler_datatype_and_the_keep_out(drawn, filled):
    layout, _ = drawn
    other, _ = filled
    before = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    for index in other.layer_indexes():
        info = other.get_info(index)
        pair = (info.layer, info.datatype)
        assert pair in before or info.datatype == fill.FILLER or pair == fill.KEEP_OUT, f"{pair} is new"


@pytest.mark.parametrize("name", DENSITY)
def test_density_within_the_kit_limits(filled, name):
    layout, top = filled
    number, low, high = DENSITY[name]
    total = region(layout, top, number, 0) + region(layout, top, number, fill.FILLER)
    if name == "Activ":
        total += region(layout, top, 1, 20)
    density = total.merged().area() / top.bbox().area()
    assert low <= density <= high, f"{name} {density:.1%} against {low:.0%} to {high:.0%}"


@pytest.mark.parametrize("number", [8, 10, 30, 50, 67])
def test_metal_fill_clear_of_the_capacitors(filled, number):
    layout, top = filled
    mim = region(layout, top, *fill.LAYERS["MIM"])
    placed = region(layout, top, number, fill.FILLER)
    # six neutralisation capacitors and stage 1's two damping capacitors
    assert mim.count() == 8 and not placed.is_empty()
    assert (placed & fill.grown(mim, fill.MIM_MARGIN)).is_empty()


def test_keep_out_marks_every_inner_net_and_capacitor(drawn, filled):
    layout, top = filled
    keep = region(layout, top, *fill.KEEP_OUT)
    tile = fill.Tile(*drawn)
    inner = fill.Inner(tile, fill.read_seeds(NETS))
    assert (fill.grown(tile.drawn("MIM"), fill.MIM_MARGIN) - keep).is_empty()
    for by_layer in inner.shapes.values():
        for name in fill.CONDUCTORS:
            assert not by_layer["Metal1"].is_empty()
            assert (by_layer[name] - keep).is_empty(), f"inner nets on {name} outside the keep-out"


@pytest.mark.parametrize("number", [8, 10, 30, 50, 67])
def test_metal_fill_clear_of_drawn_metal(filled, number):
    layout, top = filled
    near = fill.grown(region(layout, top, number, 0), fill.METAL_TO_METAL - 0.005)
    assert (region(layout, top, number, fill.FILLER) & near).is_empty()


def test_every_inner_net_has_a_seed():
    if not NETS.is_file():
        pytest.fail(f"{NETS} is missing: run make layout first")
    seeds = fill.read_seeds(NETS)
    assert sorted(seeds) == sorted(OUTPUTS + NODES)
    assert all(seeds[net][2] == 1.0 for net in OUTPUTS)
    assert all(0 < seeds[net][2] <= 1.0 for net in NODES)


def test_seeds_missing_or_garbled_fail(tmp_path):
    with pytest.raises(fill.FillError, match="cannot read"):
        fill.read_seeds(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"M1P": ["Metal5", [1, 2, 3]')
    with pytest.raises(fill.FillError):
        fill.read_seeds(garbled)
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps({"M1P": ["Metal5", [1, 2, 3], 1.0]}))
    with pytest.raises(fill.FillError, match="M1P"):
        fill.read_seeds(wrong)
    shares = tmp_path / "shares.json"
    shares.write_text(json.dumps({"M1P": ["Metal5", [1, 2, 3, 4], 2.0]}))
    with pytest.raises(fill.FillError, match="M1P"):
        fill.read_seeds(shares)


def test_seed_off_its_net_fails(drawn, tmp_path):
    copy = drawn[0].dup()
    seeds = tmp_path / "off.json"
    seeds.write_text(json.dumps({"M1P": ["Metal5", [-5.0, -5.0, -4.0, -4.0], 1.0]}))
    with pytest.raises(fill.FillError, match="nothing on Metal5"):
        fill.fill(copy, copy.top_cell(), fill.read_seeds(seeds))


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(fill.FillError, match="cannot read"):
        fill.main(str(garbled), str(NETS), str(tmp_path / "out.gds"))
