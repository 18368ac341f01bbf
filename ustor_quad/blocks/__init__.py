from ..generator import Generator
from ..primitives.emitter_array import EmitterArray
from .quad_hybrid import QuadHybrid

# the branch's transistor and one smaller size, signed off on their own
ARRAYS = (EmitterArray(instances=8, name="emitter_array_8"), EmitterArray(instances=4, name="emitter_array_4"))


def registry() -> list[Generator]:
    return [QuadHybrid(), *ARRAYS]


__all__ = ["ARRAYS", "QuadHybrid", "registry"]
