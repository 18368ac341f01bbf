# klayout -zz -r tests/cases/draw_primitives.py -rd root=ROOT -rd out=FOLDER
import json
import sys
from pathlib import Path

root = Path(globals()["root"])
out = Path(globals()["out"])
sys.path.insert(0, str(root))

import klayout.db as db  # noqa: E402

from ustor_quad import kit  # noqa: E402
from ustor_quad.canvas import write_cell  # noqa: E402
from ustor_quad.primitives import BroadsidePair, EmitterArray, MimBank, Microstrip, PolyResistor  # noqa: E402

cases = [
    Microstrip(6.0, ((0.0, 0.0), (40.0, 0.0)), name="ms"),
    BroadsidePair(10.0, 10.0, ((0.0, 0.0), (40.0, 0.0)), name="bp"),
    BroadsidePair(10.0, 10.0, ((0.0, 0.0), (40.0, 0.0)), ground_opening_um=6.0, name="bp_open"),
    MimBank(2, 3, 5.0, 4.0, name="bank"),
    PolyResistor(2.0, 3.0, segments=3, name="res"),
    EmitterArray(instances=4, name="array"),
    EmitterArray(instances=4, collector_side="south", name="array_south"),
]
summary = {}
for generator in cases:
    canvas = write_cell(generator, out / f"{generator.cell_name}.gds", out / f"{generator.cell_name}.lef")
    counts = {}
    for layer in (kit.METAL1, kit.METAL5, kit.TOPMETAL1, kit.TOPMETAL2, kit.MIM, kit.TOPVIA2):
        region = db.Region(canvas.cell.begin_shapes_rec(canvas.index(layer)))
        counts[layer.name] = region.merged().count()
    labels = sorted(t.string for layer in (kit.METAL1, kit.METAL5, kit.TOPMETAL1, kit.TOPMETAL2)
                    for t in db.Texts(canvas.cell.begin_shapes_rec(canvas.index(layer.text()))).each())
    box = canvas.cell.bbox()
    ground_area = db.Region(canvas.cell.begin_shapes_rec(canvas.index(kit.METAL1))).merged().area()
    pins = {}
    for layer in (kit.METAL1, kit.TOPMETAL2):
        for text in db.Texts(canvas.cell.begin_shapes_rec(canvas.index(layer.text()))).each():
            pins[text.string] = [layer.name, text.x * kit.DBU_UM, text.y * kit.DBU_UM]
    instances = [[child.cell.name, child.trans.rot, child.trans.is_mirror()] for child in canvas.cell.each_inst()]
    summary[generator.cell_name] = {"counts": counts, "labels": labels, "ground_um2": ground_area * 1e-6,
                                    "bbox": [box.left, box.bottom, box.right, box.top], "pins": pins,
                                    "instances": instances}
(out / "summary.json").write_text(json.dumps(summary))
