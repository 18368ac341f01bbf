import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import rf
from ..blocks import registry
from ..primitives.nmos_mirror import GATE, GROUND, NmosMirror
from .hybrid_sp import LOG, BenchError, check_ports, run_ngspice, signoff_settings, subckt_ports

DECK = "mirror_dc.sp"
IREF_UA = 50.0  # sunk into the diode leg, as the bias block takes it
OFFSET_V = 0.05  # drains moved this far either side of the diode's voltage for the sensitivity
STEP = 1.01  # iref raised 1 % for the diode's gm/Id
PREFIX = "mirror_"  # every value the deck prints, so no other ngspice line is taken for one
VALUE = re.compile(r"^(\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


@dataclass(frozen=True)
class Legs:
    diode_units: int
    legs: tuple[tuple[str, int], ...]

    @classmethod
    def of(cls, mirror: NmosMirror) -> "Legs":
        return cls(mirror.diode_units, mirror.legs)

    def ideal_ua(self, leg: str, iref_ua: float) -> float:
        return dict(self.legs)[leg] / self.diode_units * iref_ua

    @property
    def names(self) -> tuple[str, ...]:
        return tuple(name for name, _ in self.legs)


def find_mirror(cell: str) -> NmosMirror:
    for generator in registry():
        if generator.cell_name == cell:
            if not isinstance(generator, NmosMirror):
                raise BenchError(f"{cell} is not an NMOS mirror")
            return generator
    raise BenchError(f"no cell {cell} in the registry")


# DECK
def deck_text(title: str, header: Path, netlist: Path, cell: str, ports: tuple[str, ...], legs: Legs,
              iref_ua: float) -> str:
    nodes = " ".join("0" if port == GROUND else port for port in ports)
    lines = [f"* {title}", f".include {header}", f".include {netlist}", "",
             f"Iref 0 {GATE} dc {iref_ua}u", f"Xdut {nodes} {cell}"]

    # each drain follows the diode's voltage less the offset of its ammeter
    for leg in legs.names:
        lines += [f"E_{leg} e_{leg} 0 {GATE} 0 1", f"V_{leg} e_{leg} {leg} dc 0"]
    # each op opens a plot of its own, so its values are printed before the next one; echo would keep
    # only six digits of them
    lines += ["", ".control", "set numdgt=12", "op"]
    lines += _printed([(f"i_{leg}_0", f"i(v_{leg})") for leg in legs.names] + [("vgs_0", f"v({GATE})")])
    for label, offset in (("low", OFFSET_V), ("high", -OFFSET_V)):
        lines += [f"alter v_{leg} dc = {offset}" for leg in legs.names]
        lines.append("op")
        lines += _printed([(f"i_{leg}_{label}", f"i(v_{leg})") for leg in legs.names])
    lines += [f"alter v_{leg} dc = 0" for leg in legs.names]
    lines += [f"alter iref dc = {iref_ua * STEP}u", "op"]
    lines += _printed([("vgs_step", f"v({GATE})")])
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _printed(values: list[tuple[str, str]]) -> list[str]:
    lines = []
    for name, expression in values:
        lines += [f"let {PREFIX}{name} = {expression}", f"print {PREFIX}{name}"]
    return lines


def wanted_values(legs: Legs) -> tuple[str, ...]:
    return tuple([f"i_{leg}_{label}" for leg in legs.names for label in ("0", "low", "high")] + ["vgs_0", "vgs_step"])


def read_values(log: str, legs: Legs) -> dict[str, float]:
    wanted = wanted_values(legs)
    values: dict[str, float] = {}
    for line in log.splitlines():
        text = line.strip()
        if not text.startswith(PREFIX):
            continue
        match = VALUE.match(text)
        if match is None:
            raise BenchError(f"unreadable line: {text!r}")
        name = match.group(1)[len(PREFIX):]
        if name not in wanted:
            raise BenchError(f"{name} is not a value of this bench")
        if name in values:
            raise BenchError(f"{name} is printed twice")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise BenchError(f"{name} = {value}")
        values[name] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}")
    return values


# FIGURES
def figures(values: dict[str, float], legs: Legs, iref_ua: float) -> list[tuple[str, float]]:
    errors = []
    slopes = []
    for leg in legs.names:
        ideal = legs.ideal_ua(leg, iref_ua) * 1e-6
        if values[f"i_{leg}_0"] <= 0:
            raise BenchError(f"leg {leg} carries {values[f'i_{leg}_0']:.4g} A")
        errors.append((leg, 100 * (values[f"i_{leg}_0"] / ideal - 1)))
        slopes.append(100 * (values[f"i_{leg}_high"] - values[f"i_{leg}_low"]) / ideal * (0.1 / (2 * OFFSET_V)))
    rise = values["vgs_step"] - values["vgs_0"]
    if rise <= 0:
        raise BenchError(f"the diode's voltage moved {rise:.4g} V for a larger iref")

    # The diode's gate and drain rise together, so its step gives (gm + gds)/Id. The largest leg's
    # drain sweep gives gds/Id of the same unit, which is taken off.
    largest = max(legs.legs, key=lambda leg: leg[1])[0]
    output = (values[f"i_{largest}_high"] - values[f"i_{largest}_low"]) / (2 * OFFSET_V * values[f"i_{largest}_0"])
    return [
        ("ratio_error_pct", max(abs(error) for _, error in errors)),
        *((f"error_{leg}_pct", error) for leg, error in errors),
        ("drain_pct_per_100mv", max(slopes, key=abs)),
        ("vgs_v", values["vgs_0"]),
        ("gm_over_id", math.log(STEP) / rise - output),
    ]


def check_netlist(text: str, cell: str) -> None:
    """The netlist is included into the deck, so an .end in it would end the deck early."""
    heads = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".end":
            raise BenchError("the netlist holds an .end card")
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            heads += 1
    if heads != 1:
        raise BenchError(f"the netlist defines .subckt {cell} {heads} times")


def run(cell: str, iref_ua: float = IREF_UA) -> list[tuple[str, float]]:
    if not iref_ua > 0:
        raise BenchError(f"iref {iref_ua} uA")
    settings = signoff_settings()
    netlist, header, folder, corner = settings.netlist, settings.header, settings.folder, settings.corner

    mirror = find_mirror(cell)
    legs = Legs.of(mirror)
    text = netlist.read_text()
    ports = subckt_ports(text, cell)
    check_netlist(text, cell)
    check_ports(cell, ports, mirror.ports)
    deck = folder / DECK
    deck.write_text(deck_text(f"mirror_dc {cell} {corner}", header, netlist, cell, ports, legs, iref_ua))
    run_ngspice(folder, deck)
    log = folder / LOG
    if not log.is_file():
        raise BenchError(f"{log}: ngspice left no log")
    return figures(read_values(log.read_text(errors="replace"), legs), legs, iref_ua)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mirror_dc", description="leg currents of an NMOS mirror against its ratios")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--iref", type=float, default=IREF_UA, help="current sunk into the diode leg, uA")
    arguments = parser.parse_args(argv)
    try:
        results = run(arguments.cell, arguments.iref)
        lines = [rf.figure_text(name, value) for name, value in results]
    except (BenchError, rf.RfError, OSError, UnicodeDecodeError) as error:
        print(f"mirror_dc: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
