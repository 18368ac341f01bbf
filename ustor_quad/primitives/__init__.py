from .broadside import BroadsidePair
from .emitter_array import EmitterArray
from .guard_ring import GuardRing
from .mim import MimBank
from .microstrip import Microstrip
from .nmos_mirror import NmosMirror
from .resistor import PolyResistor

__all__ = ["BroadsidePair", "EmitterArray", "GuardRing", "MimBank", "Microstrip", "NmosMirror", "PolyResistor"]
