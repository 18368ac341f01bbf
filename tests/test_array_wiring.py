import math
from pathlib import Path

import pytest

from ustor_quad.analysis.array_wiring import FREQUENCY_HZ, array_paths, main, path_impedance
from ustor_quad.benches.hybrid_sp import BenchError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "array_wiring.spice").read_text()
SIDECAR = (CASES / "array_wiring.lk").read_text()
OMEGA = 2 * math.pi * FREQUENCY_HZ


def paths() -> dict[str, tuple[float, float]]:
    return {p.path: (p.resistance_ohm, p.inductance_h) for p in array_paths(NETLIST, SIDECAR, "emitter_array_2")}


def test_paths_against_a_hand_calculation() -> None:
    # emitter: two 0.24 ohm + 1.9 pH straps in parallel; base: 0.38 ohm + 6.3 pH, then two 0.93 ohm + 4.8 pH
    # in parallel; collector: 0.38 ohm + 6.1 pH, then two 0.71 ohm + 4.4 pH; the ballast branch carries nothing
    found = paths()
    assert found["emitter"] == pytest.approx((0.12, 0.95e-12), rel=1e-9)
    assert found["base"] == pytest.approx((0.38 + 0.465, 6.3e-12 + 2.4e-12), rel=1e-9)
    assert found["collector"] == pytest.approx((0.38 + 0.355, 6.1e-12 + 2.2e-12), rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_unequal_straps_in_both_orders(first: float, second: float) -> None:
    branches = [("e1", "vss", complex(first, 0.0)), ("e2", "vss", complex(second, 0.0))]
    assert path_impedance(branches, {"e1", "e2"}, "vss") == pytest.approx(0.15)


def test_ladder_between_terminals() -> None:
    # e1 - 1 ohm - e2 - 1 ohm - vss with both tied: the first ohm is shorted
    branches = [("e1", "e2", 1 + 0j), ("e2", "vss", 1 + 0j)]
    assert path_impedance(branches, {"e1", "e2"}, "vss") == pytest.approx(1.0)


def test_terminal_without_wiring_fails() -> None:
    with pytest.raises(BenchError, match="e2 have no wiring"):
        path_impedance([("e1", "vss", 1 + 0j), ("e2", "x", 1 + 0j)], {"e1", "e2"}, "vss")


def test_port_without_wiring_fails() -> None:
    with pytest.raises(BenchError, match="no wiring reaches vss"):
        path_impedance([("e1", "x", 1 + 0j)], {"e1"}, "vss")


def test_coupled_inductors_fail() -> None:
    with pytest.raises(BenchError, match="couples inductors"):
        array_paths(NETLIST, (CASES / "array_extracted.lk").read_text(), "emitter_array_2")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Re_2 e__2 vss 0.24", "Re_2 e__2 vss x0.24"), "cannot read the value"),
    (lambda text: text.replace("Re_2 e__2 vss 0.24 tc1=0.0021", "Re_2 e__2"), "cannot read"),
    (lambda text: text.replace("emitter_array_2 c b", "other c b"), "no .subckt emitter_array_2"),
    (lambda text: "\n".join(line for line in text.splitlines() if "npn13G2" not in line), "holds no npn13G2"),
    (lambda text: text.replace("XQ2 c__2 b__2 e__2 vss", "XQ2 c__2 b__2 Nx=1"), "four nodes"),
])
def test_garbled_netlist_fails(edit, message: str) -> None:  # type: ignore[no-untyped-def]
    with pytest.raises(BenchError, match=message):
        array_paths(edit(NETLIST), SIDECAR, "emitter_array_2")


def test_resistor_without_inductance_fails() -> None:
    with pytest.raises(BenchError, match="Re_2 has no L line"):
        array_paths(NETLIST, SIDECAR.replace("L Re_2 1.9e-12\n", ""), "emitter_array_2")


def test_command_prints_each_path_and_fails_on_a_missing_file(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    assert main(["--cell", "emitter_array_2", "--netlist", str(CASES / "array_wiring.spice"),
                 "--sidecar", str(CASES / "array_wiring.lk")]) == 0
    out = capsys.readouterr().out
    assert "emitter_ph = 0.95" in out and "base_ohm = 0.845" in out
    assert main(["--cell", "emitter_array_2", "--netlist", str(tmp_path / "none.spice"),
                 "--sidecar", str(CASES / "array_wiring.lk")]) == 1
