import importlib.util
import os
import subprocess
import sys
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


@pytest.fixture
def patched_layout(tmp_path):
    """Apply a fault patch to a copy of cells/<name>/layout.py and draw it; returns the GDS path."""
    def draw(name, patch):
        script = tmp_path / "cells" / name / "layout.py"
        script.parent.mkdir(parents=True)
        script.write_text((ROOT / "cells" / name / "layout.py").read_text())
        patched = subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / patch)], cwd=tmp_path,
                                 capture_output=True, text=True)
        assert patched.returncode == 0, patched.stderr
        gds = tmp_path / f"{name}.gds"
        drawn = subprocess.run([sys.executable, str(script), str(gds)], capture_output=True, text=True,
                               env=dict(os.environ, PYTHONPATH=str(ROOT)))
        assert drawn.returncode == 0, drawn.stderr
        return gds
    return draw
