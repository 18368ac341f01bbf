from ..generator import Generator
from ..primitives.emitter_array import EmitterArray
from ..primitives.guard_ring import GuardRing
from ..primitives.nmos_mirror import NmosMirror
from .quad_hybrid import QuadHybrid

# the branch's transistor and one smaller size, signed off on their own; four instances are too short a
# row for two feeds
ARRAYS = (EmitterArray(instances=8, feeds=2, name="emitter_array_8"),
          EmitterArray(instances=4, feeds=1, name="emitter_array_4"))


# the bias block's mirror, and both kinds of ring alone
MIRROR = NmosMirror()
RINGS = (GuardRing(name="guard_ring"), GuardRing(kind="ntap", name="guard_ring_ntap"))


def registry() -> list[Generator]:
    return [QuadHybrid(), *ARRAYS, MIRROR, *RINGS]


__all__ = ["ARRAYS", "MIRROR", "RINGS", "QuadHybrid", "registry"]
