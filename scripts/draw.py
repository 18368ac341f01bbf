# Run as: klayout -zz -r scripts/draw.py -rd root=. -rd build=build [-rd cells=a,b] [-rd values=FILE.json]
import dataclasses
import json
import sys
from pathlib import Path

root = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(root))

from ustor_quad.blocks import registry  # noqa: E402
from ustor_quad.canvas import write_cell  # noqa: E402

build = root / globals().get("build", "build")
wanted = [name for name in globals().get("cells", "").split(",") if name]
# studies draw a cell with other values than its defaults: {"quad_hybrid": {"pair_length_um": 260.0}}
values_file = globals().get("values", "")
values = json.loads(Path(values_file).read_text()) if values_file else {}

for generator in registry():
    if wanted and generator.cell_name not in wanted:
        continue
    if generator.cell_name in values:
        generator = dataclasses.replace(generator, **values[generator.cell_name])  # type: ignore[type-var]
    gds = build / "gds" / f"{generator.cell_name}.gds"
    write_cell(generator, gds, build / "lef" / f"{generator.cell_name}.lef")
    print(f"drew {generator.cell_name}: {gds}")
