from __future__ import annotations

from pathlib import Path
from typing import TYPE_CHECKING, Any

# klayout.db comes from the klayout binary (klayout -zz -r), never from the venv
import klayout.db as db

from . import kit

if TYPE_CHECKING:
    from .generator import Generator

Point = tuple[float, float]


def _dbu(value_um: float) -> int:
    return int(round(value_um / kit.DBU_UM))


class Canvas:
    def __init__(self, layout: Any, cell: Any) -> None:
        self.layout = layout
        self.cell = cell

    @classmethod
    def new(cls, name: str) -> "Canvas":
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = kit.DBU_UM
        return cls(layout, layout.create_cell(name))

    def child(self, name: str) -> "Canvas":
        return Canvas(self.layout, self.layout.create_cell(name))

    def index(self, layer: kit.Layer) -> int:
        return int(self.layout.layer(layer.number, layer.datatype))

    # SHAPES
    @staticmethod
    def box(x1: float, y1: float, x2: float, y2: float) -> Any:
        """A database box from corners in um, in either order."""
        return db.Box(_dbu(min(x1, x2)), _dbu(min(y1, y2)), _dbu(max(x1, x2)), _dbu(max(y1, y2)))

    def rect(self, layer: kit.Layer, x1: float, y1: float, x2: float, y2: float) -> None:
        self.cell.shapes(self.index(layer)).insert(self.box(x1, y1, x2, y2))

    def polygon(self, layer: kit.Layer, points: list[Point]) -> None:
        poly = db.Polygon([db.Point(_dbu(x), _dbu(y)) for x, y in points])
        self.cell.shapes(self.index(layer)).insert(poly)

    def path(self, layer: kit.Layer, points: list[Point], width: float) -> None:
        """Manhattan path with square ends flush at the first and last point."""
        path = db.Path([db.Point(_dbu(x), _dbu(y)) for x, y in points], _dbu(width))
        region = db.Region(path.polygon())
        region.merge()
        self.cell.shapes(self.index(layer)).insert(region)

    def rect_minus_path(self, layer: kit.Layer, box: tuple[float, float, float, float],
                        points: list[Point], width: float) -> None:
        region = db.Region(db.Box(_dbu(box[0]), _dbu(box[1]), _dbu(box[2]), _dbu(box[3])))
        cut = db.Path([db.Point(_dbu(x), _dbu(y)) for x, y in points], _dbu(width))
        self.cell.shapes(self.index(layer)).insert(region - db.Region(cut.polygon()))

    def region(self, layer: kit.Layer, region: Any) -> None:
        self.cell.shapes(self.index(layer)).insert(region)

    def label(self, layer: kit.Layer, text: str, x: float, y: float) -> None:
        self.cell.shapes(self.index(layer.text())).insert(db.Text(text, db.Trans(_dbu(x), _dbu(y))))

    def pin(self, layer: kit.Layer, text: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.rect(layer, x1, y1, x2, y2)
        self.rect(layer.pin(), x1, y1, x2, y2)
        self.label(layer, text, (x1 + x2) / 2, (y1 + y2) / 2)

    # VIAS
    def via_array(self, rule: kit.ViaRule, x1: float, y1: float, x2: float, y2: float) -> int:
        """Fill a rectangle with cuts; both metals are drawn over it. Returns the number of cuts."""
        enclosure = max(rule.enclosure_below, rule.enclosure_above)
        pitch = rule.size + rule.space
        usable_x = (x2 - x1) - 2 * enclosure
        usable_y = (y2 - y1) - 2 * enclosure
        columns = int((usable_x + rule.space) / pitch + 1e-9)
        rows = int((usable_y + rule.space) / pitch + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"{rule.cut.name}: {x2 - x1:.3f} x {y2 - y1:.3f} um holds no cut")
        span_x = columns * pitch - rule.space
        span_y = rows * pitch - rule.space
        start_x = kit.snap(x1 + (x2 - x1 - span_x) / 2)
        start_y = kit.snap(y1 + (y2 - y1 - span_y) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = start_x + column * pitch
                cy = start_y + row * pitch
                self.rect(rule.cut, cx, cy, cx + rule.size, cy + rule.size)
        self.rect(rule.below, x1, y1, x2, y2)
        self.rect(rule.above, x1, y1, x2, y2)
        return columns * rows

    def via_stack(self, bottom: kit.Layer, top: kit.Layer, x1: float, y1: float, x2: float, y2: float) -> None:
        names = [layer.name for layer in kit.METALS]
        low, high = names.index(bottom.name), names.index(top.name)
        if low >= high:
            raise ValueError(f"via stack from {bottom.name} to {top.name}")
        for rule in kit.VIA_RULES:
            if low <= names.index(rule.below.name) < high:
                self.via_array(rule, x1, y1, x2, y2)

    # INSTANCES
    def place(self, child: "Canvas", x: float, y: float, rotation: int = 0, mirror: bool = False) -> None:
        trans = db.Trans(rotation // 90, mirror, _dbu(x), _dbu(y))
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    def pcell(self, name: str, params: dict[str, Any]) -> "Canvas":
        import pya

        library = pya.Library.library_by_name("SG13_dev")
        if library is None:
            raise RuntimeError("the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        return Canvas(self.layout, cell)

    def move_to_origin(self) -> None:
        """Shift the cell so that its bounding box starts at (0, 0), as LEF expects."""
        box = self.cell.bbox()
        self.cell.transform(db.Trans(-box.left, -box.bottom))

    def bbox_um(self) -> tuple[float, float, float, float]:
        box = self.cell.bbox()
        return (box.left * kit.DBU_UM, box.bottom * kit.DBU_UM, box.right * kit.DBU_UM, box.top * kit.DBU_UM)


def write_cell(generator: "Generator", gds: Path, lef: Path) -> Canvas:
    """Draw the generator's cell with its origin at the lower left and write its GDS and LEF."""
    from .generator import lef_from_cell

    canvas = Canvas.new(generator.cell_name)
    generator.draw(canvas)
    canvas.move_to_origin()
    gds.parent.mkdir(parents=True, exist_ok=True)
    lef.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(gds))
    lef.write_text(lef_from_cell(canvas, generator.pin_layers(), {}))
    return canvas
