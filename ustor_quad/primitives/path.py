import math

Point = tuple[float, float]


def path_length(points: tuple[Point, ...]) -> float:
    return sum(math.dist(a, b) for a, b in zip(points, points[1:]))


def is_manhattan(points: tuple[Point, ...]) -> bool:
    return all(a[0] == b[0] or a[1] == b[1] for a, b in zip(points, points[1:]))


def shifted(points: tuple[Point, ...], x: float, y: float) -> list[Point]:
    return [(px + x, py + y) for px, py in points]
