import klayout.db as db
import pytest

from cupel import kit, testcell

PORTS = {
    "ring_sub_test": {"D", "G", "S", "VSS"},
    "ring_nwell_test": {"D", "G", "S", "VDD"},
    "pair_id_test": {"D1", "D2", "G1", "G2", "S", "VSS"},
    "pair_cc_test": {"D1", "D2", "G1", "G2", "S", "VSS"},
    "quad_test": {"OUTN", "OUTP", "GP", "GN", "GR", "TAIL", "VSS"},
    "mirror_test": {"IN", "OUT", "VSS"},
    "resarray_test": {"A1", "A2", "B1", "B2", "VSS"},
    "caparray_test": {"TA", "BA", "TB", "BB", "VSS"},
}
CELLS = list(PORTS)


def position(shape, trans):
    return trans * db.Point(shape.text.x, shape.text.y)


def each_shape(cell, index):
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        yield iterator.shape(), iterator.trans()
        iterator.next()


def port_labels(layout, cell):
    """(name, metal, purpose, point) for every text on a kit .pin or .text layer, in top cell coordinates."""
    names = {number: name for name, number in kit.layer_table().items()}
    labels = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal, _, purpose = names.get((info.layer, info.datatype), "").partition(".")
        if purpose not in ("pin", "text"):
            continue
        for shape, trans in each_shape(cell, index):
            if shape.is_text():
                labels.append((shape.text_string, metal, purpose, position(shape, trans)))
    return labels


def snapshot(layout, cell):
    counts = {}
    texts = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape, trans in each_shape(cell, index):
            key = (info.layer, info.datatype)
            counts[key] = counts.get(key, 0) + 1
            if shape.is_text():
                point = position(shape, trans)
                texts.add((key, shape.text_string, point.x, point.y))
    return {
        "cells": sorted(item.name for item in layout.each_cell()),
        "counts": counts,
        "bbox": cell.bbox(),
        "texts": texts,
    }


@pytest.mark.parametrize("name", CELLS)
def test_cell_builds(build_cell, name):
    top = build_cell(name)
    assert top.name == name
    assert not top.bbox().empty()


@pytest.mark.parametrize("name", CELLS)
def test_port_names(layout, build_cell, name):
    top = build_cell(name)
    labels = port_labels(layout, top)
    for purpose in ("pin", "text"):
        assert {label for label, _, kind, _ in labels if kind == purpose} == PORTS[name]


@pytest.mark.parametrize("name", CELLS)
def test_labels_sit_on_their_metal(layout, flat, build_cell, name):
    top = build_cell(name)
    labels = port_labels(layout, top)
    assert labels
    for label, metal, purpose, point in labels:
        drawn = flat(top, f"{metal}.drawing")
        assert any(polygon.inside(point) for polygon in drawn.each()), f"{label} on {metal}.{purpose}"


@pytest.mark.parametrize("name", CELLS)
def test_pins_lie_on_metal(layout, flat, build_cell, name):
    top = build_cell(name)
    metals = {metal for _, metal, _, _ in port_labels(layout, top)}
    for metal in metals:
        assert (flat(top, f"{metal}.pin") - flat(top, f"{metal}.drawing")).is_empty(), metal


@pytest.mark.parametrize("name", CELLS)
def test_ports_on_separate_shapes(layout, flat, build_cell, name):
    top = build_cell(name)
    owners = {}
    for label, metal, _, point in port_labels(layout, top):
        polygons = list(flat(top, f"{metal}.drawing").each())
        hits = [index for index, polygon in enumerate(polygons) if polygon.inside(point)]
        owners.setdefault((metal, tuple(hits)), set()).add(label)
    assert all(len(labels) == 1 for labels in owners.values()), owners


@pytest.mark.parametrize("name", CELLS)
def test_gds_round_trip(layout, build_cell, tmp_path, name):
    top = build_cell(name)
    path = testcell.write(layout, top, tmp_path / f"{name}.gds")

    copy = db.Layout()
    copy.read(str(path))
    original = snapshot(layout, top)
    assert original["counts"] and original["texts"]
    assert copy.dbu == layout.dbu
    assert snapshot(copy, copy.cell(name)) == original
