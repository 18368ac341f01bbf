# Run as: klayout -zz -r scripts/draw.py -rd root=. -rd build=build [-rd cells=a,b]
import sys
from pathlib import Path

root = Path(globals().get("root", ".")).resolve()
sys.path.insert(0, str(root))

from ustor_quad.blocks import registry  # noqa: E402
from ustor_quad.canvas import Canvas  # noqa: E402
from ustor_quad.generator import lef_from_cell  # noqa: E402

build = root / globals().get("build", "build")
wanted = [name for name in globals().get("cells", "").split(",") if name]

for generator in registry():
    if wanted and generator.cell_name not in wanted:
        continue
    canvas = Canvas.new(generator.cell_name)
    generator.draw(canvas)
    canvas.move_to_origin()
    gds = build / "gds" / f"{generator.cell_name}.gds"
    lef = build / "lef" / f"{generator.cell_name}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(gds))
    lef.write_text(lef_from_cell(canvas, generator.pin_layers(), {}))
    print(f"drew {generator.cell_name}: {gds}")
