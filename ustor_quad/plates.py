from . import kit
from .lines import EPSILON0, Strip, line_parameters
from .stack import load_stack

FRINGE_REFERENCE_UM = 10.0

_TERMS: dict[str, tuple[float, float]] = {}


def plate_terms(layer: str) -> tuple[float, float]:
    """Capacitance of a plate to the Metal1 ground per area (F/m2) and its fringe per edge length (F/m)."""
    if layer not in _TERMS:
        stack = load_stack()
        ground = stack.conductor(kit.METAL1.name)
        metal = stack.conductor(layer)
        height = (metal.bottom_um - ground.top_um) * 1e-6
        plate = EPSILON0 * stack.permittivity_between(ground.top_um, metal.bottom_um) / height
        line = line_parameters((Strip(layer, FRINGE_REFERENCE_UM),))
        fringe = (float(line.capacitance[0, 0]) - plate * FRINGE_REFERENCE_UM * 1e-6) / 2
        _TERMS[layer] = (plate, max(fringe, 0.0))
    return _TERMS[layer]


def plate_capacitance(layer: str, area_um2: float, perimeter_um: float) -> float:
    """Capacitance to the Metal1 ground of a plate off the ground net, as the extraction counts it."""
    if area_um2 <= 0 or perimeter_um <= 0:
        raise ValueError(f"a {layer} plate of {area_um2} um2 and {perimeter_um} um of edge")
    plate, fringe = plate_terms(layer)
    return plate * area_um2 * 1e-12 + fringe * perimeter_um * 1e-6


def box_capacitance(layer: str, width_um: float, length_um: float) -> float:
    return plate_capacitance(layer, width_um * length_um, 2 * (width_um + length_um))
