import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import numpy.typing as npt

from .. import rf
from ..benches.device_msg import FREQUENCY_HZ, MATCH, SPARAMETERS, Z0

Matrix = npt.NDArray[np.complex128]

PRINTED = re.compile(r"([a-z0-9_]+)\[([A-Za-z0-9_]+),([A-Za-z0-9_]+),(\S+)mA\] = (\S+)")
GAIN_NAMES = ("k", "msg_db", "gain_db")
AGREEMENT = 1e-6  # printed K and dB against those recomputed from the printed S


class FeedbackError(Exception):
    pass


@dataclass(frozen=True)
class Gains:
    k: float
    msg_db: float
    gain_db: float  # MAG where K >= 1, else MSG


# TWO-PORT
def two_port(figures: dict[str, float]) -> Matrix:
    """S of one printed point, from its s11_re ... s22_im."""
    missing = [name for name in SPARAMETERS if name not in figures]
    if missing:
        raise FeedbackError(f"no {', '.join(missing)}")
    s = np.empty((2, 2), dtype=np.complex128)
    for output in (1, 2):
        for source in (1, 2):
            s[output - 1, source - 1] = complex(figures[f"s{output}{source}_re"], figures[f"s{output}{source}_im"])
    return s


def gains(s: Matrix) -> Gains:
    s11, s12, s21, s22 = ([value] for value in (s[0, 0], s[0, 1], s[1, 0], s[1, 1]))
    try:
        return Gains(float(rf.stability_k(s11, s12, s21, s22)[0]), float(rf.msg_db(s11, s12, s21, s22)[0]),
                     float(rf.max_gain_db(s11, s12, s21, s22)[0]))
    except rf.RfError as error:
        raise FeedbackError(str(error)) from error


def emitter_impedance(inductance_h: float, resistance_ohm: float = 0.0, frequency_hz: float = FREQUENCY_HZ) -> complex:
    for value, name in ((inductance_h, "inductance"), (resistance_ohm, "resistance"), (frequency_hz, "frequency")):
        if not (math.isfinite(value) and value >= 0):
            raise FeedbackError(f"emitter {name} {value} is not a number of at least zero")
    return complex(resistance_ohm, 2 * math.pi * frequency_hz * inductance_h)


def with_emitter(s: Matrix, impedance: complex, z0: float = Z0) -> Matrix:
    """S of the two-port with the impedance in series with its common terminal.

    This is Z + Ze on all four entries of Z, taken back to S in closed form,
    S' = S + Ze (I - S) u u' (I - S) / (2 z0 + Ze u' (I - S) u) with u = (1, 1).
    The form needs no inverse of I - S and gives S back bit for bit at Ze = 0.
    """
    if not (np.all(np.isfinite(s)) and math.isfinite(impedance.real) and math.isfinite(impedance.imag)):
        raise FeedbackError("S or Ze is not finite")
    ones = np.ones(2, dtype=np.complex128)
    rest = np.eye(2, dtype=np.complex128) - s
    column = rest @ ones
    row = ones @ rest
    denominator = 2 * z0 + impedance * (ones @ rest @ ones)
    if denominator == 0:
        raise FeedbackError(f"Ze = {impedance} ohm leaves the loaded two-port without an S matrix")
    return np.asarray(s + impedance * np.outer(column, row) / denominator, dtype=np.complex128)


def with_paths(s: Matrix, base: complex, collector: complex, emitter: complex, shunt_ohm: float = math.inf,
               z0: float = Z0) -> Matrix:
    """S with a shunt resistor at the device's base, then series impedances in its base, collector and
    common emitter lead (the ballast at the base strap, and the three paths of an array's wiring)."""
    for value in (base, collector, emitter):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise FeedbackError("a path impedance is not finite")
    if not shunt_ohm > 0:
        raise FeedbackError(f"shunt of {shunt_ohm} ohm")
    identity = np.eye(2, dtype=np.complex128)
    try:
        admittance = np.linalg.inv(z0 * (identity + s) @ np.linalg.inv(identity - s))
        if math.isfinite(shunt_ohm):
            admittance[0, 0] += 1 / shunt_ohm
        impedance = np.linalg.inv(admittance) + np.array([[base + emitter, emitter], [emitter, collector + emitter]])
        loaded = np.linalg.inv(impedance)
        return np.asarray((identity - z0 * loaded) @ np.linalg.inv(identity + z0 * loaded), dtype=np.complex128)
    except np.linalg.LinAlgError as error:
        raise FeedbackError(f"the loaded two-port has no S matrix: {error}") from error


def estimate(s: Matrix, inductance_h: float, resistance_ohm: float = 0.0) -> Gains:
    """K, MSG and MAG-or-MSG of the bare two-port with a series emitter impedance at 94 GHz."""
    return gains(with_emitter(s, emitter_impedance(inductance_h, resistance_ohm)))


def gain_drop_db(bare: Gains, loaded: Gains) -> float:
    """How far MAG-or-MSG falls from the bare figure, positive for a loss."""
    return bare.gain_db - loaded.gain_db


# DEVICE_MSG OUTPUT
def read_log(text: str) -> dict[tuple[str, str, float], dict[str, float]]:
    """device_msg's printed lines by (corner, N<count> or array cell, current in mA)."""
    points: dict[tuple[str, str, float], dict[str, float]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        where = f"log line {number}"
        match = PRINTED.fullmatch(line.strip())
        if match is None:
            raise FeedbackError(f"{where}: cannot read {line.strip()!r}")
        name, corner, source, current, word = match.groups()
        for text_value, what in ((current, "current"), (word, name)):
            if not rf.NUMBER.fullmatch(text_value) or not math.isfinite(float(text_value)):
                raise FeedbackError(f"{where}: the {what} {text_value!r} is not a finite number")
        figures = points.setdefault((corner, source, float(current)), {})
        if name in figures:
            raise FeedbackError(f"{where}: {name} of {corner},{source},{current}mA printed twice")
        figures[name] = float(word)
    if not points:
        raise FeedbackError("the log holds no point")
    return points


def find_point(points: dict[tuple[str, str, float], dict[str, float]], corner: str, source: str,
               current_ma: float) -> dict[str, float]:
    found = [figures for (where, name, current), figures in points.items()
             if where == corner and name == source and abs(current - current_ma) <= MATCH * current_ma]
    if not found:
        held = sorted(f"{current:g}" for where, name, current in points if where == corner and name == source)
        raise FeedbackError(f"no point {corner},{source},{current_ma:g}mA in the log; "
                            f"{source} at {corner} has {', '.join(held) or 'no'} mA")
    figures = found[0]
    missing = [name for name in GAIN_NAMES if name not in figures]
    if missing:
        raise FeedbackError(f"{corner},{source},{current_ma:g}mA: no {', '.join(missing)} in the log")
    return figures


def printed_gains(figures: dict[str, float]) -> Gains:
    return Gains(figures["k"], figures["msg_db"], figures["gain_db"])


def bare_gains(figures: dict[str, float], label: str) -> tuple[Matrix, Gains]:
    """S and gains of a bare point, which must agree with the K and gains printed beside them."""
    try:
        s = two_port(figures)
    except FeedbackError as error:
        raise FeedbackError(f"{label}: {error} in the log") from error
    computed = gains(s)
    for name in GAIN_NAMES:
        if abs(getattr(computed, name) - figures[name]) > AGREEMENT:
            raise FeedbackError(f"{label}: the printed {name} {figures[name]:.10g} does not follow from the printed S "
                                f"({getattr(computed, name):.10g})")
    return s, computed


# REPORT
def report(points: dict[tuple[str, str, float], dict[str, float]], corner: str, current_ma: float, count: int,
           array: str, inductance_h: float, resistance_ohm: float,
           paths: tuple[complex, complex, float] | None = None) -> str:
    bare_label = f"N{count}"
    s, bare = bare_gains(find_point(points, corner, bare_label, current_ma), f"{corner},{bare_label},{current_ma:g}mA")
    simulated = printed_gains(find_point(points, corner, array, current_ma))
    impedance = emitter_impedance(inductance_h, resistance_ohm)
    estimated = gains(with_emitter(s, impedance))
    rows = [(bare_label, bare, ""), (array, simulated, f"{gain_drop_db(bare, simulated):9.3f}"),
            ("estimate", estimated, f"{gain_drop_db(bare, estimated):9.3f}")]
    if paths is not None:
        base, collector, shunt = paths
        every = gains(with_paths(s, base, collector, impedance, shunt))
        rows.append(("every path", every, f"{gain_drop_db(bare, every):9.3f}"))
    width = max(len(name) for name, _, _ in rows)
    lines = [
        f"{corner} at {current_ma:g} mA and {FREQUENCY_HZ / 1e9:g} GHz, Ze = {resistance_ohm * 1e3:g} mohm + "
        f"{inductance_h * 1e12:g} pH ({impedance.real:.4f} + j{impedance.imag:.4f} ohm)",
        f"{'':{width}}  {'K':>8}  {'MSG dB':>8}  {'gain dB':>8}  {'drop dB':>9}",
        *(f"{name:{width}}  {gain.k:8.4f}  {gain.msg_db:8.3f}  {gain.gain_db:8.3f}  {drop}".rstrip()
          for name, gain, drop in rows),
    ]
    return "\n".join(lines)


def _path(values: list[float] | None) -> complex:
    if not values:
        return 0j
    milliohm, picohenry = values
    return emitter_impedance(picohenry * 1e-12, milliohm * 1e-3)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="emitter_feedback",
                                     description="hand estimate of a series emitter impedance against the array")
    parser.add_argument("log", type=Path, help="device_msg's printed output, bare and array points")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--current", required=True, type=float, help="collector current per transistor in mA")
    parser.add_argument("--array", required=True, help="the extracted array cell in the log")
    parser.add_argument("--count", type=int, default=8, help="bare instances to compare with; 8 unless given")
    parser.add_argument("--emitter-ph", required=True, type=float, help="series emitter inductance in pH")
    parser.add_argument("--emitter-mohm", type=float, default=0.0, help="series emitter resistance in mohm")
    parser.add_argument("--base", nargs=2, type=float, metavar=("MOHM", "PH"), help="series base path, for a row with every path")
    parser.add_argument("--collector", nargs=2, type=float, metavar=("MOHM", "PH"), help="series collector path")
    parser.add_argument("--shunt-ohm", type=float, default=math.inf, help="resistor from the base to AC ground (the ballast)")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.log.is_file():
            raise FeedbackError(f"{arguments.log}: no such file")
        points = read_log(arguments.log.read_text())
        paths = None
        if arguments.base or arguments.collector or math.isfinite(arguments.shunt_ohm):
            paths = (_path(arguments.base), _path(arguments.collector), arguments.shunt_ohm)
        text = report(points, arguments.corner, arguments.current, arguments.count, arguments.array,
                      arguments.emitter_ph * 1e-12, arguments.emitter_mohm * 1e-3, paths)
    except (FeedbackError, OSError, UnicodeDecodeError) as error:
        print(f"emitter_feedback: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
