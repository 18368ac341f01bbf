from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING, Any

from .. import kit
from ..generator import Generator, require
from ..netlist import Circuit, Device
from .guard_ring import GuardRing, substrate_tie

if TYPE_CHECKING:
    from ..canvas import Canvas

MODEL = "sg13_lv_nmos"
GATE = "ref"  # the diode leg's drain and every gate
GROUND = "vss"
DUMMY = ""
MIN_WIDTH_UM = 0.5  # a Via1 fits on the drain strip
MIN_LENGTH_UM = 1.0  # a Via1 and the gate contacts fit on the gate head
GRID_UM = 0.01  # the PCell draws no contacts on a finger off this grid
STRIP_WIDEN_UM = 0.07  # Metal1 added each side of the PCell's source and drain strips (0.16 um) for Via1
UNIT_SPACE_UM = 1.2  # poly to the next unit's Activ and the widened strips clear of each other
HEAD_GAP_UM = 0.28  # Activ top to the gate head's Metal1, clear of the strips (M1.b 0.18)
HEAD_UM = 0.6
RAIL_UM = 2.0
RAIL_GAP_UM = 0.6  # drain Metal1 to the vss rail below the row
CHANNEL_GAP_UM = 0.6
TRACK_UM = 0.5  # Metal3 tracks along each row and Metal4 trunks joining them
TRACK_PITCH_UM = 1.0
STUB_UM = 0.3
RING_GAP_UM = 1.0  # devices and trunks to the guard ring
TIE_UM = 1.0  # the ptap under each vss rail
TIE_INSET_UM = 0.5  # the rail's tie ends short of the ring's Activ
PIN_REACH_UM = 1.0  # trunks run past the ring's north edge to their pins


@dataclass(frozen=True)
class NmosMirror(Generator):
    """sg13_lv_nmos units of one size in a common-centroid grid: a diode leg and output legs in unit ratios.

    Every unit of a leg has its point image about the grid's centre in the same leg, and the one leg with
    an odd count takes the centre, so a linear gradient leaves every ratio. Each row has a dummy at both
    ends with all its terminals on vss, and the whole array sits in a ptap guard ring.
    """
    width_um: float = 4.0
    length_um: float = 4.0
    diode_units: int = 8
    legs: tuple[tuple[str, int], ...] = (("out1", 1), ("out2", 2), ("out4", 4), ("out8", 8), ("outf", 32))
    rows: int = 5
    ring_um: float = 1.0
    name: str = "nmos_mirror"

    def __post_init__(self) -> None:
        require(self.width_um >= MIN_WIDTH_UM, f"unit width {self.width_um} um is below {MIN_WIDTH_UM} um")
        require(self.length_um >= MIN_LENGTH_UM, f"unit length {self.length_um} um is below {MIN_LENGTH_UM} um")
        for label, value in (("width", self.width_um), ("length", self.length_um)):
            require(abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6,
                    f"unit {label} {value} um is off the {GRID_UM} um grid")
        require(self.diode_units >= 1, f"{self.diode_units} diode units")
        names = [name for name, _ in self.legs]
        require(len(self.legs) >= 1, "a mirror needs an output leg")
        require(len(set(names)) == len(names), f"leg names repeat: {names}")
        require(not {GATE, GROUND} & set(names), f"a leg may not be called {GATE} or {GROUND}")
        for name, units in self.legs:
            require(units >= 1, f"leg {name} has {units} units")
        require(self.rows >= 1, f"{self.rows} rows")
        total = self.units()
        require(total % self.rows == 0, f"{total} units do not fill {self.rows} rows")
        odd = [name for name, units in self.counts() if units % 2]
        require(len(odd) <= 1, f"legs {', '.join(odd)} have odd counts; only one can take the centre")

    @property
    def cell_name(self) -> str:
        return self.name

    @property
    def ports(self) -> tuple[str, ...]:
        return (GATE, *(name for name, _ in self.legs), GROUND)

    def counts(self) -> list[tuple[str, int]]:
        return [(GATE, self.diode_units), *self.legs]

    def units(self) -> int:
        return sum(units for _, units in self.counts())

    @property
    def columns(self) -> int:
        return self.units() // self.rows

    def ratio(self, leg: str) -> float:
        return dict(self.legs)[leg] / self.diode_units

    def area_um2(self) -> float:
        return self.width_um * self.length_um

    # PLACEMENT
    def grid(self) -> list[list[str]]:
        """The leg of every unit, row by row; the dummies are not in it."""
        rows, columns = self.rows, self.columns
        cells = [(r, c) for r in range(rows) for c in range(columns)]
        half = len(cells) // 2
        placed: dict[tuple[int, int], str] = {}
        pairs = [(name, units // 2) for name, units in self.counts() if units >= 2]
        total = sum(count for _, count in pairs)
        given = {name: 0 for name, _ in pairs}

        # Each slot goes to the leg furthest behind its share, so every leg is spread over the grid.
        for slot in range(half):
            name = max(pairs, key=lambda pair: pair[1] * (slot + 1) / total - given[pair[0]])[0]
            given[name] += 1
            r, c = cells[slot]
            placed[(r, c)] = name
            placed[(rows - 1 - r, columns - 1 - c)] = name
        odd = [name for name, units in self.counts() if units % 2]
        if odd:
            placed[(rows // 2, columns // 2)] = odd[0]
        return [[placed[(r, c)] for c in range(columns)] for r in range(rows)]

    # VIEWS
    def unit_params(self) -> tuple[tuple[str, float], ...]:
        return (("w", self.width_um * 1e-6), ("l", self.length_um * 1e-6), ("ng", 1.0))

    def devices(self, prefix: str, rename: dict[str, str] | None = None) -> list[Device]:
        names = rename or {}

        def net(node: str) -> str:
            return names.get(node, node)

        params = self.unit_params()
        devices = []
        numbers: dict[str, int] = {}
        for row in self.grid():
            for leg in row:
                k = numbers.get(leg, 0)
                numbers[leg] = k + 1
                devices.append(Device(f"{prefix}{leg}_{k}", MODEL, (net(leg), net(GATE), net(GROUND), net(GROUND)),
                                      params))
        for k in range(2 * self.rows):
            devices.append(Device(f"{prefix}dummy_{k}", MODEL, (net(GROUND),) * 4, params))
        return devices

    def circuit(self) -> Circuit:
        circuit = Circuit(self.name, self.ports)
        for device in self.devices(""):
            circuit.add(device)
        return circuit

    def pin_layers(self) -> dict[str, kit.Layer]:
        return {port: kit.METAL1 if port == GROUND else kit.METAL4 for port in self.ports}

    # LAYOUT
    def draw(self, canvas: "Canvas") -> None:
        unit = canvas.pcell("nmos", {"w": f"{self.width_um:.2f}u", "l": f"{self.length_um:.2f}u", "ng": 1})
        shape = _unit_shape(unit)
        pitch = kit.snap(shape.activ[2] + UNIT_SPACE_UM)
        width = self.width_um
        grid = self.grid()
        nets = [GATE, *(name for name, _ in self.legs)]
        trunk_x = {net: -RING_GAP_UM - (len(nets) - k) * TRACK_PITCH_UM for k, net in enumerate(nets)}
        east = (self.columns + 1) * pitch + shape.activ[2]
        west = min(trunk_x.values()) - RING_GAP_UM
        y = RAIL_UM + RAIL_GAP_UM
        row_spans = []

        # ROWS
        for row in grid:
            legs = [DUMMY, *row, DUMMY]
            row_nets = [GATE] + [net for net in nets[1:] if net in row]
            tracks = {net: y + width + HEAD_GAP_UM + HEAD_UM + CHANNEL_GAP_UM + k * TRACK_PITCH_UM
                      for k, net in enumerate(row_nets)}
            rail = (y - RAIL_GAP_UM - RAIL_UM, y - RAIL_GAP_UM)
            for column, leg in enumerate(legs):
                x = column * pitch
                canvas.place(unit, x, y)
                self._unit_wiring(canvas, shape, x, y, leg, tracks, rail[1])
            for net, track in tracks.items():
                canvas.rect(kit.METAL3, trunk_x[net] - TRACK_UM / 2, track, east, track + TRACK_UM)
                canvas.via_array(kit.VIA_RULES[2], trunk_x[net] - TRACK_UM / 2, track, trunk_x[net] + TRACK_UM / 2,
                                 track + TRACK_UM)
            row_spans.append(rail)
            y = max(tracks.values()) + TRACK_UM + CHANNEL_GAP_UM + RAIL_UM + RAIL_GAP_UM
        north = y - RAIL_UM - RAIL_GAP_UM - CHANNEL_GAP_UM + RING_GAP_UM

        # GUARD RING AND RAILS
        ring = GuardRing((west, row_spans[0][0], east + RING_GAP_UM, north), self.ring_um, "ptap",
                         f"{self.name}_ring")
        ring_inner = ring.inner
        ring.draw_at(canvas)
        canvas.pin(kit.METAL1, GROUND, *ring.pin_box())
        for bottom, top in row_spans:
            canvas.rect(kit.METAL1, ring_inner[0], bottom, ring_inner[2], top)
            middle = (bottom + top) / 2
            substrate_tie(canvas, (ring_inner[0] + TIE_INSET_UM, middle - TIE_UM / 2, ring_inner[2] - TIE_INSET_UM,
                                   middle + TIE_UM / 2))

        # TRUNKS AND PINS
        top = ring.outer()[3] + PIN_REACH_UM
        for net, x in trunk_x.items():
            canvas.rect(kit.METAL4, x - TRACK_UM / 2, row_spans[0][1], x + TRACK_UM / 2, top)
            canvas.pin(kit.METAL4, net, x - TRACK_UM / 2, top - TRACK_UM * 2, x + TRACK_UM / 2, top)

    def _unit_wiring(self, canvas: "Canvas", shape: "_UnitShape", x: float, y: float, leg: str,
                     tracks: dict[str, float], rail_top: float) -> None:
        width = self.width_um
        source = (x + shape.source[0] - STRIP_WIDEN_UM, y + shape.source[1], x + shape.source[2] + STRIP_WIDEN_UM,
                  y + shape.source[3])
        drain = (x + shape.drain[0] - STRIP_WIDEN_UM, y + shape.drain[1], x + shape.drain[2] + STRIP_WIDEN_UM,
                 y + shape.drain[3])
        gate = (x + shape.gate[0], y + width + HEAD_GAP_UM, x + shape.gate[2], y + width + HEAD_GAP_UM + HEAD_UM)

        # gate head: the PCell's poly ends just past the Activ
        canvas.rect(kit.GATPOLY, gate[0], y + shape.gate[3], gate[2], gate[3])
        canvas.via_array(kit.CONT_POLY, *gate)
        canvas.rect(kit.METAL1, source[0], rail_top, source[2], source[3])
        if leg == DUMMY:
            canvas.rect(kit.METAL1, source[0], y + width, drain[2], gate[3])
            canvas.rect(kit.METAL1, *drain)
            return

        # drain and gate up to their Metal3 tracks
        canvas.via_array(kit.VIA_RULES[0], *drain)
        canvas.rect(kit.METAL2, drain[0], drain[1], drain[2], tracks[leg] + TRACK_UM)
        canvas.via_array(kit.VIA_RULES[1], drain[0], tracks[leg], drain[2], tracks[leg] + TRACK_UM)
        middle = (gate[0] + gate[2]) / 2
        stub = (middle - STUB_UM / 2, gate[1], middle + STUB_UM / 2, gate[3])
        canvas.via_array(kit.VIA_RULES[0], *stub)
        canvas.rect(kit.METAL2, stub[0], stub[1], stub[2], tracks[GATE] + TRACK_UM)
        canvas.via_array(kit.VIA_RULES[1], stub[0], tracks[GATE], stub[2], tracks[GATE] + TRACK_UM)


@dataclass(frozen=True)
class _UnitShape:
    activ: tuple[float, float, float, float]
    gate: tuple[float, float, float, float]
    source: tuple[float, float, float, float]
    drain: tuple[float, float, float, float]


def _unit_shape(unit: "Canvas") -> _UnitShape:
    """The PCell's Activ, gate poly and its two Metal1 strips, west one the source, in um."""
    layout, cell = unit.layout, unit.cell

    def boxes(layer: kit.Layer) -> list[tuple[float, float, float, float]]:
        found = []
        for shape in cell.shapes(layout.layer(layer.number, layer.datatype)).each():
            box: Any = shape.bbox()
            found.append((box.left * kit.DBU_UM, box.bottom * kit.DBU_UM, box.right * kit.DBU_UM,
                          box.top * kit.DBU_UM))
        return found

    activ = boxes(kit.ACTIV)
    poly = boxes(kit.GATPOLY)
    strips = sorted(set(boxes(kit.METAL1)))
    if not activ or len(poly) != 1 or len(strips) != 2:
        raise RuntimeError(f"nmos PCell: {len(poly)} gates and {len(strips)} Metal1 strips, not one and two")
    outline = (min(b[0] for b in activ), min(b[1] for b in activ), max(b[2] for b in activ),
               max(b[3] for b in activ))
    return _UnitShape(outline, poly[0], strips[0], strips[1])
