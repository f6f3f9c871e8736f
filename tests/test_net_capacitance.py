import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import net_capacitance  # noqa: E402
import wiring_configs  # noqa: E402

NETLIST = """* fixgain, extracted by Magic
.subckt fixgain VCC VSS INP INN OUTP OUTN IREF EN
X0 a b c VSS npn13G2
Rw0 m1p m1p__emitter0xn2 2.5
Cw0 m1p__emitter0xn2 VSS 1e-14
Cw1 M1P m1n__label2xt0 2.5e-15
Cw2 m1p__a m1p__b 5f
Cw3 m1n VCC
+ 1.5e-15
Cw4 xs1_tail VSS 0.25p
Cw5 m1pq VSS 7e-15
.ends fixgain
"""


def write(tmp_path, text, name="net.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_each_net_sums_its_pieces_once(tmp_path):
    found = net_capacitance.capacitors(write(tmp_path, NETLIST))
    # a piece-to-piece capacitor of one net counts once; m1pq is another net
    assert net_capacitance.net_farads(found, "M1P") == pytest.approx(10e-15 + 2.5e-15 + 5e-15)
    assert net_capacitance.net_farads(found, "m1n") == pytest.approx(2.5e-15 + 1.5e-15)
    assert net_capacitance.net_farads(found, "xs1_tail") == pytest.approx(0.25e-12)


def test_table_holds_the_whole_wiring_last(tmp_path):
    path = write(tmp_path, NETLIST)
    rows = net_capacitance.table([path, path], nets=("M1P", "M1N"))
    assert list(rows) == ["M1P", "M1N", "wiring"]
    assert rows["wiring"] == pytest.approx([276.0, 276.0])
    assert rows["M1P"] == pytest.approx([17.5, 17.5])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(net_capacitance.NetlistError, match="cannot read"):
        net_capacitance.capacitors(tmp_path / "absent.spice")
    assert net_capacitance.main(["drawn", str(tmp_path / "absent.spice")]) == 1


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("0.25p", "lots"), "not a capacitance"),
    (NETLIST.replace("Cw4 xs1_tail VSS 0.25p", "Cw4 xs1_tail VSS"), "no value"),
    (NETLIST.replace(".subckt", "*"), "no .subckt"),
    (".subckt fixgain A B\nR1 A B 1\n.ends\n", "no capacitors"),
    ("\x00\x01garbage\n", "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(net_capacitance.NetlistError, match=message):
        net_capacitance.capacitors(write(tmp_path, text))


def test_net_without_capacitance_fails(tmp_path):
    found = net_capacitance.capacitors(write(tmp_path, NETLIST))
    with pytest.raises(net_capacitance.NetlistError, match="M2P"):
        net_capacitance.net_farads(found, "M2P")


def test_configuration_copy_needs_its_layout_line_once(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring_configs, "ROOT", tmp_path)
    text = (ROOT / wiring_configs.CONFIG).read_text()
    wiring_configs.copy(text, "build/gds/other.gds", "copy.toml")
    copied = (tmp_path / "copy.toml").read_text()
    assert 'layout = "build/gds/other.gds"' in copied and wiring_configs.LAYOUT not in copied
    for broken in (text.replace(wiring_configs.LAYOUT, ""), text + wiring_configs.LAYOUT + "\n"):
        with pytest.raises(wiring_configs.ConfigError, match="once"):
            wiring_configs.copy(broken, "build/gds/other.gds", "copy.toml")


def test_fill_metal_copy_gives_the_tiles_a_dc_path(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring_configs, "ROOT", tmp_path)
    text = (ROOT / wiring_configs.CONFIG).read_text()
    wiring_configs.copy(text, "build/gds/other.gds", "copy.toml", wiring_configs.FLOATING)
    copied = (tmp_path / "copy.toml").read_text()
    assert "rshunt=1e12" in copied and wiring_configs.OPTIONS not in copied
    with pytest.raises(wiring_configs.ConfigError, match="once"):
        wiring_configs.copy(text.replace(wiring_configs.OPTIONS, ""), "build/gds/other.gds", "copy.toml",
                            wiring_configs.FLOATING)


def test_metal_fill_moves_only_from_a_filled_layout(tmp_path, monkeypatch):
    monkeypatch.setattr(wiring_configs, "ROOT", tmp_path)
    with pytest.raises(wiring_configs.ConfigError, match="cannot read"):
        wiring_configs.fill_as_metal("absent.gds", "out.gds")


def test_drawn_layout_has_no_metal_fill_to_move():
    with pytest.raises(wiring_configs.ConfigError, match="no metal fill"):
        wiring_configs.fill_as_metal(wiring_configs.DRAWN, "build/wiring/unused.gds")
