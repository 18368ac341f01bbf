import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Iterable

import klayout.db as db

from . import kit
from .lines import EPSILON0, Strip, line_parameters, section_count
from .netlist import spice_number
from .plates import plate_capacitance
from .stack import load_stack


class ExtractionError(RuntimeError):
    pass


LINE_LAYERS = (kit.TOPMETAL2, kit.TOPMETAL1)
LUMP_LAYERS = (kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5, kit.MIM)
VIAS = (
    (kit.VIA1, kit.METAL1, kit.METAL2),
    (kit.VIA2, kit.METAL2, kit.METAL3),
    (kit.VIA3, kit.METAL3, kit.METAL4),
    (kit.VIA4, kit.METAL4, kit.METAL5),
    (kit.TOPVIA1, kit.METAL5, kit.TOPMETAL1),
    (kit.TOPVIA2, kit.TOPMETAL1, kit.TOPMETAL2),
    (kit.VMIM, kit.MIM, kit.TOPMETAL1),
)
RPPD_BODY = kit.Layer("PolyRes", 128)
NWELL = kit.Layer("NWell", 31)
UNSUPPORTED = (NWELL, kit.Layer("EmWind", 33), kit.Layer("EmWiHV", 156))
RUN_ASPECT = 2.0       # a rectangle this many times longer than wide is a line
MERGE_UM = 0.5         # connection points closer than this along a line are one node
COUPLED_MIN_UM = 5.0   # shorter broadside overlaps are left as crossings
GROUND_WINDOW_UM = 60.0


def _um(value: int) -> float:
    return value * kit.DBU_UM


def _boxes(polygon: Any, layer: kit.Layer) -> list[Any]:
    boxes = []
    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        if not part.is_box():
            raise ExtractionError(f"{layer.name} shape near {part.bbox().center()} is not Manhattan")
        boxes.append(part.bbox())
    return _rejoined(_crossings(_rejoined(boxes)))


def _crossings(boxes: list[Any]) -> list[Any]:
    """A wide box that a line of the same width enters at its top and leaves at its bottom is cut
    along that line's edges.

    The horizontal decomposition puts the crossing of a vertical line and a branch to its side into the
    branch's box, so the line would lose the branch's width from its length. Cut out, the crossing is
    rejoined to the line.
    """
    result = list(boxes)
    for box in boxes:
        if box.width() <= box.height():
            continue
        above = [a for a in boxes if a.bottom == box.top and box.left <= a.left and a.right <= box.right]
        below = [b for b in boxes if b.top == box.bottom and box.left <= b.left and b.right <= box.right]
        through = [a for a in above if any(b.left == a.left and b.right == a.right for b in below)]
        if len(through) != 1:
            continue
        line = through[0]
        result.remove(box)
        for left, right in ((box.left, line.left), (line.left, line.right), (line.right, box.right)):
            if right > left:
                result.append(db.Box(left, box.bottom, right, box.top))
    return result


def _settle(pieces: list["Piece"], layer: kit.Layer, other_layer: Any) -> None:
    """A squat rectangle joined to its neighbours along one axis only is a run along that axis.

    A short piece of a line between two bends, a feed or a pad is squat and would otherwise be a plate,
    with its inductance lost and its fringe counted all round. Plates over the given region (the
    straps over MIM units, the landings under TopMetal2) stay plates.
    """
    for piece in pieces:
        if piece.kind != "plate" or _um(min(piece.box.width(), piece.box.height())) < kit.MIN_WIDTH[layer.name]:
            continue
        if not (other_layer & db.Region(piece.box)).is_empty():
            continue
        sides = {_touches(piece.box, other.box) for other in pieces if other is not piece} - {""}
        if len(sides) == 1:
            piece.kind = sides.pop()


def _rejoined(boxes: list[Any]) -> list[Any]:
    """Boxes that share their left and right edges and touch are joined again.

    The horizontal decomposition cuts a shape at the height of every corner it has, so a vertical
    line is chopped wherever a branch far away starts or ends; rejoined, it stays one run.
    """
    joined: list[Any] = []
    for box in sorted(boxes, key=lambda b: (b.left, b.right, b.bottom)):
        last = joined[-1] if joined else None
        if last is not None and last.left == box.left and last.right == box.right and last.top == box.bottom:
            joined[-1] = db.Box(last.left, last.bottom, last.right, box.top)
        else:
            joined.append(box)
    return joined


def _kind(box: Any, layer: kit.Layer) -> str:
    if _um(min(box.width(), box.height())) < kit.MIN_WIDTH[layer.name]:
        return "plate"
    if box.width() >= RUN_ASPECT * box.height():
        return "x"
    if box.height() >= RUN_ASPECT * box.width():
        return "y"
    return "plate"


def _touches(first: Any, second: Any) -> str:
    """'x' where two boxes share a vertical edge, 'y' where they share a horizontal one, else ''."""
    if (first.right == second.left or second.right == first.left) and \
            min(first.top, second.top) > max(first.bottom, second.bottom):
        return "x"
    if (first.top == second.bottom or second.top == first.bottom) and \
            min(first.right, second.right) > max(first.left, second.left):
        return "y"
    return ""


# PIECES
@dataclass
class Piece:
    """A rectangle of a line layer (a run along x or y, or a plate) or a lumped polygon."""
    index: int
    layer: kit.Layer
    polygon: Any
    kind: str                     # "x", "y", "plate" or "lump"
    positions: set[float] = field(default_factory=set)

    @property
    def box(self) -> Any:
        return self.polygon.bbox()

    @property
    def is_run(self) -> bool:
        return self.kind in ("x", "y")

    def axis_span(self) -> tuple[float, float]:
        box = self.box
        if self.kind == "x":
            return _um(box.left), _um(box.right)
        return _um(box.bottom), _um(box.top)

    def cross_span(self) -> tuple[float, float]:
        box = self.box
        if self.kind == "x":
            return _um(box.bottom), _um(box.top)
        return _um(box.left), _um(box.right)

    @property
    def width_um(self) -> float:
        low, high = self.cross_span()
        return high - low

    def position(self, x_um: float, y_um: float) -> float:
        if not self.is_run:
            return 0.0
        low, high = self.axis_span()
        along = x_um if self.kind == "x" else y_um
        return min(max(along, low), high)

    def contains(self, point: Any) -> bool:
        return bool(self.box.contains(point)) and bool(self.polygon.inside(point))


@dataclass
class Coupling:
    top: Piece
    bottom: Piece
    start_um: float
    end_um: float


@dataclass
class Device:
    name: str
    model: str
    nodes: tuple[tuple[int, float], ...]
    params: tuple[tuple[str, float], ...]


class _Nodes:
    """Union-find over (piece, position) keys."""

    def __init__(self) -> None:
        self.parent: dict[tuple[int, float], tuple[int, float]] = {}

    def find(self, key: tuple[int, float]) -> tuple[int, float]:
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first: tuple[int, float], second: tuple[int, float]) -> None:
        a, b = self.find(first), self.find(second)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


@dataclass
class Element:
    name: str
    kind: str           # "R" or "C"
    first: tuple[int, float]
    second: tuple[int, float] | None   # None: to the ground net
    value: float
    tc1: float = 0.0


@dataclass
class Extraction:
    cell: str
    ports: tuple[str, ...]
    spice: str
    sidecar: str
    line_length_um: dict[str, float]


# LAYOUT READING
class _Layout:
    def __init__(self, gds: Path, cell_name: str) -> None:
        if not gds.is_file():
            raise ExtractionError(f"no layout {gds}")
        self.layout = db.Layout()
        self.layout.read(str(gds))
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise ExtractionError(f"{gds} has no cell {cell_name}")
        self.cell = cell

    def region(self, layer: kit.Layer) -> Any:
        index = self.layout.find_layer(layer.number, layer.datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, layer: kit.Layer) -> list[tuple[str, Any]]:
        index = self.layout.find_layer(layer.number, layer.datatype)
        if index is None:
            return []
        found = []
        iterator = self.cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.append((text.string, db.Point(text.x, text.y)))
            iterator.next()
        return found


class Extractor:
    def __init__(self, gds: Path, cell: str, ports: tuple[str, ...], ground: str = "vss") -> None:
        self.cell_name = cell
        self.ports = ports
        self.ground = ground
        self.source = _Layout(gds, cell)
        self.stack = load_stack()
        self.pieces: list[Piece] = []
        self.by_layer: dict[str, list[Piece]] = {}
        self.nodes = _Nodes()
        self.couplings: list[Coupling] = []
        self.devices: list[Device] = []
        self.labels: dict[str, list[tuple[int, float]]] = {}
        self.ground_region = db.Region()

    # PIECES
    def _add(self, layer: kit.Layer, polygon: Any, kind: str) -> Piece:
        piece = Piece(len(self.pieces), layer, polygon, kind)
        self.pieces.append(piece)
        self.by_layer.setdefault(layer.name, []).append(piece)
        return piece

    def _cut_lines(self) -> None:
        top = self.source.region(kit.TOPMETAL2)
        for polygon in top.each():
            for box in _boxes(polygon, kit.TOPMETAL2):
                self._add(kit.TOPMETAL2, db.Polygon(box), _kind(box, kit.TOPMETAL2))
        _settle(self.by_layer.get(kit.TOPMETAL2.name, []), kit.TOPMETAL2, self.source.region(kit.MIM))

        # TopMetal1 under a TopMetal2 piece is cut along the same rectangle, so that both strips of a
        # broadside pair run the same way and can be coupled section by section
        bottom = self.source.region(kit.TOPMETAL1)
        for upper in list(self.by_layer.get(kit.TOPMETAL2.name, [])):
            for polygon in (bottom & db.Region(upper.box)).each():
                for box in _boxes(polygon, kit.TOPMETAL1):
                    kind = _kind(box, kit.TOPMETAL1)
                    along = box.width() if upper.kind == "x" else box.height()
                    if upper.is_run and kind != "plate" and _um(along) >= COUPLED_MIN_UM:
                        kind = upper.kind
                    self._add(kit.TOPMETAL1, db.Polygon(box), kind)
        for polygon in (bottom - top).each():
            for box in _boxes(polygon, kit.TOPMETAL1):
                self._add(kit.TOPMETAL1, db.Polygon(box), _kind(box, kit.TOPMETAL1))
        _settle(self.by_layer.get(kit.TOPMETAL1.name, []), kit.TOPMETAL1, top)

        for layer in LINE_LAYERS:
            parts = self.by_layer.get(layer.name, [])
            for first in range(len(parts)):
                for second in range(first + 1, len(parts)):
                    self._join_touching(parts[first], parts[second])
        for layer in LUMP_LAYERS:
            for polygon in self.source.region(layer).each():
                self._add(layer, polygon, "lump")

    def _join_touching(self, first: Piece, second: Piece) -> None:
        a, b = first.box, second.box
        if a.right == b.left or b.right == a.left:
            low, high = max(a.bottom, b.bottom), min(a.top, b.top)
            if high <= low:
                return
            x = a.right if a.right == b.left else a.left
            point = (_um(x), _um(low + high) / 2)
        elif a.top == b.bottom or b.top == a.bottom:
            low, high = max(a.left, b.left), min(a.right, b.right)
            if high <= low:
                return
            y = a.top if a.top == b.bottom else a.bottom
            point = (_um(low + high) / 2, _um(y))
        else:
            return
        self.nodes.join(self._key(first, *point), self._key(second, *point))

    def _key(self, piece: Piece, x_um: float, y_um: float) -> tuple[int, float]:
        position = round(piece.position(x_um, y_um), 3)
        if piece.is_run:
            piece.positions.add(position)
        return (piece.index, position)

    def _piece_at(self, layer: kit.Layer, x_um: float, y_um: float) -> Piece | None:
        point = db.Point(round(x_um / kit.DBU_UM), round(y_um / kit.DBU_UM))
        for piece in self.by_layer.get(layer.name, []):
            if piece.contains(point):
                return piece
        return None

    # VIAS AND LABELS
    def _connect_vias(self) -> None:
        for cut, below, above in VIAS:
            cuts = self.source.region(cut)
            if cuts.is_empty():
                continue
            clusters = cuts.sized(round(0.6 / kit.DBU_UM)).merged()
            for cluster in clusters.each():
                groups: dict[tuple[int, int], Any] = {}
                for polygon in (cuts & db.Region(cluster)).each():
                    center = polygon.bbox().center()
                    x, y = _um(center.x), _um(center.y)
                    lower = self._piece_at(below, x, y)
                    upper = self._piece_at(above, x, y)
                    if lower is None or upper is None:
                        raise ExtractionError(f"{cut.name} at ({x:.2f}, {y:.2f}) um does not land on "
                                              f"{below.name} and {above.name}")
                    pair = (lower.index, upper.index)
                    groups[pair] = groups[pair] + polygon.bbox() if pair in groups else polygon.bbox()
                for (lower_index, upper_index), box in groups.items():
                    x, y = _um(box.center().x), _um(box.center().y)
                    self.nodes.join(self._key(self.pieces[lower_index], x, y),
                                    self._key(self.pieces[upper_index], x, y))

    def _read_labels(self) -> None:
        for layer in LINE_LAYERS + LUMP_LAYERS:
            for text, point in self.source.texts(layer.text()):
                piece = self._piece_at(layer, _um(point.x), _um(point.y))
                if piece is None:
                    raise ExtractionError(f"label {text} lies on no {layer.name} shape")
                self.labels.setdefault(text, []).append(self._key(piece, _um(point.x), _um(point.y)))
        missing = [port for port in self.ports if port not in self.labels]
        if missing:
            raise ExtractionError(f"{self.cell_name}: no label for port {', '.join(missing)}")

    # DEVICES
    def _find_devices(self) -> None:
        for layer in UNSUPPORTED:
            if not self.source.region(layer).is_empty():
                raise ExtractionError(f"{self.cell_name} holds {layer.name}, a device this extraction does not read")
        self._find_mims()
        self._find_resistors()

    def _find_mims(self) -> None:
        for count, polygon in enumerate(self.source.region(kit.MIM).each()):
            if not polygon.is_box():
                raise ExtractionError(f"MIM near {polygon.bbox().center()} is not a rectangle")
            box = polygon.bbox()
            x, y = _um(box.center().x), _um(box.center().y)
            top = self._piece_at(kit.MIM, x, y)
            bottom = self._piece_at(kit.METAL5, x, y)
            if top is None or bottom is None:
                raise ExtractionError(f"MIM at ({x:.2f}, {y:.2f}) um has no Metal5 bottom plate")
            self.devices.append(Device(f"C{count}", "cap_cmim", ((top.index, 0.0), (bottom.index, 0.0)),
                                       (("w", _um(box.width()) * 1e-6), ("l", _um(box.height()) * 1e-6))))

    def _find_resistors(self) -> None:
        contacts = self.source.region(kit.CONT)
        for count, polygon in enumerate(self.source.region(RPPD_BODY).each()):
            if not polygon.is_box():
                raise ExtractionError(f"rppd body near {polygon.bbox().center()} is not a rectangle")
            body = polygon.bbox()
            reach = round(1.0 / kit.DBU_UM)
            below = contacts & db.Region(db.Box(body.left, body.bottom - reach, body.right, body.bottom))
            above = contacts & db.Region(db.Box(body.left, body.top, body.right, body.top + reach))
            west = contacts & db.Region(db.Box(body.left - reach, body.bottom, body.left, body.top))
            east = contacts & db.Region(db.Box(body.right, body.bottom, body.right + reach, body.top))
            if not below.is_empty() and not above.is_empty():
                heads, length, width = (below, above), body.height(), body.width()
            elif not west.is_empty() and not east.is_empty():
                heads, length, width = (west, east), body.width(), body.height()
            else:
                raise ExtractionError(f"rppd at {body.center()} has no contacts on two opposite sides")
            terminals = []
            for head in heads:
                center = head.bbox().center()
                piece = self._piece_at(kit.METAL1, _um(center.x), _um(center.y))
                if piece is None:
                    raise ExtractionError(f"rppd head at {center} has no Metal1")
                terminals.append((piece.index, 0.0))
            substrate = self._substrate()
            self.devices.append(Device(f"R{count}", "rppd", (terminals[0], terminals[1], substrate),
                                       (("w", _um(width) * 1e-6), ("l", _um(length) * 1e-6), ("b", 0.0))))

    def _substrate(self) -> tuple[int, float]:
        taps = (self.source.region(kit.ACTIV) & self.source.region(kit.PSD)) - self.source.region(kit.GATPOLY)
        contacts = self.source.region(kit.CONT) & taps
        if contacts.is_empty():
            raise ExtractionError(f"{self.cell_name} has a resistor but no substrate tap")
        center = next(iter(contacts.each())).bbox().center()
        piece = self._piece_at(kit.METAL1, _um(center.x), _um(center.y))
        if piece is None:
            raise ExtractionError("substrate tap without Metal1")
        return (piece.index, 0.0)

    # BROADSIDE PAIRS
    def _find_couplings(self) -> None:
        for top in self.by_layer.get(kit.TOPMETAL2.name, []):
            if not top.is_run:
                continue
            spans: list[tuple[float, float]] = []
            for bottom in self.by_layer.get(kit.TOPMETAL1.name, []):
                if bottom.kind != top.kind:
                    continue
                overlap = top.box & bottom.box
                if overlap.empty() or overlap.width() <= 0 or overlap.height() <= 0:
                    continue
                low, high = (_um(overlap.left), _um(overlap.right)) if top.kind == "x" else \
                    (_um(overlap.bottom), _um(overlap.top))
                if high - low < COUPLED_MIN_UM:
                    continue
                if any(low < other_high and other_low < high for other_low, other_high in spans):
                    raise ExtractionError(f"TopMetal2 line {top.index} lies over two TopMetal1 lines at once")
                spans.append((low, high))
                self.couplings.append(Coupling(top, bottom, low, high))
                for piece in (top, bottom):
                    piece.positions.update((round(low, 3), round(high, 3)))

    # GROUND
    def _ground_opening(self, piece: Piece, start: float, end: float) -> float:
        middle = (start + end) / 2
        low, high = piece.cross_span()
        center = (low + high) / 2
        scale = 1 / kit.DBU_UM
        if piece.kind == "x":
            probe = db.Box(round(middle * scale), round((center - GROUND_WINDOW_UM) * scale),
                           round(middle * scale) + 1, round((center + GROUND_WINDOW_UM) * scale))
        else:
            probe = db.Box(round((center - GROUND_WINDOW_UM) * scale), round(middle * scale),
                           round((center + GROUND_WINDOW_UM) * scale), round(middle * scale) + 1)
        covered = self.ground_region & db.Region(probe)
        spans = sorted(((_um(p.bbox().bottom), _um(p.bbox().top)) if piece.kind == "x" else
                        (_um(p.bbox().left), _um(p.bbox().right))) for p in covered.each())
        if any(a <= center <= b for a, b in spans):
            return 0.0
        below = [center - b for a, b in spans if b < center]
        above = [a - center for a, b in spans if a > center]
        # The line model takes an opening centred under the line, so the nearer ground edge sets it. With
        # no ground within the window the substrate surface, which the model grounds, is the return.
        return round(2 * min(below + above + [GROUND_WINDOW_UM]), 2)

    # NETS
    def _nets(self) -> dict[tuple[int, float], str]:
        """Net name of every node root, with the lines as shorts."""
        nets = _Nodes()
        for key in list(self.nodes.parent):
            nets.find(self.nodes.find(key))
        for piece in self.pieces:
            if piece.is_run:
                ordered = sorted(piece.positions)
                for a, b in zip(ordered, ordered[1:]):
                    nets.join(self.nodes.find((piece.index, a)), self.nodes.find((piece.index, b)))
            else:
                nets.find(self.nodes.find((piece.index, 0.0)))
        for device in self.devices:
            for node in device.nodes:
                nets.find(self.nodes.find(node))
        names: dict[tuple[int, float], str] = {}
        for text, keys in sorted(self.labels.items()):
            roots = {nets.find(self.nodes.find(key)) for key in keys}
            if len(roots) > 1:
                raise ExtractionError(f"label {text} stands on {len(roots)} separate nets")
            root = roots.pop()
            if root in names and names[root] != text:
                if text in self.ports and names[root] in self.ports:
                    raise ExtractionError(f"ports {names[root]} and {text} are one net")
                if names[root] in self.ports:
                    continue
            names[root] = text
        net_of: dict[tuple[int, float], str] = {}
        counter = 0
        for key in list(nets.parent):
            root = nets.find(key)
            if root not in names:
                names[root] = f"net{counter}"
                counter += 1
            net_of[key] = names[root]
        return net_of

    def _net_of_label(self, text: str, net_of: dict[tuple[int, float], str]) -> str:
        if text not in self.labels:
            raise ExtractionError(f"no {text} label")
        return net_of[self.nodes.find(self.labels[text][0])]

    # LADDERS
    def run(self) -> Extraction:
        self._cut_lines()
        self._connect_vias()
        self._read_labels()
        self._find_devices()
        self._find_couplings()
        for piece in self.pieces:
            if piece.is_run:
                piece.positions.update(round(p, 3) for p in piece.axis_span())
                self._merge_positions(piece)
        # both strips of a broadside pair need nodes at the same places
        for coupling in self.couplings:
            kept = sorted(coupling.top.positions)
            coupling.start_um = min(kept, key=lambda p: abs(p - coupling.start_um))
            coupling.end_um = min(kept, key=lambda p: abs(p - coupling.end_um))
            inside = {p for p in coupling.top.positions | coupling.bottom.positions
                      if coupling.start_um <= p <= coupling.end_um}
            coupling.top.positions |= inside
            coupling.bottom.positions |= inside
        net_of = self._nets()
        ground_net = self._net_of_label(self.ground, net_of)
        ground_pieces = {p.index for p in self.pieces
                         if net_of[self.nodes.find((p.index, min(p.positions) if p.is_run else 0.0))] == ground_net}
        for piece in self.pieces:
            if piece.index in ground_pieces and piece.layer == kit.METAL1:
                self.ground_region.insert(piece.polygon)
        self.ground_region.merge()
        if self.ground_region.is_empty():
            raise ExtractionError("no Metal1 ground")

        elements: list[Element] = []
        inductors: list[tuple[str, float]] = []
        mutuals: list[tuple[str, str, float]] = []
        lengths: dict[str, float] = {}
        coupled_of: dict[int, list[Coupling]] = {}
        for coupling in self.couplings:
            coupled_of.setdefault(coupling.top.index, []).append(coupling)
        coupled_bottom = {c.bottom.index for c in self.couplings}
        for piece in self.pieces:
            if piece.index in ground_pieces:
                continue
            if piece.is_run:
                self._ladder(piece, coupled_of, coupled_bottom, elements, inductors, mutuals, lengths)
            elif piece.layer != kit.MIM:
                elements.append(Element("C", "C", (piece.index, 0.0), None,
                                        self._plate_capacitance(piece)))
        return self._write(net_of, ground_net, ground_pieces, elements, inductors, mutuals, lengths)

    def _merge_positions(self, piece: Piece) -> None:
        """Points closer than MERGE_UM become one node, held at a line end where the group has one."""
        low, high = (round(p, 3) for p in piece.axis_span())
        groups: list[list[float]] = []
        for position in sorted(piece.positions):
            if groups and position - groups[-1][-1] < MERGE_UM:
                groups[-1].append(position)
            else:
                groups.append([position])
        kept = set()
        for group in groups:
            anchor = low if low in group else high if high in group else group[0]
            for position in group:
                self.nodes.join((piece.index, anchor), (piece.index, position))
            kept.add(anchor)
        piece.positions = kept

    def _ladder(self, piece: Piece, coupled_of: dict[int, list[Coupling]], coupled_bottom: set[int],
                elements: list[Element], inductors: list[tuple[str, float]],
                mutuals: list[tuple[str, str, float]], lengths: dict[str, float]) -> None:
        ordered = sorted(piece.positions)
        name = f"{'t' if piece.layer == kit.TOPMETAL2 else 'b'}{piece.index}"
        lengths[name] = ordered[-1] - ordered[0]
        section = 0
        for start, end in zip(ordered, ordered[1:]):
            if piece.index in coupled_bottom and self._under_top(piece, start, end):
                continue
            partner = [c.bottom for c in coupled_of.get(piece.index, []) if c.start_um <= start and end <= c.end_um]
            pieces = (piece, partner[0]) if partner else (piece,)
            params = line_parameters(self._strips(pieces), self._ground_opening(piece, start, end))
            ground = params.ground_capacitance()
            count = section_count(end - start)
            step = (end - start) / count
            bounds = [start + step * k for k in range(count)] + [end]
            for k in range(count):
                names = []
                for conductor, member in enumerate(pieces):
                    label = f"R{name}_{section}" if conductor == 0 else f"R{name}b_{section}"
                    elements.append(Element(label, "R", self._node(member, bounds[k]),
                                            self._node(member, bounds[k + 1]),
                                            float(params.resistance[conductor, conductor]) * step * 1e-6,
                                            float(params.resistance_tc1[conductor])))
                    inductors.append((label, float(params.inductance[conductor, conductor]) * step * 1e-6))
                    names.append(label)
                if len(pieces) == 2:
                    factor = float(params.inductance[0, 1]
                                   / math.sqrt(params.inductance[0, 0] * params.inductance[1, 1]))
                    mutuals.append((names[0], names[1], factor))
                section += 1
            for k, position in enumerate(bounds):
                share = step * 1e-6 * (0.5 if k in (0, count) else 1.0)
                for conductor, member in enumerate(pieces):
                    elements.append(Element("C", "C", self._node(member, position), None,
                                            float(ground[conductor]) * share))
                if len(pieces) == 2:
                    elements.append(Element("C", "C", self._node(pieces[0], position),
                                            self._node(pieces[1], position),
                                            params.coupling_capacitance(0, 1) * share))

    def _under_top(self, piece: Piece, start: float, end: float) -> bool:
        return any(c.bottom is piece and c.start_um <= start and end <= c.end_um for c in self.couplings)

    def _node(self, piece: Piece, position: float) -> tuple[int, float]:
        return self.nodes.find((piece.index, round(position, 3)))

    def _strips(self, pieces: Iterable[Piece]) -> tuple[Strip, ...]:
        members = list(pieces)
        centers = [sum(p.cross_span()) / 2 for p in members]
        reference = centers[0]
        return tuple(Strip(p.layer.name, round(p.width_um, 3), round(c - reference, 3))
                     for p, c in zip(members, centers))

    def _plate_capacitance(self, piece: Piece) -> float:
        area = float(piece.polygon.area()) * kit.DBU_UM ** 2 * 1e-12
        perimeter = float(piece.polygon.perimeter()) * kit.DBU_UM * 1e-6
        if piece.layer == kit.METAL1:
            metal = self.stack.conductor(kit.METAL1.name)
            permittivity = self.stack.permittivity_between(0.0, metal.bottom_um)
            return EPSILON0 * permittivity * area / (metal.bottom_um * 1e-6)
        return plate_capacitance(piece.layer.name, area * 1e12, perimeter * 1e6)

    # OUTPUT
    def _write(self, net_of: dict[tuple[int, float], str], ground_net: str, ground_pieces: set[int],
               elements: list[Element], inductors: list[tuple[str, float]],
               mutuals: list[tuple[str, str, float]], lengths: dict[str, float]) -> Extraction:
        names: dict[tuple[int, float], str] = {}
        used: dict[str, int] = {}
        label_roots = {self.nodes.find(keys[0]): text for text, keys in self.labels.items()}

        piece_net = {p.index: net_of[self.nodes.find((p.index, min(p.positions) if p.is_run else 0.0))]
                     for p in self.pieces}

        def node_name(key: tuple[int, float]) -> str:
            root = self.nodes.find(key)
            net = piece_net[root[0]]
            if key[0] in ground_pieces or net == ground_net:
                return ground_net
            if root not in names:
                if label_roots.get(root) == net and net not in used:
                    names[root] = net
                    used[net] = 0
                else:
                    used[net] = used.get(net, 0) + 1
                    names[root] = f"{net}__{used[net]}"
            return names[root]

        # labelled nodes take the bare net names first
        for root, text in label_roots.items():
            node_name(root)
        cards = [f"* {self.cell_name}, extracted by ustor_quad.extract",
                 f".subckt {self.cell_name} {' '.join(self.ports)}"]
        for device in self.devices:
            nodes = " ".join(node_name(node) for node in device.nodes)
            values = " ".join(f"{key}={spice_number(value)}" for key, value in device.params)
            cards.append(f"X{device.name} {nodes} {device.model} {values}")
        ground_total: dict[str, float] = {}
        coupling_total: dict[tuple[str, str], float] = {}
        shorted: set[str] = set()
        for element in elements:
            first = node_name(element.first)
            if element.kind == "R":
                assert element.second is not None
                second = node_name(element.second)
                if first == second:
                    # a lumped conductor in parallel (a strap with vias at both ends) shorts this section
                    shorted.add(element.name)
                    continue
                cards.append(f"{element.name} {first} {second} {spice_number(element.value)} "
                             f"tc1={spice_number(element.tc1)}")
            elif element.second is None:
                if first != ground_net:
                    ground_total[first] = ground_total.get(first, 0.0) + element.value
            else:
                second = node_name(element.second)
                if first != second:
                    pair = (min(first, second), max(first, second))
                    coupling_total[pair] = coupling_total.get(pair, 0.0) + element.value
        for count, (node, value) in enumerate(sorted(ground_total.items())):
            cards.append(f"Cg{count} {node} {ground_net} {spice_number(value)}")
        for count, ((a, b), value) in enumerate(sorted(coupling_total.items())):
            cards.append(f"Cc{count} {a} {b} {spice_number(value)}")
        cards.append(f".ends {self.cell_name}")
        sidecar = [f"* {self.cell_name}: series L of every ladder resistor and K between coupled ones, "
                   "written by ustor_quad.extract"]
        sidecar += [f"L {name} {spice_number(value)}" for name, value in inductors if name not in shorted]
        sidecar += [f"K {a} {b} {factor:.6f}" for a, b, factor in mutuals if not {a, b} & shorted]
        return Extraction(self.cell_name, self.ports, "\n".join(cards) + "\n", "\n".join(sidecar) + "\n", lengths)


def schematic_ports(path: Path, cell: str) -> tuple[str, ...]:
    if not path.is_file():
        raise ExtractionError(f"no schematic {path}")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return tuple(words[2:])
    raise ExtractionError(f"{path} has no .subckt {cell}")


def extract(gds: Path, cell: str, ports: tuple[str, ...]) -> Extraction:
    return Extractor(gds, cell, ports).run()


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="ustor_quad.extract")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--schematic", type=Path, required=True)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        result = extract(args.gds, args.cell, schematic_ports(args.schematic, args.cell))
    except ExtractionError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / f"{args.cell}.spice").write_text(result.spice)
    (args.out / f"{args.cell}.lk").write_text(result.sidecar)
    print(f"extracted {args.cell}: {args.out / (args.cell + '.spice')} and {args.out / (args.cell + '.lk')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
