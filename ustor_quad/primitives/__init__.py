from .broadside import BroadsidePair
from .emitter_array import EmitterArray
from .mim import MimBank
from .microstrip import Microstrip
from .resistor import PolyResistor

__all__ = ["BroadsidePair", "EmitterArray", "MimBank", "Microstrip", "PolyResistor"]
