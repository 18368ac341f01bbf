import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from .. import kit
from ..lines import LineParameters, Strip, line_parameters

Z0 = 50.0
F0 = 95e9
BAND = (90e9, 95e9, 100e9)


@dataclass(frozen=True)
class FitResult:
    pair_length_um: float
    top_coupling_ff: float      # across the TopMetal2 strip, ports 1 and 2
    bottom_coupling_ff: float   # across the TopMetal1 strip, ports 4 and 3
    top_stub_ms: float          # stub susceptance at ports 1 and 2 at F0, negative is inductive
    bottom_stub_ms: float       # same at ports 4 and 3
    cost: float


def coupled_admittance(params: LineParameters, length_m: float, omega: float) -> np.ndarray:
    """Y matrix of a lossless n-conductor line, node order: all starts, then all ends."""
    count = params.size
    zero = np.zeros((count, count))
    chain = expm(np.block([[zero, -1j * omega * params.inductance],
                           [-1j * omega * params.capacitance, zero]]) * length_m)
    t11, t12 = chain[:count, :count], chain[:count, count:]
    t21, t22 = chain[count:, :count], chain[count:, count:]
    inverse = np.linalg.inv(t12)
    y11 = -inverse @ t11
    y21 = -(t21 + t22 @ y11)
    y22 = -t22 @ inverse
    return np.asarray(np.block([[y11, inverse], [y21, y22]]))


def hybrid_s(params: LineParameters, frequency: float, length_um: float, top_ff: float, bottom_ff: float,
             top_ms: float, bottom_ms: float) -> np.ndarray:
    """S matrix in port order 1, 2, 3, 4 of the pair with lumped couplings and inductive stubs."""
    omega = 2 * math.pi * frequency
    admittance = coupled_admittance(params, length_um * 1e-6, omega)

    def across(a: int, b: int, value: complex) -> None:
        admittance[a, a] += value
        admittance[b, b] += value
        admittance[a, b] -= value
        admittance[b, a] -= value

    # nodes: 0 port 1, 1 port 4, 2 port 2, 3 port 3
    across(0, 2, 1j * omega * top_ff * 1e-15)
    across(1, 3, 1j * omega * bottom_ff * 1e-15)
    scale = F0 / frequency  # an inductive susceptance falls with frequency
    for node, susceptance in zip(range(4), (top_ms, bottom_ms, top_ms, bottom_ms)):
        admittance[node, node] += 1j * susceptance * 1e-3 * scale
    identity = np.eye(4)
    scattering = (identity - Z0 * admittance) @ np.linalg.inv(identity + Z0 * admittance)
    order = [0, 2, 3, 1]
    return np.asarray(scattering[np.ix_(order, order)])


def fit(top_width_um: float = 10.0, bottom_width_um: float = 10.0) -> FitResult:
    params = line_parameters((Strip("TopMetal2", top_width_um), Strip("TopMetal1", bottom_width_um)))

    def residual(x: np.ndarray) -> np.ndarray:
        values = []
        for frequency in BAND:
            s = hybrid_s(params, frequency, *x)
            ratio = s[1, 0] / s[3, 0]
            values += [3 * abs(s[0, 0]), 3 * abs(s[3, 3]), 3 * abs(s[2, 0]),
                       20 * math.log10(abs(ratio)) / 3, (abs(math.degrees(np.angle(ratio))) - 90) / 10]
        return np.array(values)

    best = None
    smallest_mim_ff = kit.cmim_capacitance(kit.MIM_MIN_SIDE, kit.MIM_MIN_SIDE) * 1e15
    lower = [50.0, smallest_mim_ff, smallest_mim_ff, -100.0, -100.0]
    upper = [900.0, 500.0, 500.0, 100.0, 100.0]
    for length, coupling, stub in itertools.product((250.0, 390.0, 500.0), (3.0, 20.0, 80.0), (-5.0, 1.0)):
        result = least_squares(residual, [length, coupling, coupling, stub, stub], bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    assert best is not None
    length, top, bottom, top_stub, bottom_stub = (float(v) for v in best.x)
    return FitResult(length, top, bottom, top_stub, bottom_stub, float(best.cost))


def report(result: FitResult, top_width_um: float = 10.0, bottom_width_um: float = 10.0) -> str:
    params = line_parameters((Strip("TopMetal2", top_width_um), Strip("TopMetal1", bottom_width_um)))
    rows = [f"pair {result.pair_length_um:.1f} um, top coupling {result.top_coupling_ff:.2f} fF, "
            f"bottom coupling {result.bottom_coupling_ff:.2f} fF, stubs {result.top_stub_ms:.2f} mS (ports 1, 2) "
            f"and {result.bottom_stub_ms:.2f} mS (ports 3, 4)",
            "f/GHz  S11/dB  S31/dB  imbalance/dB  phase/deg"]
    args = (result.pair_length_um, result.top_coupling_ff, result.bottom_coupling_ff,
            result.top_stub_ms, result.bottom_stub_ms)
    for frequency in (85e9, *BAND, 105e9):
        s = hybrid_s(params, frequency, *args)
        ratio = s[1, 0] / s[3, 0]
        rows.append(f"{frequency / 1e9:5.0f}  {20 * math.log10(abs(s[0, 0])):6.1f}  "
                    f"{20 * math.log10(abs(s[2, 0])):6.1f}  {20 * math.log10(abs(ratio)):12.2f}  "
                    f"{abs(math.degrees(np.angle(ratio))):9.2f}")
    return "\n".join(rows)




def shorted_stub_length_um(susceptance_ms: float, width_um: float, frequency: float = F0) -> float:
    """Length of a shorted TopMetal2 microstrip stub with the given susceptance at the frequency."""
    params = line_parameters((Strip("TopMetal2", width_um),))
    impedance = params.impedance()
    wavelength_um = 299792458.0 / frequency / math.sqrt(params.effective_permittivity()) * 1e6
    # shorted stub: B = -cot(theta) / Zs, theta in (0, pi)
    theta = math.atan2(1.0, -susceptance_ms * 1e-3 * impedance)
    return theta / (2 * math.pi) * wavelength_um


if __name__ == "__main__":
    result = fit()
    print(report(result))
    for label, value in (("ports 1 and 2", result.top_stub_ms), ("ports 3 and 4", result.bottom_stub_ms)):
        print(f"6 um stub at {label}: {shorted_stub_length_um(value, 6.0):.1f} um")
