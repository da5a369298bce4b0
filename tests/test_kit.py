import pytest

from cupel import kit

SMALL_LYP = """<?xml version="1.0" encoding="utf-8"?>
<layer-properties>
 <properties><name>Activ.drawing</name><source>1/0@1</source></properties>
 <properties><name>Metal1.drawing</name><source>8/0@1</source></properties>
 <properties><name>Marker.drawing</name><source>250/7@1</source></properties>
</layer-properties>
"""


@pytest.fixture
def local_kit(tmp_path, monkeypatch):
    """Kit tree under tmp_path with nothing but a tech folder, giving the path of its .lyp."""
    tech = tmp_path / kit.KIT / "libs.tech" / "klayout" / "tech"
    tech.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))

    # Clear the cached table before and after, because it is keyed by kit name
    # only and would carry this tree into other tests
    kit.layer_table.cache_clear()
    yield tech / f"{kit.TECHNOLOGY}.lyp"
    kit.layer_table.cache_clear()


# kit root

def test_unset_pdk_root_is_reported(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_pdk_root_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not installed under PDK_ROOT"):
        kit.kit_root()


@pytest.mark.parametrize("step", [kit.kit_root, kit.klayout_tech, kit.layer_table])
def test_unknown_kit_is_refused(step):
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        step("nokit")


def test_pcell_loader_refuses_unknown_kit():
    kit.load_pcells()
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load_pcells("nokit")


# layer table

@pytest.mark.parametrize("name, number", [
    ("Activ.drawing", (1, 0)),
    ("GatPoly.drawing", (5, 0)),
    ("Cont.drawing", (6, 0)),
    ("Metal1.drawing", (8, 0)),
    ("Metal1.pin", (8, 2)),
    ("Metal2.drawing", (10, 0)),
    ("pSD.drawing", (14, 0)),
    ("NWell.drawing", (31, 0)),
])
def test_layer_numbers(name, number):
    assert kit.layer_table()[name] == number


def test_layer_index_carries_kit_numbers(layout):
    info = layout.get_info(kit.layer(layout, "Metal1.pin"))
    assert (info.layer, info.datatype) == (8, 2)


def test_missing_layer_name_raises(layout):
    with pytest.raises(kit.KitError, match="Metal9.drawing"):
        kit.layer(layout, "Metal9.drawing")


def test_table_is_read_from_kit_lyp(local_kit):
    local_kit.write_text(SMALL_LYP)
    assert kit.layer_table() == {"Activ.drawing": (1, 0), "Metal1.drawing": (8, 0), "Marker.drawing": (250, 7)}


def test_lyp_without_base_layers(local_kit):
    local_kit.write_text(SMALL_LYP.replace("Metal1.drawing", "Metal1.fill"))
    with pytest.raises(kit.KitError, match="base layers"):
        kit.layer_table()


def test_kit_without_lyp(local_kit):
    with pytest.raises(kit.KitError, match="no layer properties file"):
        kit.layer_table()


# PCells

def test_pcell_at_kit_minimum(layout):
    cell = kit.pcell(layout, "nmos", w="0.15u", l="0.13u")
    assert not cell.bbox().empty()


@pytest.mark.parametrize("params, message", [
    ({"l": "0.1u"}, "below the kit's Lmin"),
    ({"w": "0.1u"}, "below the kit's Wmin"),
    ({"w": "-1u"}, "below the kit's Wmin"),
    ({"ng": 0}, "at least one finger"),
    ({"ng": "two"}, "not a whole number"),
    ({"w": "1u", "ng": 3}, "not on the 10 nm grid"),
    ({"l": "long"}, "cannot read 'long' as a length"),
])
def test_pcell_rejects_bad_value(layout, params, message):
    with pytest.raises(kit.KitError, match=message):
        kit.pcell(layout, "nmos", **params)


def test_pcell_rejects_unknown_parameter(layout):
    with pytest.raises(kit.KitError, match="has no parameter fingers"):
        kit.pcell(layout, "nmos", fingers=2)


def test_unknown_pcell(layout):
    with pytest.raises(kit.KitError, match="no PCell 'nfet'"):
        kit.pcell(layout, "nfet")
