from __future__ import annotations

from abc import ABC, abstractmethod
from pathlib import Path
from typing import TYPE_CHECKING, Any

from . import kit
from .netlist import Circuit

if TYPE_CHECKING:
    from .canvas import Canvas


class ParameterError(ValueError):
    pass


def require(condition: bool, message: str) -> None:
    if not condition:
        raise ParameterError(message)


class Generator(ABC):
    """One set of parameters, three views: SPICE subcircuit, GDS cell and LEF macro."""

    @property
    @abstractmethod
    def cell_name(self) -> str: ...

    @abstractmethod
    def circuit(self) -> Circuit: ...

    @abstractmethod
    def draw(self, canvas: "Canvas") -> None: ...

    def pin_layers(self) -> dict[str, kit.Layer]:
        return {port: kit.METAL1 if port in ("vss", "vcc") else kit.TOPMETAL2 for port in self.circuit().ports}

    def model_spice(self) -> str:
        return self.circuit().model_spice()

    def lvs_spice(self) -> str:
        return self.circuit().lvs_spice()

    def write_netlists(self, build: Path) -> tuple[Path, Path]:
        model = build / "spice" / f"{self.cell_name}.spice"
        lvs = build / "views" / f"{self.cell_name}.spice"
        model.parent.mkdir(parents=True, exist_ok=True)
        lvs.parent.mkdir(parents=True, exist_ok=True)
        model.write_text(self.model_spice())
        lvs.write_text(self.lvs_spice())
        return model, lvs


# LEF
def lef_from_cell(canvas: "Canvas", pin_layers: dict[str, kit.Layer], directions: dict[str, str]) -> str:
    """Pins from the pin shapes (datatype 2) carrying a label; every other metal shape is an obstruction."""
    import klayout.db as db

    layout: Any = canvas.layout
    cell: Any = canvas.cell
    dbu = kit.DBU_UM
    box = cell.bbox()
    width, height = box.width() * dbu, box.height() * dbu
    origin_x, origin_y = box.left * dbu, box.bottom * dbu

    def fmt(value: float) -> str:
        text = f"{value:.3f}"
        return "0.000" if text == "-0.000" else text

    def rects(region: Any) -> list[str]:
        out = []
        for polygon in region.each():
            if polygon.is_box():
                b = polygon.bbox()
                out.append(f"      RECT {fmt(b.left * dbu - origin_x)} {fmt(b.bottom * dbu - origin_y)} "
                           f"{fmt(b.right * dbu - origin_x)} {fmt(b.top * dbu - origin_y)} ;")
            else:
                points = " ".join(f"{fmt(p.x * dbu - origin_x)} {fmt(p.y * dbu - origin_y)}"
                                  for p in polygon.each_point_hull())
                out.append(f"      POLYGON {points} ;")
        return out

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  ORIGIN {fmt(-origin_x)} {fmt(-origin_y)} ;",
             f"  FOREIGN {cell.name} {fmt(origin_x)} {fmt(origin_y)} ;",
             f"  SIZE {fmt(width)} BY {fmt(height)} ;", "  SYMMETRY X Y ;"]
    pin_regions: dict[str, db.Region] = {}
    for name, layer in pin_layers.items():
        pin_shapes = db.Region(cell.begin_shapes_rec(canvas.index(layer.pin())))
        texts = db.Texts(cell.begin_shapes_rec(canvas.index(layer.text())))
        marks = [t for t in texts.each() if t.string == name]
        if not marks:
            raise RuntimeError(f"{cell.name}: no label {name} on {layer.name}")
        selected = db.Region()
        for polygon in pin_shapes.each():
            if any(polygon.inside(db.Point(t.x, t.y)) for t in marks):
                selected.insert(polygon)
        if selected.is_empty():
            raise RuntimeError(f"{cell.name}: label {name} is on no pin shape")
        pin_regions[name] = selected
        use = "GROUND" if name in ("vss", "gnd") else "POWER" if name in ("vcc", "vdd") else "SIGNAL"
        lines += [f"  PIN {name}", f"    DIRECTION {directions.get(name, 'INOUT')} ;", f"    USE {use} ;",
                  "    PORT", f"      LAYER {layer.name} ;", *rects(selected.merged()), "    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in kit.METALS:
        region = db.Region(cell.begin_shapes_rec(canvas.index(layer)))
        for name, pin_layer in pin_layers.items():
            if pin_layer == layer:
                region -= pin_regions[name]
        region.merge()
        if region.is_empty():
            continue
        lines.append(f"    LAYER {layer.name} ;")
        lines += rects(region)
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
