"""Shared steps of the primitive test-cell scripts."""

import sys
from pathlib import Path

import klayout.db as db

from cupel import kit
from cupel.draw import Painter


def label_ports(layout, cell, ports, names):
    """Label each named port on the metal its box lies on."""
    painter = Painter(layout, cell)
    for net, (metal, shape) in names.items():
        painter.label(metal, net, ports[shape])


def write(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path


def main(build):
    """Run a test-cell builder given as build(layout) -> top cell, writing the GDS named on the command line."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {Path(sys.argv[0]).name} OUTPUT.gds")
    layout = kit.new_layout()
    top = build(layout)
    write(layout, top, sys.argv[1])
