from __future__ import annotations

import math
from typing import TYPE_CHECKING

from .. import kit
from ..generator import require

if TYPE_CHECKING:
    from ..canvas import Canvas

Point = tuple[float, float]


def path_length(points: tuple[Point, ...]) -> float:
    return sum(math.dist(a, b) for a, b in zip(points, points[1:]))


def is_manhattan(points: tuple[Point, ...]) -> bool:
    return all(a[0] == b[0] or a[1] == b[1] for a, b in zip(points, points[1:]))


def shifted(points: tuple[Point, ...], x: float, y: float) -> list[Point]:
    return [(px + x, py + y) for px, py in points]


def standalone_ground(canvas: "Canvas", points: tuple[Point, ...], margin: float, opening: float = 0.0) -> None:
    """Metal1 ground under a stand-alone line, less an opening along the centreline, with the vss pin
    at its lower left corner."""
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    require(max(xs) - min(xs) + 2 * margin <= kit.MAX_SOLID_WIDTH
            or max(ys) - min(ys) + 2 * margin <= kit.MAX_SOLID_WIDTH,
            "the stand-alone ground would need slits; draw the line inside a block")
    require(opening < 2 * margin - 4.0, "the ground opening leaves no ground beside the line")
    box = (min(xs) - margin, min(ys) - margin, max(xs) + margin, max(ys) + margin)
    if opening > 0:
        canvas.rect_minus_path(kit.METAL1, box, list(points), opening)
    else:
        canvas.rect(kit.METAL1, *box)
    canvas.pin(kit.METAL1, "vss", min(xs) - margin, min(ys) - margin, min(xs) - margin + 2.0, min(ys) - margin + 2.0)
