import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np
import numpy.typing as npt
import skrf

RealArray = npt.NDArray[np.float64]
ComplexArray = npt.NDArray[np.complex128]

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


class RfError(ValueError):
    pass


# INPUT CHECKS
def _checked(values: Any, name: str, kinds: str) -> npt.NDArray[Any]:
    array = np.asarray(values)
    if array.dtype.kind not in kinds:
        raise RfError(f"{name}: {array.dtype} is not a number type")
    if array.ndim != 1 or array.size == 0:
        raise RfError(f"{name}: expected a non-empty list of values, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise RfError(f"{name}: holds a non-finite value")
    return array


def complex_values(values: Any, name: str = "values") -> ComplexArray:
    return _checked(values, name, "iufc").astype(np.complex128)


def real_values(values: Any, name: str = "values") -> RealArray:
    return _checked(values, name, "iuf").astype(np.float64)


def _pair(first: Any, second: Any) -> tuple[ComplexArray, ComplexArray]:
    a, b = complex_values(first, "first"), complex_values(second, "second")
    if a.shape != b.shape:
        raise RfError(f"the two inputs differ in length ({a.size} and {b.size})")
    return a, b


def _nonzero(values: ComplexArray, name: str) -> None:
    if np.any(values == 0):
        raise RfError(f"{name}: holds a zero, so its level in dB is not finite")


# FIGURES
def magnitude_db(values: Any) -> RealArray:
    """20 log10 |values|."""
    s = complex_values(values)
    _nonzero(s, "values")
    return np.asarray(20.0 * np.log10(np.abs(s)), dtype=np.float64)


def return_loss_db(reflection: Any) -> RealArray:
    return -magnitude_db(reflection)


def ratio_db(numerator: Any, denominator: Any) -> RealArray:
    """20 log10 |numerator / denominator|."""
    a, b = _pair(numerator, denominator)
    _nonzero(a, "numerator")
    _nonzero(b, "denominator")
    return np.asarray(20.0 * (np.log10(np.abs(a)) - np.log10(np.abs(b))), dtype=np.float64)


def imbalance_db(through: Any, coupled: Any) -> RealArray:
    return np.abs(ratio_db(through, coupled))


def wrap_deg(angle: Any) -> RealArray:
    """Angles wrapped to (-180, 180] deg."""
    degrees = real_values(angle, "angle")
    return np.asarray(180.0 - np.mod(180.0 - degrees, 360.0), dtype=np.float64)


def phase_deg(through: Any, coupled: Any) -> RealArray:
    """Magnitude of the phase of through / coupled, wrapped to (-180, 180] deg."""
    a, b = _pair(through, coupled)
    _nonzero(a, "through")
    _nonzero(b, "coupled")
    ratio = a / b
    return np.abs(wrap_deg(np.degrees(np.arctan2(ratio.imag, ratio.real))))


def excess_loss_db(through: Any, coupled: Any) -> RealArray:
    """10 log10 of 1 / (|through|^2 + |coupled|^2)."""
    a, b = _pair(through, coupled)
    power = np.abs(a) ** 2 + np.abs(b) ** 2
    if np.any(power == 0):
        raise RfError("no power reaches either output, so the excess loss is not finite")
    return np.asarray(-10.0 * np.log10(power), dtype=np.float64)


def worst(values: Any, frequency: Any, greatest: bool) -> tuple[float, float]:
    """The greatest (or least) value and the frequency where it lies; the first one on a tie."""
    figures, where = real_values(values, "values"), real_values(frequency, "frequency")
    if figures.shape != where.shape:
        raise RfError(f"{figures.size} values against {where.size} frequencies")
    index = int(np.argmax(figures) if greatest else np.argmin(figures))
    return float(figures[index]), float(where[index])


def pick(frequency: Any, wanted: Any, tolerance: float = 1e-9) -> npt.NDArray[np.intp]:
    """Indices of the wanted frequencies in a sweep; each must be there within a relative tolerance."""
    sweep, asked = real_values(frequency, "frequency"), real_values(wanted, "wanted")
    indices = []
    for target in asked:
        hits = np.flatnonzero(np.abs(sweep - target) <= tolerance * abs(target))
        if hits.size != 1:
            raise RfError(f"the sweep holds {hits.size} points at {target:.6g} Hz, not one")
        indices.append(int(hits[0]))
    return np.array(indices, dtype=np.intp)


# S PARAMETERS
@dataclass(frozen=True)
class SParameters:
    frequency: RealArray  # Hz, rising
    s: ComplexArray  # points x ports x ports
    z0: float = 50.0

    def __post_init__(self) -> None:
        frequency = real_values(self.frequency, "frequency")
        if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
            raise RfError("frequencies must be positive and rising")
        s = np.asarray(self.s)
        if s.ndim != 3 or s.shape[0] != frequency.size or s.shape[1] != s.shape[2] or s.shape[1] == 0:
            raise RfError(f"S parameters of shape {s.shape} do not fit {frequency.size} frequencies")
        if s.dtype.kind not in "iufc" or not np.all(np.isfinite(s)):
            raise RfError("S parameters hold a non-finite or non-numeric value")
        if not (math.isfinite(self.z0) and self.z0 > 0):
            raise RfError(f"reference impedance {self.z0} ohm")
        object.__setattr__(self, "frequency", frequency)
        object.__setattr__(self, "s", s.astype(np.complex128))

    @property
    def ports(self) -> int:
        return int(self.s.shape[1])

    def parameter(self, output: int, source: int) -> ComplexArray:
        """S of output port from source port, numbered from 1."""
        if not (1 <= output <= self.ports and 1 <= source <= self.ports):
            raise RfError(f"S{output}{source} of a {self.ports}-port")
        return np.asarray(self.s[:, output - 1, source - 1], dtype=np.complex128)


def read_wrdata(path: Path, vectors: int, points: int | None = None) -> tuple[RealArray, ComplexArray]:
    """Scale and values of complex vectors that ngspice's wrdata wrote, one column per vector.

    wrdata writes the scale, real and imaginary part of every vector on each line.
    """
    if vectors < 1:
        raise RfError(f"{vectors} vectors")
    if not path.is_file():
        raise RfError(f"{path}: no such file")
    rows = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not rows:
        raise RfError(f"{path}: empty")
    if points is not None and len(rows) != points:
        raise RfError(f"{path}: {len(rows)} lines, expected {points}")

    scale = np.empty(len(rows))
    values = np.empty((len(rows), vectors), dtype=np.complex128)
    for index, line in enumerate(rows):
        where = f"{path}, line {index + 1}"
        words = line.split()
        if len(words) != 3 * vectors:
            raise RfError(f"{where}: {len(words)} columns, expected {3 * vectors}")
        numbers = []
        for word in words:
            if NOT_FINITE.fullmatch(word):
                raise RfError(f"{where}: non-finite value {word}")
            if not NUMBER.fullmatch(word):
                raise RfError(f"{where}: cannot read {word!r}")
            numbers.append(float(word))
        if not all(math.isfinite(number) for number in numbers):
            raise RfError(f"{where}: a value overflows")
        if len(set(numbers[0::3])) != 1:
            raise RfError(f"{where}: the vectors' scales differ")
        scale[index] = numbers[0]
        values[index] = [complex(real, imaginary) for real, imaginary in zip(numbers[1::3], numbers[2::3])]
    return scale, values


# TOUCHSTONE
def write_touchstone(path: Path, data: SParameters) -> None:
    suffix = f".s{data.ports}p"
    if path.suffix.lower() != suffix:
        raise RfError(f"{path}: a {data.ports}-port file must end in {suffix}")
    frequency = skrf.Frequency.from_f(data.frequency, unit="Hz")
    network = skrf.Network(frequency=frequency, s=data.s, z0=data.z0)
    network.write_touchstone(filename=path.stem, dir=path.parent, skrf_comment=False)
    if not path.is_file():
        raise RfError(f"{path}: scikit-rf wrote no file")


def read_touchstone(path: Path) -> SParameters:
    if not path.is_file():
        raise RfError(f"{path}: no such file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise RfError(f"{path}: {error}") from error
    z0 = np.asarray(network.z0)
    if z0.size == 0 or not np.all(z0 == z0.flat[0]) or z0.flat[0].imag != 0:
        raise RfError(f"{path}: reference impedance differs between ports or points")
    return SParameters(np.asarray(network.f, dtype=np.float64), np.asarray(network.s), float(z0.flat[0].real))


# TWO-PORT FIGURES
def two_port(data: Any, s12: Any = None, s21: Any = None,
             s22: Any = None) -> tuple[ComplexArray, ComplexArray, ComplexArray, ComplexArray]:
    """S11, S12, S21 and S22 of a 2-port SParameters, or of four arrays of equal length given in that order."""
    rest = (s12, s21, s22)
    if isinstance(data, SParameters):
        if any(value is not None for value in rest):
            raise RfError("give a 2-port SParameters or the four arrays s11, s12, s21 and s22, not both")
        if data.ports != 2:
            raise RfError(f"a {data.ports}-port, not a 2-port")
        return data.parameter(1, 1), data.parameter(1, 2), data.parameter(2, 1), data.parameter(2, 2)
    if any(value is None for value in rest):
        raise RfError("s12, s21 and s22 must be given along with s11")
    first, second, third, fourth = (complex_values(value, name)
                                    for value, name in zip((data, *rest), ("s11", "s12", "s21", "s22")))
    sizes = {first.size, second.size, third.size, fourth.size}
    if len(sizes) != 1:
        raise RfError(f"s11, s12, s21 and s22 differ in length ({first.size}, {second.size}, {third.size}, "
                      f"{fourth.size})")
    return first, second, third, fourth


def _loop(s12: ComplexArray, s21: ComplexArray) -> RealArray:
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise RfError("|S12 S21| is zero, so K and mu are not finite")
    return np.asarray(loop, dtype=np.float64)


def _finite(values: Any, name: str) -> RealArray:
    figure = np.asarray(values, dtype=np.float64)
    if not np.all(np.isfinite(figure)):
        raise RfError(f"{name} is not finite")
    return figure


def stability_k(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> RealArray:
    """Rollett's K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|) with Delta = S11 S22 - S12 S21."""
    s11, s12, s21, s22 = two_port(data, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    return _finite(numerator / (2.0 * _loop(s12, s21)), "K")


def _mu(s11: ComplexArray, s12: ComplexArray, s21: ComplexArray, s22: ComplexArray) -> RealArray:
    delta = s11 * s22 - s12 * s21
    loop = _loop(s12, s21)
    return _finite((1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop), "mu")


def mu_load(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> RealArray:
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)."""
    s11, s12, s21, s22 = two_port(data, s12, s21, s22)
    return _mu(s11, s12, s21, s22)


def mu_source(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> RealArray:
    """Edwards-Sinsky mu' = (1 - |S22|^2) / (|S11 - Delta conj(S22)| + |S12 S21|)."""
    s11, s12, s21, s22 = two_port(data, s12, s21, s22)
    # mu' is mu of the two-port seen from port 2
    return _mu(s22, s21, s12, s11)


def msg_db(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> RealArray:
    """Maximum stable gain, 10 log10 |S21 / S12| (a power ratio)."""
    _, s12, s21, _ = two_port(data, s12, s21, s22)
    _nonzero(s21, "S21")
    _nonzero(s12, "S12")
    return _finite(10.0 * (np.log10(np.abs(s21)) - np.log10(np.abs(s12))), "MSG")


def max_gain_db(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> RealArray:
    """MAG = MSG (K - sqrt(K^2 - 1)) where K >= 1 and MSG where K < 1, in dB.

    At exactly K = 1 the MAG branch is taken, and there it equals MSG, so the figure is continuous in K.
    Neither |Delta| nor mu is looked at, so a point with K >= 1 that is not unconditionally stable still
    gets the MAG branch.
    """
    msg = msg_db(data, s12, s21, s22)
    k = stability_k(data, s12, s21, s22)
    above = k >= 1.0

    # K - sqrt(K^2 - 1) is taken as 1 / (K + sqrt(K^2 - 1)) to avoid cancellation at large K
    reduction = np.zeros_like(k)
    reduction[above] = 10.0 * np.log10(k[above] + np.sqrt(k[above] ** 2 - 1.0))
    return _finite(msg - reduction, "MAG")


def h21(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> ComplexArray:
    """Current gain h21 = -2 S21 / ((1 - S11)(1 + S22) + S12 S21)."""
    s11, s12, s21, s22 = two_port(data, s12, s21, s22)
    denominator = (1.0 - s11) * (1.0 + s22) + s12 * s21
    if np.any(denominator == 0):
        raise RfError("(1 - S11)(1 + S22) + S12 S21 is zero, so h21 is not finite")
    current = np.asarray(-2.0 * s21 / denominator, dtype=np.complex128)
    if not np.all(np.isfinite(current)):
        raise RfError("h21 is not finite")
    return current


def h21_db(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> RealArray:
    return magnitude_db(h21(data, s12, s21, s22))


def gain_db(data: Any, s12: Any = None, s21: Any = None, s22: Any = None) -> RealArray:
    """|S21| in dB."""
    _, _, s21, _ = two_port(data, s12, s21, s22)
    return magnitude_db(s21)


# WORST OF A SWEEP
def _band(data: Any, wanted: Any) -> npt.NDArray[np.intp]:
    if not isinstance(data, SParameters):
        raise RfError(f"expected SParameters, got {type(data).__name__}")
    if wanted is None:
        return np.arange(data.frequency.size, dtype=np.intp)
    # sorted, so the first of a tie is the lowest frequency
    return np.unique(pick(data.frequency, wanted))


def mu_min(data: SParameters, wanted: Any = None) -> tuple[float, float]:
    """The least of mu and mu' over the wanted frequencies (all by default) and its frequency in Hz.

    On a tie the lowest frequency is returned.
    """
    band = _band(data, wanted)
    least = np.minimum(mu_load(data), mu_source(data))
    return worst(least[band], data.frequency[band], greatest=False)


def worst_match_db(data: SParameters, port: int, wanted: Any = None) -> tuple[float, float]:
    """The greatest |Spp| in dB of one port over the wanted frequencies (all by default) and its frequency in Hz.

    On a tie the lowest frequency is returned.
    """
    band = _band(data, wanted)
    return worst(magnitude_db(data.parameter(port, port))[band], data.frequency[band], greatest=True)


def least_gain_db(data: SParameters, wanted: Any = None) -> tuple[float, float]:
    """The least |S21| in dB of a 2-port over the wanted frequencies (all by default) and its frequency in Hz.

    On a tie the lowest frequency is returned.
    """
    band = _band(data, wanted)
    return worst(gain_db(data)[band], data.frequency[band], greatest=False)


# PRINTED FIGURES
FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def figure_text(name: str, value: float, digits: int = 10) -> str:
    """A 'name = value' line as the benches print them, with the value to the given significant digits.

    mu near 1 is printed to 12 digits. At 6 both 1 - 1.4e-7 and 1 + 3e-8 print as 1, and at 7 the second still does.
    """
    if not isinstance(name, str) or not FIGURE_NAME.fullmatch(name):
        raise RfError(f"figure name {name!r}")
    if isinstance(digits, bool) or not isinstance(digits, int) or not 1 <= digits <= 17:
        raise RfError(f"{digits!r} significant digits")
    if isinstance(value, (bool, str, bytes)):
        raise RfError(f"{name}: {value!r} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise RfError(f"{name}: {value!r} is not a number") from error
    if not math.isfinite(number):
        raise RfError(f"{name}: {number} is not finite")
    return f"{name} = {number:.{digits}g}"


# WAVES
def wave_gain_db(v_in: Any, i_in: Any, v_out: Any, i_out: Any, z0: float = 50.0) -> RealArray:
    """20 log10 |b_out / a_in| of a branch from the voltages and currents at its two ends.

    a_in = (V_in + z0 I_in) / 2 with I_in flowing into the branch at its input, and
    b_out = (V_out + z0 I_out) / 2 with I_out flowing out of the branch into the next block.
    """
    if isinstance(z0, bool) or not isinstance(z0, (int, float)) or not (math.isfinite(z0) and z0 > 0):
        raise RfError(f"reference impedance {z0!r} ohm")
    names = ("v_in", "i_in", "v_out", "i_out")
    voltage_in, current_in, voltage_out, current_out = (complex_values(value, name)
                                                        for value, name in zip((v_in, i_in, v_out, i_out), names))
    sizes = {voltage_in.size, current_in.size, voltage_out.size, current_out.size}
    if len(sizes) != 1:
        raise RfError(f"v_in, i_in, v_out and i_out differ in length ({voltage_in.size}, {current_in.size}, "
                      f"{voltage_out.size}, {current_out.size})")

    incident = (voltage_in + z0 * current_in) / 2.0
    outgoing = (voltage_out + z0 * current_out) / 2.0
    _nonzero(incident, "incident wave at the input")
    _nonzero(outgoing, "outgoing wave at the output")
    return _finite(20.0 * (np.log10(np.abs(outgoing)) - np.log10(np.abs(incident))), "wave gain")


def voltage_gain_db(v_in: Any, v_out: Any) -> RealArray:
    """20 log10 |V_out / V_in|."""
    return ratio_db(v_out, v_in)
