from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING, Any

from .. import kit
from ..generator import Generator, require
from ..netlist import Circuit, Device
from .guard_ring import GuardRing
from .resistor import PolyResistor

if TYPE_CHECKING:
    from ..canvas import Canvas

PORTS = ("c", "b", "bias", "vss")
NX_RANGE = (1, 10)  # the model's valid range
MIN_INSTANCES = 2
PITCH_NX1_UM = 4.9  # the PCell's TRANS outlines abut; the outer Activ merges (Act.b fails from 5.0 to 6.6 um)
PITCH_PER_NX_UM = 1.85  # the PCell's emitter step
TRANS = kit.TRANS
TEXT = kit.Layer("TEXT", 63)
CLEARANCE_UM = 0.3  # Metal1 ground to the collector and base pads (M1.e, 0.22 um)
WIDE_SPACE_UM = 0.24  # Mn.e: Metal2 beside a line wider than 0.39 um over a run of more than 1 um
PAD_EXTENSION_UM = 1.0  # Metal1 added beyond the PCell's collector and base pads, under the Via1 rows
PLANE_MARGIN_UM = 2.0
RING_UM = 1.0  # the ptap guard ring around the plane, its Metal1 joined to the plane
FEED_MIN_UM = 2.0  # TopMetal2 width
BALLAST_WIDTH_UM = 1.0
BALLAST_GAP_UM = 2.0  # ballast body to the ground plane
SIDES = ("north", "south")
STRAP_LAYERS = (kit.METAL2, kit.METAL3, kit.METAL4)


@dataclass(frozen=True)
class EmitterArray(Generator):
    """Parallel npn13G2 in one row, never rotated, with its strap to TopMetal2 feeds and its bias feed.

    The collectors and the bases are gathered on Metal2 straps and reach TopMetal2 through one via stack
    each, at the middle of the row. Every emitter joins the Metal1 ground plane through the plane's own
    fingers between the instances. The ballast rppd runs from the base strap to the bias pin.
    """
    instances: int = 8
    nx: int = 1
    pitch_um: float = PITCH_NX1_UM
    collector_strap_um: float = 6.0  # Metal2 strap width across the row
    base_strap_um: float = 6.0
    feed_um: float = 8.0  # side of each via stack and its TopMetal2 pad
    collector_side: str = "north"  # the base feed is on the other side
    feeds: int = 1  # via stacks along each strap; two are joined on TopMetal2
    strap_layers: int = 1  # Metal2, and Metal3 and Metal4 above it, joined by vias at every instance
    ballast_ohm: float = 200.0  # the plan's ballast a stage, which keeps the reference's drop equal
    name: str = "emitter_array"

    def __post_init__(self) -> None:
        require(self.instances >= MIN_INSTANCES, f"{self.instances} instances; an array needs at least {MIN_INSTANCES}")
        require(NX_RANGE[0] <= self.nx <= NX_RANGE[1], f"Nx {self.nx} is outside the model's range {NX_RANGE}")
        require(self.pitch_um >= self.min_pitch_um() - 1e-9,
                f"pitch {self.pitch_um} um is below {self.min_pitch_um():.2f} um for Nx = {self.nx}")
        for label, width in (("collector strap", self.collector_strap_um), ("base strap", self.base_strap_um)):
            require(width >= PAD_EXTENSION_UM, f"{label} {width} um is narrower than the pad's Via1 rows")
        require(self.feed_um >= FEED_MIN_UM, f"feed {self.feed_um} um is below the TopMetal2 width")
        require(self.feed_um <= self.row_length_um(),
                f"feed {self.feed_um} um is wider than the strap, {self.row_length_um():.2f} um")
        require(self.collector_side in SIDES, f"collector side {self.collector_side!r} is not one of {SIDES}")
        require(self.feeds in (1, 2), f"{self.feeds} feeds; an array has one or two")
        require(1 <= self.strap_layers <= len(STRAP_LAYERS),
                f"{self.strap_layers} strap layers; Metal2 to Metal{len(STRAP_LAYERS) + 1} give one to {len(STRAP_LAYERS)}")
        if self.feeds == 2:
            apart = self.feed_positions()[1] - self.feed_positions()[0]
            require(apart >= self.feed_um + FEED_MIN_UM,
                    f"the two feeds are {apart:.2f} um apart, too close for {self.feed_um} um stacks")
        require(self.ballast_ohm > kit.rppd_resistance(BALLAST_WIDTH_UM, kit.RPPD_MIN_LENGTH),
                f"ballast {self.ballast_ohm} ohm is below the shortest rppd")

    @property
    def cell_name(self) -> str:
        return self.name

    def min_pitch_um(self) -> float:
        return PITCH_NX1_UM + PITCH_PER_NX_UM * (self.nx - 1)

    def feed_positions(self) -> list[float]:
        """x of each via stack, from the first instance's centre."""
        middle = (self.instances - 1) * self.pitch_um / 2
        if self.feeds == 1:
            return [middle]
        return [middle / 2, middle * 3 / 2]

    def row_length_um(self) -> float:
        """From the first collector pad's west edge to the last one's east edge."""
        return (self.instances - 1) * self.pitch_um + 1.85 + PITCH_PER_NX_UM * (self.nx - 1)

    # PARTS
    def ballast(self) -> PolyResistor:
        contacts = 2.0 * kit.RPPD_CONTACT_OHM_M / (BALLAST_WIDTH_UM * 1e-6)
        length = (self.ballast_ohm - contacts) * (BALLAST_WIDTH_UM + kit.RPPD_WIDTH_OFFSET_UM) / kit.RPPD_SHEET_OHM
        return PolyResistor(BALLAST_WIDTH_UM, kit.snap(length), name=f"{self.name}_ballast")

    def devices(self, prefix: str, collector: str, base: str, bias: str, ground: str) -> list[Device]:
        transistors = [Device(f"{prefix}q{k}", "npn13G2", (collector, base, ground, ground), (("Nx", float(self.nx)),))
                       for k in range(self.instances)]
        return transistors + self.ballast().devices(f"{prefix}ballast", base, bias, ground)

    def circuit(self) -> Circuit:
        circuit = Circuit(self.name, PORTS)
        for device in self.devices("", "c", "b", "bias", "vss"):
            circuit.add(device)
        return circuit

    def pin_layers(self) -> dict[str, kit.Layer]:
        return {"c": kit.TOPMETAL2, "b": kit.TOPMETAL2, "bias": kit.METAL1, "vss": kit.METAL1}

    # LAYOUT
    def draw(self, canvas: "Canvas") -> None:
        """Drawn with the collectors north; a south collector side mirrors the cell about the row's axis."""
        import klayout.db as db

        unit = canvas.pcell("npn13G2", {"Nx": self.nx})
        pads = _terminal_pads(unit)
        trans = _box_um(unit.cell.dbbox_per_layer(canvas.index(TRANS)))
        xs = [k * self.pitch_um for k in range(self.instances)]
        holes = db.Region()
        c_x1, c_y1, c_x2, _ = pads["C"]
        b_x1, _, b_x2, b_y2 = pads["B"]

        # The PCell's base pad ends 0.235 um from its own emitter Metal2, so the Metal2 over the base vias
        # stops 5 nm short of the pad's edge to keep Mn.e between the two wide shapes.
        emitter = _box_um(unit.cell.dbbox_per_layer(canvas.index(kit.METAL2)))
        collector_floor = max(c_y1, kit.snap(emitter[3] + WIDE_SPACE_UM))
        base_ceiling = min(b_y2, kit.snap(emitter[1] - WIDE_SPACE_UM))

        # INSTANCES AND PAD VIAS
        for x in xs:
            canvas.place(unit, x, 0.0)
            collector = (x + c_x1, collector_floor, x + c_x2, collector_floor + PAD_EXTENSION_UM)
            base = (x + b_x1, base_ceiling - PAD_EXTENSION_UM, x + b_x2, base_ceiling)
            for box in (collector, base):
                canvas.via_array(kit.VIA_RULES[0], *box)
            holes.insert(canvas.box(collector[0] - CLEARANCE_UM, c_y1 - CLEARANCE_UM,
                                    collector[2] + CLEARANCE_UM, trans[3]))
            holes.insert(canvas.box(base[0] - CLEARANCE_UM, trans[1], base[2] + CLEARANCE_UM, b_y2 + CLEARANCE_UM))

        # STRAPS AND FEEDS
        middle = (xs[0] + xs[-1]) / 2
        half = self.feed_um / 2
        collector_strap = (xs[0] + c_x1, collector_floor, xs[-1] + c_x2, collector_floor + self.collector_strap_um)
        base_strap = (xs[0] + b_x1, base_ceiling - self.base_strap_um, xs[-1] + b_x2, base_ceiling)
        first = base_strap[0]
        stacks = [xs[0] + x for x in self.feed_positions()]
        collector_feed = (stacks[0] - half, collector_strap[3], stacks[-1] + half, collector_strap[3] + self.feed_um)
        base_feed = (stacks[0] - half, base_strap[1] - self.feed_um, stacks[-1] + half, base_strap[1])
        for port, strap, feed in (("c", collector_strap, collector_feed), ("b", base_strap, base_feed)):
            canvas.rect(kit.METAL2, *strap)
            for upper in range(1, self.strap_layers):
                canvas.rect(STRAP_LAYERS[upper], *strap)
                # one via patch at every instance, so the extraction sees the layers joined all along
                for x in xs:
                    canvas.via_array(kit.VIA_RULES[upper], x + pads["C"][0], strap[1], x + pads["C"][2], strap[3])
            for x in stacks:
                canvas.rect(kit.METAL2, x - half, feed[1], x + half, feed[3])
                canvas.via_stack(kit.METAL2, kit.TOPMETAL2, x - half, feed[1], x + half, feed[3])
            canvas.rect(kit.TOPMETAL2, *feed)
            canvas.pin(kit.TOPMETAL2, port, middle - half, feed[1], middle + half, feed[3])

        # GROUND PLANE
        west, east = xs[0] + trans[0] - PLANE_MARGIN_UM, xs[-1] + trans[2] + PLANE_MARGIN_UM
        south, north = base_feed[1] - PLANE_MARGIN_UM, collector_feed[3] + PLANE_MARGIN_UM
        canvas.region(kit.METAL1, db.Region(canvas.box(west, south, east, north)) - holes)
        ring = GuardRing((west, south, east, north), RING_UM, "ptap")
        ring.draw_at(canvas)
        canvas.pin(kit.METAL1, "vss", west + 1.0, south + 0.5, west + 2.0, south + 1.5)

        # BALLAST
        ballast = self.ballast()
        ballast_x = west - BALLAST_GAP_UM - BALLAST_WIDTH_UM
        head_y = (base_strap[1] + base_strap[3]) / 2
        top = ballast.terminal("b")
        ballast_y = head_y - (top[1] + top[3]) / 2
        ballast.draw_at(canvas, ballast_x, ballast_y)
        head = (ballast_x + top[0], ballast_y + top[1] - 0.1, ballast_x + top[2], ballast_y + top[3] + 0.1)
        canvas.via_array(kit.VIA_RULES[0], *head)

        # The base strap runs on to the ballast at its full width, so the strap stays one straight bar.
        canvas.rect(kit.METAL2, head[0], base_strap[1], first, base_strap[3])
        bottom = ballast.terminal("a")
        canvas.pin(kit.METAL1, "bias", ballast_x + bottom[0], ballast_y + bottom[1], ballast_x + bottom[2],
                   ballast_y + bottom[3])

        if self.collector_side == "south":
            canvas.cell.transform(db.Trans(db.Trans.M0))


def _box_um(box: Any) -> tuple[float, float, float, float]:
    return (box.left, box.bottom, box.right, box.top)


def _terminal_pads(unit: "Canvas") -> dict[str, tuple[float, float, float, float]]:
    """The PCell's Metal1 pad under each of its C, B and E labels, in um."""
    import klayout.db as db

    layout, cell = unit.layout, unit.cell
    texts = [s.text for s in cell.shapes(layout.layer(TEXT.number, TEXT.datatype)).each() if s.is_text()]
    metal = db.Region(cell.shapes(layout.layer(kit.METAL1.number, kit.METAL1.datatype)))
    pads = {}
    for text in texts:
        if text.string not in ("C", "B", "E"):
            continue
        point = db.Point(text.x, text.y)
        under = [p for p in metal.each() if p.inside(point)]
        if len(under) != 1:
            raise RuntimeError(f"npn13G2 label {text.string} is on {len(under)} Metal1 pads")
        box = under[0].bbox()
        pads[text.string] = (box.left * kit.DBU_UM, box.bottom * kit.DBU_UM, box.right * kit.DBU_UM,
                             box.top * kit.DBU_UM)
    if set(pads) != {"C", "B", "E"}:
        raise RuntimeError(f"npn13G2 PCell labels {sorted(pads)}, not C, B and E")
    return pads
