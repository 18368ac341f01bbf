from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING

from .. import kit
from ..generator import Generator, require
from ..netlist import Circuit

if TYPE_CHECKING:
    from ..canvas import Canvas

KINDS = ("ptap", "ntap")
MIN_WIDTH_UM = 1.0  # ntap1 under NBL.a; the ptap ring keeps the same width
PSD_ENCLOSURE_UM = 0.03
NWELL_ENCLOSURE_UM = 0.31  # NWell beyond the ntap Activ (NW.c1 asks 0.24)
CORNER_INSET_UM = 0.1  # the side rows of Cont stop short of the corners, clear of the end rows
PIN_LENGTH_UM = 2.0
Box = tuple[float, float, float, float]


@dataclass(frozen=True)
class GuardRing(Generator):
    """A closed tap ring of Activ, Cont and Metal1 around a box.

    A ptap ring sits in pSD and ties the substrate to vss. An ntap ring ties an NWell to vcc and draws
    the NWell over its whole inside, so the PMOS it guards share that well.
    """
    inner: Box = (0.0, 0.0, 10.0, 10.0)  # the opening, in um
    width_um: float = MIN_WIDTH_UM
    kind: str = "ptap"
    name: str = "guard_ring"

    def __post_init__(self) -> None:
        require(self.kind in KINDS, f"guard ring kind {self.kind!r} is not one of {KINDS}")
        require(self.width_um >= MIN_WIDTH_UM, f"ring {self.width_um} um wide is below {MIN_WIDTH_UM} um")
        x1, y1, x2, y2 = self.inner
        require(x2 - x1 >= self.width_um and y2 - y1 >= self.width_um,
                f"opening {x2 - x1:.3f} by {y2 - y1:.3f} um is narrower than the ring")

    @property
    def cell_name(self) -> str:
        return self.name

    @property
    def rail(self) -> str:
        return "vss" if self.kind == "ptap" else "vcc"

    def outer(self) -> Box:
        x1, y1, x2, y2 = self.inner
        w = self.width_um
        return (x1 - w, y1 - w, x2 + w, y2 + w)

    def sides(self) -> list[Box]:
        """South, north, west and east bars; the south and north ones take the corners."""
        x1, y1, x2, y2 = self.inner
        ox1, oy1, ox2, oy2 = self.outer()
        return [(ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2), (ox1, y1, x1, y2), (x2, y1, ox2, y2)]

    def pin_box(self) -> Box:
        """A piece of the south bar, at its middle, that carries the rail's pin."""
        ox1, oy1, ox2, _ = self.outer()
        middle = (ox1 + ox2) / 2
        return (middle - PIN_LENGTH_UM / 2, oy1, middle + PIN_LENGTH_UM / 2, oy1 + self.width_um)

    # LAYOUT
    def draw_at(self, canvas: "Canvas") -> None:
        import klayout.db as db

        def region(box: Box, grow: float = 0.0) -> db.Region:
            return db.Region(canvas.box(box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow))

        ring = region(self.outer()) - region(self.inner)
        canvas.region(kit.ACTIV, ring)
        canvas.region(kit.METAL1, ring)
        if self.kind == "ptap":
            canvas.region(kit.PSD, region(self.outer(), PSD_ENCLOSURE_UM) - region(self.inner, -PSD_ENCLOSURE_UM))
        else:
            canvas.region(kit.NWELL, region(self.outer(), NWELL_ENCLOSURE_UM))

        south, north, west, east = self.sides()
        for bar in (south, north):
            canvas.via_array(kit.CONT_ACTIV, *bar)
        for bar in (west, east):
            canvas.via_array(kit.CONT_ACTIV, bar[0], bar[1] + CORNER_INSET_UM, bar[2], bar[3] - CORNER_INSET_UM)

    def draw(self, canvas: "Canvas") -> None:
        self.draw_at(canvas)
        canvas.pin(kit.METAL1, self.rail, *self.pin_box())

    # VIEWS
    def pin_layers(self) -> dict[str, kit.Layer]:
        return {self.rail: kit.METAL1}

    def circuit(self) -> Circuit:
        """No device: the tap is a wire in LVS, so the cell is its rail alone."""
        return Circuit(self.name, (self.rail,), ground=self.rail)


def substrate_tie(canvas: "Canvas", box: Box) -> None:
    """A ptap bar with its Cont and Metal1, inside a ring where the ring alone is too far (LU.b, 20 um)."""
    canvas.rect(kit.PSD, box[0] - PSD_ENCLOSURE_UM, box[1] - PSD_ENCLOSURE_UM, box[2] + PSD_ENCLOSURE_UM,
                box[3] + PSD_ENCLOSURE_UM)
    canvas.via_array(kit.CONT_ACTIV, *box)
