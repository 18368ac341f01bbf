import argparse
import math
import re
import sys
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path
from typing import Literal

import numpy as np

from . import rf
from .benches import hybrid_sp
from .rf import ComplexArray, RealArray

Verdict = Literal["stable", "unstable", "undecided"]

F_LOW = 10e6
F_HIGH = 250e9
POINTS_PER_DECADE = 50
LEAST_POINTS_PER_DECADE = 20
FIT_LIMIT = 1e-3  # relative rms error of the rational fit
REFIT_FACTOR = 4.0  # the recheck fit's error limit is the first fit's error over this
PERSIST_TOLERANCE = 0.05  # relative distance within which the recheck must repeat a pole
RECHECK_ORDERS = 10  # the recheck may go this many orders above the first fit
EXACT_FIT = 1e-6  # a first fit this close holds its poles without a recheck
ARTIFACT_RATIO = 2.0  # a pole is dropped where the fit without it stays within this many times its error
MAX_ORDER = 40
ITERATIONS = 30  # pole relocations per order
START_DAMPING = 0.01  # real part of a starting pole against its imaginary part
PERIODS = 10
STEPS_PER_PERIOD = 40
STEPS_PER_FASTEST = 20  # steps per period of the fastest ringing pole
LEAST_SAMPLES_PER_PERIOD = 10
KICK_AMPS = (10e-6, 100e-6)  # least and greatest step
KICK_VOLTS = 10e-3  # the step is sized for this much change at the node's highest |Z|, within KICK_AMPS
NOISE_RELATIVE = 1e-6  # of the largest |v| in the window
NOISE_VOLTS = 1e-9
# The envelope must fall by this fraction over the periods. A lossless tank would otherwise pass on rounding.
LEAST_FALL = 0.01

NODE = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.#:<>\[\]]*")
CORNER = re.compile(r"[A-Za-z0-9_]+")
KICK = "ikick"


class StabilityError(ValueError):
    pass


def _hz(value: float) -> float:
    return value / (2 * math.pi)


# RATIONAL FIT
def _basis(s: ComplexArray, poles: ComplexArray) -> ComplexArray:
    """Columns of the real-residue basis: one per real pole, two per pole of positive imaginary part."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    if not columns:
        return np.zeros((s.size, 0), dtype=np.complex128)
    return np.asarray(np.array(columns).T, dtype=np.complex128)


def _solve(matrix: ComplexArray, target: ComplexArray) -> RealArray:
    """Least-squares solution in real numbers, with real and imaginary parts stacked as rows."""
    rows = np.concatenate([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1.0
    solution = np.linalg.lstsq(rows / scale, right, rcond=None)[0]
    return np.asarray(solution / scale, dtype=np.float64)


def _relocate(s: ComplexArray, z: ComplexArray, weight: RealArray, poles: ComplexArray) -> ComplexArray:
    """One vector-fitting step: the zeros of the weighting function become the new poles.

    Poles that land in the right half-plane stay there. Vector fitting usually flips them to the left (scikit-rf
    2.3.0 does so at the end of every VectorFitting._pole_relocation), and that would hide the very poles this
    check looks for.
    """
    basis = _basis(s, poles)
    size = basis.shape[1]
    ones = np.ones((s.size, 1))
    matrix = np.hstack([basis, ones, s[:, None], -z[:, None] * basis]) * weight[:, None]
    sigma = _solve(matrix, z * weight)[size + 2:]

    state = np.zeros((size, size))
    drive = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            state[index, index] = pole.real
            drive[index] = 1.0
            index += 1
        else:
            state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            drive[index] = 2.0
            index += 2
    zeros = np.linalg.eigvals(state - np.outer(drive, sigma))
    real = np.abs(zeros.imag) <= 1e-12 * np.abs(zeros)
    kept = np.concatenate([zeros[real].real.astype(np.complex128), zeros[~real & (zeros.imag > 0)]])
    return np.asarray(kept, dtype=np.complex128)


def _residue_fit(s: ComplexArray, z: ComplexArray, weight: RealArray, poles: ComplexArray) -> float:
    """Relative rms error of the best model with these poles, a constant and a term in s."""
    basis = np.hstack([_basis(s, poles), np.ones((s.size, 1)), s[:, None]])
    model = basis @ _solve(basis * weight[:, None], z * weight)
    return float(np.sqrt(np.mean(np.abs((model - z) * weight) ** 2)))


def _starting_poles(order: int, low: float, high: float) -> ComplexArray:
    pairs, single = divmod(order, 2)
    spread = np.geomspace(low, high, pairs) if pairs > 1 else np.full(pairs, math.sqrt(low * high))
    poles = [complex(-START_DAMPING * value, value) for value in spread]
    if single:
        poles.append(complex(-math.sqrt(low * high), 0.0))
    return np.array(poles, dtype=np.complex128)


def _full(poles: ComplexArray, scale: float) -> ComplexArray:
    """Every pole in rad/s, each conjugate after its pole."""
    out = []
    for pole in poles:
        out.append(pole * scale)
        if pole.imag != 0:
            out.append(pole.conjugate() * scale)
    return np.array(out, dtype=np.complex128)


@dataclass(frozen=True)
class ImpedanceFit:
    verdict: Verdict
    order: int  # 0 when no order reached the limit
    error: float  # relative rms; the least reached when undecided
    poles: ComplexArray  # rad/s, conjugates included
    rhp_poles: ComplexArray
    mirror_error: float  # least fit error with one right half-plane pole mirrored to the left; nan with none
    resonance_hz: float  # nan when undecided by the error limit
    reason: str = ""
    artifacts: int = 0  # right half-plane poles dropped because the fit needs none of them


def _checked_sweep(frequency: object, impedance: object) -> tuple[RealArray, ComplexArray]:
    try:
        hz = rf.real_values(frequency, "frequency")
        z = rf.complex_values(impedance, "impedance")
    except rf.RfError as error:
        raise StabilityError(str(error)) from error
    if hz.shape != z.shape:
        raise StabilityError(f"{hz.size} frequencies against {z.size} impedances")
    if np.any(hz <= 0) or np.any(np.diff(hz) <= 0):
        raise StabilityError("frequencies must be positive and rising")
    if hz[0] > F_LOW * (1 + 1e-9) or hz[-1] < F_HIGH * (1 - 1e-9):
        raise StabilityError(f"the sweep runs from {hz[0]:.6g} to {hz[-1]:.6g} Hz, short of {F_LOW:g} to {F_HIGH:g} Hz")
    density = (hz.size - 1) / math.log10(hz[-1] / hz[0])
    if density < LEAST_POINTS_PER_DECADE:
        raise StabilityError(f"{density:.3g} points per decade, fewer than {LEAST_POINTS_PER_DECADE}")
    if np.any(z == 0):
        raise StabilityError("the impedance is zero at a point, so the node is held by a source or shorted")
    return hz, z


def _right_half_plane(s: ComplexArray, z: ComplexArray, weight: RealArray, poles: ComplexArray, fit_error: float,
                      limit: float) -> tuple[ComplexArray, ComplexArray, bool, float]:
    """The poles kept, the right half-plane poles dropped, whether a kept one is resolved, and the
    least fit error with one of them mirrored.

    A pole whose mirror image fits the samples as well cannot be told from it by the sweep. A pole
    that the fit does as well without is a near pole-zero cancellation of the fit, not of the
    circuit, and is dropped; the kicked transient still has to decay.
    """
    mirror_error = math.nan
    resolved = False
    dropped = []
    for index, pole in enumerate(poles):
        if pole.real <= 0:
            continue
        without = _residue_fit(s, z, weight, np.delete(poles, index))
        if without <= ARTIFACT_RATIO * fit_error:
            dropped.append(index)
            continue
        mirrored = poles.copy()
        mirrored[index] = complex(-pole.real, pole.imag)
        mirrored_error = _residue_fit(s, z, weight, mirrored)
        mirror_error = mirrored_error if math.isnan(mirror_error) else min(mirror_error, mirrored_error)
        resolved = resolved or mirrored_error >= limit
    return np.delete(poles, dropped), poles[dropped], resolved, mirror_error


def fit_impedance(frequency: object, impedance: object, limit: float = FIT_LIMIT,
                  max_order: int = MAX_ORDER, recheck: bool = True) -> ImpedanceFit:
    """Poles of a driving-point impedance from a rational fit of its samples Z(j 2 pi f).

    Right half-plane poles of a fit less close than EXACT_FIT are checked against a second fit held
    to a REFIT_FACTOR times smaller error. A pole of the circuit is in both fits; a pole that the
    finer fit does not repeat within PERSIST_TOLERANCE is a fit artifact and is dropped.
    """
    hz, z = _checked_sweep(frequency, impedance)
    scale = 2 * math.pi * hz[-1]
    s = 2j * math.pi * hz / scale
    weight = np.asarray(1 / np.abs(z), dtype=np.float64)

    # LEAST ORDER WITHIN THE LIMIT
    least_error = math.inf
    found: ComplexArray | None = None
    order = 0
    fit_error = math.inf
    for trial in range(1, max_order + 1):
        if s.size < 2 * trial + 2:  # keep twice as many equations as unknowns
            break
        poles = _starting_poles(trial, hz[0] / hz[-1], 1.0)
        best, best_poles = math.inf, poles
        for _ in range(ITERATIONS):
            poles = _relocate(s, z, weight, poles)
            error = _residue_fit(s, z, weight, poles)
            if error < best:
                best, best_poles = error, poles
        least_error = min(least_error, best)
        if best < limit:
            found, order, fit_error = best_poles, trial, best
            break
    if found is None:
        return ImpedanceFit("undecided", 0, least_error, np.zeros(0, np.complex128), np.zeros(0, np.complex128),
                            math.nan, math.nan,
                            f"no order up to {max_order} fits within {limit:g} (least error {least_error:.3g})")

    kept, dropped, resolved, mirror_error = _right_half_plane(s, z, weight, found, fit_error, limit)
    artifacts = len(_full(dropped, scale))

    all_poles = _full(kept, scale)
    rhp = all_poles[all_poles.real > 0]
    if rhp.size and recheck and fit_error > EXACT_FIT:
        finer = fit_impedance(hz, z, fit_error / REFIT_FACTOR, min(max_order, order + RECHECK_ORDERS), recheck=False)
        if finer.verdict != "undecided" or finer.rhp_poles.size:
            persisting = [pole for pole in rhp
                          if np.any(np.abs(finer.rhp_poles - pole) <= PERSIST_TOLERANCE * abs(pole))]
            if not persisting:
                artifacts += rhp.size
                all_poles = all_poles[all_poles.real <= 0]
                rhp = rhp[:0]
    resonance = lowest_resonance(all_poles, float(hz[0]), float(hz[-1]))
    note = f"{artifacts} right half-plane poles dropped as fit artifacts" if artifacts else ""
    if rhp.size == 0:
        return ImpedanceFit("stable", order, fit_error, all_poles, rhp, mirror_error, resonance, note, artifacts)
    if resolved:
        return ImpedanceFit("unstable", order, fit_error, all_poles, rhp, mirror_error, resonance, note, artifacts)
    reason = f"right half-plane poles that the sweep does not resolve (mirrored fit error {mirror_error:.3g})"
    return ImpedanceFit("undecided", order, fit_error, all_poles, rhp, mirror_error, resonance, reason, artifacts)


def _ringing(poles: ComplexArray) -> ComplexArray:
    """Pole pairs that ring, |imag| >= |real| (Q of at least 0.5)."""
    return np.asarray(poles[(poles.imag != 0) & (np.abs(poles.imag) >= np.abs(poles.real))], dtype=np.complex128)


def lowest_resonance(poles: ComplexArray, low_hz: float, high_hz: float) -> float:
    """Least |imag| of a pole pair that rings, or the least |pole| with none, in Hz within the sweep.

    An overdamped pair (Q below 0.5) does not ring, and a transient timed by its small imaginary part
    would run with steps far too coarse for the circuit's RF poles. A resonance outside the sweep is not
    resolved by it, so it is clipped to the sweep's ends.
    """
    if poles.size == 0:
        return low_hz
    pairs = _ringing(poles)
    least = float(np.min(np.abs(pairs.imag))) if pairs.size else float(np.min(np.abs(poles)))
    return min(max(_hz(least), low_hz), high_hz)


def highest_resonance(poles: ComplexArray, low_hz: float, high_hz: float) -> float:
    """Greatest |imag| of a pole pair that rings, in Hz within the sweep, or nan with none."""
    pairs = _ringing(poles)
    if pairs.size == 0:
        return math.nan
    return min(max(_hz(float(np.max(np.abs(pairs.imag)))), low_hz), high_hz)


# KICKED TRANSIENT
@dataclass(frozen=True)
class Decay:
    verdict: Verdict
    rate: float  # 1/s, negative when the envelope falls; nan when undecided
    periods: int
    envelope: RealArray = field(repr=False)  # peak to peak of each period, at least the noise floor
    reason: str = ""


def _undecided(reason: str, periods: int = 0) -> Decay:
    return Decay("undecided", math.nan, periods, np.zeros(0), reason)


def decay(time: object, voltage: object, resonance_hz: float, start: float) -> Decay:
    """Envelope of the node voltage after a kick at start, in periods of the resonance.

    The chord between the ends of each period is taken out before its peak to peak is read, so a slow drift of
    the bias does not read as a flat envelope. A least-squares line would lean towards the dense samples that
    ngspice takes after the kick.
    """
    t = np.asarray(time, dtype=np.float64)
    v = np.asarray(voltage, dtype=np.float64)
    if t.ndim != 1 or t.shape != v.shape:
        raise StabilityError(f"time of shape {t.shape} against voltage of shape {v.shape}")
    if not (math.isfinite(resonance_hz) and resonance_hz > 0 and math.isfinite(start)):
        return _undecided(f"resonance {resonance_hz} Hz and kick at {start} s")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        return _undecided("the transient holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise StabilityError("time runs backwards")

    period = 1 / resonance_hz
    after = t >= start
    t, v = t[after], v[after]
    count = int(math.floor((t[-1] - start) / period * (1 + 1e-9))) if t.size else 0
    if count < PERIODS:
        return _undecided(f"{count} periods of {period:.4g} s after the kick, fewer than {PERIODS}", count)

    # PEAK TO PEAK PER PERIOD
    swing = np.empty(count)
    for index in range(count):
        first, last = start + index * period, start + (index + 1) * period
        inside = (t >= first) & (t <= last)
        if np.count_nonzero(inside) < LEAST_SAMPLES_PER_PERIOD:
            return _undecided(f"period {index + 1} holds {np.count_nonzero(inside)} samples, fewer than "
                              f"{LEAST_SAMPLES_PER_PERIOD}", count)
        ends = np.interp([first, last], t, v)
        chord = ends[0] + (ends[1] - ends[0]) * (t[inside] - first) / period
        swing[index] = np.ptp(np.concatenate([v[inside] - chord, [0.0]]))

    floor = NOISE_RELATIVE * float(np.max(np.abs(v))) + NOISE_VOLTS
    if swing[0] <= floor:
        return _undecided(f"the envelope starts at {swing[0]:.3g} V, at the noise floor of {floor:.3g} V", count)

    # DECAY RATE
    # Periods after the envelope first reaches the floor are noise, so the fit stops at that period.
    envelope = np.maximum(swing, floor)
    low = np.flatnonzero(swing <= floor)
    used = envelope[:low[0] + 1] if low.size else envelope
    middle = start + (np.arange(used.size) + 0.5) * period
    rate = float(np.polyfit(middle, np.log(used), 1)[0])
    fall = 1 - math.exp(rate * (middle[-1] - middle[0]))
    verdict: Verdict = "stable" if fall >= LEAST_FALL else "unstable"
    reason = "" if verdict == "stable" else f"the envelope falls by {fall:.3g} over {used.size} periods"
    return Decay(verdict, rate, count, envelope, reason)


# NGSPICE DECKS
@dataclass(frozen=True)
class Kick:
    amps: float
    delay: float
    rise: float
    stop: float
    step: float

    @property
    def start(self) -> float:
        return self.delay + self.rise


def kick_for(resonance_hz: float, highest_ohms: float, fastest_hz: float = math.nan) -> Kick:
    """The kick and the transient's length and step; the step also resolves the fastest ringing pole,
    because trapezoidal steps far longer than its period can ring and grow on their own."""
    least, greatest = KICK_AMPS
    amps = min(max(KICK_VOLTS / highest_ohms, least), greatest)
    period = 1 / resonance_hz
    rise = min(period / 100, 1e-12)
    delay = period / 10
    step = period / STEPS_PER_PERIOD
    if math.isfinite(fastest_hz) and fastest_hz > 0:
        step = min(step, 1 / (STEPS_PER_FASTEST * fastest_hz))
    return Kick(amps, delay, rise, delay + rise + (PERIODS + 1) * period, step)


def _cards(text: str, what: str) -> set[str]:
    names = set()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        card = words[0].lower()
        if card in (".end", ".control", ".endc"):
            raise StabilityError(f"the {what} holds {words[0]}, which the deck writes itself")
        names.add(card)
    return names


def _checked_nodes(nodes: Sequence[str], netlist: str, header: str) -> None:
    if not nodes:
        raise StabilityError("no node to check")
    for node in nodes:
        if not NODE.fullmatch(node) or node.lower() in ("0", "gnd"):
            raise StabilityError(f"cannot use {node!r} as a node name")
    if len({node.lower() for node in nodes}) != len(nodes):
        raise StabilityError("a node is named twice")
    taken = _cards(netlist, "netlist") | _cards(header, "corner header")
    ours = {f"{KICK}{number}" for number in range(1, len(nodes) + 1)}
    if taken & ours:
        raise StabilityError(f"the netlist already holds {' '.join(sorted(taken & ours))}")


def _deck(title: str, header: str, netlist: str, nodes: Sequence[str], control: list[str]) -> str:
    sources = [f"{KICK}{number} 0 {node} dc 0 ac 0 pulse(0 0 0 1p 1p 1 2)" for number, node in enumerate(nodes, 1)]
    # ngspice 45 aborted with a double free when it left a driver deck after several transients on
    # its own; an explicit quit ends it cleanly.
    return "\n".join([title, header.rstrip("\n"), netlist.rstrip("\n"), *sources, ".control", "set num_threads=1",
                      "set numdgt=15", *control, "quit", ".endc", ".end"]) + "\n"


def ac_deck(corner: str, header: str, netlist: str, nodes: Sequence[str]) -> str:
    control = []
    for number, node in enumerate(nodes, 1):
        if number > 1:
            control.append(f"alter @{KICK}{number - 1}[acmag] = 0")
        control += [f"alter @{KICK}{number}[acmag] = 1",
                    f"ac dec {POINTS_PER_DECADE} {F_LOW:g} {F_HIGH:g}",
                    f"wrdata z{number}.txt v({node})"]
    return _deck(f"stability ac {corner}", header, netlist, nodes, control)


def _pulse(amps: float, kick: Kick) -> str:
    width = 10 * kick.stop
    return f"[ 0 {amps:g} {kick.delay:.6g} {kick.rise:.6g} {kick.rise:.6g} {width:.6g} {2 * width:.6g} ]"


def tran_deck(corner: str, header: str, netlist: str, nodes: Sequence[str], kicks: dict[int, Kick]) -> str:
    """Transients kicked at the nodes numbered in kicks, from 1, one after the other."""
    control = []
    last: int | None = None
    for number, kick in sorted(kicks.items()):
        if last is not None:
            control.append(f"alter @{KICK}{last}[pulse] = {_pulse(0.0, kicks[last])}")
        control += [f"alter @{KICK}{number}[pulse] = {_pulse(kick.amps, kick)}",
                    f"tran {kick.step:.6g} {kick.stop:.6g} 0 {kick.step:.6g}",
                    f"wrdata v{number}.txt v({nodes[number - 1]})"]
        last = number
    return _deck(f"stability tran {corner}", header, netlist, nodes, control)


def read_transient(path: Path) -> tuple[RealArray, RealArray]:
    """Time and value of one real vector that ngspice's wrdata wrote."""
    if not path.is_file():
        raise StabilityError(f"{path}: no such file")
    rows = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise StabilityError(f"{path}: empty")
    values = np.empty((len(rows), 2))
    for index, line in enumerate(rows):
        words = line.split()
        if len(words) != 2 or not all(rf.NUMBER.fullmatch(word) for word in words):
            raise StabilityError(f"{path}, line {index + 1}: cannot read {line.strip()!r}")
        values[index] = [float(word) for word in words]
    if not np.all(np.isfinite(values)):
        raise StabilityError(f"{path}: a value overflows")
    return values[:, 0], values[:, 1]


def _run(folder: Path, name: str, text: str, outputs: list[Path]) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    for path in outputs:
        path.unlink(missing_ok=True)
    deck = folder / name
    deck.write_text(text)
    try:
        hybrid_sp.run_ngspice(folder, deck)
    except hybrid_sp.BenchError as error:
        raise StabilityError(str(error)) from error


# RUNNER
@dataclass(frozen=True)
class NodeResult:
    corner: str
    node: str
    verdict: Verdict
    fit: ImpedanceFit
    decay: Decay | None
    reason: str

    @property
    def decay_rate(self) -> float:
        return self.decay.rate if self.decay is not None else math.nan


def _verdict(fit: ImpedanceFit, kicked: Decay | None) -> tuple[Verdict, str]:
    if fit.verdict == "unstable":
        return "unstable", f"{fit.rhp_poles.size} right half-plane poles"
    if kicked is not None and kicked.verdict == "unstable":
        return "unstable", kicked.reason
    if fit.verdict == "undecided":
        return "undecided", fit.reason
    if kicked is None or kicked.verdict == "undecided":
        return "undecided", kicked.reason if kicked is not None else "no transient"
    return "stable", ""


def check_corner(corner: str, header: str, netlist: str, nodes: Sequence[str], folder: Path) -> list[NodeResult]:
    """The impedance and the kicked transient of every node at one corner, run in folder/corner."""
    if not CORNER.fullmatch(corner):
        raise StabilityError(f"cannot use {corner!r} as a corner name")
    _checked_nodes(nodes, netlist, header)

    # AC
    ac_folder = folder / corner / "ac"
    outputs = [ac_folder / f"z{number}.txt" for number in range(1, len(nodes) + 1)]
    _run(ac_folder, "stability_ac.sp", ac_deck(corner, header, netlist, nodes), outputs)
    fits = []
    highest = []
    for node, path in zip(nodes, outputs):
        frequency, values = rf.read_wrdata(path, 1)
        impedance = values[:, 0]
        # ngspice reads a node that only the kick reaches, such as a misspelt one, as exactly 1 ohm.
        if np.all(impedance.imag == 0):
            raise StabilityError(f"{node} reads a pure resistance over the whole sweep, so it is not in the netlist")
        highest.append(float(np.max(np.abs(impedance))))
        fits.append(fit_impedance(frequency, impedance))

    # TRANSIENT
    kicks = {number: kick_for(fit.resonance_hz, highest[number - 1], highest_resonance(fit.poles, F_LOW, F_HIGH))
             for number, fit in enumerate(fits, 1) if fit.order > 0}
    decays: dict[int, Decay] = {}
    # One ngspice session per kick: ngspice 45 crashed (bus error, double free) on a driver deck after
    # several transients in one session.
    for number, kick in kicks.items():
        tran_folder = folder / corner / "tran" / f"node{number}"
        wave = tran_folder / f"v{number}.txt"
        _run(tran_folder, "stability_tran.sp", tran_deck(corner, header, netlist, nodes, {number: kick}), [wave])
        time, voltage = read_transient(wave)
        decays[number] = decay(time, voltage, fits[number - 1].resonance_hz, kick.start)

    results = []
    for number, (node, fit) in enumerate(zip(nodes, fits), 1):
        kicked = decays.get(number)
        verdict, reason = _verdict(fit, kicked)
        results.append(NodeResult(corner, node, verdict, fit, kicked, reason))
    return results


def check(netlist: str, nodes: Sequence[str], corners: Sequence[tuple[str, str]], folder: Path) -> list[NodeResult]:
    """Every node at every corner, given as (name, header text)."""
    if not corners:
        raise StabilityError("no corner to check")
    names = [name for name, _ in corners]
    if len(set(names)) != len(names):
        raise StabilityError("a corner is named twice")
    return [result for name, header in corners for result in check_corner(name, header, netlist, nodes, folder)]


def internal_stable(results: Sequence[NodeResult]) -> int:
    return int(bool(results) and all(result.verdict == "stable" for result in results))


def worst_decay_rate(results: Sequence[NodeResult]) -> float:
    """The greatest decay rate, nan if any node has none."""
    rates = [result.decay_rate for result in results]
    if not rates or any(math.isnan(rate) for rate in rates):
        return math.nan
    return max(rates)


def report(results: Sequence[NodeResult]) -> list[str]:
    lines = []
    for result in results:
        name = f"{result.corner}.{result.node}"
        lines += [f"{name}.verdict = {result.verdict}",
                  f"{name}.rhp_poles = {result.fit.rhp_poles.size}",
                  f"{name}.fit_order = {result.fit.order}",
                  f"{name}.dropped_poles = {result.fit.artifacts}",
                  f"{name}.fit_error = {result.fit.error:.4g}",
                  f"{name}.lowest_resonance_hz = {result.fit.resonance_hz:.6g}",
                  f"{name}.decay_rate_per_s = {result.decay_rate:.6g}"]
        # one line pair per pole, conjugates left out
        for number, pole in enumerate(result.fit.rhp_poles[result.fit.rhp_poles.imag >= 0], 1):
            lines += [f"{name}.rhp_pole{number}_real_hz = {_hz(pole.real):.6g}",
                      f"{name}.rhp_pole{number}_imag_hz = {_hz(pole.imag):.6g}"]
    lines += [f"internal_stable = {internal_stable(results)}",
              f"worst_decay_rate_per_s = {worst_decay_rate(results):.6g}"]
    return lines


# COMMAND LINE
def _corner(argument: str) -> tuple[str, Path]:
    name, equals, path = argument.partition("=")
    if equals:
        return name, Path(path)
    return Path(argument).stem, Path(argument)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="ustor_quad.stability",
                                     description="right half-plane poles and kicked transients at internal nodes")
    parser.add_argument("--netlist", required=True, type=Path, help="the circuit with its supply and bias sources")
    parser.add_argument("--node", required=True, nargs="+", action="extend", dest="nodes")
    parser.add_argument("--corner-header", required=True, action="append", dest="headers",
                        help="FILE or NAME=FILE; the corner is named after the file unless NAME is given")
    parser.add_argument("--folder", required=True, type=Path)
    arguments = parser.parse_args(argv)
    try:
        corners = [_corner(argument) for argument in arguments.headers]
        for _, path in (("netlist", arguments.netlist), *corners):
            if not path.is_file():
                raise StabilityError(f"{path}: no such file")
        texts = [(name, path.read_text()) for name, path in corners]
        results = check(arguments.netlist.read_text(), arguments.nodes, texts, arguments.folder.resolve())
    except (StabilityError, rf.RfError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 2
    for line in report(results):
        print(line)
    for result in results:
        if result.verdict != "stable":
            print(f"stability: {result.corner} {result.node} is {result.verdict}: {result.reason}", file=sys.stderr)
    if any(result.verdict == "unstable" for result in results):
        return 1
    return 0 if internal_stable(results) else 2


if __name__ == "__main__":
    sys.exit(main())
