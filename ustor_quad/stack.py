import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

ITF_PATH = "libs.tech/parasitics/itf/sg13g2_typ.itf"


class StackError(ValueError):
    pass


@dataclass(frozen=True)
class Conductor:
    name: str
    bottom_um: float
    thickness_um: float
    sheet_ohm: float

    @property
    def top_um(self) -> float:
        return self.bottom_um + self.thickness_um


@dataclass(frozen=True)
class Dielectric:
    name: str
    bottom_um: float
    thickness_um: float
    permittivity: float


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area_um2: float  # of one cut
    ohm: float  # of one cut


@dataclass(frozen=True)
class Stack:
    conductors: dict[str, Conductor]
    dielectrics: tuple[Dielectric, ...]
    vias: dict[str, Via] = field(default_factory=dict)

    def via(self, name: str) -> Via:
        if name not in self.vias:
            raise StackError(f"no via {name} in the stack")
        return self.vias[name]

    def conductor(self, name: str) -> Conductor:
        if name not in self.conductors:
            raise StackError(f"no conductor {name} in the stack")
        return self.conductors[name]

    def permittivity_between(self, low_um: float, high_um: float) -> float:
        """Series (thickness-weighted harmonic) permittivity of the dielectrics between two heights."""
        if high_um <= low_um:
            raise StackError(f"empty interval {low_um} to {high_um} um")
        total = 0.0
        covered = 0.0
        for layer in self.dielectrics:
            overlap = min(high_um, layer.bottom_um + layer.thickness_um) - max(low_um, layer.bottom_um)
            if overlap > 0:
                total += overlap / layer.permittivity
                covered += overlap
        if covered < (high_um - low_um) * (1 - 1e-9):
            raise StackError(f"{low_um} to {high_um} um is not wholly inside the dielectrics")
        return (high_um - low_um) / total


_ENTRY = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}")
_FIELD = re.compile(r"(\w+)\s*=\s*([-+0-9.eE]+|\w+)")


def parse_itf(text: str) -> Stack:
    """Heights follow the ITF order (top first): a conductor sits on the dielectric listed below it."""
    entries: list[tuple[str, str, dict[str, str]]] = []
    vias: dict[str, Via] = {}
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("$") or stripped.startswith("TECHNOLOGY"):
            continue
        match = _ENTRY.match(stripped)
        if not match:
            raise StackError(f"unparsed ITF line: {stripped}")
        fields = dict(_FIELD.findall(match.group(3)))
        if match.group(1) == "VIA":
            via = _via(match.group(2), fields)
            if via.name in vias:
                raise StackError(f"via {via.name} is listed twice")
            vias[via.name] = via
            continue
        entries.append((match.group(1), match.group(2), fields))
    if not entries:
        raise StackError("the ITF holds no layer")

    # DIELECTRICS BOTTOM UP
    height = 0.0
    dielectrics: list[Dielectric] = []
    conductors: dict[str, Conductor] = {}
    for kind, name, fields in reversed(entries):
        try:
            thickness = float(fields["THICKNESS"])
        except (KeyError, ValueError) as error:
            raise StackError(f"{name}: no usable THICKNESS") from error
        if thickness <= 0:
            raise StackError(f"{name}: THICKNESS {thickness} um")
        if kind == "DIELECTRIC":
            try:
                permittivity = float(fields["ER"])
            except (KeyError, ValueError) as error:
                raise StackError(f"{name}: no usable ER") from error
            if permittivity < 1.0:
                raise StackError(f"{name}: ER {permittivity} is below vacuum")
            dielectrics.append(Dielectric(name, height, thickness, permittivity))
            height += thickness
        else:
            try:
                sheet = float(fields["RPSQ"])
            except (KeyError, ValueError) as error:
                raise StackError(f"{name}: no usable RPSQ") from error
            if sheet < 0:
                raise StackError(f"{name}: RPSQ {sheet}")
            if name in conductors:
                raise StackError(f"{name} is listed twice")
            conductors[name] = Conductor(name, height, thickness, sheet)
    for via in vias.values():
        if via.lower not in conductors or via.upper not in conductors:
            raise StackError(f"via {via.name} joins {via.lower} and {via.upper}, not both conductors of the stack")
    return Stack(conductors, tuple(dielectrics), vias)


def _via(name: str, fields: dict[str, str]) -> Via:
    try:
        lower, upper = fields["FROM"], fields["TO"]
        area, ohm = float(fields["AREA"]), float(fields["RPV"])
    except (KeyError, ValueError) as error:
        raise StackError(f"via {name}: needs FROM, TO, AREA and RPV") from error
    if area <= 0 or ohm < 0:
        raise StackError(f"via {name}: AREA {area} um2, RPV {ohm} ohm")
    return Via(name, lower, upper, area, ohm)


def load_stack(path: Path | None = None) -> Stack:
    source = path if path is not None else kit.kit_file(ITF_PATH)
    return parse_itf(source.read_text())
