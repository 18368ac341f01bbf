import math

import numpy as np
import pytest

from ustor_quad import rf, stability
from ustor_quad.analysis import branch_study as study
from ustor_quad.analysis.branch_study import (ATTEMPTS, Bias, CornerResult, Design, Figures, Rows, StudyError,
                                              check_currents, decide, read_currents)
from ustor_quad.blocks.branch_amplifier import BranchAmplifier, Stage

ROWS = Rows(10.0, -10.0, -10.0, 1.0)


def figure(gain=12.0, s11=-15.0, s22=-15.0, mu=1.2, mu_ghz=50.0):
    return Figures(gain, s11, s22, mu, mu_ghz, mu)


# LIMITS
def test_limits_hold_the_locked_corners_and_rows():
    corners, rows = study.load_limits()
    assert [corner.name for corner in corners] == ["typical", "slow_hot", "fast_cold"]
    slow = corners[1]
    assert (slow.mos, slow.hbt, slow.res, slow.cap, slow.vdd, slow.temp) == ("ss", "wcs", "wcs", "wcs", 1.14, 85.0)
    assert rows == Rows(10.0, -10.0, -10.0, 1.0)


@pytest.mark.parametrize("text", ["", "not toml [", "[[corner]]\nname = 'x'\n", "kind = 'analog'\n"])
def test_limits_refuse(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(StudyError):
        study.load_limits(path)
    with pytest.raises(StudyError):
        study.load_limits(tmp_path / "missing.toml")


# BIAS
def test_trim_codes():
    bias = Bias(reference_ma=1.75, step=0.025)
    assert bias.current_ma(8) == 1.75
    assert bias.current_ma(0) == pytest.approx(1.75 * 0.8)
    assert bias.current_ma(15) == pytest.approx(1.75 * 1.175)
    for code in (-1, 16):
        with pytest.raises(StudyError):
            bias.current_ma(code)


def test_ballast_follows_the_instances():
    design = Design(BranchAmplifier(stages=(Stage(instances=4), Stage(instances=8))), Bias(reference_ohm=1600.0))
    assert [stage.ballast_ohm for stage in design.amplifier().stages] == [400.0, 200.0]


# OPERATING POINT
def two_stage():
    return Design(BranchAmplifier(stages=(Stage(), Stage())), Bias(reference_ma=1.5))


def test_read_currents(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("ic_a_1 = 1.5e-03\nic_a_2 = 1.4e-03\n")
    assert read_currents(path, two_stage(), "a") == {"ic_a_1": pytest.approx(12.0), "ic_a_2": pytest.approx(11.2)}


@pytest.mark.parametrize("text", ["ic_a_1 = 1.5e-03\n", "ic_a_1 = 1.5e-03\nic_a_2 = nan\n",
                                  "ic_a_1 = 1.5e-03\nic_a_2 = 1.4e-03,0\n", "ic_a_1 = 1.5e-03\nwhat\nic_a_2 = 1e-3\n"])
def test_read_currents_refuses(tmp_path, text):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(StudyError):
        read_currents(path, two_stage(), "a")
    with pytest.raises(StudyError):
        read_currents(tmp_path / "missing.txt", two_stage(), "a")


@pytest.mark.parametrize("factor, ok", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_currents_just_past_the_op_check(factor, ok):
    design = two_stage()
    currents = {"ic_a_1": 12.0 * factor, "ic_a_2": 12.0}
    if ok:
        check_currents(currents, design, {"a": 8})
    else:
        with pytest.raises(StudyError):
            check_currents(currents, design, {"a": 8})


# NGSPICE LOG
@pytest.mark.parametrize("log, kept", [
    ("Warning: singular matrix:  check node x\nNote: Dynamic gmin stepping completed\n", True),
    ("OSDI(debug) n.x: WAWarning: singular matrix:  check nodes a and b.dt\n", True),
    ("Warning: singular matrix:  check node x\nError: no such vector s_2_1\n", False),
    ("", False),
])
def test_only_gmin_steps(tmp_path, log, kept):
    path = tmp_path / "ngspice.log"
    path.write_text(log)
    assert study._only_gmin_steps("ngspice reported: Warning: singular matrix", path) is kept
    assert study._only_gmin_steps("ngspice exited with 1 (singular matrix)", path) is False
    assert study._only_gmin_steps("ngspice reported: x", tmp_path / "missing.log") is False


# FIGURES
def sweep(frequency, s11, s21, s12, s22):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return rf.SParameters(np.asarray(frequency, dtype=float), s)


def waves(tmp_path, gain):
    path = tmp_path / "waves.txt"
    # 1 V across 50 ohm in, into a matched branch: a = 1; out b = gain
    path.write_text(f"9.4e10 1 0 9.4e10 0.02 0 9.4e10 {gain} 0 9.4e10 {gain / 50} 0\n")
    return path


def test_figures_pick_the_worst(tmp_path):
    band_hz = np.arange(90, 101) * 1e9
    s11 = np.full(11, 0.1)
    s11[3] = 0.3
    s22 = np.full(11, 0.2)
    s22[-1] = 0.31
    band = sweep(band_hz, s11, 4.0, 0.001, s22)
    wide_hz = np.geomspace(1e7, 2.5e11, 50)
    wide = sweep(wide_hz, 0.1, 4.0, 0.001, 0.1)
    result = study.figures(wide, band, waves(tmp_path, 4.0), "a")
    assert result.s11_db == pytest.approx(20 * math.log10(0.3))
    assert result.s22_db == pytest.approx(20 * math.log10(0.31))
    assert result.gain_db == pytest.approx(20 * math.log10(4.0))
    assert result.branch_a_db == pytest.approx(20 * math.log10(4.0))
    assert math.isnan(result.branch_b_db)


def test_mu_against_a_hand_calculation(tmp_path):
    # S11 = 0.5, S22 = 0.1, S12 = S21 = 0.5, so Delta = 0.05 - 0.25 = -0.2
    # mu = (1 - 0.25) / (|0.1 + 0.2 * 0.5| + 0.25) = 0.75 / 0.45 = 5/3
    # mu' = (1 - 0.01) / (|0.5 + 0.2 * 0.1| + 0.25) = 0.99 / 0.77 = 9/7, the least
    hz = np.arange(90, 101) * 1e9
    data = sweep(hz, 0.5, 0.5, 0.5, 0.1)
    wide = sweep(np.geomspace(1e7, 2.5e11, 30), 0.5, 0.5, 0.5, 0.1)
    result = study.figures(wide, data, waves(tmp_path, 0.5), "a")
    assert result.mu_min == pytest.approx(9 / 7, rel=1e-12)


def test_figures_refuse_a_garbled_wave_file(tmp_path):
    band = sweep(np.arange(90, 101) * 1e9, 0.1, 4.0, 0.001, 0.1)
    wide = sweep(np.geomspace(1e7, 2.5e11, 50), 0.1, 4.0, 0.001, 0.1)
    path = tmp_path / "waves.txt"
    path.write_text("9.4e10 1 0 9.4e10 0.02\n")
    with pytest.raises(rf.RfError):
        study.figures(wide, band, path, "a")
    with pytest.raises(rf.RfError):
        study.figures(wide, band, tmp_path / "missing.txt", "a")


# WORST OVER CODE PAIRS
@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_pairs_in_both_orders(order):
    pairs = [((8, 8), figure(12.0, -15.0, -14.0, 1.30, 60.0)),
             ((0, 0), figure(11.0, -13.0, -16.0, 1.10, 52.0)),
             ((15, 15), figure(12.5, -14.0, -12.0, 1.20, 70.0))][::order]
    worst = CornerResult("slow_hot", dict(pairs), {}, []).worst()
    assert (worst.gain_db, worst.s11_db, worst.s22_db, worst.mu_min, worst.mu_min_ghz) == (11.0, -13.0, -12.0, 1.10,
                                                                                            52.0)


# DECISION
def node(verdict):
    fit = stability.ImpedanceFit(verdict, 2, 1e-6, np.zeros(0, complex), np.zeros(0, complex), math.nan, 1e10)
    return stability.NodeResult("c", "n", verdict, fit, None, "")


def results(slow, cold, verdicts=("stable",)):
    design = ATTEMPTS["two_first"]
    count = len(study.internal_nodes(design))
    nodes = [node(verdicts[k % len(verdicts)]) for k in range(count)]
    return design, [CornerResult("typical", {(8, 8): figure()}, {}, [node("stable")] * count),
                    CornerResult("slow_hot", {(8, 8): slow}, {}, [node("stable")] * count),
                    CornerResult("fast_cold", {(8, 8): cold}, {}, nodes)]


def test_two_stages_kept_when_every_rule_holds():
    design, found = results(figure(11.5), figure(mu=1 + 3e-8))
    assert decide(design, found, ROWS).keeps_two_stages


@pytest.mark.parametrize("slow, cold, verdicts", [
    (figure(11.49), figure(), ("stable",)),
    (figure(), figure(mu=1 - 1.4e-7), ("stable",)),
    (figure(), figure(mu=1.0), ("stable",)),
    (figure(), figure(), ("stable", "unstable")),
    (figure(), figure(), ("undecided", "stable")),
])
def test_two_stages_dropped_just_past_a_rule(slow, cold, verdicts):
    design, found = results(slow, cold, verdicts)
    assert not decide(design, found, ROWS).keeps_two_stages


def test_decision_needs_both_extreme_corners():
    design, found = results(figure(), figure())
    with pytest.raises(StudyError):
        decide(design, found[:2], ROWS)
    with pytest.raises(StudyError):
        decide(design, [found[0], found[2]], ROWS)


def test_decision_needs_every_node():
    design, found = results(figure(), figure())
    short = CornerResult("fast_cold", found[2].pairs, {}, found[2].internal[:-1])
    assert decide(design, [found[0], found[1], short], ROWS).internal_stable == 0


def test_three_stages_never_read_as_two():
    design = ATTEMPTS["three_stable"]
    count = len(study.internal_nodes(design))
    found = [CornerResult(name, {(8, 8): figure(14.0)}, {}, [node("stable")] * count)
             for name in ("typical", "slow_hot", "fast_cold")]
    decision = decide(design, found, ROWS)
    assert decision.stages == 3 and not decision.keeps_two_stages and decision.internal_stable == 1


# DESIGN POINTS
def test_design_round_trip():
    design = ATTEMPTS[study.CHOSEN]
    assert study.design_from(study.design_data(design)) == design
    with pytest.raises(StudyError):
        study.design_from({"branch": {"stages": [{"nokit": 1}]}, "bias": {}})


def test_knobs_left_out_below_their_floor():
    design = ATTEMPTS["two_first"]
    values = [0.9 if name.endswith("_line_um") else 0.4 if name == "base_ohm" else 100.0
              for _, name, _, _ in study.knobs(design)]
    tuned = study.with_values(design, values)
    assert all(stage.base_line_um == 0.0 and stage.base_ohm == 0.0 for stage in tuned.branch.stages)


# SECOND SIMULATION
def test_wave_gain_of_a_branch_between_50_ohm_ports_is_its_s21(tmp_path):
    """Between two 50 ohm ports the incident wave at the input is the port's and the outgoing wave at
    the output is all that reaches the load, so the wave gain from the sensed V and I must equal |S21|."""
    corners, _ = study.load_limits()
    result = study.run_branch(ATTEMPTS["two_first"], corners[0], tmp_path)
    assert result.branch_a_db == pytest.approx(result.gain_db, abs=0.01)
    assert abs(result.gain_db) > 1.0


# TUNING RESIDUALS
def wide_sweep(mu_value):
    # S11 = S22 = 0 and S12 S21 = 1 / mu gives mu = mu' = mu_value
    loop = 1 / mu_value
    return sweep(np.geomspace(1e7, 2.5e11, 60), 0.0 + 1e-9, math.sqrt(loop), math.sqrt(loop), 0.0 + 1e-9)


def tuning_inputs(gain=13.0, s11=-15.0, s22=-15.0, mu=1.2, branch_mu=1.2, branch_s22=-16.0):
    names = ("typical", "slow_hot", "fast_cold")
    driver = {name: figure(gain, s11, s22, mu) for name in names}
    branch = {name: (figure(15.0, -10.0, branch_s22), wide_sweep(branch_mu)) for name in names}
    return branch, driver


def test_residuals_vanish_once_the_goal_is_met():
    branch, driver = tuning_inputs()
    assert not any(study.residuals(branch, driver, study.Goal(branch_s22_db=-15.0)))


@pytest.mark.parametrize("change", [dict(gain=12.99), dict(s11=-11.99), dict(s22=-11.99), dict(mu=1.019),
                                    dict(branch_mu=0.999), dict(branch_s22=-14.99)])
def test_residuals_just_past_each_goal(change):
    branch, driver = tuning_inputs(**change)
    assert sum(study.residuals(branch, driver, study.Goal(branch_s22_db=-15.0))) > 0


def test_branch_s22_goal_is_off_unless_set():
    branch, driver = tuning_inputs(branch_s22=-3.0)
    assert not any(study.residuals(branch, driver, study.Goal()))


# EXTRACTED ARRAYS IN THE BRANCH
ARRAY = study.ArrayModel("arr", 8, ".subckt arr c b bias vss\n.ends arr")


def test_arrays_take_the_place_of_each_stages_instances():
    model = Design().model_spice()
    text = study.with_arrays(model, ARRAY, 3)
    assert "npn13G2" not in text
    cards = [line.split() for line in text.splitlines() if line.startswith("Xq") and line.split()[0].endswith("_array")]
    assert [card[0] for card in cards] == ["Xq1_array", "Xq2_array", "Xq3_array"]
    bare = {words[0][:3]: words[1:5] for words in (line.split() for line in model.splitlines())
            if words and "npn13G2" in words}
    for card in cards:
        collector, base, emitter, _ = bare[card[0][:3]]
        assert card[1:6] == [collector, base, base, emitter, "arr"]


def test_design_with_an_array_carries_its_subckt():
    design = Design(array=ARRAY)
    assert design.model_spice().startswith(".subckt arr c b bias vss")
    assert "Xq2_array" in design.model_spice()


def test_arrays_refuse_another_instance_count():
    with pytest.raises(StudyError, match="has 8 instances; the array arr has 4"):
        study.with_arrays(Design().model_spice(), study.ArrayModel("arr", 4, ""), 3)


def test_arrays_refuse_a_missing_stage():
    model = "\n".join(line for line in Design().model_spice().splitlines() if not line.startswith("Xq2_"))
    with pytest.raises(StudyError, match="stages \\[1, 3\\]"):
        study.with_arrays(model, ARRAY, 3)


def test_arrays_refuse_instances_on_other_nodes():
    model = Design().model_spice().replace("Xq1_3 c1", "Xq1_3 cx", 1)
    assert "Xq1_3 cx" in model
    with pytest.raises(StudyError, match="do not share their nodes"):
        study.with_arrays(model, ARRAY, 3)


def test_array_model_refuses_missing_or_garbled_files(tmp_path):
    netlist, sidecar = tmp_path / "a.spice", tmp_path / "a.lk"
    with pytest.raises(StudyError, match="no such file"):
        study.array_model("arr", netlist, sidecar)
    netlist.write_text(".subckt arr c b bias vss\nR1 c b 1\n.ends arr\n")
    sidecar.write_text("* none\n")
    with pytest.raises(StudyError, match="no L line"):
        study.array_model("arr", netlist, sidecar)
    sidecar.write_text("L R1 1e-12\n")
    with pytest.raises(StudyError, match="holds no npn13G2"):
        study.array_model("arr", netlist, sidecar)


def test_currents_probe_the_arrays_first_instance():
    lines = study.currents_cards("a", Design(array=ARRAY))
    assert lines[0] == "let ic_a_1 = @q.xa.xq1_array.xq0.qnpn13g2[ic]"
    assert study.currents_cards("a", Design())[0] == "let ic_a_1 = @q.xa.xq1_0.qnpn13g2[ic]"
