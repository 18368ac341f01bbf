from typing import Any

import klayout.db as db

from .. import kit, plates
from ..lines import EPSILON0
from ..stack import Stack
from .layout import LUMP_LAYERS, VIAS, ExtractionError, _Layout, _um
from .lines import Conductors, Piece


# LUMPS
def add_lumps(source: _Layout, conductors: Conductors) -> None:
    for layer in LUMP_LAYERS:
        for polygon in source.region(layer).each():
            conductors.add(layer, polygon, "lump")


def capacitance_to_ground(piece: Piece, stack: Stack) -> float:
    """Capacitance of a lump or a plate of a line layer, to Metal1 or, for Metal1 itself, to the substrate."""
    area = float(piece.polygon.area()) * kit.DBU_UM ** 2 * 1e-12
    perimeter = float(piece.polygon.perimeter()) * kit.DBU_UM * 1e-6
    if piece.layer == kit.METAL1:
        metal = stack.conductor(kit.METAL1.name)
        permittivity = stack.permittivity_between(0.0, metal.bottom_um)
        return EPSILON0 * permittivity * area / (metal.bottom_um * 1e-6)
    return plates.plate_capacitance(piece.layer.name, area * 1e12, perimeter * 1e6)


# VIAS
def connect_vias(source: _Layout, conductors: Conductors) -> None:
    for cut, below, above in VIAS:
        cuts = source.region(cut)
        if cuts.is_empty():
            continue
        clusters = cuts.sized(round(0.6 / kit.DBU_UM)).merged()
        for cluster in clusters.each():
            groups: dict[tuple[int, int], Any] = {}
            for polygon in (cuts & db.Region(cluster)).each():
                center = polygon.bbox().center()
                x, y = _um(center.x), _um(center.y)
                lower = conductors.at(below, x, y)
                upper = conductors.at(above, x, y)
                if lower is None or upper is None:
                    raise ExtractionError(f"{cut.name} at ({x:.2f}, {y:.2f}) um does not land on "
                                          f"{below.name} and {above.name}")
                pair = (lower.index, upper.index)
                groups[pair] = groups[pair] + polygon.bbox() if pair in groups else polygon.bbox()
            for (lower_index, upper_index), box in groups.items():
                x, y = _um(box.center().x), _um(box.center().y)
                conductors.nodes.join(conductors.key(conductors.pieces[lower_index], x, y),
                                      conductors.key(conductors.pieces[upper_index], x, y))
