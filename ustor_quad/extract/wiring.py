import math
from dataclasses import dataclass, field
from typing import Any

import klayout.db as db

from .. import kit, plates
from ..lines import EPSILON0, MU0, skin_sheet
from ..stack import Stack
from .devices import TRANS, Device
from .layout import LUMP_LAYERS, VIAS, ExtractionError, _boxes, _kind, GdsCell, _um
from .lines import Conductors, Piece, join_touching, settle
from .nets import Circuit, Element, Key

GMD_FACTOR = 0.2235  # geometric mean distance of a rectangle over the sum of its sides
STACK_LAYERS = (kit.METAL3, kit.METAL4, kit.METAL5, kit.TOPMETAL1)  # landings a via stack passes through
ShapeKey = tuple[str, tuple[int, int, int, int]]


# INDUCTANCE
def bar_inductance(length_um: float, width_um: float, thickness_um: float) -> float:
    """Partial self-inductance (H) of a straight bar of rectangular section, with its current at the surface."""
    if min(length_um, width_um, thickness_um) <= 0:
        raise ValueError(f"a bar {length_um} by {width_um} by {thickness_um} um")
    length = length_um * 1e-6
    side = (width_um + thickness_um) * 1e-6
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / side) + 0.5 + GMD_FACTOR * side / length)


def via_stack_inductance(height_um: float, width_um: float, length_um: float) -> float:
    """Partial self-inductance (H) of a via stack, as a round tube of its height.

    The tube's radius has the geometric mean distance of the stack's footprint. The expression is exact for
    a tube of any length, so it holds for a stack lower than it is wide.
    """
    if min(height_um, width_um, length_um) <= 0:
        raise ValueError(f"a via stack {height_um} um high on {width_um} by {length_um} um")
    height = height_um * 1e-6
    radius = GMD_FACTOR * (width_um + length_um) * 1e-6
    return MU0 / (2 * math.pi) * (height * math.asinh(height / radius) - math.hypot(height, radius) + radius)


# LUMPS
@dataclass
class Wiring:
    """What the first reading found: the lumps on a transistor's collector or base net and the Metal1
    ground, with the transistors' outlines."""
    device_shapes: set[ShapeKey] = field(default_factory=set)
    ground_shapes: set[ShapeKey] = field(default_factory=set)
    outlines: Any = field(default_factory=db.Region)


@dataclass
class Hop:
    """The cuts of one via layer between two pieces."""
    cut: kit.Layer
    lower: Piece
    upper: Piece
    box: Any
    count: int


def shape_key(layer: kit.Layer, polygon: Any) -> ShapeKey:
    box = polygon.bbox()
    return (layer.name, (box.left, box.bottom, box.right, box.top))


def mark_lines(conductors: Conductors, wiring: Wiring | None) -> None:
    """Pieces of the line layers on a transistor's net are its wiring too (the landing of a via stack)."""
    if wiring is None:
        return
    for piece in conductors.pieces:
        if shape_key(piece.layer, piece.polygon) in wiring.device_shapes:
            piece.role = "wiring"


def add_lumps(source: GdsCell, conductors: Conductors, wiring: Wiring | None = None) -> None:
    for layer in LUMP_LAYERS:
        for polygon in source.region(layer).each():
            key = shape_key(layer, polygon)
            if wiring is None or layer == kit.MIM:
                conductors.add(layer, polygon, "lump")
            elif key in wiring.device_shapes:
                for box in _boxes(polygon, layer):
                    conductors.add(layer, db.Polygon(box), _kind(box, layer), "wiring")
            elif key in wiring.ground_shapes:
                shape = db.Region(polygon)
                for part in (shape & wiring.outlines).each():
                    for box in _boxes(part, layer):
                        conductors.add(layer, db.Polygon(box), _kind(box, layer), "mesh")
                for part in (shape - wiring.outlines).each():
                    for box in _boxes(part, layer):
                        conductors.add(layer, db.Polygon(box), "lump", "plane")
            else:
                conductors.add(layer, polygon, "lump")
    if wiring is None:
        return

    # a squat piece of a strap or of the emitter metal joined along one axis is a run along it
    for layer in LUMP_LAYERS:
        parts = [piece for piece in conductors.on(layer) if piece.role in ("wiring", "mesh", "plane")]
        settle(parts, layer, db.Region())
        for first in range(len(parts)):
            for second in range(first + 1, len(parts)):
                join_touching(conductors, parts[first], parts[second])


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
def connect_vias(source: GdsCell, conductors: Conductors) -> list[Hop]:
    """Join the pieces that vias connect; a via on a transistor's wiring is kept as a hop instead."""
    hops = []
    for cut, below, above in VIAS:
        cuts = source.region(cut)
        if cuts.is_empty():
            continue
        clusters = cuts.sized(round(0.6 / kit.DBU_UM)).merged()
        for cluster in clusters.each():
            groups: dict[tuple[int, int], Any] = {}
            counts: dict[tuple[int, int], int] = {}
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
                counts[pair] = counts.get(pair, 0) + 1
            for (lower_index, upper_index), box in groups.items():
                lower, upper = conductors.pieces[lower_index], conductors.pieces[upper_index]
                if "wiring" in (lower.role, upper.role):
                    hops.append(Hop(cut, lower, upper, box, counts[(lower_index, upper_index)]))
                    continue
                x, y = _um(box.center().x), _um(box.center().y)
                conductors.nodes.join(conductors.key(lower, x, y), conductors.key(upper, x, y))
    return hops


def via_stacks(hops: list[Hop], conductors: Conductors, labels: dict[str, list[Key]], devices: list[Device],
               stack: Stack, circuit: Circuit) -> None:
    """Each chain of hops through landings that carry nothing else becomes one element from its bottom
    metal to its top metal; the landings join the bottom node."""
    tied = {key[0] for keys in labels.values() for key in keys} | {node[0] for d in devices for node in d.nodes}
    above: dict[int, list[Hop]] = {}
    below: dict[int, list[Hop]] = {}
    for hop in hops:
        above.setdefault(hop.lower.index, []).append(hop)
        below.setdefault(hop.upper.index, []).append(hop)

    def passes(piece: Piece) -> bool:
        return (piece.layer in STACK_LAYERS and not piece.is_run and piece.index not in tied
                and len(below.get(piece.index, [])) == 1 and len(above.get(piece.index, [])) == 1)

    starts = [hop for hop in hops if not passes(hop.lower)]
    for number, first in enumerate(starts):
        chain = [first]
        while passes(chain[-1].upper):
            chain.append(above[chain[-1].upper.index][0])
        bottom, top = chain[0].lower, chain[-1].upper
        landings = [hop.upper for hop in chain[:-1]]
        ohms = sum(stack.via(hop.cut.name).ohm / hop.count for hop in chain)
        height = stack.conductor(top.layer.name).bottom_um - stack.conductor(bottom.layer.name).top_um
        narrowest = min(chain, key=lambda hop: hop.box.area())
        inductance = via_stack_inductance(height, _um(narrowest.box.width()), _um(narrowest.box.height()))
        x_low, y_low = _um(chain[0].box.center().x), _um(chain[0].box.center().y)
        x_high, y_high = _um(chain[-1].box.center().x), _um(chain[-1].box.center().y)
        low = conductors.key(bottom, x_low, y_low)
        for landing in landings:
            conductors.nodes.join(conductors.key(landing, x_low, y_low), low)
        name = f"Rv{number}"
        circuit.elements.append(Element(name, "R", low, conductors.key(top, x_high, y_high), ohms))
        circuit.inductors.append((name, inductance))


# EMITTER METAL
def mesh_bars(piece: Piece, conductors: Conductors, stack: Stack, circuit: Circuit) -> None:
    """A run of the emitter metal as bars between its nodes, each with its own partial self-inductance."""
    metal = stack.conductor(piece.layer.name)
    sheet = skin_sheet(stack, piece.layer.name)
    warmer = skin_sheet(stack, piece.layer.name, temperature_c=kit.METAL_TNOM_C + 1.0)
    ordered = sorted(piece.positions)
    for section, (start, end) in enumerate(zip(ordered, ordered[1:])):
        length = end - start
        name = f"Rm{piece.index}_{section}"
        circuit.elements.append(Element(name, "R", conductors.node(piece, start), conductors.node(piece, end),
                                        sheet * length / piece.width_um, (warmer - sheet) / sheet))
        circuit.inductors.append((name, bar_inductance(length, piece.width_um, metal.thickness_um)))


def is_inside(piece: Piece, outlines: Any) -> bool:
    return bool((db.Region(piece.polygon) - outlines).is_empty())


def outlines_of(source: GdsCell) -> Any:
    return source.region(TRANS)
