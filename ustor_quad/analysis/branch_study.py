import argparse
import json
import math
import re
import sys
import tomllib
from collections.abc import Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path
from typing import Any

import numpy as np

from .. import kit, rf, stability
from ..benches import hybrid_sp
from ..benches.device_msg import ARRAY_PORTS
from ..blocks.branch_amplifier import BranchAmplifier, Stage
from ..blocks.quad_hybrid import QuadHybrid

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "balanced_driver.limits.toml"
GAIN_HZ = 94e9
BAND_HZ = np.arange(90, 101) * 1e9
STABILITY_SWEEP = "sp dec 40 10e6 250e9"
BAND_SWEEP = "sp lin 11 90e9 100e9"
NOMINAL_CODE = 8
CODES = (0, 8, 15)
CODE_PAIRS = ((8, 8), (0, 0), (0, 15), (15, 0), (15, 15))
Z0 = 50.0
TERMINATION = (6.0, 0.885)  # rppd of 50 ohm, w and l in um
DC_RETURN = (2.0, 7.44)  # rppd of 1 kohm


class StudyError(RuntimeError):
    pass


# CORNERS AND ROWS
@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Rows:
    gain_min_db: float
    input_match_max_db: float
    output_match_max_db: float
    mu_min: float


def load_limits(path: Path = LIMITS) -> tuple[tuple[Corner, ...], Rows]:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the limits {path}: {error}") from error
    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), str(entry.get("hbt", "typ")),
                                  str(entry.get("res", "typ")), str(entry.get("cap", "typ")),
                                  float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"{path}: corner {entry!r} lacks a name, process, vdd or temperature") from error
    if not corners:
        raise StudyError(f"{path}: no corner")
    specs = {str(spec.get("name")): spec for spec in data.get("spec", [])}
    try:
        rows = Rows(float(specs["gain"]["min"]), float(specs["input_match"]["max"]),
                    float(specs["output_match"]["max"]), float(specs["stability"]["min"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: the gain, match or stability row lacks a limit") from error
    return tuple(corners), rows


def header(corner: Corner) -> str:
    models = kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {corner.name}",
        f".lib {models / 'cornerHBT.lib'} hbt_{corner.hbt}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.mos}",
        f".temp {corner.temp:g}",
        ""])


# BIAS
@dataclass(frozen=True)
class Bias:
    """Study bias: a current into a diode-connected npn13G2 reference for each branch.

    The reference is one instance with a base resistor of `reference_ohm`. Every stage sees the same
    node through a ballast of reference_ohm / instances, so each instance carries about the
    reference current at every corner. A trim code moves the reference current in equal steps
    about the nominal code.
    """
    reference_ma: float = 2.0
    step: float = 0.025  # fraction of the nominal current per code
    reference_ohm: float = 1600.0

    def current_ma(self, code: int) -> float:
        if not 0 <= code <= 15:
            raise StudyError(f"trim code {code} is outside 0 to 15")
        return self.reference_ma * (1.0 + (code - NOMINAL_CODE) * self.step)


def biased(branch: BranchAmplifier, bias: Bias) -> BranchAmplifier:
    stages = tuple(replace(stage, ballast_ohm=bias.reference_ohm / stage.instances) for stage in branch.stages)
    return replace(branch, stages=stages)


# DECKS
def _rppd(name: str, a: str, b: str, size: tuple[float, float]) -> str:
    return f"X{name} {a} {b} 0 rppd w={size[0] * 1e-6:.6g} l={size[1] * 1e-6:.6g}"


def bias_cards(branch: str, bias: Bias, code: int) -> list[str]:
    """Reference and its current source; study elements, which the bias and trim block replaces."""
    node = f"bias_{branch}"
    return [
        f"Iref_{branch} vcc {node} dc {bias.current_ma(code) * 1e-3:.9g}",
        f"Xref_{branch} {node} ref_{branch} 0 0 npn13G2 Nx=1",
        f"Rref_{branch} {node} ref_{branch} {bias.reference_ohm:.9g}",
    ]


@dataclass(frozen=True)
class ArrayModel:
    """An extracted emitter array, its inductance merged, that stands in for each stage's bare instances."""
    cell: str
    instances: int
    text: str  # the merged .subckt


@dataclass(frozen=True)
class Design:
    branch: BranchAmplifier = field(default_factory=BranchAmplifier)
    bias: Bias = field(default_factory=Bias)
    array: ArrayModel | None = None

    def amplifier(self) -> BranchAmplifier:
        return biased(self.branch, self.bias)

    def model_spice(self) -> str:
        text = self.amplifier().model_spice()
        if self.array is None:
            return text
        return self.array.text + "\n" + with_arrays(text, self.array, len(self.branch.stages))


def with_arrays(model: str, array: ArrayModel, stages: int) -> str:
    """Each stage's npn13G2 cards replaced by one array instance on the same collector, base and emitter.

    The array's bias pin goes to the base node, so its ballast lies across its own base wiring and the
    branch keeps its own bias feed at the stub ends.
    """
    kept = []
    found: dict[int, list[list[str]]] = {}
    for line in model.splitlines():
        words = line.split()
        match = re.fullmatch(r"Xq(\d+)_\d+", words[0]) if words else None
        if match and "npn13G2" in words:
            found.setdefault(int(match.group(1)), []).append(words[1:5])
            if len(found[int(match.group(1))]) == 1:
                kept.append(f"@array{match.group(1)}")
            continue
        kept.append(line)
    if sorted(found) != list(range(1, stages + 1)):
        raise StudyError(f"the model has transistors for stages {sorted(found)}, not 1 to {stages}")
    for number, cards in found.items():
        if len(cards) != array.instances:
            raise StudyError(f"stage {number} has {len(cards)} instances; the array {array.cell} has {array.instances}")
        if any(card != cards[0] for card in cards):
            raise StudyError(f"stage {number}: its instances do not share their nodes")
    text = "\n".join(kept)
    for number, cards in found.items():
        collector, base, emitter, _ = cards[0]
        text = text.replace(f"@array{number}", f"Xq{number}_array {collector} {base} {base} {emitter} {array.cell}")
    return text


def array_model(cell: str, netlist: Path, sidecar: Path) -> ArrayModel:
    for path in (netlist, sidecar):
        if not path.is_file():
            raise StudyError(f"{path}: no such file")
    try:
        merged = hybrid_sp.merge_inductance(netlist.read_text(), hybrid_sp.read_sidecar(sidecar.read_text()), cell,
                                            ARRAY_PORTS)
    except hybrid_sp.BenchError as error:
        raise StudyError(f"array {cell}: {error}") from error
    instances = sum(1 for line in merged.text.splitlines() if "npn13G2" in line.split())
    if instances == 0:
        raise StudyError(f"array {cell} holds no npn13G2")
    return ArrayModel(cell, instances, merged.text)


CURRENTS_OUTPUT = "currents.txt"

# Plain Newton from zero meets singular steps at the RC dampers' inner nodes and the devices' thermal
# nodes, so the op goes straight to gmin stepping, and 1 Gohm from every node to ground (rshunt) keeps
# those nodes defined. Against 50 ohm ports and uA base currents neither moves a figure.
OP_OPTIONS = ".option rshunt=1e9 noopiter"


def branch_deck(design: Design, corner: Corner, code: int, sweeps: Sequence[str], outputs: Sequence[str]) -> str:
    """The branch alone between two 50 ohm ports."""
    amplifier = design.amplifier()
    return "\n".join([
        f"branch_study branch {corner.name}",
        header(corner),
        design.model_spice(),
        "Vsense_a_in in branch_a_in dc 0",
        "Vsense_a_out branch_a_out out dc 0",
        f"Xa branch_a_in branch_a_out bias_a vcc 0 {amplifier.cell_name}",
        f"Vcc vcc 0 dc {corner.vdd:g}",
        *bias_cards("a", design.bias, code),
        f"V1 in 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"V2 out 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
        _control(sweeps, outputs, ["S_1_1", "S_1_2", "S_2_1", "S_2_2"], currents_cards("a", design), "a"),
        ".end", ""])


def driver_netlist(design: Design, hybrid: QuadHybrid, corner: Corner, codes: tuple[int, int]) -> list[str]:
    """Input hybrid, branch A on its through port and B on its coupled port, output hybrid.

    Each isolated port ends on a 50 ohm rppd behind the hybrid's own DC block, and rfin and rfout
    have 1 kohm rppd DC returns. The zero-volt sources sense each branch's port currents.
    """
    amplifier = design.amplifier()
    cell = amplifier.cell_name
    return [
        hybrid.model_spice(),
        design.model_spice(),
        f"Xhin rfin hin_a iso_in hin_b 0 {hybrid.cell_name}",
        f"Xhout rfout hout_b iso_out hout_a 0 {hybrid.cell_name}",
        "Vsense_a_in hin_a branch_a_in dc 0",
        "Vsense_b_in hin_b branch_b_in dc 0",
        "Vsense_a_out branch_a_out hout_a dc 0",
        "Vsense_b_out branch_b_out hout_b dc 0",
        f"Xa branch_a_in branch_a_out bias_a vcc 0 {cell}",
        f"Xb branch_b_in branch_b_out bias_b vcc 0 {cell}",
        _rppd("term_in", "iso_in", "0", TERMINATION),
        _rppd("term_out", "iso_out", "0", TERMINATION),
        _rppd("return_in", "rfin", "0", DC_RETURN),
        _rppd("return_out", "rfout", "0", DC_RETURN),
        f"Vcc vcc 0 dc {corner.vdd:g}",
        *bias_cards("a", design.bias, codes[0]),
        *bias_cards("b", design.bias, codes[1]),
    ]


def driver_deck(design: Design, hybrid: QuadHybrid, corner: Corner, codes: tuple[int, int],
                sweeps: Sequence[str], outputs: Sequence[str]) -> str:
    return "\n".join([
        f"branch_study driver {corner.name} codes {codes[0]} {codes[1]}",
        header(corner),
        *driver_netlist(design, hybrid, corner, codes),
        f"V1 rfin 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"V2 rfout 0 dc 0 ac 1 portnum 2 z0 {Z0:g}",
        _control(sweeps, outputs, ["S_1_1", "S_1_2", "S_2_1", "S_2_2"], currents_cards("ab", design), "ab"),
        ".end", ""])


# INTERNAL STABILITY
def internal_nodes(design: Design) -> list[str]:
    return [f"x{branch}.{node}" for branch in "ab" for pair in design.amplifier().transistor_nodes() for node in pair]


def internal(design: Design, hybrid: QuadHybrid, corners: Sequence[Corner], folder: Path,
             codes: tuple[int, int] = (NOMINAL_CODE, NOMINAL_CODE)) -> list[stability.NodeResult]:
    """The driving-point check at every base and collector with both branches on, rfin and rfout
    ended in 50 ohm."""
    results = []
    for corner in corners:
        netlist = "\n".join([*driver_netlist(design, hybrid, corner, codes), f"Rsource rfin 0 {Z0:g}",
                              f"Rload rfout 0 {Z0:g}", OP_OPTIONS])
        try:
            results += stability.check_corner(corner.name, header(corner), netlist, internal_nodes(design), folder)
        except stability.StabilityError as error:
            raise StudyError(f"internal check at {corner.name}: {error}") from error
    return results


def wave_vectors(branches: str) -> list[str]:
    return [vector for branch in branches for vector in (f"v(branch_{branch}_in)", f"i(vsense_{branch}_in)",
                                                         f"v(branch_{branch}_out)", f"i(vsense_{branch}_out)")]


WAVE_OUTPUT = "waves.txt"


def _control(sweeps: Sequence[str], outputs: Sequence[str], vectors: list[str], currents: list[str],
             waves: str) -> str:
    lines = [OP_OPTIONS, ".control", "set num_threads=1", "set numdgt=15", "op"]
    lines += currents
    for sweep, output in zip(sweeps, outputs):
        lines += [sweep, f"wrdata {output} {' '.join(vectors)}"]
    # ac with the output port's source silent: 1 V behind 50 ohm at the input, the output ends on 50 ohm
    lines += ["alter V2 ac = 0", f"ac lin 1 {GAIN_HZ:g} {GAIN_HZ:g}",
              f"wrdata {WAVE_OUTPUT} {' '.join(wave_vectors(waves))}"]
    lines.append(".endc")
    return "\n".join(lines)


# RUNS
SINGULAR_STEP = re.compile(r"warning: singular matrix", re.IGNORECASE)


def _only_gmin_steps(message: str, log: Path) -> bool:
    """True where ngspice ended normally and its only complaints were singular steps.

    Gmin stepping passes through singular matrices at the devices' thermal nodes on its way to the
    op, and ngspice warns of each. Such a run is kept, because its op is then judged by the
    collector currents (check_currents).
    """
    if message.startswith("ngspice exited") or not log.is_file():
        return False
    complaints = [line for line in log.read_text(errors="replace").splitlines() if hybrid_sp.NGSPICE_ERROR.search(line)]
    return bool(complaints) and all(SINGULAR_STEP.search(line) for line in complaints)


def run_deck(folder: Path, text: str, outputs: Sequence[str]) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    for name in (*outputs, WAVE_OUTPUT, CURRENTS_OUTPUT):
        (folder / name).unlink(missing_ok=True)
    deck = folder / hybrid_sp.DECK
    deck.write_text(text)
    try:
        hybrid_sp.run_ngspice(folder, deck)
    except hybrid_sp.BenchError as error:
        if not _only_gmin_steps(str(error), folder / hybrid_sp.LOG):
            raise StudyError(f"{folder}: {error}") from error
    paths = [folder / name for name in outputs]
    for path in paths:
        if not path.is_file():
            raise StudyError(f"{path}: ngspice wrote no data")
    return paths


def two_port(path: Path) -> rf.SParameters:
    frequency, values = rf.read_wrdata(path, 4)
    return rf.SParameters(frequency, values.reshape(len(frequency), 2, 2), Z0)


@dataclass(frozen=True)
class Figures:
    gain_db: float  # |S21| at 94 GHz
    s11_db: float  # worst 90 to 100 GHz
    s22_db: float
    mu_min: float  # 10 MHz to 250 GHz, the least of mu and mu'
    mu_min_ghz: float
    mu_above_1ghz: float
    branch_a_db: float = math.nan  # wave gains at 94 GHz
    branch_b_db: float = math.nan

    def meets(self, rows: Rows) -> bool:
        return (self.gain_db >= rows.gain_min_db and self.s11_db <= rows.input_match_max_db
                and self.s22_db <= rows.output_match_max_db and self.mu_min >= rows.mu_min)


def figures(wide: rf.SParameters, band: rf.SParameters, waves: Path, branches: str) -> Figures:
    s11, _ = rf.worst_match_db(band, 1, BAND_HZ)
    s22, _ = rf.worst_match_db(band, 2, BAND_HZ)
    gain = float(rf.gain_db(band)[rf.pick(band.frequency, [GAIN_HZ])][0])
    mu, mu_hz = rf.mu_min(wide)
    mu_above, _ = rf.mu_min(wide, wide.frequency[wide.frequency >= 1e9])
    _, values = rf.read_wrdata(waves, 4 * len(branches), 1)
    # i(V) of a sense source is the current from its + node through it, and the + nodes face the
    # source side at the inputs and the branch at the outputs
    gains = [float(rf.wave_gain_db(values[:, 4 * k], values[:, 4 * k + 1], values[:, 4 * k + 2],
                                   values[:, 4 * k + 3], Z0)[0]) for k in range(len(branches))]
    gains += [math.nan] * (2 - len(gains))
    return Figures(gain, s11, s22, mu, mu_hz / 1e9, mu_above, gains[0], gains[1])


# OPERATING POINT
CURRENT = re.compile(r"^\s*(ic_[ab]_\d+)\s*=\s*(\S+)\s*$")


def currents_cards(branches: Sequence[str], design: Design) -> list[str]:
    """Control lines that print the collector current of one instance of every transistor."""
    lines = []
    for branch in branches:
        for number in range(1, len(design.branch.stages) + 1):
            instance = f"xq{number}_array.xq0" if design.array else f"xq{number}_0"  # the extraction names Q0 first
            lines.append(f"let ic_{branch}_{number} = @q.x{branch}.{instance}.qnpn13g2[ic]")
    names = [f"ic_{branch}_{number}" for branch in branches for number in range(1, len(design.branch.stages) + 1)]
    lines.append(f"print {' '.join(names)} > {CURRENTS_OUTPUT}")
    return lines


def read_currents(path: Path, design: Design, branches: Sequence[str]) -> dict[str, float]:
    """Collector current of every transistor in mA, all instances together."""
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    found: dict[str, float] = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = CURRENT.match(line)
        if not match or not rf.NUMBER.fullmatch(match.group(2)):
            raise StudyError(f"{path}: cannot read {line.strip()!r}")
        found[match.group(1)] = float(match.group(2))
    currents = {}
    for branch in branches:
        for number, stage in enumerate(design.branch.stages, 1):
            name = f"ic_{branch}_{number}"
            if name not in found:
                raise StudyError(f"{path}: no {name}")
            currents[name] = found[name] * stage.instances * 1e3
    return currents


def check_currents(currents: dict[str, float], design: Design, codes: dict[str, int]) -> None:
    """Each transistor within 30 % of its instances times the reference current, so a lost op fails."""
    for name, value in currents.items():
        _, branch, number = name.split("_")
        stage = design.branch.stages[int(number) - 1]
        planned = stage.instances * design.bias.current_ma(codes[branch])
        if not math.isfinite(value) or abs(value - planned) > 0.3 * planned:
            raise StudyError(f"{name} is {value:.3g} mA against {planned:.3g} mA planned, so the op is wrong")


# RUNS
def run_branch(design: Design, corner: Corner, folder: Path, code: int = NOMINAL_CODE) -> Figures:
    outputs = ("stability.txt", "band.txt")
    text = branch_deck(design, corner, code, (STABILITY_SWEEP, BAND_SWEEP), outputs)
    paths = run_deck(folder, text, outputs)
    check_currents(read_currents(folder / CURRENTS_OUTPUT, design, "a"), design, {"a": code})
    return figures(two_port(paths[0]), two_port(paths[1]), folder / WAVE_OUTPUT, "a")


def run_driver(design: Design, hybrid: QuadHybrid, corner: Corner, folder: Path,
               codes: tuple[int, int] = (NOMINAL_CODE, NOMINAL_CODE)) -> tuple[Figures, dict[str, float]]:
    outputs = ("stability.txt", "band.txt")
    text = driver_deck(design, hybrid, corner, codes, (STABILITY_SWEEP, BAND_SWEEP), outputs)
    paths = run_deck(folder, text, outputs)
    currents = read_currents(folder / CURRENTS_OUTPUT, design, "ab")
    check_currents(currents, design, {"a": codes[0], "b": codes[1]})
    return figures(two_port(paths[0]), two_port(paths[1]), folder / WAVE_OUTPUT, "ab"), currents


# DESIGN POINTS
def design_data(design: Design) -> dict[str, Any]:
    return asdict(design)


def design_from(data: dict[str, Any]) -> Design:
    try:
        branch = dict(data["branch"])
        branch["stages"] = tuple(Stage(**stage) for stage in branch["stages"])
        return Design(BranchAmplifier(**branch), Bias(**data["bias"]))
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"not a design point: {error}") from error


# TUNING
@dataclass(frozen=True)
class Goal:
    gain_db: float = 13.0  # slow_hot, 94 GHz
    match_db: float = -12.0
    driver_mu: float = 1.02
    branch_mu: float = 1.0  # the branch alone between 50 ohm ports, from BRANCH_MU_FROM_HZ up
    branch_s22_db: float = math.inf  # the branch alone, 90 to 100 GHz; off unless set
    gain_weight: float = 1.0


BRANCH_MU_FROM_HZ = 30e9
STAGE_KNOBS = (("input_cap_ff", 20.0, 600.0), ("base_stub_um", 20.0, 500.0), ("base_line_um", 0.0, 300.0),
               ("base_ohm", 0.0, 60.0), ("collector_line_um", 0.0, 300.0), ("collector_stub_um", 20.0, 500.0))


def knobs(design: Design) -> list[tuple[int | None, str, float, float]]:
    found: list[tuple[int | None, str, float, float]] = []
    for index in range(len(design.branch.stages)):
        found += [(index, name, low, high) for name, low, high in STAGE_KNOBS]
    found.append((None, "output_cap_ff", 20.0, 600.0))
    return found


def with_values(design: Design, values: Sequence[float] | np.ndarray) -> Design:
    """The design with the knobs set; a line under 1 um or a base rppd under 0.5 ohm is left out."""
    stages = [dict(asdict(stage)) for stage in design.branch.stages]
    top: dict[str, Any] = {}
    for (index, name, low, _), value in zip(knobs(design), values):
        value = float(value)
        if name.endswith("_line_um") and value < 1.0:
            value = 0.0
        if name == "base_ohm" and value < 0.5:
            value = 0.0
        if index is None:
            top[name] = value
        else:
            stages[index][name] = value
    branch = replace(design.branch, stages=tuple(Stage(**stage) for stage in stages), **top)
    return replace(design, branch=branch)


def residuals(branch: dict[str, tuple[Figures, rf.SParameters]], driver: dict[str, Figures], goal: Goal) -> list[float]:
    """Shortfalls against the goal, each zero once met."""
    result = [goal.gain_weight * max(0.0, goal.gain_db - driver["slow_hot"].gain_db)]
    for name, figure in driver.items():
        result += [max(0.0, figure.s11_db - goal.match_db) / 2, max(0.0, figure.s22_db - goal.match_db) / 2,
                   20 * max(0.0, goal.driver_mu - figure.mu_min)]
        wide = branch[name][1]
        high = wide.frequency >= BRANCH_MU_FROM_HZ
        mu = np.minimum(rf.mu_load(wide), rf.mu_source(wide))[high]
        result.append(10 * float(np.sqrt(np.mean(np.maximum(goal.branch_mu - mu, 0.0) ** 2))))
        if math.isfinite(goal.branch_s22_db):
            result.append(max(0.0, branch[name][0].s22_db - goal.branch_s22_db) / 2)
    return result


def tune(start: Design, goal: Goal, corners: Sequence[Corner], hybrid: QuadHybrid, folder: Path,
         evaluations: int, log: Any = None) -> Design:
    """Least squares on the match knobs, every evaluation the branch alone and the driver at every corner."""
    from scipy.optimize import least_squares

    table = knobs(start)
    low = np.array([entry[2] for entry in table])
    high = np.array([entry[3] for entry in table])
    values = []
    for index, name, _, _ in table:
        holder: Any = start.branch if index is None else start.branch.stages[index]
        values.append(getattr(holder, name))
    best: list[Any] = [start, math.inf]
    pool = ThreadPoolExecutor(2 * len(corners))

    def evaluate(x: np.ndarray) -> np.ndarray:
        design = with_values(start, x)

        def one_branch(corner: Corner) -> tuple[Figures, rf.SParameters]:
            place = folder / f"branch_{corner.name}"
            return run_branch(design, corner, place), two_port(place / "stability.txt")

        branches = pool.map(one_branch, corners)
        drivers = pool.map(lambda corner: run_driver(design, hybrid, corner, folder / f"driver_{corner.name}")[0],
                           corners)
        names = [corner.name for corner in corners]
        driver = dict(zip(names, drivers))
        result = residuals(dict(zip(names, branches)), driver, goal)
        cost = float(sum(value * value for value in result))
        if cost < best[1]:
            best[0], best[1] = design, cost
            if log is not None:
                summary = " ".join(f"{name} {figure.gain_db:.2f} dB" for name, figure in driver.items())
                print(f"tune: cost {cost:.4g}, {summary}", file=log, flush=True)
        return np.array(result)

    least_squares(evaluate, np.clip(np.array(values, dtype=float), low, high), bounds=(low, high),
                  x_scale=(high - low) / 10, diff_step=3e-3, max_nfev=evaluations)
    pool.shutdown()
    return best[0]  # type: ignore[no-any-return]


# STUDY RUN
@dataclass(frozen=True)
class CornerResult:
    corner: str
    pairs: dict[tuple[int, int], Figures]
    currents: dict[str, float]  # nominal codes, mA
    internal: list[stability.NodeResult]
    branch: Figures | None = None  # the branch alone between 50 ohm ports, nominal code
    branch_mu_high: float = math.nan  # its least mu from BRANCH_MU_FROM_HZ up

    def worst(self) -> Figures:
        """The worst of every figure over the code pairs, as driver_sp will judge it."""
        figures = list(self.pairs.values())
        least_mu = min(figures, key=lambda figure: figure.mu_min)
        return Figures(min(f.gain_db for f in figures), max(f.s11_db for f in figures),
                       max(f.s22_db for f in figures), least_mu.mu_min, least_mu.mu_min_ghz,
                       min(f.mu_above_1ghz for f in figures))


def study(design: Design, corners: Sequence[Corner], hybrid: QuadHybrid, folder: Path,
          check_internal: bool = True) -> list[CornerResult]:
    results = []
    for corner in corners:
        pairs = {}
        currents: dict[str, float] = {}
        for codes in CODE_PAIRS:
            figure, found = run_driver(design, hybrid, corner, folder / corner.name / f"codes_{codes[0]}_{codes[1]}",
                                       codes)
            pairs[codes] = figure
            if codes == (NOMINAL_CODE, NOMINAL_CODE):
                currents = found
        checked = internal(design, hybrid, [corner], folder / "internal") if check_internal else []
        alone_folder = folder / corner.name / "branch"
        alone = run_branch(design, corner, alone_folder)
        wide = two_port(alone_folder / "stability.txt")
        mu_high, _ = rf.mu_min(wide, wide.frequency[wide.frequency >= BRANCH_MU_FROM_HZ])
        results.append(CornerResult(corner.name, pairs, currents, checked, alone, mu_high))
    return results


@dataclass(frozen=True)
class Decision:
    stages: int
    gain_slow_hot_db: float
    mu_fast_cold: float
    mu_fast_cold_ghz: float
    internal_stable: int
    keeps_two_stages: bool


TWO_STAGE_GAIN_DB = 11.5  # 10 dB and 1.5 dB kept for extraction


def decide(design: Design, results: Sequence[CornerResult], rows: Rows) -> Decision:
    by_name = {result.corner: result for result in results}
    for name in ("slow_hot", "fast_cold"):
        if name not in by_name:
            raise StudyError(f"no {name} result, so the stage count cannot be decided")
    slow = by_name["slow_hot"].worst()
    cold = by_name["fast_cold"].worst()
    checked = [node for result in results for node in result.internal]
    stable = stability.internal_stable(checked) if len(checked) == len(results) * len(internal_nodes(design)) else 0
    keeps = (len(design.branch.stages) == 2 and slow.gain_db >= TWO_STAGE_GAIN_DB and cold.mu_min > rows.mu_min
             and stable == 1)
    return Decision(len(design.branch.stages), slow.gain_db, cold.mu_min, cold.mu_min_ghz, stable, keeps)


def report(design: Design, results: Sequence[CornerResult], rows: Rows) -> list[str]:
    lines = [f"stages = {len(design.branch.stages)}",
             f"instances = {' '.join(str(stage.instances) for stage in design.branch.stages)}",
             f"reference_ma = {design.bias.reference_ma:g}",
             f"trim_step_pct = {100 * design.bias.step:g}",
             f"trim_range_pct = {100 * (design.bias.current_ma(0) / design.bias.reference_ma - 1):+.4g} "
             f"{100 * (design.bias.current_ma(15) / design.bias.reference_ma - 1):+.4g}"]
    for result in results:
        corner = result.corner
        for (a, b), figure in result.pairs.items():
            key = f"{corner},{a}/{b}"
            lines += [f"gain_db[{key}] = {figure.gain_db:.4f}",
                      f"s11_db[{key}] = {figure.s11_db:.4f}",
                      f"s22_db[{key}] = {figure.s22_db:.4f}",
                      rf.figure_text("mu_min", figure.mu_min, 12).replace("mu_min", f"mu_min[{key}]"),
                      f"mu_min_ghz[{key}] = {figure.mu_min_ghz:.4g}",
                      f"mu_above_1ghz[{key}] = {figure.mu_above_1ghz:.12g}",
                      f"meets_rows[{key}] = {int(figure.meets(rows))}"]
        for code in CODES:
            figure = result.pairs[(code, code)]
            lines += [f"branch_a_db[{corner},code{code}] = {figure.branch_a_db:.4f}",
                      f"branch_b_db[{corner},code{code}] = {figure.branch_b_db:.4f}"]
        if result.branch is not None:
            lines += [f"branch_alone_s21_db[{corner}] = {result.branch.gain_db:.4f}",
                      f"branch_alone_s11_db[{corner}] = {result.branch.s11_db:.4f}",
                      f"branch_alone_s22_db[{corner}] = {result.branch.s22_db:.4f}",
                      f"branch_alone_mu_from_30ghz[{corner}] = {result.branch_mu_high:.6g}"]
        for name, value in sorted(result.currents.items()):
            lines.append(f"ic_ma[{corner},{name[3:]}] = {value:.4f}")
        if result.internal:
            lines.append(f"internal_stable[{corner}] = {stability.internal_stable(result.internal)}")
            lines.append(f"worst_decay_rate_per_s[{corner}] = {stability.worst_decay_rate(result.internal):.4g}")
            for node in result.internal:
                if node.verdict != "stable":
                    lines.append(f"internal_verdict[{corner},{node.node}] = {node.verdict} ({node.reason})")
    decision = decide(design, results, rows) if results and all(r.internal for r in results) else None
    if decision is not None:
        lines += [f"decision.gain_slow_hot_db = {decision.gain_slow_hot_db:.4f}",
                  rf.figure_text("mu_min", decision.mu_fast_cold, 12).replace("mu_min", "decision.mu_min_fast_cold"),
                  f"decision.mu_min_fast_cold_ghz = {decision.mu_fast_cold_ghz:.4g}",
                  f"decision.internal_stable = {decision.internal_stable}",
                  f"decision.keeps_two_stages = {int(decision.keeps_two_stages)}"]
    return lines


# ATTEMPTS, as recorded in doc/branch.rst
def _two_stages(first: Stage, second: Stage, output_cap_ff: float, reference_ma: float) -> Design:
    return Design(BranchAmplifier(stages=(first, second), output_cap_ff=output_cap_ff), Bias(reference_ma=reference_ma))


def _three_stages(reference_ma: float) -> Design:
    """Tuned at 1.75 mA per instance with the branch alone held at mu >= 1 from 30 GHz up."""
    stages = (
        Stage(input_cap_ff=100.3, base_stub_um=193.4, base_line_um=0.0, base_ohm=6.9, collector_line_um=0.0,
              collector_stub_um=115.8),
        Stage(input_cap_ff=253.5, base_stub_um=187.3, base_line_um=0.0, base_ohm=6.5, collector_line_um=119.7,
              collector_stub_um=143.5),
        Stage(input_cap_ff=382.8, base_stub_um=352.0, base_line_um=14.1, base_ohm=4.0, collector_line_um=8.1,
              collector_stub_um=228.8))
    return Design(BranchAmplifier(stages=stages, output_cap_ff=200.8), Bias(reference_ma=reference_ma))


ATTEMPTS: dict[str, Design] = {
    # every stub 150 um, every series cap 120 fF, no base rppd
    "two_first": _two_stages(Stage(), Stage(), 120.0, 1.25),
    # tuned on the driver's own rows only
    "two_driver_tuned": _two_stages(
        Stage(input_cap_ff=103.8, base_stub_um=121.6, base_line_um=9.9, collector_line_um=113.1,
              collector_stub_um=136.8),
        Stage(input_cap_ff=264.6, base_stub_um=178.0, base_line_um=34.2, collector_line_um=27.5,
              collector_stub_um=170.1),
        115.1, 1.25),
    # tuned with the branch alone held at mu >= 1 from 30 GHz up, base rppd free
    "two_stable": _two_stages(
        Stage(input_cap_ff=86.8, base_stub_um=124.3, base_line_um=0.0, base_ohm=4.7, collector_line_um=104.5,
              collector_stub_um=155.0),
        Stage(input_cap_ff=345.0, base_stub_um=310.3, base_line_um=20.8, base_ohm=4.6, collector_line_um=4.8,
              collector_stub_um=232.7),
        236.6, 1.75),
    "three_stable": _three_stages(1.75),
    # three_stable's match at 2 mA per instance, the start of the next tuning
    "three_stable_2ma": _three_stages(2.0),
    # tuned from three_stable_2ma with --tune 120 to 13 dB at slow_hot, values rounded to 0.1
    "three_tuned_2ma": Design(BranchAmplifier(stages=(
        Stage(input_cap_ff=90.9, base_stub_um=191.0, base_line_um=2.9, base_ohm=6.5, collector_line_um=70.3,
              collector_stub_um=145.9),
        Stage(input_cap_ff=325.2, base_stub_um=170.8, base_line_um=0.0, base_ohm=5.8, collector_line_um=127.1,
              collector_stub_um=116.7),
        Stage(input_cap_ff=406.1, base_stub_um=302.8, base_line_um=17.2, base_ohm=2.4, collector_line_um=5.6,
              collector_stub_um=216.9)),
        output_cap_ff=240.7), Bias(reference_ma=2.0)),
    # tuned from three_tuned_2ma with --tune 150 --branch-s22 -15, values rounded to 0.1; the
    # generator's defaults
    "three_matched": Design(BranchAmplifier(), Bias(reference_ma=2.0)),
}
CHOSEN = "three_matched"


# COMMAND LINE
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="branch_study", description="the branch study at the locked corners")
    parser.add_argument("--attempt", default=CHOSEN, choices=sorted(ATTEMPTS))
    parser.add_argument("--folder", type=Path, default=None, help="run folder, build/branch_study/ATTEMPT by default")
    parser.add_argument("--skip-internal", action="store_true", help="leave out the internal check (no decision)")
    parser.add_argument("--tune", type=int, default=0, metavar="EVALUATIONS",
                        help="tune the attempt's match first, and print the design point reached")
    parser.add_argument("--gain", type=float, default=Goal.gain_db, help="slow_hot gain goal of the tuning, dB")
    parser.add_argument("--branch-s22", type=float, default=Goal.branch_s22_db,
                        help="goal for the branch alone's S22 over 90 to 100 GHz in the tuning, dB")
    parser.add_argument("--array", nargs=3, metavar=("CELL", "NETLIST", "SIDECAR"),
                        help="an extracted emitter array in place of each stage's bare instances")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or ROOT / "build" / "branch_study" / arguments.attempt
    try:
        corners, rows = load_limits()
        design = ATTEMPTS[arguments.attempt]
        if arguments.array:
            cell, netlist, sidecar = arguments.array
            design = replace(design, array=array_model(cell, Path(netlist), Path(sidecar)))
        hybrid = QuadHybrid()
        if arguments.tune:
            goal = Goal(gain_db=arguments.gain, branch_s22_db=arguments.branch_s22)
            design = tune(design, goal, corners, hybrid, folder / "tune", arguments.tune, sys.stderr)
            print(f"design = {json.dumps(design_data(design))}")
        results = study(design, corners, hybrid, folder, not arguments.skip_internal)
        lines = report(design, results, rows)
    except (StudyError, stability.StabilityError, rf.RfError, OSError) as error:
        print(f"branch_study: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    meets = all(result.worst().meets(rows) for result in results)
    stable = arguments.skip_internal or all(stability.internal_stable(result.internal) for result in results)
    return 0 if meets and stable else 1


if __name__ == "__main__":
    sys.exit(main())
