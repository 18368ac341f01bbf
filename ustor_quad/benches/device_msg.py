import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import rf
from .hybrid_sp import KIT, LOG, BenchError, logical_lines, merge_inductance, read_sidecar, run_ngspice

CORNERS = {  # corner: HBT library section, temperature in C
    "typical": ("hbt_typ", 27.0),
    "slow_hot": ("hbt_wcs", 85.0),
    "fast_cold": ("hbt_bcs", -40.0),
}
BALLAST_LIBRARY = {"typical": "res_typ", "slow_hot": "res_wcs", "fast_cold": "res_bcs"}  # cornerRES.lib sections
# 12.8, 16 and 18.8 mA are trim codes 0, 8 and 15 of the branch study's chosen point
CURRENTS_MA = {8: (4.0, 6.0, 8.0, 10.0, 12.0, 12.8, 14.0, 16.0, 18.8), 4: (2.0, 3.0, 4.0, 5.0, 6.0, 7.0)}
ARRAY_CURRENTS_MA = (12.8, 16.0, 18.8)  # for 8 instances, scaled by the array's own count
ARRAY_COUNT = 8
ARRAY_PORTS = ("c", "b", "bias", "vss")
ARRAY_INSTANCE = "Xdut"
PEX = Path("build/pex")
DEVICE = "npn13G2"
VCE = 1.2
VBE_START = 0.85
VBE_NODESET = 0.9
DRIVE_GAIN = 1000.0  # V/V from collector error to base, so Vce holds within 0.1 mV
THERMAL_START = 10.0  # K, nodeset of each instance's thermal node
NODESET_LINE = 8  # entries per .nodeset card
FREQUENCY_HZ = 94e9
Z0 = 50.0
DECK = "device_msg.sp"

VCE_TOLERANCE = 1e-3  # V
IC_TOLERANCE = 1e-6  # relative to the set current
MATCH = 1e-9  # relative, for the printed frequency and currents

OPERATING = ("ic_ma", "vce_v", "vbe_v")
ARRAY_OPERATING = (*OPERATING, "vbias_v", "ib_ua")
MEASURED = {"ic_ma": "i(vsense)*1000", "vce_v": "v(c)", "vbe_v": "v(b)", "vbias_v": "v(bias)",
            "ib_ua": "i(vbsense)*1e6"}
SPARAMETERS = tuple(f"s{output}{source}_{part}" for output, source in ((1, 1), (2, 1), (1, 2), (2, 2))
                    for part in ("re", "im"))
GAINS = ("k", "msg_db", "gain_db", "h21_db")
FIGURES = (*OPERATING, *SPARAMETERS, *GAINS)  # printed per point, in this order
ARRAY_FIGURES = (*ARRAY_OPERATING, *SPARAMETERS, *GAINS)
POINT = "point_ma"
FREQUENCY = "freq_ghz"
PRINTED = frozenset((POINT, FREQUENCY, *ARRAY_FIGURES))


@dataclass(frozen=True)
class Point:
    corner: str
    count: int
    current_ma: float
    figures: dict[str, float]
    cell: str = ""  # the extracted array, or bare instances where empty

    @property
    def source(self) -> str:
        return self.cell or f"N{self.count}"

    @property
    def label(self) -> str:
        return f"{self.corner},{self.source},{self.current_ma:g}mA"


@dataclass(frozen=True)
class Array:
    cell: str
    text: str  # the extracted netlist with the sidecar's inductance merged in
    ports: tuple[str, ...]
    transistors: tuple[str, ...]  # the npn13G2 cards of the cell, lower case
    feeds: dict[str, str]  # inner node: the port that it reaches through resistors and inductors

    @property
    def count(self) -> int:
        return len(self.transistors)

    def default_currents(self) -> tuple[float, ...]:
        return tuple(float(f"{current * self.count / ARRAY_COUNT:.12g}") for current in ARRAY_CURRENTS_MA)


# SETTINGS
def corner_library(corner: str) -> tuple[str, float]:
    if corner not in CORNERS:
        raise BenchError(f"unknown corner {corner!r}; the corners are {', '.join(CORNERS)}")
    return CORNERS[corner]


def checked_currents(currents_ma: tuple[float, ...]) -> tuple[float, ...]:
    if not currents_ma:
        raise BenchError("no collector current to sweep")
    for current in currents_ma:
        if not (math.isfinite(current) and current > 0):
            raise BenchError(f"collector current {current} mA is not a positive number")
    labels = [f"{current:g}" for current in currents_ma]
    if len(set(labels)) != len(labels):
        raise BenchError(f"collector currents {' '.join(labels)} mA repeat a value")
    return currents_ma


def checked_count(count: int) -> int:
    if count < 1:
        raise BenchError(f"{count} instances; a transistor needs at least one")
    return count


# EXTRACTED ARRAY
def cell_cards(netlist: str, cell: str) -> list[list[str]]:
    """The words of every card inside the cell's .subckt, continuations joined."""
    cards = []
    inside = False
    found = False
    for line in logical_lines(netlist):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
            found = found or inside
        elif card == ".ends":
            inside = False
        elif inside:
            cards.append(words)
    if not found:
        raise BenchError(f"the netlist holds no .subckt {cell}")
    return cards


def transistors(cards: list[list[str]], cell: str) -> tuple[str, ...]:
    """Names of the npn13G2 cards written directly in the cell's .subckt."""
    names = []
    for words in cards:
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0].lower().startswith("x") and nodes and nodes[-1].lower() == DEVICE.lower():
            if len(nodes) != 5:
                raise BenchError(f"{words[0]}: {DEVICE} takes the nodes c b e bn, not {' '.join(nodes[:-1])!r}")
            names.append(words[0].lower())
    if not names:
        raise BenchError(f".subckt {cell} holds no {DEVICE}")
    return tuple(names)


def feeds(cards: list[list[str]], cell: str) -> dict[str, str]:
    """Inner nodes that reach a port through resistors and inductors, with that port."""
    parent: dict[str, str] = {}

    def root(node: str) -> str:
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for words in cards:
        if words[0][0].lower() in "rl" and len(words) >= 3:
            parent[root(words[1].lower())] = root(words[2].lower())
    reached: dict[str, str] = {}
    for port in ARRAY_PORTS:
        if root(port) in reached:
            raise BenchError(f".subckt {cell}: the ports {reached[root(port)]} and {port} are joined by resistors")
        reached[root(port)] = port
    return {node: reached[root(node)] for node in parent if node not in ARRAY_PORTS and root(node) in reached}


def load_array(cell: str, netlist: str, sidecar: str) -> Array:
    merged = merge_inductance(netlist, read_sidecar(sidecar), cell, ARRAY_PORTS)
    cards = cell_cards(merged.text, cell)
    return Array(cell, merged.text, merged.ports, transistors(cards, cell), feeds(cards, cell))


def read_array(cell: str, netlist: Path, sidecar: Path) -> Array:
    for path in (netlist, sidecar):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    return load_array(cell, netlist.read_text(), sidecar.read_text())


# DECK
def sp_lines() -> list[str]:
    """Control lines that run the S-parameter point and print the figures computed from it."""
    delta = "S_1_1*S_2_2 - S_1_2*S_2_1"
    frequency = f"{FREQUENCY_HZ / 1e9:g}e9"
    return [
        f"sp lin 1 {frequency} {frequency}",
        "let freq_ghz = real(frequency)/1e9",
        *(f"let s{output}{source}_{name} = {part}(S_{output}_{source})"
          for output, source in ((1, 1), (2, 1), (1, 2), (2, 2)) for name, part in (("re", "real"), ("im", "imag"))),
        f"let k = (1 - mag(S_1_1)*mag(S_1_1) - mag(S_2_2)*mag(S_2_2) + mag({delta})*mag({delta}))"
        " / (2*mag(S_1_2*S_2_1))",
        # ngspice's db() is 20 log10; MSG is a power ratio.
        "let msg_db = 10*log10(mag(S_2_1)/mag(S_1_2))",
        "let gain_db = msg_db",
        "if k >= 1",
        "  let gain_db = msg_db + 10*log10(k - sqrt(k*k - 1))",
        "end",
        "let h21_db = 20*log10(mag(-2*S_2_1/((1 - S_1_1)*(1 + S_2_2) + S_1_2*S_2_1)))",
        f"print {FREQUENCY} {' '.join(SPARAMETERS)} {' '.join(GAINS)}",
    ]


def _control(operating: tuple[str, ...], currents_ma: tuple[float, ...] | None) -> list[str]:
    """Op and sp at every current of the sweep, or once where the bias is fixed."""
    point = [
        "op",
        *(f"let {name} = {MEASURED[name]}" for name in operating),
        f"print {' '.join(operating)}",
        *sp_lines(),
        "destroy all",
    ]
    if currents_ma is None:
        body = point
    else:
        sweep = " ".join(repr(current) for current in currents_ma)
        body = [
            f"foreach ma {sweep}",
            f"  let {POINT} = $ma",
            f"  print {POINT}",
            "  alter ibias dc = $ma / 1000",
            *(f"  {line}" for line in point),
            "end",
        ]
    return [".control", "set num_threads=1", "set numdgt=12", *body, ".endc", ".end"]


def _deck(title: str, models: list[str], device: list[str], collector: str, base: list[str], nodesets: list[str],
          control: list[str]) -> str:
    return "\n".join([
        title,
        *models,
        "",
        *device,
        "",
        "* COLLECTOR FEED",
        collector,
        "Lc feed sense 1",
        "Vsense sense c 0",
        "Cc c p2 1",
        "",
        "* BASE DRIVE",
        *base,
        "Cb b p1 1",
        "",
        "* PORTS",
        f"V1 p1 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"V2 p2 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
        "",
        *nodesets,
        "",
        *control,
    ]) + "\n"


def _servo(node: str, sensed: str = "c") -> str:
    return f"Eb {node} 0 vol='{VBE_START:g}+{DRIVE_GAIN:g}*(v({sensed})-{VCE:g})'"


def _thermal(instances: list[str]) -> list[str]:
    # Start the thermal nodes warm. From a zero rise the VBIC temperature limiter sees NaN at 85 C,
    # and gmin and source stepping then fail at every point.
    return [f"v({instance}.t)={THERMAL_START:g}" for instance in instances]


def deck_text(corner: str, count: int, currents_ma: tuple[float, ...], models: Path) -> str:
    section, temperature = corner_library(corner)
    checked_count(count)
    checked_currents(currents_ma)
    instances = [f"X{number} c b 0 0 {DEVICE} Nx=1" for number in range(1, count + 1)]
    thermal = " ".join(_thermal([f"x{number}" for number in range(1, count + 1)]))
    return _deck(
        f"device_msg {corner} N{count}",
        [f".lib {models / 'cornerHBT.lib'} {section}", f".temp {temperature:g}"],
        ["* DEVICE", *instances],
        f"Ibias 0 feed dc {currents_ma[0]!r}m",
        [_servo("drive"), "Lb drive b 1"],
        [f".nodeset v(c)={VCE:g} v(b)={VBE_NODESET:g} {thermal}"],
        _control(OPERATING, currents_ma),
    )


def array_deck(title: str, models: list[str], array: Array, currents_ma: tuple[float, ...] | None = None,
               bias_volts: float | None = None) -> str:
    """The merged array between the same feeds and ports, with either a collector current or a bias voltage set.

    With a current the servo drives the bias pin, so the ballast carries the base current and the pin is an AC
    ground. With a bias voltage the pin is held there and the collector at 1.2 V, so Ic is free.
    """
    if (currents_ma is None) == (bias_volts is None):
        raise BenchError("give the array either collector currents or a bias voltage")
    nodes = {"c": "c", "b": "b", "bias": "bias", "vss": "0"}
    device = ["* ARRAY", *array.text.splitlines(), f"{ARRAY_INSTANCE} {' '.join(nodes[port] for port in array.ports)} "
              f"{array.cell}"]
    if currents_ma is not None:
        checked_currents(currents_ma)
        collector = f"Ibias 0 feed dc {currents_ma[0]!r}m"
        # The servo reads the collector through a 1 s low pass. An E source passes its control voltage at
        # AC as well, and without the filter it fed 1000 v(c) back into the bias pin at 94 GHz.
        drive = ["Esense buffered 0 c 0 1", "Rsense buffered held 1", "Csense held 0 1", _servo("drive", "held")]
        start = VBE_NODESET
        held = ["buffered", "held"]
    else:
        assert bias_volts is not None
        if not (math.isfinite(bias_volts) and bias_volts > 0):
            raise BenchError(f"bias voltage {bias_volts} V is not a positive number")
        collector = f"Vcc feed 0 dc {VCE:g}"
        drive = [f"Vb drive 0 dc {bias_volts!r}"]
        start = bias_volts
        held = []
    # Start every inner node at the voltage of the port that it reaches through the straps. With the ports
    # alone the op failed for 4 and 8 instances at some corners, and with v(c) among them it converged on a
    # false point where the bias source gave no current.
    level = {"c": VCE, "b": start, "bias": start}
    inside = ARRAY_INSTANCE.lower()
    starts = [f"v({node})={level[node]:g}" for node in ("c", "b", "bias")]
    starts += [f"v({node})={VCE:g}" for node in held]
    starts += [f"v({inside}.{node})={level[port]:g}" for node, port in array.feeds.items() if port in level]
    starts += _thermal([f"{inside}.{name}" for name in array.transistors])
    nodesets = [f".nodeset {' '.join(starts[first:first + NODESET_LINE])}"
                for first in range(0, len(starts), NODESET_LINE)]
    return _deck(title, models, device, collector, [*drive, "Vbsense drive bias 0"], nodesets,
                 _control(ARRAY_OPERATING, currents_ma))


def array_deck_text(corner: str, array: Array, currents_ma: tuple[float, ...], models: Path) -> str:
    section, temperature = corner_library(corner)
    return array_deck(
        f"device_msg {corner} {array.cell}",
        [f".lib {models / 'cornerHBT.lib'} {section}", f".lib {models / 'cornerRES.lib'} {BALLAST_LIBRARY[corner]}",
         f".temp {temperature:g}"],
        array, currents_ma=currents_ma)


# LOG
def read_prints(text: str) -> list[tuple[str, float]]:
    """The figures that the deck printed, in order; ngspice's other lines are passed over."""
    prints: list[tuple[str, float]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        first = re.match(r"[A-Za-z_][A-Za-z0-9_]*", stripped)
        if first is None or first.group(0) not in PRINTED:
            continue
        where = f"log line {number}"
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", stripped)
        if match is None:
            raise BenchError(f"{where}: cannot read {stripped!r}")
        name, word = match.groups()
        if rf.NOT_FINITE.fullmatch(word):
            raise BenchError(f"{where}: {name} is {word}")
        if not rf.NUMBER.fullmatch(word):
            raise BenchError(f"{where}: cannot read the number {word!r} of {name}")
        value = float(word)
        if not math.isfinite(value):
            raise BenchError(f"{where}: {name} {word} overflows")
        prints.append((name, value))
    return prints


def _check_figures(label: str, values: dict[str, float], names: tuple[str, ...]) -> None:
    missing = [name for name in (FREQUENCY, *names) if name not in values]
    if missing:
        raise BenchError(f"{label}: no {', '.join(missing)} in the log")
    if abs(values[FREQUENCY] * 1e9 - FREQUENCY_HZ) > MATCH * FREQUENCY_HZ:
        raise BenchError(f"{label}: S parameters at {values[FREQUENCY]:.9g} GHz, not {FREQUENCY_HZ / 1e9:g}")
    if abs(values["vce_v"] - VCE) > VCE_TOLERANCE:
        raise BenchError(f"{label}: Vce {values['vce_v']:.9g} V is more than {VCE_TOLERANCE * 1e3:g} mV off {VCE:g} V")
    if "ib_ua" in names and not 0 < values["ib_ua"] < values["ic_ma"] * 1e3:
        raise BenchError(f"{label}: base current {values['ib_ua']:.9g} uA from the bias pin is not between 0 and Ic")


def _check_point(label: str, current_ma: float, values: dict[str, float], names: tuple[str, ...]) -> None:
    _check_figures(label, values, names)
    if abs(values["ic_ma"] - current_ma) > IC_TOLERANCE * current_ma:
        raise BenchError(f"{label}: Ic {values['ic_ma']:.9g} mA does not hold the set {current_ma:g} mA")


def read_points(text: str, corner: str, count: int, currents_ma: tuple[float, ...], cell: str = "") -> list[Point]:
    """The points of a current sweep, of bare instances or of the array named by cell."""
    names = ARRAY_FIGURES if cell else FIGURES
    blocks: list[tuple[float, dict[str, float]]] = []
    for name, value in read_prints(text):
        if name == POINT:
            blocks.append((value, {}))
            continue
        if not blocks:
            raise BenchError(f"{name} printed before the first {POINT}")
        figures = blocks[-1][1]
        if name in figures:
            raise BenchError(f"{name} printed twice at {blocks[-1][0]:g} mA")
        figures[name] = value

    swept = " ".join(f"{current:.12g}" for current, _ in blocks)
    wanted = " ".join(f"{current:.12g}" for current in currents_ma)
    if len(blocks) != len(currents_ma) or any(
            abs(current - target) > MATCH * target for (current, _), target in zip(blocks, currents_ma)):
        raise BenchError(f"{corner} {cell or f'N{count}'}: the log holds the points [{swept}] mA, not [{wanted}]")

    points = []
    for current, (_, values) in zip(currents_ma, blocks):
        point = Point(corner, count, current, {name: values[name] for name in names if name in values}, cell)
        _check_point(point.label, current, values, names)
        points.append(point)
    return points


def read_point(text: str, label: str) -> dict[str, float]:
    """The figures of an array deck run once at a fixed bias voltage."""
    figures: dict[str, float] = {}
    for name, value in read_prints(text):
        if name == POINT:
            raise BenchError(f"{label}: {POINT} printed, but the bias voltage is fixed")
        if name in figures:
            raise BenchError(f"{label}: {name} printed twice")
        figures[name] = value
    _check_figures(label, figures, ARRAY_FIGURES)
    return {name: figures[name] for name in ARRAY_FIGURES}


# RUN
def models_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the corner libraries cannot be found")
    folder = Path(root, KIT, "libs.tech/ngspice/models")
    if not (folder / "cornerHBT.lib").is_file():
        raise BenchError(f"{folder / 'cornerHBT.lib'}: no such file")
    return folder


def simulate(folder: Path, text: str, name: str = DECK) -> str:
    """The log of one ngspice session on the deck text, run in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG).unlink(missing_ok=True)
    deck = folder / name
    deck.write_text(text)
    run_ngspice(folder, deck)
    log = folder / LOG
    if not log.is_file():
        raise BenchError(f"{log}: ngspice left no log")
    return log.read_text(errors="replace")


def run_sweep(out: Path, corner: str, count: int, currents_ma: tuple[float, ...]) -> list[Point]:
    text = deck_text(corner, count, currents_ma, models_folder())
    return read_points(simulate(out / f"{corner}_N{count}", text), corner, count, currents_ma)


def run_array_sweep(out: Path, corner: str, array: Array, currents_ma: tuple[float, ...]) -> list[Point]:
    text = array_deck_text(corner, array, currents_ma, models_folder())
    return read_points(simulate(out / f"{corner}_{array.cell}", text), corner, array.count, currents_ma, array.cell)


def run(out: Path, corners: tuple[str, ...], counts: tuple[int, ...], currents_ma: tuple[float, ...] | None,
        arrays: tuple[Array, ...] = ()) -> list[Point]:
    for corner in corners:
        corner_library(corner)
    plan = []
    for count in counts:
        checked_count(count)
        if currents_ma is None and count not in CURRENTS_MA:
            raise BenchError(f"no default currents for N = {count}; give --currents")
        plan.append((count, checked_currents(currents_ma if currents_ma is not None else CURRENTS_MA[count])))
    array_plan = [(array, checked_currents(currents_ma if currents_ma is not None else array.default_currents()))
                  for array in arrays]
    if not plan and not array_plan:
        raise BenchError("nothing to run")

    points = []
    for corner in corners:
        for count, currents in plan:
            points += run_sweep(out, corner, count, currents)
        for array, currents in array_plan:
            points += run_array_sweep(out, corner, array, currents)
    return points


def arrays_of(cells: list[str], netlist: Path | None, sidecar: Path | None) -> tuple[Array, ...]:
    """The extracted arrays, from build/pex unless one cell's netlist or sidecar is given."""
    if (netlist or sidecar) and len(cells) != 1:
        raise BenchError("--netlist and --sidecar need exactly one --array")
    if len(set(cells)) != len(cells):
        raise BenchError(f"--array {' '.join(cells)} repeats a cell")
    return tuple(read_array(cell, netlist or PEX / f"{cell}.spice", sidecar or PEX / f"{cell}.lk") for cell in cells)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="device_msg",
                                     description=f"MSG, K and h21 of N parallel {DEVICE} at {FREQUENCY_HZ / 1e9:g} GHz")
    parser.add_argument("--corner", action="append", help=f"one of {', '.join(CORNERS)}; all three unless given")
    parser.add_argument("--count", action="append", type=int,
                        help="parallel instances; 8 and 4 unless given, none with --array unless given")
    parser.add_argument("--currents", nargs="+", type=float, help="collector currents per transistor in mA")
    parser.add_argument("--array", action="append", default=[], help="an extracted emitter array cell")
    parser.add_argument("--netlist", type=Path, help=f"the array's extracted netlist; {PEX}/CELL.spice unless given")
    parser.add_argument("--sidecar", type=Path, help=f"the array's L and K lines; {PEX}/CELL.lk unless given")
    parser.add_argument("--out", type=Path, default=Path("build/device_msg"), help="folder for decks and logs")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corner or CORNERS)
    counts = tuple(arguments.count or (() if arguments.array else CURRENTS_MA))
    currents = tuple(arguments.currents) if arguments.currents else None
    try:
        arrays = arrays_of(arguments.array, arguments.netlist, arguments.sidecar)
        points = run(arguments.out.resolve(), corners, counts, currents, arrays)
    except (BenchError, OSError) as error:
        print(f"device_msg: {error}", file=sys.stderr)
        return 1
    for point in points:
        for name, value in point.figures.items():
            print(f"{name}[{point.label}] = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
