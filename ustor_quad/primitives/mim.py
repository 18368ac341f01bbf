from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING

from .. import kit
from ..generator import Generator, require
from ..netlist import Circuit, Device

if TYPE_CHECKING:
    from ..canvas import Canvas


TOP_VIA_INSET_UM = 0.35
MIN_UNIT_UM = 2 * TOP_VIA_INSET_UM + 0.9 + 2 * 0.5  # room for one TopVia2 on each top plate


@dataclass(frozen=True)
class MimBank(Generator):
    """cap_cmim units in rows and columns: bottom plates on one Metal5 plate, tops joined on TopMetal2."""
    rows: int
    columns: int
    unit_width_um: float
    unit_length_um: float
    spacing_um: float = 2.0  # keeps the top plates 1.64 um apart (TM1.b)
    feed_um: float = 4.0  # Metal5 beyond the units on the west side, for the bottom plate's vias
    name: str = "mim_bank"

    def __post_init__(self) -> None:
        require(self.rows >= 1 and self.columns >= 1, "a bank needs at least one unit")
        require(min(self.unit_width_um, self.unit_length_um) >= kit.MIM_MIN_SIDE,
                f"MIM side below {kit.MIM_MIN_SIDE} um")
        require(min(self.unit_width_um, self.unit_length_um) >= MIN_UNIT_UM - 1e-9,
                f"MIM unit below {MIN_UNIT_UM} um leaves no room for its TopVia2")
        require(self.unit_width_um * self.unit_length_um <= kit.MIM_MAX_AREA, "MIM unit above the area rule")
        require(self.spacing_um >= kit.MIM_SPACE, f"MIM spacing {self.spacing_um} um is below the rule")
        require(self.feed_um >= 0, "negative feed")

    @property
    def cell_name(self) -> str:
        return self.name

    @property
    def units(self) -> int:
        return self.rows * self.columns

    def capacitance(self) -> float:
        return self.units * kit.cmim_capacitance(self.unit_width_um, self.unit_length_um)

    def devices(self, prefix: str, plus: str, minus: str) -> list[Device]:
        params = (("w", self.unit_width_um * 1e-6), ("l", self.unit_length_um * 1e-6))
        return [Device(f"{prefix}_{k}", "cap_cmim", (plus, minus), params) for k in range(self.units)]

    # GEOMETRY, origin at the lower left MIM corner
    @property
    def pitch_x(self) -> float:
        return self.unit_width_um + self.spacing_um

    @property
    def pitch_y(self) -> float:
        return self.unit_length_um + self.spacing_um

    def mim_extent(self) -> tuple[float, float, float, float]:
        return (0.0, 0.0, self.columns * self.pitch_x - self.spacing_um, self.rows * self.pitch_y - self.spacing_um)

    def bottom_plate(self) -> tuple[float, float, float, float]:
        x1, y1, x2, y2 = self.mim_extent()
        margin = kit.MIM_BOTTOM_ENCLOSURE
        return (x1 - margin - self.feed_um, y1 - margin, x2 + margin, y2 + margin)

    def feed(self) -> tuple[float, float, float, float]:
        """The part of the bottom plate kept free for vias."""
        x1, y1, _, y2 = self.bottom_plate()
        return (x1, y1, x1 + self.feed_um, y2)

    def top_strap(self) -> tuple[float, float, float, float]:
        return self.mim_extent()

    def draw_at(self, canvas: "Canvas", x: float = 0.0, y: float = 0.0) -> None:
        unit = canvas.pcell("cmim", {"w": f"{self.unit_width_um}u", "l": f"{self.unit_length_um}u"})
        for column in range(self.columns):
            for row in range(self.rows):
                ux = x + column * self.pitch_x
                uy = y + row * self.pitch_y
                canvas.place(unit, ux, uy)
                inset = TOP_VIA_INSET_UM
                canvas.via_array(kit.VIA_RULES[5], ux + inset, uy + inset,
                                 ux + self.unit_width_um - inset, uy + self.unit_length_um - inset)
        bx1, by1, bx2, by2 = self.bottom_plate()
        canvas.rect(kit.METAL5, x + bx1, y + by1, x + bx2, y + by2)
        tx1, ty1, tx2, ty2 = self.top_strap()
        canvas.rect(kit.TOPMETAL2, x + tx1, y + ty1, x + tx2, y + ty2)

    # STAND-ALONE VIEWS
    def pin_layers(self) -> dict[str, kit.Layer]:
        return {"plus": kit.TOPMETAL2, "minus": kit.METAL5}

    def circuit(self) -> Circuit:
        circuit = Circuit(self.name, ("plus", "minus"))
        for device in self.devices("c", "plus", "minus"):
            circuit.add(device)
        return circuit

    def draw(self, canvas: "Canvas") -> None:
        self.draw_at(canvas)
        tx1, ty1, _, _ = self.top_strap()
        canvas.pin(kit.TOPMETAL2, "plus", tx1, ty1, tx1 + 2.0, ty1 + 2.0)
        fx1, fy1, fx2, _ = self.feed()
        canvas.pin(kit.METAL5, "minus", fx1, fy1, fx2, fy1 + 1.0)
