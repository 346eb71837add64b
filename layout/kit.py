"""The kit's PCells and layers for the layout scripts, through the plain klayout module."""

import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"


class KitError(RuntimeError):
    """The kit or one of its PCells could not be loaded."""


def _load_pcells():
    # The PCell library imports pya; the klayout module serves in its place.
    python = KLAYOUT / "python"
    if not python.is_dir():
        raise KitError(f"{python}: the kit's KLayout library is missing (is PDK_ROOT set?)")
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    sys.modules.setdefault("pya", db)

    # The library writes each PCell module, preprocessed, to the temporary folder under a fixed
    # name and removes it after import, so two scripts that load it at once take each other's
    # files. Each script gets a temporary folder of its own.
    tempfile.tempdir = tempfile.mkdtemp(prefix="colqdac_pcells_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
    finally:
        os.rmdir(tempfile.tempdir)
        tempfile.tempdir = None

    if db.Library.library_by_name("SG13_dev") is None:
        raise KitError("the kit's PCell library SG13_dev did not register")


_load_pcells()

# GDS layer and datatype of the kit's drawing, pin and text purposes
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "nSD": 7, "Metal1": 8, "pSD": 14, "Via1": 19,
    "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "NWell": 31, "PolyRes": 128, "RES": 24, "EXTBlock": 111,
    "MIM": 36, "Vmim": 129,
}
PURPOSES = {"drawing": 0, "pin": 2, "text": 25}


def new_layout():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    return layout


def layer(layout, name, purpose="drawing"):
    return layout.layer(LAYERS[name], PURPOSES[purpose])


def pcell(layout, device, **params):
    """A cell of the kit's PCell `device` with its parameters given as strings, as the library expects."""
    cell = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None or cell.bbox().empty():
        raise KitError(f"the PCell {device} {params} drew nothing")
    return cell


def um(value):
    """Microns to database units of a new layout (1 nm)."""
    return int(round(value * 1000))
