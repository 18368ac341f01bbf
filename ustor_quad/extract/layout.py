from pathlib import Path
from typing import Any, Iterator

import klayout.db as db

from .. import kit


class ExtractionError(RuntimeError):
    pass


LINE_LAYERS = (kit.TOPMETAL2, kit.TOPMETAL1)
LUMP_LAYERS = (kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5, kit.MIM)
VIAS = (
    (kit.VIA1, kit.METAL1, kit.METAL2),
    (kit.VIA2, kit.METAL2, kit.METAL3),
    (kit.VIA3, kit.METAL3, kit.METAL4),
    (kit.VIA4, kit.METAL4, kit.METAL5),
    (kit.TOPVIA1, kit.METAL5, kit.TOPMETAL1),
    (kit.TOPVIA2, kit.TOPMETAL1, kit.TOPMETAL2),
    (kit.VMIM, kit.MIM, kit.TOPMETAL1),
)
RUN_ASPECT = 2.0  # a rectangle this many times longer than wide is a line


def _um(value: int) -> float:
    return value * kit.DBU_UM


# GDS
class GdsCell:
    """One cell of a GDS file, flattened on reading; the extraction and the layout check both read through it."""

    def __init__(self, gds: Path, cell_name: str) -> None:
        if not gds.is_file():
            raise ExtractionError(f"no layout {gds}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise ExtractionError(f"cannot read {gds}: {error}") from error
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise ExtractionError(f"{gds} has no cell {cell_name}")
        self.cell = cell

    def region(self, layer: kit.Layer) -> Any:
        index = self.layout.find_layer(layer.number, layer.datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def _shapes(self, layer: kit.Layer) -> Iterator[tuple[Any, Any]]:
        """Each shape of the layer in the flattened cell, with the transformation that places it."""
        index = self.layout.find_layer(layer.number, layer.datatype)
        if index is None:
            return
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            yield iterator.shape(), iterator.trans()
            iterator.next()

    def outlines(self, layer: kit.Layer) -> list[Any]:
        """Bounding boxes of the layer's shapes one by one, unmerged, as each cell instance drew them."""
        found = [shape.bbox().transformed(trans) for shape, trans in self._shapes(layer) if not shape.is_text()]
        return sorted(found, key=lambda box: (box.left, box.bottom))

    def labels(self, layer: kit.Layer) -> Any:
        """The layer's texts as a klayout Texts collection."""
        index = self.layout.find_layer(layer.number, layer.datatype)
        if index is None:
            return db.Texts()
        return db.Texts(self.cell.begin_shapes_rec(index))

    def texts(self, layer: kit.Layer) -> list[tuple[str, Any]]:
        found = []
        for shape, trans in self._shapes(layer):
            if shape.is_text():
                text = shape.text.transformed(trans)
                found.append((text.string, db.Point(text.x, text.y)))
        return found


# RECTANGLES
def _boxes(polygon: Any, layer: kit.Layer) -> list[Any]:
    boxes = []
    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not part.is_box():
            raise ExtractionError(f"{layer.name} shape near {part.bbox().center()} is not Manhattan")
        boxes.append(part.bbox())
    return _rejoined(_crossings(_rejoined(boxes)))


def _crossings(boxes: list[Any]) -> list[Any]:
    """A wide box that a line of the same width enters at its top and leaves at its bottom is cut
    along that line's edges.

    The horizontal decomposition puts the crossing of a vertical line and a branch to its side into the
    branch's box, so the line would lose the branch's width from its length. Cut out, the crossing is
    rejoined to the line.
    """
    result = list(boxes)
    for box in boxes:
        if box.width() <= box.height():
            continue
        above = [a for a in boxes if a.bottom == box.top and box.left <= a.left and a.right <= box.right]
        below = [b for b in boxes if b.top == box.bottom and box.left <= b.left and b.right <= box.right]
        through = [a for a in above if any(b.left == a.left and b.right == a.right for b in below)]
        if len(through) != 1:
            continue
        line = through[0]
        result.remove(box)
        for left, right in ((box.left, line.left), (line.left, line.right), (line.right, box.right)):
            if right > left:
                result.append(db.Box(left, box.bottom, right, box.top))
    return result


def _rejoined(boxes: list[Any]) -> list[Any]:
    """Boxes that share their left and right edges and touch are joined again.

    The horizontal decomposition cuts a shape at the height of every corner it has, so a vertical
    line is chopped wherever a branch far away starts or ends; rejoined, it stays one run.
    """
    joined: list[Any] = []
    for box in sorted(boxes, key=lambda b: (b.left, b.right, b.bottom)):
        last = joined[-1] if joined else None
        if last is not None and last.left == box.left and last.right == box.right and last.top == box.bottom:
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return joined


def _kind(box: Any, layer: kit.Layer) -> str:
    if _um(min(box.width(), box.height())) < kit.MIN_WIDTH[layer.name]:
        return "plate"
    if box.width() >= RUN_ASPECT * box.height():
        return "x"
    if box.height() >= RUN_ASPECT * box.width():
        return "y"
    return "plate"


def _touches(first: Any, second: Any) -> str:
    """'x' where two boxes share a vertical edge, 'y' where they share a horizontal one, else ''."""
    if (first.right == second.left or second.right == first.left) and \
            min(first.top, second.top) > max(first.bottom, second.bottom):
        return "x"
    if (first.top == second.bottom or second.top == first.bottom) and \
            min(first.right, second.right) > max(first.left, second.left):
        return "y"
    return ""
