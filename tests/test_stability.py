import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ustor_quad import rf, stability
from ustor_quad.benches import hybrid_sp
from ustor_quad.stability import (Decay, ImpedanceFit, NodeResult, StabilityError, decay, fit_impedance,
                                  internal_stable, lowest_resonance, worst_decay_rate)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
TANKS = (CASES / "stability_tanks.spice").read_text()
STAGE = (CASES / "stability_npn_stage.spice").read_text()
SWEEP = np.geomspace(10e6, 250e9, 221)
L, C = 100e-12, 500e-15
TWO_PI = 2 * math.pi


def tank_z(r, extra=math.inf, frequency=SWEEP):
    s = 2j * np.pi * frequency
    return 1 / (1 / r + 1 / extra + s * C + 1 / (s * L))


def tank_pole(conductance):
    """The pole of positive imaginary part of the parallel tank, rad/s."""
    sigma = -conductance / (2 * C)
    return complex(sigma, math.sqrt(1 / (L * C) - sigma ** 2))


def sorted_poles(poles):
    return sorted((complex(pole) for pole in poles if pole.imag >= 0), key=lambda pole: (pole.imag, pole.real))


# IMPEDANCE FIT
@pytest.mark.parametrize("r, verdict", [(200.0, "stable"), (-200.0, "unstable")])
def test_tank_impedance(r, verdict):
    fit = fit_impedance(SWEEP, tank_z(r))
    pole = tank_pole(1 / r)
    assert fit.verdict == verdict
    assert fit.order == 2
    assert fit.error < 1e-10
    assert sorted_poles(fit.poles) == [pytest.approx(pole, rel=1e-9)]
    assert fit.rhp_poles.size == (2 if r < 0 else 0)
    assert fit.resonance_hz == pytest.approx(pole.imag / TWO_PI, rel=1e-9)


# FIT ARTIFACTS
def fit_inputs(frequency, z):
    scale = 2 * math.pi * frequency[-1]
    return 2j * math.pi * frequency / scale, z, 1 / np.abs(z), scale


def test_pole_the_fit_does_without_is_dropped():
    s, z, weight, scale = fit_inputs(SWEEP, tank_z(200.0))
    tank = np.array([tank_pole(1 / 200.0) / scale])
    spare = np.array([*tank, complex(0.07, 0.0)])  # a real pole at +17.5 GHz that the samples do not hold
    error = stability._residue_fit(s, z, weight, spare)
    kept, dropped, resolved, _ = stability._right_half_plane(s, z, weight, spare, error, 1e-3)
    assert kept.tolist() == pytest.approx(tank.tolist()) and dropped.tolist() == pytest.approx([0.07])
    assert not resolved


def test_pole_the_samples_hold_is_kept():
    s, z, weight, scale = fit_inputs(SWEEP, tank_z(-200.0))
    unstable = np.array([tank_pole(-1 / 200.0) / scale])
    error = stability._residue_fit(s, z, weight, unstable)
    kept, dropped, resolved, mirror_error = stability._right_half_plane(s, z, weight, unstable, error, 1e-3)
    assert kept.size == 1 and dropped.size == 0 and resolved
    assert mirror_error > 1e-3


@pytest.mark.parametrize("margin, dropped_count", [(1.01, 1), (0.99, 0)])
def test_artifact_ratio_just_past(monkeypatch, margin, dropped_count):
    # a small residue on a right half-plane pole, so the fit without it is a known ratio worse
    s, z, weight, scale = fit_inputs(SWEEP, tank_z(200.0))
    extra = complex(0.07, 0.0)
    z = z + 2e-3 * np.abs(z).max() / (s - extra)
    poles = np.array([tank_pole(1 / 200.0) / scale, extra])
    error = stability._residue_fit(s, z, weight, poles)
    ratio = stability._residue_fit(s, z, weight, poles[:1]) / error
    assert ratio > 2
    monkeypatch.setattr(stability, "ARTIFACT_RATIO", ratio * margin)
    _, dropped, _, _ = stability._right_half_plane(s, z, weight, poles, error, 1.0)
    assert dropped.size == dropped_count


def test_driver_collector_sweep_with_a_fit_artifact():
    """Q1A's collector at fast_cold in a three-stage study run: order 23 puts a real pole at +18.6 GHz
    that the fit does as well without (error 0.97e-3 with it, 1.03e-3 without)."""
    frequency, values = rf.read_wrdata(CASES / "stability_driver_q1_collector_fast_cold.txt", 1)
    fit = fit_impedance(frequency, values[:, 0])
    assert fit.verdict == "stable"
    assert fit.artifacts == 1
    assert "dropped as fit artifacts" in fit.reason


def test_driver_collector_sweep_with_a_pole_past_the_sweep():
    """Q1B's collector at fast_cold in a two-stage study run: order 23 puts a pair at 281 GHz, past
    the sweep, 9 GHz into the right half-plane; the recheck fit at a quarter of the error has none."""
    frequency, values = rf.read_wrdata(CASES / "stability_driver_q1b_collector_fast_cold.txt", 1)
    first = fit_impedance(frequency, values[:, 0], recheck=False)
    assert first.verdict == "unstable" and first.rhp_poles.size == 2
    assert abs(first.rhp_poles[0].imag) / TWO_PI > 250e9
    fit = fit_impedance(frequency, values[:, 0])
    assert fit.verdict == "stable"
    assert fit.artifacts == 2


@pytest.mark.parametrize("r", [-200.0, -195.0])
def test_recheck_keeps_a_pole_of_the_circuit(r):
    extra = math.inf if r == -200.0 else r
    base = 200.0 if r == -195.0 else r
    fit = fit_impedance(SWEEP, tank_z(base, extra))
    assert fit.verdict == "unstable" and fit.artifacts == 0


@pytest.mark.parametrize("margin, rechecked", [(1.01, False), (0.99, True)])
def test_recheck_just_past_the_exact_fit(monkeypatch, margin, rechecked):
    z = tank_z(-200.0) * (1 + 1e-7 * np.random.default_rng(5).standard_normal(SWEEP.size))
    error = fit_impedance(SWEEP, z, recheck=False).error
    monkeypatch.setattr(stability, "EXACT_FIT", error * margin)
    limits = []
    real = stability.fit_impedance

    def counted(*args, **kwargs):
        limits.append(args[2] if len(args) > 2 else kwargs.get("limit"))
        return real(*args, **kwargs)

    monkeypatch.setattr(stability, "fit_impedance", counted)
    assert counted(SWEEP, z).verdict == "unstable"
    assert (len(limits) == 2) is rechecked


@pytest.mark.parametrize("extra, verdict", [(-195.0, "unstable"), (-205.0, "stable")])
def test_tank_just_past_zero_conductance(extra, verdict):
    conductance = 1 / 200 + 1 / extra  # -1.3e-4 S and +1.2e-4 S
    pole = tank_pole(conductance)
    assert abs(pole.real / pole.imag) < 1e-3
    fit = fit_impedance(SWEEP, tank_z(200.0, extra))
    assert fit.verdict == verdict
    assert sorted_poles(fit.poles) == [pytest.approx(pole, rel=1e-9)]
    assert fit.poles.real == pytest.approx([pole.real] * 2, rel=1e-6)


def several_poles(flip=False):
    hz = TWO_PI
    pairs = [(complex(-hz * 5e6, hz * 80e6), complex(hz * 20e6, 3e8)),
             (complex(hz * 50e6 * (-1 if flip else 1), hz * 5e9), complex(hz * 2e8, -hz * 1e8)),
             (complex(-hz * 3e9, hz * 40e9), complex(hz * 40e9, hz * 10e9)),
             (complex(-hz * 1e9, hz * 120e9), complex(hz * 3e10, 0.0))]
    real = (-hz * 200e6, hz * 6e9)
    s = 2j * np.pi * SWEEP
    z = 5.0 + real[1] / (s - real[0])
    for pole, residue in pairs:
        z = z + residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))
    return z, sorted_poles([pole for pole, _ in pairs] + [complex(real[0], 0.0)])


@pytest.mark.parametrize("flip", [False, True])
def test_known_case_of_several_poles(flip):
    z, poles = several_poles(flip)
    fit = fit_impedance(SWEEP, z)
    assert fit.order == 9
    assert fit.error < 1e-10
    assert sorted_poles(fit.poles) == [pytest.approx(pole, rel=1e-6) for pole in poles]
    assert fit.resonance_hz == pytest.approx(80e6, rel=1e-6)
    if flip:
        assert fit.verdict == "stable"
        assert fit.rhp_poles.size == 0
    else:
        assert fit.verdict == "unstable"
        assert sorted_poles(fit.rhp_poles) == [pytest.approx(complex(TWO_PI * 50e6, TWO_PI * 5e9), rel=1e-6)]
        assert fit.mirror_error > 1e-3


def noisy_tank(level, seed):
    random = np.random.default_rng(seed)
    return tank_z(200.0) * (1 + level * random.standard_normal(SWEEP.size))


def test_fit_error_limit_just_past():
    z = noisy_tank(1e-4, 7)
    error = fit_impedance(SWEEP, z).error
    assert 1e-5 < error < 1e-3
    inside = fit_impedance(SWEEP, z, limit=error * 1.01, max_order=2)
    outside = fit_impedance(SWEEP, z, limit=error * 0.99, max_order=2)
    assert (inside.verdict, inside.order) == ("stable", 2)
    assert (outside.verdict, outside.order) == ("undecided", 0)
    assert "no order up to 2" in outside.reason
    assert math.isnan(outside.resonance_hz)


def test_noise_is_undecided():
    fit = fit_impedance(SWEEP, noisy_tank(1e-2, 3))
    assert fit.verdict == "undecided"
    assert fit.order == 0
    assert fit.error > 1e-3
    assert fit.poles.size == 0


def test_unresolved_rhp_pole_is_undecided():
    # a shorted lossy line with skin loss is not rational, and its fit puts a pair just past 250 GHz
    s = 2j * np.pi * SWEEP
    line = 50 * np.tanh((s / 3e8 * 2.0 + 0.02 * np.sqrt(s / (TWO_PI * 1e9))) * 2e-3)
    fit = fit_impedance(SWEEP, 1 / (1 / line + s * 30e-15))
    assert fit.verdict == "undecided"
    assert fit.rhp_poles.size > 0
    assert fit.mirror_error < 1e-3
    assert "does not resolve" in fit.reason


@pytest.mark.parametrize("frequency, impedance, message", [
    (SWEEP[:200], tank_z(200.0)[:200], "short of"),
    (SWEEP[10:], tank_z(200.0)[10:], "short of"),
    (np.geomspace(10e6, 250e9, 88), tank_z(200.0, frequency=np.geomspace(10e6, 250e9, 88)), "fewer than 20"),
    (SWEEP, np.where(SWEEP == SWEEP[50], np.nan, tank_z(200.0)), "non-finite"),
    (SWEEP, np.where(SWEEP == SWEEP[50], 0, tank_z(200.0)), "zero"),
    (SWEEP, tank_z(200.0)[1:], "against"),
    (SWEEP[::-1], tank_z(200.0), "rising"),
    (SWEEP, ["1"] * SWEEP.size, "not a number"),
])
def test_sweep_raises(frequency, impedance, message):
    with pytest.raises(StabilityError, match=message):
        fit_impedance(frequency, impedance)


# LOWEST RESONANCE
def poles_of(*pairs_hz, real_hz=()):
    poles = [complex(-0.1 * hz, hz) * TWO_PI for hz in pairs_hz]
    poles += [pole.conjugate() for pole in poles]
    return np.array(poles + [complex(-hz * TWO_PI, 0.0) for hz in real_hz])


@pytest.mark.parametrize("poles, expected", [
    (poles_of(3e9, 1e9, real_hz=[1e8]), 1e9),
    (poles_of(1e9, 3e9, real_hz=[1e8]), 1e9),
    (poles_of(real_hz=[5e8, 2e9]), 5e8),
    (poles_of(real_hz=[2e9, 5e8]), 5e8),
    (poles_of(1e6, 5e9), 10e6),
    (poles_of(1e12), 250e9),
])
def test_lowest_resonance(poles, expected):
    assert lowest_resonance(poles, 10e6, 250e9) == pytest.approx(expected, rel=1e-12)


def damped(hz, ratio):
    """A pair at hz whose real part is ratio times its imaginary part."""
    pole = complex(-ratio * hz, hz) * TWO_PI
    return [pole, pole.conjugate()]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("ratio, expected", [(1.01, 21e9), (0.99, 9e6 * 1.0)])
def test_an_overdamped_pair_does_not_set_the_resonance(order, ratio, expected):
    # Q just below 0.5 (real part 1.01 times the imaginary) is skipped, just above it counts
    poles = np.array((damped(9e6, ratio) + damped(21e9, 0.3))[::order])
    assert lowest_resonance(poles, 1e6, 250e9) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_highest_ringing_pole(order):
    poles = np.array((damped(21e9, 0.3) + damped(60e9, 0.1) + damped(200e9, 2.0))[::order])
    assert stability.highest_resonance(poles, 10e6, 250e9) == pytest.approx(60e9, rel=1e-12)
    assert math.isnan(stability.highest_resonance(np.array(damped(5e9, 3.0)), 10e6, 250e9))


def test_step_resolves_the_fastest_ringing_pole():
    kick = stability.kick_for(1e9, 200.0, 60e9)
    assert kick.step == pytest.approx(1 / (20 * 60e9))
    assert kick.stop - kick.start >= 10 / 1e9
    assert stability.kick_for(1e9, 200.0).step == pytest.approx(1 / (40 * 1e9))


# KICKED TRANSIENT
def ringing(rate, periods, per_period=200, hz=1e9, drift=0.0):
    t = np.arange(int(periods * per_period) + 1) / (per_period * hz)
    return t, 0.6 + drift * t * hz + 1e-3 * np.exp(rate * t) * np.sin(TWO_PI * hz * t)


@pytest.mark.parametrize("rate, drift, verdict", [
    (-2e8, 0.0, "stable"),
    (-2e8, 1e-2, "stable"),
    (2e8, 0.0, "unstable"),
    (2e8, -1e-2, "unstable"),
])
def test_decay_rate(rate, drift, verdict):
    t, v = ringing(rate, 10.5, drift=drift)
    result = decay(t, v, 1e9, 0.0)
    assert result.verdict == verdict
    assert result.periods == 10
    assert result.rate == pytest.approx(rate, rel=1e-3)


@pytest.mark.parametrize("fall, verdict", [(0.009, "unstable"), (0.011, "stable")])
def test_decay_just_past_the_least_fall(fall, verdict):
    rate = math.log(1 - fall) / 9e-9  # ten periods of 1 ns, nine apart at their middles
    t, v = ringing(rate, 10.5)
    result = decay(t, v, 1e9, 0.0)
    assert result.verdict == verdict
    assert result.rate == pytest.approx(rate, rel=1e-2)


def test_decay_to_the_noise_floor():
    t, v = ringing(-5e9, 10.5)
    result = decay(t, v, 1e9, 0.0)
    floor = 1e-6 * np.max(np.abs(v)) + 1e-9
    assert result.verdict == "stable"
    assert result.envelope[2:] == pytest.approx([floor] * 8, rel=1e-9)
    assert result.rate < -1e9


@pytest.mark.parametrize("periods, verdict", [(9.99, "undecided"), (10.01, "stable")])
def test_decay_needs_ten_periods(periods, verdict):
    t, v = ringing(-2e8, periods)
    assert decay(t, v, 1e9, 0.0).verdict == verdict


def test_decay_counts_periods_after_the_kick():
    t, v = ringing(-2e8, 12.0)
    assert decay(t, v, 1e9, 1.9e-9).verdict == "stable"
    assert decay(t, v, 1e9, 2.1e-9).verdict == "undecided"


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, np.where(np.arange(v.size) == 700, np.nan, v)), "non-finite"),
    (lambda t, v: (t, np.where(np.arange(v.size) == 700, np.inf, v)), "non-finite"),
    (lambda t, v: (t, np.full(v.size, 0.6)), "noise floor"),
    (lambda t, v: (t[::25], v[::25]), "fewer than 10"),
])
def test_decay_undecided(change, message):
    t, v = change(*ringing(-2e8, 10.5))
    result = decay(t, v, 1e9, 0.0)
    assert result.verdict == "undecided"
    assert math.isnan(result.rate)
    assert message in result.reason


@pytest.mark.parametrize("resonance", [0.0, -1e9, math.nan, math.inf])
def test_decay_without_a_resonance(resonance):
    assert decay(*ringing(-2e8, 10.5), resonance, 0.0).verdict == "undecided"


def test_decay_raises():
    t, v = ringing(-2e8, 10.5)
    with pytest.raises(StabilityError, match="backwards"):
        decay(t[::-1], v, 1e9, 0.0)
    with pytest.raises(StabilityError, match="shape"):
        decay(t, v[1:], 1e9, 0.0)


# DECKS
def test_ac_deck():
    deck = stability.ac_deck("typical", "* corner\n.temp 27", TANKS, ["xbranch_a.b1", "a"]).splitlines()
    assert deck[0] == "stability ac typical"
    assert deck[1:3] == ["* corner", ".temp 27"]
    assert "ikick1 0 xbranch_a.b1 dc 0 ac 0 pulse(0 0 0 1p 1p 1 2)" in deck
    assert "ikick2 0 a dc 0 ac 0 pulse(0 0 0 1p 1p 1 2)" in deck
    control = deck[deck.index(".control"):]
    assert control == [".control", "set num_threads=1", "set numdgt=15",
                       "alter @ikick1[acmag] = 1", "ac dec 50 1e+07 2.5e+11", "wrdata z1.txt v(xbranch_a.b1)",
                       "alter @ikick1[acmag] = 0",
                       "alter @ikick2[acmag] = 1", "ac dec 50 1e+07 2.5e+11", "wrdata z2.txt v(a)",
                       "quit", ".endc", ".end"]


def test_tran_deck_and_kick():
    period = 1 / 22.5e9
    kick = stability.kick_for(22.5e9, 200.0)
    assert kick.amps == pytest.approx(50e-6)
    assert kick.step <= period / 20
    assert kick.rise <= period / 50
    assert kick.stop - kick.start >= 10 * period
    assert stability.kick_for(22.5e9, 1e6).amps == 10e-6
    assert stability.kick_for(22.5e9, 10.0).amps == 100e-6

    slow = stability.kick_for(1e9, 200.0)
    deck = stability.tran_deck("typical", "* corner", TANKS, ["a", "b", "xbranch_b.b1"], {1: kick, 3: slow})
    control = deck.splitlines()[deck.splitlines().index(".control") + 3:-3]
    assert [line.split()[0] for line in control] == ["alter", "tran", "wrdata", "alter", "alter", "tran", "wrdata"]
    assert control[0].startswith("alter @ikick1[pulse] = [ 0 5e-05 ")
    assert control[2] == "wrdata v1.txt v(a)"
    assert control[3].startswith("alter @ikick1[pulse] = [ 0 0 ")
    assert control[4].startswith("alter @ikick3[pulse] = [ 0 5e-05 ")
    assert control[5] == f"tran {slow.step:.6g} {slow.stop:.6g} 0 {slow.step:.6g}"
    assert control[6] == "wrdata v3.txt v(xbranch_b.b1)"


# RUNS IN NGSPICE
LEAK = 1 / (10 + 1e6)  # Rtop and Ra, from b1 to ground beside the tank


def header(r_a=200.0, x_a=1e12, r_b=200.0, x_b=1e12):
    return f"* tanks\n.param r_a={r_a!r} x_a={x_a!r} r_b={r_b!r} x_b={x_b!r}\n"


def by_node(results):
    return {result.node: result for result in results}


@pytest.mark.parametrize("r, verdict", [(200.0, "stable"), (-200.0, "unstable")])
def test_ngspice_tank(tmp_path, r, verdict):
    results = stability.check(TANKS, ["xbranch_a.b1"], [("typical", header(r_a=r))], tmp_path)
    [result] = results
    pole = tank_pole(1 / r + LEAK)
    assert result.verdict == verdict
    assert sorted_poles(result.fit.poles) == [pytest.approx(pole, rel=1e-4)]
    assert result.fit.rhp_poles.size == (2 if r < 0 else 0)
    assert result.decay is not None and result.decay.verdict == verdict
    assert result.decay_rate == pytest.approx(pole.real, rel=0.05)
    assert internal_stable(results) == (1 if r > 0 else 0)
    assert (tmp_path / "typical/ac/.spiceinit").is_file()
    assert (tmp_path / "typical/tran/node1/stability_tran.sp").is_file()


@pytest.mark.parametrize("extra, verdict", [(-195.0, "unstable"), (-205.0, "stable")])
def test_ngspice_tank_just_past_zero_conductance(tmp_path, extra, verdict):
    [result] = stability.check(TANKS, ["xbranch_a.b1"], [("typical", header(x_a=extra))], tmp_path)
    pole = tank_pole(1 / 200 + 1 / extra + LEAK)
    assert result.verdict == verdict
    assert result.fit.verdict == verdict
    assert result.decay is not None and result.decay.verdict == verdict
    assert sorted_poles(result.fit.poles) == [pytest.approx(pole, rel=1e-6)]
    assert result.decay_rate == pytest.approx(pole.real, rel=0.2)


def test_lossless_tank_is_never_stable(tmp_path):
    [result] = stability.check(TANKS, ["xbranch_a.b1"], [("typical", header(r_a=1e15))], tmp_path)
    assert result.verdict in ("unstable", "undecided")


@pytest.mark.parametrize("nodes", [["xbranch_b.b1", "a", "xbranch_a.b1"], ["xbranch_a.b1", "a", "xbranch_b.b1"],
                                   ["a", "b"], ["b", "a"]])
def test_one_unstable_node_of_several(tmp_path, nodes):
    results = stability.check(TANKS, nodes, [("typical", header(r_b=-200.0))], tmp_path)
    verdicts = {result.node: result.verdict for result in results}
    assert verdicts == {node: "unstable" if node in ("xbranch_b.b1", "b") else "stable" for node in nodes}
    assert internal_stable(results) == 0
    unstable = [result.decay_rate for result in results if result.verdict == "unstable"]
    assert worst_decay_rate(results) == max(unstable) > 0


@pytest.mark.parametrize("nodes", [["xbranch_a.b1", "xbranch_b.b1"], ["xbranch_b.b1", "xbranch_a.b1"]])
def test_worst_decay_rate_of_two_stable_tanks(tmp_path, nodes):
    results = by_node(stability.check(TANKS, nodes, [("typical", header(r_b=400.0))], tmp_path))
    assert internal_stable(list(results.values())) == 1
    slower = results["xbranch_b.b1"].decay_rate
    assert slower == pytest.approx(tank_pole(1 / 400 + LEAK).real, rel=0.05)
    assert results["xbranch_a.b1"].decay_rate < slower
    assert worst_decay_rate(list(results.values())) == slower


@pytest.mark.parametrize("unstable_first", [True, False])
def test_one_unstable_corner(tmp_path, unstable_first):
    corners = [("slow_hot", header(r_a=-200.0)), ("typical", header())]
    if not unstable_first:
        corners.reverse()
    results = stability.check(TANKS, ["xbranch_a.b1"], corners, tmp_path)
    assert {result.corner: result.verdict for result in results} == {"slow_hot": "unstable", "typical": "stable"}
    assert internal_stable(results) == 0


KIT_CORNERS = {"typical": ("hbt_typ", 27, 1.2), "slow_hot": ("hbt_wcs", 85, 1.14), "fast_cold": ("hbt_bcs", -40, 1.26)}


def kit_header(corner):
    section, temp, vdd = KIT_CORNERS[corner]
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return f"* {corner}\n.lib {models / 'cornerHBT.lib'} {section}\n.temp {temp}\n.param vdd={vdd}\n"


def test_npn13g2_stage_at_every_corner(tmp_path):
    corners = [(corner, kit_header(corner)) for corner in KIT_CORNERS]
    results = stability.check(STAGE, ["xbranch_a.b1", "xbranch_a.c1"], corners, tmp_path)
    assert [(result.corner, result.node) for result in results] == [
        (corner, node) for corner in KIT_CORNERS for node in ("xbranch_a.b1", "xbranch_a.c1")]
    for result in results:
        assert result.verdict == "stable", (result.corner, result.node, result.reason)
        assert np.all(result.fit.poles.real < 0)
        assert result.fit.error < 1e-3
    assert internal_stable(results) == 1
    assert worst_decay_rate(results) < 0


# FAILED RUNS
def test_misspelt_node_raises(tmp_path):
    with pytest.raises(StabilityError, match="xbranch_a.b9 reads a pure resistance"):
        stability.check(TANKS, ["xbranch_a.b9"], [("typical", header())], tmp_path)


def test_node_held_by_a_source_raises(tmp_path):
    with pytest.raises(StabilityError, match="vcc reads a pure resistance"):
        stability.check(STAGE, ["vcc"], [("typical", kit_header("typical"))], tmp_path)


def test_ngspice_error_raises(tmp_path):
    netlist = TANKS + "Xbad a 0 nokit_cap w=5u l=5u\n"
    with pytest.raises(StabilityError, match="ngspice"):
        stability.check(netlist, ["a"], [("typical", header())], tmp_path)


def wrdata_z(path):
    z = tank_z(200.0)
    path.write_text("".join(f" {f:.15e} {value.real:.15e} {value.imag:.15e}\n" for f, value in zip(SWEEP, z)))


@pytest.mark.parametrize("ac, tran, error, message", [
    (None, "", rf.RfError, "no such file"),
    ("1e7 1 2 3\n", "", rf.RfError, "columns"),
    ("1e7 1 x\n", "", rf.RfError, "cannot read"),
    ("1e7 nan 0\n", "", rf.RfError, "non-finite"),
    ("", "", rf.RfError, "empty"),
    ("tank", None, StabilityError, "no such file"),
    ("tank", "", StabilityError, "empty"),
    ("tank", "0 0.1\n1e-12\n", StabilityError, "cannot read"),
    ("tank", "0 0.1\n1e-12 nan\n", StabilityError, "cannot read"),
    ("tank", "0 0.1\n1e-12 0.1 0.2\n", StabilityError, "cannot read"),
    ("tank", "0 0.1\n1e-12 1e999\n", StabilityError, "overflows"),
])
def test_missing_or_garbled_output_raises(tmp_path, monkeypatch, ac, tran, error, message):
    def fake(folder, deck):
        if deck.name == "stability_ac.sp" and ac is not None:
            if ac == "tank":
                wrdata_z(folder / "z1.txt")
            else:
                (folder / "z1.txt").write_text(ac)
        if deck.name == "stability_tran.sp" and tran is not None:
            (folder / "v1.txt").write_text(tran)
        return folder / "sparams.txt"

    monkeypatch.setattr(hybrid_sp, "run_ngspice", fake)
    with pytest.raises(error, match=message):
        stability.check(TANKS, ["a"], [("typical", header())], tmp_path)


def test_stale_output_is_removed(tmp_path, monkeypatch):
    (tmp_path / "typical/ac").mkdir(parents=True)
    wrdata_z(tmp_path / "typical/ac/z1.txt")
    monkeypatch.setattr(hybrid_sp, "run_ngspice", lambda folder, deck: folder / "sparams.txt")
    with pytest.raises(rf.RfError, match="no such file"):
        stability.check(TANKS, ["a"], [("typical", header())], tmp_path)


@pytest.mark.parametrize("netlist, nodes, corners, message", [
    (TANKS, [], [("typical", "")], "no node"),
    (TANKS, ["a"], [], "no corner"),
    (TANKS, ["0"], [("typical", "")], "cannot use '0'"),
    (TANKS, ["v(a)"], [("typical", "")], "cannot use"),
    (TANKS, ["a", "A"], [("typical", "")], "named twice"),
    (TANKS, ["a"], [("typical", ""), ("typical", "")], "corner is named twice"),
    (TANKS, ["a"], [("slow hot", "")], "corner name"),
    (TANKS + ".end\n", ["a"], [("typical", "")], "holds .end"),
    (TANKS, ["a"], [("typical", ".control\n")], "corner header holds .control"),
    (TANKS + "Ikick1 a 0 1u\n", ["a"], [("typical", "")], "already holds ikick1"),
])
def test_bad_input_raises(tmp_path, netlist, nodes, corners, message):
    with pytest.raises(StabilityError, match=message):
        stability.check(netlist, nodes, corners, tmp_path)
    assert not list(tmp_path.iterdir())


# SUMMARY
def summary(verdict, rate):
    fit = ImpedanceFit(verdict, 2, 1e-9, np.zeros(0, complex), np.zeros(0, complex), math.nan, 1e9)
    kicked = Decay(verdict, rate, 10, np.zeros(0))
    return NodeResult("typical", f"n{rate}", verdict, fit, kicked, "")


@pytest.mark.parametrize("first, second, stable, worst", [
    (("stable", -5e9), ("stable", -2e9), 1, -2e9),
    (("stable", -2e9), ("stable", -5e9), 1, -2e9),
    (("stable", -5e9), ("unstable", 1e9), 0, 1e9),
    (("unstable", 1e9), ("stable", -5e9), 0, 1e9),
    (("stable", -5e9), ("undecided", math.nan), 0, math.nan),
    (("undecided", math.nan), ("stable", -5e9), 0, math.nan),
])
def test_summary_in_both_orders(first, second, stable, worst):
    results = [summary(*first), summary(*second)]
    assert internal_stable(results) == stable
    assert worst_decay_rate(results) == pytest.approx(worst, nan_ok=True)


def test_empty_summary_fails():
    assert internal_stable([]) == 0
    assert math.isnan(worst_decay_rate([]))


# COMMAND LINE
def write_inputs(folder, **corners):
    folder.mkdir(exist_ok=True)
    (folder / "tanks.spice").write_text(TANKS)
    for corner, text in corners.items():
        (folder / f"{corner}.spice").write_text(text)


def command(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "ustor_quad.stability", "--netlist", str(folder / "tanks.spice"),
                           "--folder", str(folder / "run"), *arguments],
                          cwd=ROOT, capture_output=True, text=True, check=False)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name and value, line
        values[name] = value
    return values


def test_command_line_stable(tmp_path):
    write_inputs(tmp_path, typical=header())
    done = command(tmp_path, "--node", "xbranch_a.b1", "a", "--corner-header", str(tmp_path / "typical.spice"))
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["internal_stable"] == "1"
    assert float(values["worst_decay_rate_per_s"]) < 0
    assert values["typical.xbranch_a.b1.verdict"] == "stable"
    assert values["typical.a.rhp_poles"] == "0"
    assert float(values["typical.a.lowest_resonance_hz"]) == pytest.approx(22.5e9, rel=0.01)


def test_command_line_unstable(tmp_path):
    write_inputs(tmp_path, stable=header(), unstable=header(r_b=-200.0))
    done = command(tmp_path, "--node", "xbranch_b.b1", "--node", "xbranch_a.b1",
                   "--corner-header", f"typical={tmp_path / 'stable.spice'}",
                   "--corner-header", f"slow_hot={tmp_path / 'unstable.spice'}")
    assert done.returncode == 1, done.stderr
    values = printed(done.stdout)
    assert values["internal_stable"] == "0"
    assert float(values["worst_decay_rate_per_s"]) > 0
    assert values["slow_hot.xbranch_b.b1.verdict"] == "unstable"
    assert values["typical.xbranch_b.b1.verdict"] == "stable"
    assert float(values["slow_hot.xbranch_b.b1.rhp_pole1_real_hz"]) == pytest.approx(5e9 / TWO_PI, rel=1e-3)
    assert "slow_hot xbranch_b.b1 is unstable" in done.stderr


@pytest.mark.parametrize("change", ["no netlist", "no header", "ngspice error", "misspelt node", "bad node"])
def test_command_line_unreadable(tmp_path, change):
    write_inputs(tmp_path, typical=header())
    node, headers = "a", ["--corner-header", str(tmp_path / "typical.spice")]
    if change == "no netlist":
        (tmp_path / "tanks.spice").unlink()
    elif change == "no header":
        headers = ["--corner-header", str(tmp_path / "fast_cold.spice")]
    elif change == "ngspice error":
        (tmp_path / "tanks.spice").write_text(TANKS + "Xbad a 0 nokit_cap w=5u l=5u\n")
    elif change == "misspelt node":
        node = "xbranch_a.b9"
    else:
        node = "v(a)"
    done = command(tmp_path, "--node", node, *headers)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.startswith("stability: ")


def test_command_line_undecided(tmp_path, monkeypatch, capsys):
    write_inputs(tmp_path, typical=header())
    undecided = ImpedanceFit("undecided", 0, 2e-3, np.zeros(0, complex), np.zeros(0, complex), math.nan, math.nan,
                             "no order up to 40 fits within 0.001")
    monkeypatch.setattr(stability, "fit_impedance", lambda frequency, impedance: undecided)
    code = stability.main(["--netlist", str(tmp_path / "tanks.spice"), "--node", "a",
                           "--corner-header", str(tmp_path / "typical.spice"), "--folder", str(tmp_path / "run")])
    out = capsys.readouterr()
    assert code == 2
    values = printed(out.out)
    assert values["internal_stable"] == "0"
    assert values["worst_decay_rate_per_s"] == "nan"
    assert values["typical.a.verdict"] == "undecided"
    assert "no order up to 40" in out.err
