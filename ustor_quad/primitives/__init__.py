from .broadside import BroadsidePair
from .mim import MimBank
from .microstrip import Microstrip
from .resistor import PolyResistor

__all__ = ["BroadsidePair", "MimBank", "Microstrip", "PolyResistor"]
