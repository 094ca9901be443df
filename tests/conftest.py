import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

needs_kit = pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="PDK_ROOT is not set")
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# DRAWN CELLS
def draw(tmp_path_factory, cell):
    """Run layout/CELL.py into a folder of its own and return the layout that it wrote."""
    root = Path(__file__).resolve().parent.parent
    gds = tmp_path_factory.mktemp("layout") / f"{cell}.gds"
    subprocess.run([sys.executable, str(root / "layout" / f"{cell}.py"), str(gds)], check=True, cwd=root)
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def pin_labels(layout, cell):
    """Each label of a cell by name, as (metal, x, y) in um, failing on a label off a label layer."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.cell(cell).shapes(index).each(db.Shapes.STexts):
            assert info.datatype == 5, shape.text.string
            found.setdefault(shape.text.string, []).append(((info.layer, 20), shape.text.x / 1000, shape.text.y / 1000))
    return found
