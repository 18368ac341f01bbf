from ..generator import Generator
from ..primitives.emitter_array import EmitterArray
from .quad_hybrid import QuadHybrid

# the branch's transistor and one smaller size, signed off on their own; four instances are too short a
# row for two feeds
ARRAYS = (EmitterArray(instances=8, feeds=2, name="emitter_array_8"),
          EmitterArray(instances=4, feeds=1, name="emitter_array_4"))


def registry() -> list[Generator]:
    return [QuadHybrid(), *ARRAYS]


__all__ = ["ARRAYS", "QuadHybrid", "registry"]
