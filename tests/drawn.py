"""Shared pieces of the layout tests: a drawn cell's GDS from its script in layout/, its
shapes by layer, and its port labels, each on one shape of its own metal."""
import pathlib
import subprocess
import sys

import klayout.db as db

LAYOUT = pathlib.Path(__file__).parent.parent / "layout"


def build(tmp_path_factory, cell):
    """The cell drawn by layout/CELL.py into a fresh GDS, read back."""
    gds = tmp_path_factory.mktemp("gds") / f"{cell}.gds"
    subprocess.run([sys.executable, str(LAYOUT / f"{cell}.py"), str(gds)], check=True)
    found = db.Layout()
    found.read(str(gds))
    return found


def region(layout, number):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*number)))


def labels(layout, metals):
    """name: (text layer, position) of every label in the top cell on the text layers of metals"""
    found = {}
    for text_layer in metals:
        for shape in layout.top_cell().shapes(layout.layer(*text_layer)).each():
            found[shape.text.string] = (text_layer, shape.text.trans.disp)
    return found


def ports_on_their_metal(layout, metals):
    """The label names, in order, after checking that each sits on exactly one shape of the
    metal that its text layer names (metals: text layer -> metal layer)."""
    seen = []
    for text_layer, metal in metals.items():
        shapes = region(layout, metal)
        for shape in layout.top_cell().shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            hits = shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count()
            assert hits == 1, f"{shape.text.string}: on {hits} shapes of its metal"
            seen.append(shape.text.string)
    return seen
