from pathlib import Path

import numpy as np
import pytest

from ustor_quad import model_check, rf
from ustor_quad.analysis.hybrid_tune import Corner
from ustor_quad.model_check import (CANNOT_RUN, DIFFERENT, PASS, CheckError, Comparison, Figures, compare,
                                    compare_netlists, failures, line, main)

CASES = Path(__file__).parent / "cases"
MODEL = CASES / "model_check_model.spice"
EXTRACTED = CASES / "model_check_extracted.spice"
CHANGED = CASES / "model_check_extracted_changed.spice"
SIDECAR = CASES / "model_check_extracted.lk"
GHZ = np.arange(90.0, 101.0)


def figures(imbalance: float = 0.5, phase: float = 90.0, loss: float = 1.5,
            match: tuple[float, ...] = (-15.0, -15.0, -15.0, -15.0), at: float | None = None) -> Figures:
    """Flat figures over the band; with at, the imbalance and phase change only at that point."""
    imbalance_db = np.full(GHZ.size, 0.5)
    phase_deg = np.full(GHZ.size, 90.0)
    points = GHZ == at if at is not None else np.full(GHZ.size, True)
    imbalance_db[points] = imbalance
    phase_deg[points] = phase
    return Figures(GHZ.copy(), imbalance_db, phase_deg, loss, match)


def judged(comparisons: list[Comparison], figure: str) -> Comparison:
    return next(comparison for comparison in comparisons if comparison.figure == figure)


def run(*arguments: str | Path) -> int:
    return main([str(argument) for argument in arguments])


# TOLERANCES
@pytest.mark.parametrize("figure, field, base, inside, past", [
    ("imbalance_db", "imbalance", 0.5, 0.24, 0.26),
    ("phase_deg", "phase", 90.0, 1.9, 2.1),
    ("excess_loss_db", "loss", 1.5, 0.19, 0.21),
])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tolerance_just_inside_and_past(figure: str, field: str, base: float, inside: float, past: float,
                                        sign: float) -> None:
    extracted = figures(**{field: base})
    near = judged(compare(figures(**{field: base + sign * inside}), extracted), figure)
    far = judged(compare(figures(**{field: base + sign * past}), extracted), figure)
    assert near.passed and near.difference == pytest.approx(sign * inside)
    assert not far.passed and far.difference == pytest.approx(sign * past)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_match_tolerance_just_inside_and_past(sign: float) -> None:
    extracted = figures(match=(-15.0, -15.0, -15.0, -15.0))
    near = judged(compare(figures(match=(-15.0 + sign * 2.9, -15.0, -15.0, -15.0)), extracted), "s11_db")
    far = judged(compare(figures(match=(-15.0 + sign * 3.1, -15.0, -15.0, -15.0)), extracted), "s11_db")
    assert near.judged and near.passed
    assert far.judged and not far.passed


def test_tolerances_are_the_module_constants() -> None:
    comparisons = compare(figures(), figures())
    assert [(c.figure, c.tolerance) for c in comparisons] == [
        ("imbalance_db", model_check.IMBALANCE_DB), ("phase_deg", model_check.PHASE_DEG),
        ("excess_loss_db", model_check.LOSS_DB), ("s11_db", model_check.MATCH_DB), ("s22_db", model_check.MATCH_DB),
        ("s33_db", model_check.MATCH_DB), ("s44_db", model_check.MATCH_DB)]
    assert all(c.passed and c.difference == 0.0 for c in comparisons)


# POINT BY POINT
def test_a_single_point_past_tolerance_fails() -> None:
    comparison = judged(compare(figures(imbalance=0.8, at=97.0), figures()), "imbalance_db")
    assert not comparison.passed and comparison.ghz == 97.0
    assert (comparison.model, comparison.extracted) == pytest.approx((0.8, 0.5))


@pytest.mark.parametrize("first, second, ghz", [(0.3, 0.1, 92.0), (0.1, 0.3, 97.0), (-0.3, 0.1, 92.0),
                                                (0.1, -0.3, 97.0)])
def test_largest_difference_is_reported_in_either_order(first: float, second: float, ghz: float) -> None:
    model = np.full(GHZ.size, 0.5)
    model[GHZ == 92.0] += first
    model[GHZ == 97.0] += second
    ours = Figures(GHZ.copy(), model, np.full(GHZ.size, 90.0) + (model - 0.5) * 10, 1.5, (-15.0,) * 4)
    comparisons = compare(ours, figures())
    assert judged(comparisons, "imbalance_db").ghz == ghz
    assert judged(comparisons, "phase_deg").ghz == ghz
    assert judged(comparisons, "imbalance_db").difference == pytest.approx(max(first, second, key=abs))


def test_signed_imbalance_of_opposite_sign_fails() -> None:
    # +0.15 dB against -0.15 dB is the same magnitude but 0.3 dB apart
    comparison = judged(compare(figures(imbalance=0.15), figures(imbalance=-0.15)), "imbalance_db")
    assert not comparison.passed


# PORT MATCH
@pytest.mark.parametrize("ours, theirs", [(-18.0, -25.0), (-25.0, -18.0)])
def test_match_is_judged_where_one_view_is_above_the_floor(ours: float, theirs: float) -> None:
    comparison = judged(compare(figures(match=(ours, -30.0, -30.0, -30.0)),
                                figures(match=(theirs, -30.0, -30.0, -30.0))), "s11_db")
    assert comparison.judged and not comparison.passed
    assert "FAIL" in line("typical", comparison)


@pytest.mark.parametrize("ours, theirs", [(-19.99, -30.0), (-30.0, -19.99)])
def test_match_just_above_the_floor_is_judged(ours: float, theirs: float) -> None:
    comparison = judged(compare(figures(match=(-30.0, -30.0, ours, -30.0)),
                                figures(match=(-30.0, -30.0, theirs, -30.0))), "s33_db")
    assert comparison.judged and not comparison.passed


@pytest.mark.parametrize("ours, theirs", [(-20.0, -30.0), (-21.0, -35.0), (-35.0, -21.0)])
def test_match_below_the_floor_in_both_views_is_not_judged(ours: float, theirs: float) -> None:
    comparison = judged(compare(figures(match=(ours, -30.0, -30.0, -30.0)),
                                figures(match=(theirs, -30.0, -30.0, -30.0))), "s11_db")
    assert not comparison.judged and comparison.passed
    text = line("typical", comparison)
    assert "not judged" in text and "FAIL" not in text and "pass" not in text


@pytest.mark.parametrize("model, extracted, port", [
    ((-15.0, -10.0, -15.0, -15.0), (-15.0, -15.0, -15.0, -14.0), 2),
    ((-15.0, -14.0, -15.0, -15.0), (-15.0, -15.0, -15.0, -10.0), 4),
])
def test_the_failing_port_is_named(model: tuple[float, ...], extracted: tuple[float, ...], port: int) -> None:
    comparisons = compare(figures(match=model), figures(match=extracted))
    assert [c.figure for c in comparisons if not c.passed] == [f"s{port}{port}_db"]


def test_figures_of_s_parameters_take_each_ports_worst_match() -> None:
    frequency = np.arange(90, 101) * 1e9
    s = np.zeros((frequency.size, 4, 4), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = 0.7
    s[:, 3, 0] = s[:, 0, 3] = 0.7j
    for port, level in enumerate((0.01, 0.02, 0.03, 0.04)):
        s[:, port, port] = level
    s[2, 1, 1] = 0.2   # port 2 worst at 92 GHz
    s[8, 3, 3] = 0.1   # port 4 worst at 98 GHz
    s[3, 3, 3] = 0.3   # and worse at 93 GHz, before it in the other order
    result = Figures.of(rf.SParameters(frequency, s))
    assert result.match_db == pytest.approx(tuple(20 * np.log10([0.01, 0.2, 0.03, 0.3])))
    assert result.imbalance_db == pytest.approx(np.zeros(11))
    assert result.phase_deg == pytest.approx(np.full(11, 90.0))
    assert result.loss_db == pytest.approx(-10 * np.log10(0.98))


def test_figures_of_a_two_port_fail() -> None:
    frequency = np.arange(90, 101) * 1e9
    with pytest.raises(CheckError, match="2-port"):
        Figures.of(rf.SParameters(frequency, np.full((frequency.size, 2, 2), 0.5, dtype=complex)))


def test_figures_of_a_sweep_without_the_band_fail() -> None:
    frequency = np.arange(80, 90) * 1e9
    with pytest.raises(CheckError):
        Figures.of(rf.SParameters(frequency, np.full((frequency.size, 4, 4), 0.5, dtype=complex)))


# BAD FIGURES
@pytest.mark.parametrize("change", [
    dict(imbalance_db=np.array([0.5] * 10 + [np.nan])),
    dict(phase_deg=np.array([90.0] * 10 + [np.inf])),
    dict(imbalance_db=np.full(10, 0.5)),
    dict(loss_db=float("nan")),
    dict(match_db=(-15.0, -15.0, -15.0)),
    dict(match_db=(-15.0, -15.0, float("inf"), -15.0)),
    dict(ghz=np.array([])),
])
def test_garbled_figures_fail(change: dict[str, object]) -> None:
    values: dict[str, object] = dict(ghz=GHZ.copy(), imbalance_db=np.full(11, 0.5), phase_deg=np.full(11, 90.0),
                                     loss_db=1.5, match_db=(-15.0,) * 4)
    values.update(change)
    with pytest.raises(CheckError):
        Figures(**values)  # type: ignore[arg-type]


def test_views_at_different_frequencies_fail() -> None:
    other = Figures(GHZ + 0.5, np.full(11, 0.5), np.full(11, 90.0), 1.5, (-15.0,) * 4)
    with pytest.raises(CheckError, match="different frequencies"):
        compare(figures(), other)


def test_failures_are_counted_over_corners() -> None:
    bad = compare(figures(imbalance=1.0, loss=2.0), figures())
    good = compare(figures(), figures())
    assert failures({"typical": good, "slow_hot": bad, "fast_cold": bad}) == 4


# FILES THAT CANNOT RUN
@pytest.mark.parametrize("model, extracted, sidecar, reason", [
    ("nothing.spice", EXTRACTED, SIDECAR, "model view"),
    (MODEL, "nothing.spice", SIDECAR, "extracted netlist"),
    (MODEL, EXTRACTED, "nothing.lk", "sidecar"),
    (".", EXTRACTED, SIDECAR, "model view"),
    (CASES / "model_check_garbled.spice", EXTRACTED, SIDECAR, "no .subckt quad_hybrid"),
    (MODEL, CASES / "model_check_garbled.spice", SIDECAR, ".ends with no .subckt"),
    (MODEL, EXTRACTED, CASES / "model_check_unknown_resistor.lk", "rt9"),
    (MODEL, EXTRACTED, CASES / "model_check_garbled.spice", "cannot read"),
])
def test_inputs_that_cannot_run_fail(tmp_path: Path, capsys: pytest.CaptureFixture[str], model: str | Path,
                                     extracted: str | Path, sidecar: str | Path, reason: str) -> None:
    def place(path: str | Path) -> Path:
        return path if isinstance(path, Path) else tmp_path / path

    code = run("--cell", "quad_hybrid", "--model", place(model), "--extracted", place(extracted),
               "--sidecar", place(sidecar), "--folder", tmp_path / "runs")
    captured = capsys.readouterr()
    assert code == CANNOT_RUN
    assert reason in captured.err and "model-check cannot run" in captured.err
    assert "PASS" not in captured.out


def test_wrong_cell_name_fails(tmp_path: Path) -> None:
    assert run("--cell", "nokit_hybrid", "--model", MODEL, "--extracted", EXTRACTED, "--sidecar", SIDECAR,
               "--folder", tmp_path) == CANNOT_RUN


def test_no_corner_fails(tmp_path: Path) -> None:
    with pytest.raises(CheckError, match="no corner"):
        compare_netlists(MODEL.read_text(), EXTRACTED.read_text(), SIDECAR.read_text(), "quad_hybrid", tmp_path, [])


def test_an_ngspice_failure_fails(tmp_path: Path) -> None:
    with pytest.raises(CheckError, match="broken"):
        compare_netlists(MODEL.read_text(), EXTRACTED.read_text(), SIDECAR.read_text(), "quad_hybrid", tmp_path,
                         [Corner("broken", 27.0, "res_nokit", "cap_typ")])


# THROUGH NGSPICE
def test_views_that_agree_pass(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    code = run("--cell", "quad_hybrid", "--model", MODEL, "--extracted", EXTRACTED, "--sidecar", SIDECAR,
               "--folder", tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert code == PASS
    assert lines[-1] == "model-check PASS"
    assert len(lines) == 3 * 7 + 1
    assert {text.split()[0] for text in lines[:-1]} == {"typical", "slow_hot", "fast_cold"}
    assert (tmp_path / "model" / "typical.header.spice").is_file()
    assert (tmp_path / "extracted" / "typical.header.spice").is_file()


def test_a_changed_capacitor_fails(tmp_path: Path, capsys: pytest.CaptureFixture[str]) -> None:
    code = run("--cell", "quad_hybrid", "--model", MODEL, "--extracted", CHANGED, "--sidecar", SIDECAR,
               "--folder", tmp_path)
    lines = capsys.readouterr().out.splitlines()
    failed = [text for text in lines[:-1] if text.endswith("FAIL")]
    assert code == DIFFERENT
    assert lines[-1] == f"model-check FAIL ({len(failed)} differences past tolerance)"
    assert {text.split()[1] for text in failed} >= {"imbalance_db", "phase_deg"}
