import argparse
import csv
import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..blocks import MIRROR
from ..primitives.nmos_mirror import NmosMirror

KIT_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
MODEL_FILE = "libs.tech/ngspice/models/sg13g2_moslv_mod_mismatch.lib"
A_VT = "sg13g2_lv_nmos_delvto_mm"
A_FACTUO = "sg13g2_lv_nmos_factuo_mm"
DW = "sg13g2_lv_nmos_dw_mm"
DL = "sg13g2_lv_nmos_dl_mm"
PARAMETERS = (A_VT, A_FACTUO, DW, DL)
# how sg13g2_moslv_mod_mismatch.lib draws the four on every sg13_lv_nmos instance; the tests hold the
# kit's file to them, since the estimate takes delvto_mm as A_VT in V um and factuo_mm as a relative A in um
MODEL_FORMS = (
    f"w='agauss(w, {DW}, (mm_ok != 1 ? 0 : 1))'",
    f"l='agauss(l, {DL}, (mm_ok != 1 ? 0 : 1))'",
    f"delvto='agauss(0, {A_VT}/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
    f"factuo='agauss(1, {A_FACTUO}/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'",
)

FACTOR = 1.5  # sampled sigma against the hand estimate, either way
QUARTER_STEP = 0.25  # of a code step, which is one unit's current
CODE_STEP_PCT = 2.5  # one unit of the nominal current, per code

HEADER = ["row", "where", "value", "unit", "netlist"]
GM_ROW = "mirror_gm_over_id"
GM_WHERE = "typical"
GM_UNIT = "1/V"
SPREAD_PREFIX = "mirror_spread_"
SPREAD_WHERE = re.compile(r"typical, sigma of (\d+) samples")
SPREAD_UNIT = "%"

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SCALED = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)
# a wanted name set on a .param line; other names and expressions on the line are left alone
ASSIGNMENT = re.compile(r"(?<![\w.])(" + "|".join(PARAMETERS) + r")\s*=\s*('[^']*'|\{[^}]*\}|[^\s']*)",
                        re.IGNORECASE)


class MatchingError(Exception):
    pass


# THE KIT
@dataclass(frozen=True)
class Mismatch:
    a_vt_v_um: float  # threshold: sigma of delvto is this over sqrt(W L), W and L in um
    a_factuo_um: float  # mobility factor, relative: sigma is this over sqrt(W L)
    dw_m: float  # absolute sigma of the width
    dl_m: float  # absolute sigma of the length


def _spice_number(word: str, where: str) -> float:
    match = SCALED.fullmatch(word)
    if match is None:
        raise MatchingError(f"{where}: {word!r} is not a number")
    number, scale = match.groups()
    value = float(number) * (SCALES[scale.lower()] if scale else 1.0)
    if not math.isfinite(value):
        raise MatchingError(f"{where}: {word!r} is not finite")
    return value


def read_kit(text: str, source: str = "kit file") -> Mismatch:
    """The four NMOS mismatch parameters from the .param lines of sg13g2_moslv_mismatch.lib's text."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found: dict[str, float] = {}
    for line in lines:
        words = line.split(None, 1)
        if len(words) < 2 or words[0].lower() != ".param":
            continue
        for match in ASSIGNMENT.finditer(words[1]):
            name, word = match.group(1).lower(), match.group(2)
            if name in found:
                raise MatchingError(f"{source}: {name} is set twice")
            found[name] = _spice_number(word, f"{source}: {name}")
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MatchingError(f"{source}: no .param {', '.join(missing)}")
    for name in PARAMETERS:
        if not found[name] > 0:
            raise MatchingError(f"{source}: {name} = {found[name]:g} is not above zero")
    return Mismatch(found[A_VT], found[A_FACTUO], found[DW], found[DL])


def read_kit_file(path: Path) -> Mismatch:
    if not path.is_file():
        raise MatchingError(f"{path}: no such file")
    try:
        return read_kit(path.read_text(), str(path))
    except (OSError, UnicodeDecodeError) as error:
        raise MatchingError(f"{path}: {error}") from error


def default_kit_file() -> Path:
    try:
        return kit.kit_file(KIT_FILE)
    except kit.KitError as error:
        raise MatchingError(str(error)) from error


def model_forms_missing(text: str) -> list[str]:
    """Those of MODEL_FORMS the model file's text lacks, spaces ignored; the estimate assumes them all."""
    squeezed = "".join(text.split())
    return [form for form in MODEL_FORMS if "".join(form.split()) not in squeezed]


# THE ESTIMATE
def unit_sigma_pct(mismatch: Mismatch, width_um: float, length_um: float, gm_over_id: float) -> float:
    """Relative sigma of one unit's current, in %."""
    for value, name in ((width_um, "width"), (length_um, "length"), (gm_over_id, "gm/Id")):
        if not (math.isfinite(value) and value > 0):
            raise MatchingError(f"{name} {value} is not a finite number above zero")
    root_area = math.sqrt(width_um * length_um)
    terms = (gm_over_id * mismatch.a_vt_v_um / root_area, mismatch.a_factuo_um / root_area,
             mismatch.dw_m / (width_um * 1e-6), mismatch.dl_m / (length_um * 1e-6))
    return 100 * math.sqrt(sum(term ** 2 for term in terms))


def leg_sigma_pct(unit_pct: float, units: int, diode_units: int) -> float:
    """Sigma of a leg of units against the diode leg, both averaging independent units, in %."""
    if units < 1 or diode_units < 1:
        raise MatchingError(f"{units} units against {diode_units} diode units")
    return unit_pct * math.sqrt(1 / units + 1 / diode_units)


# SIGNOFF'S VALUES
@dataclass(frozen=True)
class Sampled:
    gm_over_id: float
    spreads: dict[str, float]  # leg: sampled sigma in %
    samples: dict[str, int]  # leg: how many samples
    netlists: tuple[str, ...]


def _value(word: str, where: str) -> float:
    word = word.strip()
    if NOT_FINITE.fullmatch(word):
        raise MatchingError(f"{where}: {word!r} is not finite")
    if not NUMBER.fullmatch(word):
        raise MatchingError(f"{where}: {word!r} is not a number")
    value = float(word)
    if not math.isfinite(value):
        raise MatchingError(f"{where}: {word!r} is not finite")
    return value


def read_values(text: str, legs: tuple[str, ...], source: str = "values") -> Sampled:
    """gm/Id at typical and every leg's sampled sigma from signoff's values.csv text; other rows pass."""
    reader = csv.reader(io.StringIO(text), strict=True)
    try:
        lines = [(reader.line_num, fields) for fields in reader]
    except csv.Error as error:
        raise MatchingError(f"{source} line {reader.line_num}: {error}") from error
    header = lines[0][1] if lines else None
    if header != HEADER:
        raise MatchingError(f"{source}: the header is {header}, not {HEADER}")
    gm: list[tuple[float, str]] = []
    spreads: dict[str, list[tuple[float, int, str]]] = {}
    for number, fields in lines[1:]:
        where = f"{source} line {number}"
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise MatchingError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row, place, word, unit, netlist = fields
        if row == GM_ROW and place == GM_WHERE:
            if unit != GM_UNIT:
                raise MatchingError(f"{where}: {row} is in {unit!r}, not {GM_UNIT!r}")
            gm.append((_value(word, f"{where}: {row}"), netlist))
        elif row.startswith(SPREAD_PREFIX) and (match := SPREAD_WHERE.fullmatch(place)):
            leg = row[len(SPREAD_PREFIX):]
            if leg not in legs:
                raise MatchingError(f"{where}: {row} is for no leg of the mirror ({', '.join(legs)})")
            if unit != SPREAD_UNIT:
                raise MatchingError(f"{where}: {row} is in {unit!r}, not {SPREAD_UNIT!r}")
            value = _value(word, f"{where}: {row}")
            if value < 0:
                raise MatchingError(f"{where}: {row} is a negative sigma, {value:g} %")
            spreads.setdefault(leg, []).append((value, int(match.group(1)), netlist))
    if not gm:
        raise MatchingError(f"{source}: no row {GM_ROW} at {GM_WHERE}")
    if len(gm) > 1:
        raise MatchingError(f"{source}: {len(gm)} rows {GM_ROW} at {GM_WHERE}")
    if not gm[0][0] > 0:
        raise MatchingError(f"{source}: {GM_ROW} = {gm[0][0]:g} is not above zero")
    missing = [SPREAD_PREFIX + leg for leg in legs if leg not in spreads]
    if missing:
        raise MatchingError(f"{source}: no row {', '.join(missing)} at typical with a sampled sigma")
    twice = [SPREAD_PREFIX + leg for leg in legs if len(spreads[leg]) > 1]
    if twice:
        raise MatchingError(f"{source}: more than one row {', '.join(twice)} at typical with a sampled sigma")
    for leg in legs:
        if spreads[leg][0][1] < 2:
            raise MatchingError(f"{source}: {SPREAD_PREFIX}{leg} is the sigma of {spreads[leg][0][1]} samples")
    netlists = sorted({gm[0][1], *(spreads[leg][0][2] for leg in legs)})
    return Sampled(gm[0][0], {leg: spreads[leg][0][0] for leg in legs}, {leg: spreads[leg][0][1] for leg in legs},
                   tuple(netlists))


def read_values_file(path: Path, legs: tuple[str, ...]) -> Sampled:
    if not path.is_file():
        raise MatchingError(f"{path}: no such file")
    try:
        return read_values(path.read_text(), legs, str(path))
    except (OSError, UnicodeDecodeError) as error:
        raise MatchingError(f"{path}: {error}") from error


# THE COMPARISON
def within(ratio: float, factor: float = FACTOR) -> bool:
    return 1 / factor <= ratio <= factor


@dataclass(frozen=True)
class Comparison:
    leg: str
    units: int
    hand_pct: float
    sampled_pct: float
    samples: int

    @property
    def ratio(self) -> float:
        return self.sampled_pct / self.hand_pct

    @property
    def passes(self) -> bool:
        return within(self.ratio)

    @property
    def distance(self) -> float:
        """How far the ratio is from 1 either way, as a factor's logarithm; a zero sample is infinitely far."""
        return math.inf if self.ratio <= 0 else abs(math.log(self.ratio))


@dataclass(frozen=True)
class Study:
    mirror: NmosMirror
    mismatch: Mismatch
    gm_over_id: float
    unit_pct: float
    comparisons: tuple[Comparison, ...]
    netlists: tuple[str, ...]

    @property
    def worst(self) -> Comparison:
        return max(self.comparisons, key=lambda comparison: comparison.distance)

    @property
    def passes(self) -> bool:
        return all(comparison.passes for comparison in self.comparisons)

    @property
    def smallest(self) -> Comparison:
        return min(self.comparisons, key=lambda comparison: comparison.units)


def quarter_step_pct(units: int) -> float:
    """A quarter of a code step (one unit's current) in % of a leg of units' own current."""
    return 100 * QUARTER_STEP / units


def compare(mirror: NmosMirror, mismatch: Mismatch, sampled: Sampled) -> Study:
    unit_pct = unit_sigma_pct(mismatch, mirror.width_um, mirror.length_um, sampled.gm_over_id)
    comparisons = []
    for leg, units in mirror.legs:
        if leg not in sampled.spreads:
            raise MatchingError(f"no sampled sigma of leg {leg}")
        comparisons.append(Comparison(leg, units, leg_sigma_pct(unit_pct, units, mirror.diode_units),
                                      sampled.spreads[leg], sampled.samples[leg]))
    return Study(mirror, mismatch, sampled.gm_over_id, unit_pct, tuple(comparisons), sampled.netlists)


def report(study: Study) -> str:
    mirror, mismatch = study.mirror, study.mismatch
    samples = sorted({comparison.samples for comparison in study.comparisons})
    lines = [
        f"{mirror.cell_name}: units W = {mirror.width_um:g} um, L = {mirror.length_um:g} um, "
        f"diode leg {mirror.diode_units} units",
        f"kit: A_VT = {mismatch.a_vt_v_um:g} V um, A_factuo = {mismatch.a_factuo_um:g} um, "
        f"dw = {mismatch.dw_m:g} m, dl = {mismatch.dl_m:g} m",
        f"gm/Id = {study.gm_over_id:.4g} /V (typical, {', '.join(study.netlists)} netlist); "
        f"sampled sigma of {', '.join(str(count) for count in samples)} samples",
        f"unit sigma = {study.unit_pct:.4f} %",
        f"{'leg':<6} {'units':>5} {'hand %':>8} {'sampled %':>9} {'ratio':>6}",
    ]
    for comparison in study.comparisons:
        verdict = "" if comparison.passes else f"  outside x{FACTOR:g}"
        lines.append(f"{comparison.leg:<6} {comparison.units:>5} {comparison.hand_pct:8.4f} "
                     f"{comparison.sampled_pct:9.4f} {comparison.ratio:6.3f}{verdict}")
    worst = study.worst
    lines.append(f"worst leg {worst.leg}: ratio {worst.ratio:.3f}, within 1/{FACTOR:g} to {FACTOR:g}: "
                 f"{'yes' if study.passes else 'no'}")
    small = study.smallest
    bound = quarter_step_pct(small.units)
    lines.append(f"quarter code step: {small.leg} ({small.units} unit) sigma {small.sampled_pct:.4f} % sampled, "
                 f"{small.hand_pct:.4f} % hand, against {bound:g} % of its current (a quarter of the code step, "
                 f"one unit's current, {CODE_STEP_PCT:g} % of nominal): margin "
                 f"x{bound / max(small.sampled_pct, small.hand_pct):.3g}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="mirror_matching",
                                     description="Pelgrom hand estimate of the mirror's leg spread against "
                                                 "signoff's mismatch samples")
    parser.add_argument("--values", required=True, type=Path, help="signoff's values.csv of the mirror_dc bench")
    parser.add_argument("--kit-file", type=Path,
                        help=f"the kit's mismatch parameters; $PDK_ROOT/ihp-sg13g2/{KIT_FILE} unless given")
    arguments = parser.parse_args(argv)
    mirror = MIRROR
    try:
        mismatch = read_kit_file(arguments.kit_file or default_kit_file())
        sampled = read_values_file(arguments.values, tuple(name for name, _ in mirror.legs))
        study = compare(mirror, mismatch, sampled)
    except MatchingError as error:
        print(f"mirror_matching: {error}", file=sys.stderr)
        return 1
    print(report(study))
    if not study.passes:
        outside = [comparison.leg for comparison in study.comparisons if not comparison.passes]
        print(f"mirror_matching: legs {', '.join(outside)} are outside a factor of {FACTOR:g} of the hand "
              "estimate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
