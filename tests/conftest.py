import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

from cupel import kit

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def layout():
    return kit.new_layout()


@pytest.fixture
def flat(layout):
    """Merged shapes of one kit layer, taken from a cell and everything placed in it."""
    def merged(cell, name):
        return db.Region(cell.begin_shapes_rec(kit.layer(layout, name))).merged()
    return merged


@pytest.fixture
def build_cell(layout):
    """Run the build() of cells/<name>/layout.py into the fresh layout."""
    def build(name):
        path = ROOT / "cells" / name / "layout.py"
        spec = importlib.util.spec_from_file_location(f"cells_{name}_layout", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module.build(layout)
    return build
