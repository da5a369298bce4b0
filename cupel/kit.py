"""Access to the IHP SG13G2 kit: PCell library and layer table."""

import contextlib
import io
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"
DBU = 0.001


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds the kits")
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported; cupel draws for {KIT} only")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"kit '{kit}' is not installed under PDK_ROOT ({root})")
    return path


def klayout_tech(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "klayout"
    if not path.is_dir():
        raise KitError(f"kit '{kit}' has no KLayout folder at {path}")
    return path


@lru_cache(maxsize=None)
def layer_table(kit=KIT):
    """Map 'Name.purpose' to (layer, datatype), read from the kit's KLayout layer properties."""
    path = klayout_tech(kit) / "tech" / f"{TECHNOLOGY}.lyp"
    if not path.is_file():
        raise KitError(f"kit '{kit}' has no layer properties file at {path}")
    table = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        match = re.match(r"\s*(\d+)/(\d+)", source)
        if match:
            table[name.strip()] = (int(match.group(1)), int(match.group(2)))
    if "Activ.drawing" not in table or "Metal1.drawing" not in table:
        raise KitError(f"layer properties file {path} does not hold the base layers")
    return table


def layer(layout, name):
    """Layer index in layout for a kit layer name such as 'Metal1.drawing'."""
    table = layer_table()
    if name not in table:
        raise KitError(f"layer '{name}' is not in the kit's layer table")
    number, datatype = table[name]
    return layout.layer(number, datatype)


_loaded = False


def load_pcells(kit=KIT):
    """Register the kit's SG13_dev PCell library with klayout.db."""
    global _loaded
    base = klayout_tech(kit) / "python"
    if _loaded:
        return
    for folder in (base, base / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise KitError(f"kit '{kit}' lacks the PCell folder {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # The kit's library prints its banner and errors on stdout
    with contextlib.redirect_stdout(io.StringIO()):
        import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"the kit did not register the PCell library {LIBRARY}")
    _loaded = True


def new_layout():
    load_pcells()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = TECHNOLOGY
    return layout


def _microns(value):
    text = str(value).strip()
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)\s*([munp]?)", text)
    if not match:
        raise KitError(f"cannot read '{value}' as a length")
    scale = {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


def pcell(layout, name, **params):
    """Place-ready variant of a kit PCell; fails where the kit would draw a broken device."""
    load_pcells()
    library = db.Library.library_by_name(LIBRARY)
    declaration = library.layout().pcell_declaration(name)
    if declaration is None:
        raise KitError(f"the kit has no PCell '{name}'")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    unknown = sorted(set(params) - set(defaults))
    if unknown:
        raise KitError(f"PCell '{name}' has no parameter {', '.join(unknown)}")

    # Lengths below the kit's own minimum are drawn anyway, so we stop them here
    for key, least in (("w", "Wmin"), ("l", "Lmin")):
        if key in params and least in defaults:
            value = _microns(params[key])
            minimum = _microns(defaults[least])
            if value < minimum - 1e-9:
                raise KitError(f"PCell '{name}' rejects {key}={params[key]}: below the kit's {least} of {defaults[least]}")
    if "ng" in params:
        try:
            fingers = int(params["ng"])
        except (TypeError, ValueError):
            raise KitError(f"PCell '{name}' rejects ng={params['ng']!r}: not a whole number") from None
        if fingers < 1:
            raise KitError(f"PCell '{name}' rejects ng={fingers}: needs at least one finger")
        if name in ("nmos", "pmos") and "w" in params:
            finger = _microns(params["w"]) / fingers
            if abs(finger * 100 - round(finger * 100)) > 1e-6:
                raise KitError(f"PCell '{name}' rejects a finger width of {finger:g} um: not on the 10 nm grid")

    text = {key: (str(value) if not isinstance(value, int) else value) for key, value in params.items()}
    with contextlib.redirect_stdout(io.StringIO()) as output:
        cell = layout.create_cell(name, LIBRARY, text)
    if cell is None or cell.bbox().empty():
        message = output.getvalue().strip().splitlines()
        reason = message[-1] if message else "empty cell"
        raise KitError(f"PCell '{name}' rejected {params}: {reason}")
    return cell
