import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import rf
from .hybrid_sp import KIT, LOG, BenchError, run_ngspice

CORNERS = {  # corner: HBT library section, temperature in C
    "typical": ("hbt_typ", 27.0),
    "slow_hot": ("hbt_wcs", 85.0),
    "fast_cold": ("hbt_bcs", -40.0),
}
# 12.8, 16 and 18.8 mA are trim codes 0, 8 and 15 of the branch study's chosen point
CURRENTS_MA = {8: (4.0, 6.0, 8.0, 10.0, 12.0, 12.8, 14.0, 16.0, 18.8), 4: (2.0, 3.0, 4.0, 5.0, 6.0, 7.0)}
DEVICE = "npn13G2"
VCE = 1.2
VBE_START = 0.85
DRIVE_GAIN = 1000.0  # V/V from collector error to base, so Vce holds within 0.1 mV
THERMAL_START = 10.0  # K, nodeset of each instance's thermal node
FREQUENCY_HZ = 94e9
Z0 = 50.0
DECK = "device_msg.sp"

VCE_TOLERANCE = 1e-3  # V
IC_TOLERANCE = 1e-6  # relative to the set current
MATCH = 1e-9  # relative, for the printed frequency and currents

OPERATING = ("ic_ma", "vce_v", "vbe_v")
SPARAMETERS = tuple(f"s{output}{source}_{part}" for output, source in ((1, 1), (2, 1), (1, 2), (2, 2))
                    for part in ("re", "im"))
GAINS = ("k", "msg_db", "gain_db", "h21_db")
FIGURES = (*OPERATING, *SPARAMETERS, *GAINS)  # printed per point, in this order
POINT = "point_ma"
FREQUENCY = "freq_ghz"
PRINTED = frozenset((POINT, FREQUENCY, *FIGURES))


@dataclass(frozen=True)
class Point:
    corner: str
    count: int
    current_ma: float
    figures: dict[str, float]

    @property
    def label(self) -> str:
        return f"{self.corner},N{self.count},{self.current_ma:g}mA"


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


def deck_text(corner: str, count: int, currents_ma: tuple[float, ...], models: Path) -> str:
    section, temperature = corner_library(corner)
    checked_count(count)
    checked_currents(currents_ma)
    instances = [f"X{number} c b 0 0 {DEVICE} Nx=1" for number in range(1, count + 1)]
    thermal = " ".join(f"v(x{number}.t)={THERMAL_START:g}" for number in range(1, count + 1))
    sweep = " ".join(repr(current) for current in currents_ma)
    return "\n".join([
        f"device_msg {corner} N{count}",
        f".lib {models / 'cornerHBT.lib'} {section}",
        f".temp {temperature:g}",
        "",
        "* DEVICE",
        *instances,
        "",
        "* COLLECTOR FEED",
        f"Ibias 0 feed dc {currents_ma[0]!r}m",
        "Lc feed sense 1",
        "Vsense sense c 0",
        "Cc c p2 1",
        "",
        "* BASE DRIVE",
        f"Eb drive 0 vol='{VBE_START:g}+{DRIVE_GAIN:g}*(v(c)-{VCE:g})'",
        "Lb drive b 1",
        "Cb b p1 1",
        "",
        "* PORTS",
        f"V1 p1 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"V2 p2 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
        "",
        # Start the thermal nodes warm. From a zero rise the VBIC temperature limiter sees NaN at 85 C,
        # and gmin and source stepping then fail at every point.
        f".nodeset v(c)={VCE:g} v(b)=0.9 {thermal}",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        f"foreach ma {sweep}",
        f"  let {POINT} = $ma",
        f"  print {POINT}",
        "  alter ibias dc = $ma / 1000",
        "  op",
        "  let ic_ma = i(vsense)*1000",
        "  let vce_v = v(c)",
        "  let vbe_v = v(b)",
        f"  print {' '.join(OPERATING)}",
        *(f"  {line}" for line in sp_lines()),
        "  destroy all",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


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


def _check_point(label: str, current_ma: float, values: dict[str, float]) -> None:
    missing = [name for name in (FREQUENCY, *FIGURES) if name not in values]
    if missing:
        raise BenchError(f"{label}: no {', '.join(missing)} in the log")
    if abs(values[FREQUENCY] * 1e9 - FREQUENCY_HZ) > MATCH * FREQUENCY_HZ:
        raise BenchError(f"{label}: S parameters at {values[FREQUENCY]:.9g} GHz, not {FREQUENCY_HZ / 1e9:g}")
    if abs(values["ic_ma"] - current_ma) > IC_TOLERANCE * current_ma:
        raise BenchError(f"{label}: Ic {values['ic_ma']:.9g} mA does not hold the set {current_ma:g} mA")
    if abs(values["vce_v"] - VCE) > VCE_TOLERANCE:
        raise BenchError(f"{label}: Vce {values['vce_v']:.9g} V is more than {VCE_TOLERANCE * 1e3:g} mV off {VCE:g} V")


def read_points(text: str, corner: str, count: int, currents_ma: tuple[float, ...]) -> list[Point]:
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
        raise BenchError(f"{corner} N{count}: the log holds the points [{swept}] mA, not [{wanted}]")

    points = []
    for current, (_, values) in zip(currents_ma, blocks):
        point = Point(corner, count, current, {name: values[name] for name in FIGURES if name in values})
        _check_point(point.label, current, values)
        points.append(point)
    return points


# RUN
def models_folder() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the corner libraries cannot be found")
    folder = Path(root, KIT, "libs.tech/ngspice/models")
    if not (folder / "cornerHBT.lib").is_file():
        raise BenchError(f"{folder / 'cornerHBT.lib'}: no such file")
    return folder


def run_sweep(out: Path, corner: str, count: int, currents_ma: tuple[float, ...]) -> list[Point]:
    text = deck_text(corner, count, currents_ma, models_folder())
    folder = out / f"{corner}_N{count}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / LOG).unlink(missing_ok=True)
    deck = folder / DECK
    deck.write_text(text)
    run_ngspice(folder, deck)
    log = folder / LOG
    if not log.is_file():
        raise BenchError(f"{log}: ngspice left no log")
    return read_points(log.read_text(errors="replace"), corner, count, currents_ma)


def run(out: Path, corners: tuple[str, ...], counts: tuple[int, ...],
        currents_ma: tuple[float, ...] | None) -> list[Point]:
    for corner in corners:
        corner_library(corner)
    plan = []
    for count in counts:
        checked_count(count)
        if currents_ma is None and count not in CURRENTS_MA:
            raise BenchError(f"no default currents for N = {count}; give --currents")
        plan.append((count, checked_currents(currents_ma if currents_ma is not None else CURRENTS_MA[count])))
    return [point for corner in corners for count, currents in plan
            for point in run_sweep(out, corner, count, currents)]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="device_msg",
                                     description=f"MSG, K and h21 of N parallel {DEVICE} at {FREQUENCY_HZ / 1e9:g} GHz")
    parser.add_argument("--corner", action="append", help=f"one of {', '.join(CORNERS)}; all three unless given")
    parser.add_argument("--count", action="append", type=int, help="parallel instances; 8 and 4 unless given")
    parser.add_argument("--currents", nargs="+", type=float, help="collector currents per transistor in mA")
    parser.add_argument("--out", type=Path, default=Path("build/device_msg"), help="folder for decks and logs")
    arguments = parser.parse_args(argv)
    corners = tuple(arguments.corner or CORNERS)
    counts = tuple(arguments.count or CURRENTS_MA)
    currents = tuple(arguments.currents) if arguments.currents else None
    try:
        points = run(arguments.out.resolve(), corners, counts, currents)
    except (BenchError, OSError) as error:
        print(f"device_msg: {error}", file=sys.stderr)
        return 1
    for point in points:
        for name in FIGURES:
            print(f"{name}[{point.label}] = {point.figures[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
