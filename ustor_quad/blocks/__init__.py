from ..generator import Generator
from .quad_hybrid import QuadHybrid


def registry() -> list[Generator]:
    return [QuadHybrid()]


__all__ = ["QuadHybrid", "registry"]
