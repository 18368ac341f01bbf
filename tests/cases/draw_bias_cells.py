# klayout -zz -r tests/cases/draw_bias_cells.py -rd root=ROOT -rd out=FOLDER
import json
import sys
from pathlib import Path

root = Path(globals()["root"])
out = Path(globals()["out"])
sys.path.insert(0, str(root))

import klayout.db as db  # noqa: E402

from ustor_quad import kit  # noqa: E402
from ustor_quad.canvas import write_cell  # noqa: E402
from ustor_quad.primitives import GuardRing, NmosMirror  # noqa: E402

cases = [
    NmosMirror(diode_units=2, legs=(("a", 1), ("b", 2)), rows=1, name="mirror_small"),
    NmosMirror(width_um=2.0, length_um=1.0, diode_units=4, legs=(("a", 2), ("b", 4), ("c", 2)), rows=2,
               name="mirror_two_rows"),
    GuardRing(name="ring_p"),
    GuardRing((0.0, 0.0, 6.0, 3.0), 1.5, "ntap", name="ring_n"),
]
summary = {}
for generator in cases:
    canvas = write_cell(generator, out / f"{generator.cell_name}.gds", out / f"{generator.cell_name}.lef")
    pins = {}
    for layer in (kit.METAL1, kit.METAL4):
        for text in db.Texts(canvas.cell.begin_shapes_rec(canvas.index(layer.text()))).each():
            pins[text.string] = layer.name
    gates = db.Region(canvas.cell.begin_shapes_rec(canvas.index(kit.GATPOLY))) & \
        db.Region(canvas.cell.begin_shapes_rec(canvas.index(kit.ACTIV)))
    box = canvas.cell.bbox()
    summary[generator.cell_name] = {"pins": pins, "gates": gates.merged().count(),
                                    "size_um": [box.width() * kit.DBU_UM, box.height() * kit.DBU_UM]}
(out / "summary.json").write_text(json.dumps(summary))
