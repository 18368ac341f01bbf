from __future__ import annotations

from dataclasses import dataclass
from typing import TYPE_CHECKING

from .. import kit
from ..generator import Generator, require
from ..netlist import Circuit, Device

if TYPE_CHECKING:
    from ..canvas import Canvas

CONTACT_HEAD_UM = 0.43  # the PCell's Metal1 contact pads end this far beyond the body
PAD_LENGTH_UM = 0.3


@dataclass(frozen=True)
class PolyResistor(Generator):
    """rppd in series segments; Metal1 terminals at the bottom (a) and top (b) of the first and last segment."""
    width_um: float
    length_um: float
    segments: int = 1
    name: str = "poly_resistor"

    def __post_init__(self) -> None:
        require(self.width_um >= kit.RPPD_MIN_WIDTH, f"rppd width {self.width_um} um is below the rule")
        require(self.length_um >= kit.RPPD_MIN_LENGTH, f"rppd length {self.length_um} um is below the rule")
        require(self.segments >= 1, "at least one segment")

    @property
    def cell_name(self) -> str:
        return self.name

    def resistance(self) -> float:
        return self.segments * kit.rppd_resistance(self.width_um, self.length_um)

    @property
    def segment_pitch_um(self) -> float:
        return self.width_um + 2.0

    def devices(self, prefix: str, a: str, b: str, bulk: str) -> list[Device]:
        params = (("w", self.width_um * 1e-6), ("l", self.length_um * 1e-6))
        nodes = [a] + [f"{prefix}_j{k}" for k in range(1, self.segments)] + [b]
        return [Device(f"{prefix}_{k}", "rppd", (nodes[k], nodes[k + 1], bulk), params)
                for k in range(self.segments)]

    def terminal(self, which: str) -> tuple[float, float, float, float]:
        """Metal1 pad of terminal a or b, relative to the origin of draw_at."""
        if which == "a":
            return (0.02, -CONTACT_HEAD_UM, self.width_um - 0.02, -CONTACT_HEAD_UM + PAD_LENGTH_UM)
        column = (self.segments - 1) * self.segment_pitch_um
        top = self.length_um + CONTACT_HEAD_UM if self.segments % 2 == 1 else -CONTACT_HEAD_UM + PAD_LENGTH_UM
        return (column + 0.02, top - PAD_LENGTH_UM, column + self.width_um - 0.02, top)

    def extent(self) -> tuple[float, float, float, float]:
        return (-0.2, -0.61, (self.segments - 1) * self.segment_pitch_um + self.width_um + 0.2,
                self.length_um + 0.61)

    def draw_at(self, canvas: "Canvas", x: float = 0.0, y: float = 0.0) -> None:
        unit = canvas.pcell("rppd", {"w": f"{self.width_um}u", "l": f"{self.length_um}u"})
        for k in range(self.segments):
            canvas.place(unit, x + k * self.segment_pitch_um, y)
        for k in range(self.segments - 1):
            left = x + k * self.segment_pitch_um
            right = left + self.segment_pitch_um + self.width_um
            if k % 2 == 0:
                pad_y1 = y + self.length_um + CONTACT_HEAD_UM - PAD_LENGTH_UM
            else:
                pad_y1 = y - CONTACT_HEAD_UM
            canvas.rect(kit.METAL1, left + 0.02, pad_y1, right - 0.02, pad_y1 + PAD_LENGTH_UM)

    # STAND-ALONE VIEWS
    def pin_layers(self) -> dict[str, kit.Layer]:
        return {"a": kit.METAL1, "b": kit.METAL1, "vss": kit.METAL1}

    def circuit(self) -> Circuit:
        circuit = Circuit(self.name, ("a", "b", "vss"))
        for device in self.devices("r", "a", "b", "vss"):
            circuit.add(device)
        return circuit

    def draw(self, canvas: "Canvas") -> None:
        self.draw_at(canvas)
        for which in ("a", "b"):
            x1, y1, x2, y2 = self.terminal(which)
            canvas.pin(kit.METAL1, which, x1, y1, x2, y2)
        tap = canvas.pcell("ptap1", {"w": "1u", "l": "1u"})
        _, _, right, _ = self.extent()
        canvas.place(tap, right + 1.0, 0.0)
        canvas.pin(kit.METAL1, "vss", right + 1.1, 0.1, right + 1.9, 0.9)
