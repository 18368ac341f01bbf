import cmath
import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from ustor_quad import rf
from ustor_quad.rf import RfError, SParameters

CASES = Path(__file__).parent / "cases"


def polar(magnitude, degrees):
    return np.array([cmath.rect(magnitude, math.radians(degrees))])


# LEVELS
def test_ratio_db_at_the_imbalance_limit():
    assert rf.ratio_db([10 ** (1.0 / 20)], [1.0])[0] == pytest.approx(1.0, abs=1e-12)
    assert rf.ratio_db([10 ** (1.0001 / 20)], [1.0])[0] == pytest.approx(1.0001, abs=1e-12)
    assert rf.ratio_db([1.0], [10 ** (1.0001 / 20)])[0] == pytest.approx(-1.0001, abs=1e-12)


def test_imbalance_is_a_magnitude_in_both_orders():
    through, coupled = polar(10 ** (-3.0001 / 20), -90), polar(10 ** (-4.0002 / 20), 0)
    assert rf.imbalance_db(through, coupled)[0] == pytest.approx(1.0001, abs=1e-12)
    assert rf.imbalance_db(coupled, through)[0] == pytest.approx(1.0001, abs=1e-12)
    assert rf.imbalance_db(polar(0.5, 10), polar(0.5, -80))[0] == pytest.approx(0.0, abs=1e-12)


def test_magnitude_and_return_loss():
    assert rf.magnitude_db([0.1j])[0] == pytest.approx(-20.0, abs=1e-12)
    assert rf.return_loss_db([0.1])[0] == pytest.approx(20.0, abs=1e-12)
    assert rf.magnitude_db([10 ** (-9.9999 / 20)])[0] == pytest.approx(-9.9999, abs=1e-12)


def test_excess_loss():
    half = 1 / math.sqrt(2)
    assert rf.excess_loss_db(polar(half, -90), polar(half, 0))[0] == pytest.approx(0.0, abs=1e-12)
    assert rf.excess_loss_db(polar(0.5, -90), polar(0.5, 0))[0] == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert rf.excess_loss_db([0.6], [0.0])[0] == pytest.approx(-20 * math.log10(0.6), abs=1e-12)


# PHASE
@pytest.mark.parametrize("through, coupled, expected", [
    (-90.0, 0.0, 90.0),
    (90.0, 0.0, 90.0),
    (-225.0, 45.0, 90.0),    # -270 deg unwrapped
    (179.0, -91.0, 90.0),    # 270 deg unwrapped
    (-179.0, 91.0, 90.0),    # -270 deg unwrapped
    (35.0, 35.0, 0.0),
    (180.0, 0.0, 180.0),
    (10.0, -170.0, 180.0),
    (-95.0001, 0.0, 95.0001),
    (95.0001, 0.0, 95.0001),
    (-84.9999, 0.0, 84.9999),
    (-95.0, 0.0, 95.0),
    (-85.0, 0.0, 85.0),
])
def test_phase(through, coupled, expected):
    assert rf.phase_deg(polar(0.7, through), polar(0.7, coupled))[0] == pytest.approx(expected, abs=1e-9)


def test_phase_at_minus_180():
    exact = rf.phase_deg(np.array([complex(-1.0, -0.0)]), np.array([1.0 + 0j]))[0]
    assert exact == 180.0
    assert rf.phase_deg(polar(1.0, -180), polar(1.0, 0))[0] == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("angle, expected", [
    (-180.0, 180.0), (180.0, 180.0), (-270.0, 90.0), (270.0, -90.0), (540.0, 180.0),
    (0.0, 0.0), (-179.999, -179.999), (359.0, -1.0), (-90.0, -90.0),
])
def test_wrap(angle, expected):
    assert rf.wrap_deg([angle])[0] == pytest.approx(expected, abs=1e-9)


# WORST OF
FREQUENCY = np.array([90e9, 91e9, 92e9])


@pytest.mark.parametrize("values, greatest, expected", [
    ([3.0, 1.0, 2.0], True, (3.0, 90e9)),
    ([1.0, 2.0, 3.0], True, (3.0, 92e9)),
    ([1.0, 3.0, 2.0], True, (3.0, 91e9)),
    ([-1.0, 2.0, 3.0], False, (-1.0, 90e9)),
    ([3.0, 2.0, -1.0], False, (-1.0, 92e9)),
    ([0.5, 0.5001, 0.5], True, (0.5001, 91e9)),
    ([2.0, 1.0, 1.0], False, (1.0, 91e9)),
])
def test_worst(values, greatest, expected):
    assert rf.worst(values, FREQUENCY, greatest) == expected


def test_pick():
    sweep = np.arange(80, 111) * 1e9
    assert list(rf.pick(sweep, [90e9, 100e9])) == [10, 20]
    with pytest.raises(RfError, match="0 points"):
        rf.pick(sweep, [90.5e9])
    with pytest.raises(RfError, match="2 points"):
        rf.pick(np.array([90e9, 90e9]), [90e9])


# FAULTY INPUT
@pytest.mark.parametrize("function", [rf.imbalance_db, rf.phase_deg, rf.excess_loss_db, rf.ratio_db])
@pytest.mark.parametrize("first, second", [
    ([], []),
    ([0.5, 0.5], [0.5]),
    ([0.5, math.nan], [0.5, 0.5]),
    ([0.5, 0.5], [complex(math.inf, 0), 0.5]),
    (["0.5"], ["0.5"]),
    ([[0.5]], [[0.5]]),
    (None, [0.5]),
])
def test_pairs_raise(function, first, second):
    with pytest.raises(RfError):
        function(first, second)


@pytest.mark.parametrize("function", [rf.imbalance_db, rf.phase_deg, rf.ratio_db])
def test_zero_raises(function):
    with pytest.raises(RfError, match="zero"):
        function([0.5, 0.0], [0.5, 0.5])
    with pytest.raises(RfError, match="zero"):
        function([0.5, 0.5], [0.0, 0.5])


def test_single_inputs_raise():
    for faulty in ([], [math.nan], [0.0], ["x"]):
        with pytest.raises(RfError):
            rf.magnitude_db(faulty)
        with pytest.raises(RfError):
            rf.return_loss_db(faulty)
    with pytest.raises(RfError, match="power"):
        rf.excess_loss_db([0.0], [0.0])
    for faulty in ([], [math.inf], [1j]):
        with pytest.raises(RfError):
            rf.wrap_deg(faulty)


def test_worst_raises():
    for values, frequency in (([], []), ([1.0, 2.0], FREQUENCY), ([1.0, math.nan, 2.0], FREQUENCY),
                              ([1.0, 2.0, 3.0], [90e9, math.inf, 92e9]), (["a", "b", "c"], FREQUENCY)):
        with pytest.raises(RfError):
            rf.worst(values, frequency, True)


# S PARAMETERS
def random_sparameters(points=5, ports=4):
    generator = np.random.default_rng(7)
    s = generator.normal(size=(points, ports, ports)) + 1j * generator.normal(size=(points, ports, ports))
    return SParameters(np.linspace(90e9, 100e9, points), 0.3 * s)


def test_parameter_numbering():
    data = random_sparameters()
    assert np.array_equal(data.parameter(2, 1), data.s[:, 1, 0])
    assert np.array_equal(data.parameter(4, 1), data.s[:, 3, 0])
    assert not np.array_equal(data.parameter(2, 1), data.parameter(1, 2))
    with pytest.raises(RfError):
        data.parameter(5, 1)
    with pytest.raises(RfError):
        data.parameter(0, 1)


def test_sparameters_raise():
    good = random_sparameters()
    with pytest.raises(RfError):
        SParameters(good.frequency[:-1], good.s)
    with pytest.raises(RfError):
        SParameters(good.frequency[::-1], good.s)
    with pytest.raises(RfError):
        SParameters(good.frequency, good.s[:, :3, :])
    nan = good.s.copy()
    nan[2, 1, 3] = complex(math.nan, 0)
    with pytest.raises(RfError):
        SParameters(good.frequency, nan)
    with pytest.raises(RfError):
        SParameters(good.frequency, good.s, z0=0.0)


# NGSPICE OUTPUT
def test_read_wrdata():
    frequency, values = rf.read_wrdata(CASES / "hybrid_sp_sparams.txt", 16, 31)
    assert values.shape == (31, 16)
    assert np.array_equal(frequency, np.arange(80, 111) * 1e9)
    first = (CASES / "hybrid_sp_sparams.txt").read_text().split()
    assert values[0, 0] == complex(float(first[1]), float(first[2]))
    assert values[0, 15] == complex(float(first[46]), float(first[47]))


@pytest.mark.parametrize("name, message", [
    ("hybrid_sp_sparams_short_line.txt", "line 13: 47 columns"),
    ("hybrid_sp_sparams_garbled.txt", "line 21: cannot read"),
    ("hybrid_sp_sparams_nan.txt", "line 6: non-finite"),
    ("hybrid_sp_sparams_truncated.txt", "20 lines, expected 31"),
    ("hybrid_sp_sparams_four_vectors.txt", "12 columns, expected 48"),
    ("hybrid_sp_sparams_empty.txt", "empty"),
    ("hybrid_sp_no_such_file.txt", "no such file"),
])
def test_read_wrdata_raises(name, message):
    with pytest.raises(RfError, match=message):
        rf.read_wrdata(CASES / name, 16, 31)


def test_read_wrdata_mixed_scales(tmp_path):
    lines = (CASES / "hybrid_sp_sparams.txt").read_text().splitlines()
    words = lines[3].split()
    words[3] = "8.4e+10"
    lines[3] = " ".join(words)
    path = tmp_path / "mixed.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RfError, match="scales differ"):
        rf.read_wrdata(path, 16, 31)


def test_read_wrdata_overflow(tmp_path):
    path = tmp_path / "overflow.txt"
    path.write_text("9e+10 1e999 0\n")
    with pytest.raises(RfError, match="overflows"):
        rf.read_wrdata(path, 1)


# TOUCHSTONE
def test_touchstone_round_trip(tmp_path):
    data = random_sparameters(points=31)
    path = tmp_path / "cell_typical.s4p"
    rf.write_touchstone(path, data)
    back = rf.read_touchstone(path)
    assert np.array_equal(back.frequency, data.frequency)
    assert np.array_equal(back.s, data.s)
    assert back.z0 == 50.0


def test_touchstone_raises(tmp_path):
    data = random_sparameters()
    with pytest.raises(RfError, match="must end in .s4p"):
        rf.write_touchstone(tmp_path / "cell.s2p", data)
    with pytest.raises(RfError, match="no such file"):
        rf.read_touchstone(tmp_path / "missing.s4p")

    path = tmp_path / "cell.s4p"
    rf.write_touchstone(path, data)
    lines = path.read_text().splitlines()

    data_lines = [index for index, line in enumerate(lines) if line and line[0].isdigit()]

    def variant(name, replacement):
        changed = list(lines)
        words = changed[data_lines[1]].split()
        words[3] = replacement
        changed[data_lines[1]] = " ".join(words)
        path = tmp_path / name
        path.write_text("\n".join(changed) + "\n")
        return path

    with pytest.raises(RfError):
        rf.read_touchstone(variant("garbled.s4p", "0.1x3"))
    with pytest.raises(RfError):
        rf.read_touchstone(variant("nan.s4p", "nan"))

    short = tmp_path / "short.s4p"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(RfError):
        rf.read_touchstone(short)


# TWO-PORT FIGURES
def test_k_and_mu_by_hand():
    # |S11|^2 = 0.20, |S22|^2 = 0.05, S11 S22 = -0.08 - 0.06j, S12 S21 = 0.2
    # Delta = -0.28 - 0.06j, |Delta|^2 = 0.082
    # K = (1 - 0.20 - 0.05 + 0.082) / (2 * 0.2) = 0.832 / 0.4 = 2.08
    # Delta conj(S11) = -0.1 - 0.08j, S22 - Delta conj(S11) = -0.12j, mu = 0.80 / (0.12 + 0.2) = 2.5
    # Delta conj(S22) = 0.04 - 0.05j, S11 - Delta conj(S22) = 0.36 - 0.15j, |.| = 0.39, mu' = 0.95 / 0.59
    arrays = ([0.4 - 0.2j], [0.1j], [-2j], [-0.1 - 0.2j])
    data = SParameters(np.array([94e9]), np.array([[[0.4 - 0.2j, 0.1j], [-2j, -0.1 - 0.2j]]]))
    for figures in (arrays, (data,)):
        assert rf.stability_k(*figures)[0] == pytest.approx(2.08, rel=1e-12)
        assert rf.mu_load(*figures)[0] == pytest.approx(2.5, rel=1e-12)
        assert rf.mu_source(*figures)[0] == pytest.approx(0.95 / 0.59, rel=1e-12)


def test_figures_against_scikit_rf():
    generator = np.random.default_rng(11)
    s = 0.4 * (generator.normal(size=(40, 2, 2)) + 1j * generator.normal(size=(40, 2, 2)))
    data = SParameters(np.linspace(90e9, 100e9, 40), s)
    network = skrf.Network(frequency=skrf.Frequency.from_f(data.frequency, unit="Hz"), s=s, z0=50)
    k = rf.stability_k(data)
    assert 0 < np.sum(k > 1) < k.size
    assert np.max(np.abs(k - network.stability)) < 1e-12
    assert np.max(np.abs(rf.msg_db(data) - 10 * np.log10(network.max_stable_gain))) < 1e-12
    assert np.max(np.abs(rf.max_gain_db(data) - 10 * np.log10(network.max_gain))) < 1e-12
    assert np.max(np.abs(rf.h21(data) - skrf.network.s2h(s, 50)[:, 1, 0])) < 1e-12


def test_msg_is_a_power_ratio():
    # |S21 / S12| = 2 / 0.1 = 20, so MSG = 10 log10 20 = 13.0103 dB (20 log10 would give 26.0206)
    assert rf.msg_db([0.4 - 0.2j], [0.1j], [-2j], [-0.1 - 0.2j])[0] == pytest.approx(13.010299956639812, abs=1e-12)


def test_max_gain_by_hand():
    # S11 = S22 = 0 and S12 S21 = 0.5 give K = (1 + 0.25) / 1 = 1.25, K - sqrt(K^2 - 1) = 0.5
    # MSG = 10 log10 50 = 16.9897 dB and MAG = 10 log10 25 = 13.9794 dB
    assert rf.stability_k([0.0], [0.1], [5.0], [0.0])[0] == 1.25
    assert rf.msg_db([0.0], [0.1], [5.0], [0.0])[0] == pytest.approx(16.989700043360187, abs=1e-12)
    assert rf.max_gain_db([0.0], [0.1], [5.0], [0.0])[0] == pytest.approx(13.979400086720377, abs=1e-12)


def test_max_gain_at_and_around_k_of_one():
    # S11 = S22 = 0.5 and S12 S21 = 0.25 give Delta = 0 and K = 0.5 / 0.5 = 1 exactly
    s11, s12, s22 = [0.5], [0.125], [0.5]
    assert rf.stability_k(s11, s12, [2.0], s22)[0] == 1.0
    msg = rf.msg_db(s11, s12, [2.0], s22)[0]
    assert msg == pytest.approx(10 * math.log10(16), abs=1e-12)
    assert rf.max_gain_db(s11, s12, [2.0], s22)[0] == msg

    # S21 = 2.02 gives K = (0.5 + 0.0025^2) / 0.505 = 0.990111 < 1, so MSG
    assert rf.stability_k(s11, s12, [2.02], s22)[0] == pytest.approx(0.50000625 / 0.505, rel=1e-12)
    assert rf.max_gain_db(s11, s12, [2.02], s22)[0] == rf.msg_db(s11, s12, [2.02], s22)[0]

    # S21 = 1.98 gives K = (0.5 + 0.0025^2) / 0.495 = 1.010114 > 1, so MAG is 0.6171 dB below MSG
    k = 0.50000625 / 0.495
    assert rf.stability_k(s11, s12, [1.98], s22)[0] == pytest.approx(k, rel=1e-12)
    below = 10 * math.log10(k - math.sqrt(k * k - 1))
    assert below == pytest.approx(-0.6171, abs=1e-4)
    assert (rf.max_gain_db(s11, s12, [1.98], s22)[0]
            == pytest.approx(rf.msg_db(s11, s12, [1.98], s22)[0] + below, abs=1e-12))


def test_h21_by_hand():
    # (1 - 0.5)(1 - 0.5) + 0.1 * 2 = 0.45, so h21 = -4 / 0.45 = -80 / 9
    assert rf.h21([0.5], [0.1], [2.0], [-0.5])[0] == pytest.approx(-80 / 9, rel=1e-12)
    assert rf.h21_db([0.5], [0.1], [2.0], [-0.5])[0] == pytest.approx(20 * math.log10(80 / 9), abs=1e-12)
    # with the two reflections swapped: 1.5 * 1.5 + 0.2 = 2.45
    assert rf.h21([-0.5], [0.1], [2.0], [0.5])[0] == pytest.approx(-4 / 2.45, rel=1e-12)


def test_gain_db():
    assert rf.gain_db([0.1], [0.01], [10 ** (12.5 / 20) * 1j], [0.2])[0] == pytest.approx(12.5, abs=1e-12)


TWO_PORT_FIGURES = [rf.stability_k, rf.mu_load, rf.mu_source, rf.msg_db, rf.max_gain_db, rf.h21, rf.h21_db,
                    rf.gain_db]


@pytest.mark.parametrize("function", TWO_PORT_FIGURES)
@pytest.mark.parametrize("arguments", [
    ([], [], [], []),
    ([0.5, 0.5], [0.1], [2.0, 2.0], [0.1, 0.1]),
    ([0.5], [0.1], [2.0], [0.1, 0.1]),
    ([0.5], [0.1], [complex(math.nan, 0)], [0.1]),
    ([math.inf], [0.1], [2.0], [0.1]),
    (["0.5"], [0.1], [2.0], [0.1]),
    ([[0.5]], [[0.1]], [[2.0]], [[0.1]]),
    ([0.5],),
    ([0.5], None, [2.0], [0.1]),
    ("s2p", [0.1], [2.0], [0.1]),
    (None, None, None, None),
])
def test_two_port_figures_raise(function, arguments):
    with pytest.raises(RfError):
        function(*arguments)


@pytest.mark.parametrize("function", TWO_PORT_FIGURES)
def test_two_port_figures_need_two_ports(function):
    for ports in (1, 3, 4):
        with pytest.raises(RfError, match=f"a {ports}-port"):
            function(random_sparameters(ports=ports))
    data = random_sparameters(ports=2)
    function(data)
    with pytest.raises(RfError, match="not both"):
        function(data, [0.1] * 5, [2.0] * 5, [0.1] * 5)


@pytest.mark.parametrize("function", [rf.stability_k, rf.mu_load, rf.mu_source, rf.msg_db, rf.max_gain_db])
def test_zero_loop_raises(function):
    for s12, s21 in (([0.1, 0.0], [2.0, 2.0]), ([0.1, 0.1], [2.0, 0.0])):
        with pytest.raises(RfError, match="zero"):
            function([0.5, 0.5], s12, s21, [0.1, 0.1])


def test_h21_zero_denominator_raises():
    with pytest.raises(RfError, match="not finite"):
        rf.h21([0.5, 1.0], [0.1, 0.0], [2.0, 2.0], [0.1, 0.3])
    with pytest.raises(RfError, match="zero"):
        rf.h21_db([0.5], [0.1], [0.0], [0.1])


# STABILITY ROW
def symmetric_point(mu):
    # S11 = S22 = s and S12 S21 = p, both real, give Delta = s^2 - p and S22 - Delta conj(S11) = s (1 - s^2 + p),
    # so mu = mu' = (1 - s) / (s (1 - s) + p), and p = (1 - s)(1 / mu - s) sets mu
    p = 0.5 * (1 / mu - 0.5)
    return [[0.5, 0.1j], [-10j * p, 0.5]]


def symmetric_sweep(mus):
    return SParameters(FREQUENCY[: len(mus)], np.array([symmetric_point(mu) for mu in mus]))


def test_mu_just_past_one():
    below, above = symmetric_sweep([1 - 1.4e-7]), symmetric_sweep([1 + 3e-8])
    low, _ = rf.mu_min(below)
    high, _ = rf.mu_min(above)
    assert low == pytest.approx(1 - 1.4e-7, rel=1e-14)
    assert high == pytest.approx(1 + 3e-8, rel=1e-14)
    assert not low >= 1
    assert high >= 1

    texts = [rf.figure_text("mu_min", value, 12) for value in (low, high)]
    assert texts == ["mu_min = 0.99999986", "mu_min = 1.00000003"]
    read = [float(text.partition(" = ")[2]) for text in texts]
    assert read[0] < 1 < read[1]
    # at 7 digits the value above 1 cannot be told from 1, and at 6 neither can
    assert [rf.figure_text("mu_min", value, 7) for value in (low, high)] == ["mu_min = 0.9999999", "mu_min = 1"]
    assert [rf.figure_text("mu_min", value, 6) for value in (low, high)] == ["mu_min = 1", "mu_min = 1"]


# PICKERS
@pytest.mark.parametrize("mus, expected", [
    ([0.9, 1.1, 1.2], (0.9, 90e9)),
    ([1.2, 1.1, 0.9], (0.9, 92e9)),
    ([1.1, 0.9, 1.2], (0.9, 91e9)),
    ([1.0 + 3e-8, 1.0 - 1.4e-7, 1.0 + 3e-8], (1.0 - 1.4e-7, 91e9)),
    ([1.0 - 1.4e-7, 1.0 - 1.3e-7, 1.0 - 1.2e-7], (1.0 - 1.4e-7, 90e9)),
    ([1.0 - 1.2e-7, 1.0 - 1.3e-7, 1.0 - 1.4e-7], (1.0 - 1.4e-7, 92e9)),
])
def test_mu_min(mus, expected):
    value, frequency = rf.mu_min(symmetric_sweep(mus))
    assert value == pytest.approx(expected[0], rel=1e-14)
    assert frequency == expected[1]


HAND_POINT = [[0.4 - 0.2j, 0.1j], [-2j, -0.1 - 0.2j]]  # mu = 2.5, mu' = 0.95 / 0.59 = 1.610


def test_mu_min_takes_mu_source():
    hand = np.array(HAND_POINT)
    frequency = FREQUENCY[:2]
    assert rf.mu_min(SParameters(frequency, np.array([symmetric_point(1.7), hand]))) == pytest.approx(
        (0.95 / 0.59, 91e9), rel=1e-12)
    assert rf.mu_min(SParameters(frequency, np.array([hand, symmetric_point(1.7)]))) == pytest.approx(
        (0.95 / 0.59, 90e9), rel=1e-12)

    # the ports swapped turn mu' into mu
    swapped = hand[::-1, ::-1]
    assert rf.mu_load(SParameters(frequency[:1], swapped[None]))[0] == pytest.approx(0.95 / 0.59, rel=1e-12)
    assert rf.mu_min(SParameters(frequency, np.array([symmetric_point(1.7), swapped]))) == pytest.approx(
        (0.95 / 0.59, 91e9), rel=1e-12)


def test_mu_min_tie_and_band():
    data = symmetric_sweep([1.1, 0.9, 1.1])
    assert rf.mu_min(data, [90e9, 92e9]) == pytest.approx((1.1, 90e9), rel=1e-14)
    assert rf.mu_min(data, [92e9, 90e9]) == pytest.approx((1.1, 90e9), rel=1e-14)
    assert rf.mu_min(data, [92e9, 91e9]) == pytest.approx((0.9, 91e9), rel=1e-14)
    hand = np.array(HAND_POINT)
    assert rf.mu_min(SParameters(FREQUENCY[:2], np.array([hand, hand[::-1, ::-1]]))) == pytest.approx(
        (0.95 / 0.59, 90e9), rel=1e-12)


def sweep_of(s11, s21, s22):
    s = np.zeros((len(s11), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, 0.05, s21, s22
    return SParameters(FREQUENCY[: len(s11)], s)


@pytest.mark.parametrize("levels, expected", [
    ([-9.9999, -12.0, -15.0], (-9.9999, 90e9)),
    ([-15.0, -12.0, -9.9999], (-9.9999, 92e9)),
    ([-12.0, -9.9999, -15.0], (-9.9999, 91e9)),
    ([-10.0, -12.0, -10.0], (-10.0, 90e9)),
])
def test_worst_match(levels, expected):
    reflection = [10 ** (level / 20) * 1j for level in levels]
    quiet = [0.01, 0.01, 0.01]
    for port, data in ((1, sweep_of(reflection, [2.0] * 3, quiet)), (2, sweep_of(quiet, [2.0] * 3, reflection))):
        value, frequency = rf.worst_match_db(data, port)
        assert value == pytest.approx(expected[0], abs=1e-12)
        assert frequency == expected[1]
        assert rf.worst_match_db(data, 3 - port)[0] == pytest.approx(-40.0, abs=1e-12)


@pytest.mark.parametrize("levels, expected", [
    ([9.9999, 12.0, 15.0], (9.9999, 90e9)),
    ([15.0, 12.0, 9.9999], (9.9999, 92e9)),
    ([12.0, 9.9999, 15.0], (9.9999, 91e9)),
    ([12.0, 10.0, 10.0], (10.0, 91e9)),
])
def test_least_gain(levels, expected):
    data = sweep_of([0.1] * 3, [10 ** (level / 20) * cmath.exp(-1j) for level in levels], [0.1] * 3)
    value, frequency = rf.least_gain_db(data)
    assert value == pytest.approx(expected[0], abs=1e-12)
    assert frequency == expected[1]


def test_pickers_raise():
    two, four = symmetric_sweep([1.1, 0.9, 1.1]), random_sparameters(ports=4)
    with pytest.raises(RfError, match="a 4-port"):
        rf.mu_min(four)
    with pytest.raises(RfError, match="a 4-port"):
        rf.least_gain_db(four)
    with pytest.raises(RfError, match="0 points"):
        rf.mu_min(two, [93e9])
    with pytest.raises(RfError):
        rf.mu_min(two, [])
    with pytest.raises(RfError):
        rf.least_gain_db(two, [math.nan])
    with pytest.raises(RfError):
        rf.worst_match_db(two, 3)
    with pytest.raises(RfError, match="expected SParameters"):
        rf.mu_min([[0.5, 0.1], [2.0, 0.5]])
    with pytest.raises(RfError, match="expected SParameters"):
        rf.worst_match_db(two.s, 1)
    with pytest.raises(RfError, match="zero"):
        rf.worst_match_db(sweep_of([0.1, 0.0, 0.1], [2.0] * 3, [0.1] * 3), 1)


# PRINTED FIGURES
def test_figure_text():
    assert rf.figure_text("s11_db", -12.345678901234) == "s11_db = -12.3456789"
    assert rf.figure_text("s11_db", -12.345678901234) == f"s11_db = {-12.345678901234:.10g}"
    assert rf.figure_text("worst_s11_freq_ghz", np.float64(94.0)) == "worst_s11_freq_ghz = 94"
    assert rf.figure_text("mu_min", 1.000000001234, 12) == "mu_min = 1.00000000123"


@pytest.mark.parametrize("name, value, digits", [
    ("mu_min", math.nan, 12),
    ("mu_min", math.inf, 12),
    ("mu_min", "1.0", 12),
    ("mu_min", None, 12),
    ("mu_min", True, 12),
    ("mu_min", [1.0], 12),
    ("", 1.0, 12),
    ("mu min", 1.0, 12),
    ("mu_min = 1", 1.0, 12),
    ("mu_min", 1.0, 0),
    ("mu_min", 1.0, 18),
    ("mu_min", 1.0, 12.0),
    ("mu_min", 1.0, True),
])
def test_figure_text_raises(name, value, digits):
    with pytest.raises(RfError):
        rf.figure_text(name, value, digits)


# WAVES
def test_wave_gain_ignores_the_input_match():
    # a 50 ohm source of 1 V open circuit into 45 and 50 ohm: I = 1 / (50 + Z), V = Z I, a = (V + 50 I) / 2 = 0.5 V
    v_out, i_out = [2.0 - 0.5j], [0.03 + 0.01j]
    gains = []
    voltages = []
    for impedance in (45.0, 50.0):
        current = 1.0 / (50.0 + impedance)
        gains.append(rf.wave_gain_db([impedance * current], [current], v_out, i_out)[0])
        voltages.append(rf.voltage_gain_db([impedance * current], v_out)[0])
    assert gains[0] == pytest.approx(gains[1], abs=0.01)
    # V_in is 45/95 V and 50/100 V, so the voltage gains differ by 20 log10(95/90) = 0.4696 dB
    assert voltages[0] - voltages[1] == pytest.approx(20 * math.log10(95 / 90), abs=1e-12)
    assert 20 * math.log10(95 / 90) == pytest.approx(0.4696, abs=1e-4)


def test_wave_gain_sense():
    # a_in = (1 + 50 * 0.01) / 2 = 0.75 and b_out = (2 + 50 * 0.02) / 2 = 1.5, so 20 log10 2 = 6.0206 dB
    assert rf.wave_gain_db([1.0], [0.01], [2.0], [0.02])[0] == pytest.approx(20 * math.log10(2), abs=1e-12)
    # I_in out of the branch: a_in = (1 - 0.5) / 2 = 0.25, so 20 log10 6 = 15.563 dB
    assert rf.wave_gain_db([1.0], [-0.01], [2.0], [0.02])[0] == pytest.approx(20 * math.log10(6), abs=1e-12)
    # I_out into the branch: b_out = (2 - 1) / 2 = 0.5, so 20 log10(0.5 / 0.75) = -3.522 dB
    assert rf.wave_gain_db([1.0], [0.01], [2.0], [-0.02])[0] == pytest.approx(20 * math.log10(2 / 3), abs=1e-12)
    # z0 = 25 ohm: a_in = (1 + 0.25) / 2 = 0.625, b_out = (2 + 0.5) / 2 = 1.25
    assert rf.wave_gain_db([1.0], [0.01], [2.0], [0.02], z0=25.0)[0] == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert rf.wave_gain_db([1.0], [0.01], [3.0], [0.02], z0=25.0)[0] == pytest.approx(20 * math.log10(2.8),
                                                                                       abs=1e-12)
    assert rf.voltage_gain_db([1.0], [2.0])[0] == pytest.approx(20 * math.log10(2), abs=1e-12)


@pytest.mark.parametrize("arguments", [
    ([], [], [], []),
    ([1.0, 1.0], [0.01], [2.0, 2.0], [0.02, 0.02]),
    ([1.0], [0.01], [2.0], [0.02, 0.02]),
    ([1.0], [math.nan], [2.0], [0.02]),
    ([1.0], [0.01], [complex(0, math.inf)], [0.02]),
    (["1.0"], [0.01], [2.0], [0.02]),
    ([[1.0]], [[0.01]], [[2.0]], [[0.02]]),
    (None, [0.01], [2.0], [0.02]),
    ([1.0], [-0.02], [2.0], [0.02]),
    ([1.0], [0.01], [-1.0], [0.02]),
])
def test_wave_gain_raises(arguments):
    with pytest.raises(RfError):
        rf.wave_gain_db(*arguments)


@pytest.mark.parametrize("z0", [0.0, -50.0, math.nan, math.inf, "50", True, None])
def test_wave_gain_reference_raises(z0):
    with pytest.raises(RfError, match="reference impedance"):
        rf.wave_gain_db([1.0], [0.01], [2.0], [0.02], z0=z0)


def test_voltage_gain_raises():
    for first, second in (([], []), ([1.0, 1.0], [2.0]), ([0.0], [2.0]), ([1.0], [math.nan]), (["1"], ["2"])):
        with pytest.raises(RfError):
            rf.voltage_gain_db(first, second)


# TOUCHSTONE, 2-PORT
def test_touchstone_two_port_round_trip(tmp_path):
    data = random_sparameters(points=11, ports=2)
    path = tmp_path / "branch_typical.s2p"
    rf.write_touchstone(path, data)
    back = rf.read_touchstone(path)
    assert back.ports == 2
    assert np.array_equal(back.frequency, data.frequency)
    assert np.array_equal(back.s, data.s)
    assert back.z0 == 50.0
    assert np.array_equal(rf.mu_min(back), rf.mu_min(data))

    # a 2-port file lists S11, S21, S12, S22 on each line
    first = next(line for line in path.read_text().splitlines() if line and line[0].isdigit()).split()
    pairs = [complex(float(first[index]), float(first[index + 1])) for index in range(1, 9, 2)]
    assert pairs == [data.s[0, 0, 0], data.s[0, 1, 0], data.s[0, 0, 1], data.s[0, 1, 1]]
    with pytest.raises(RfError, match="must end in .s2p"):
        rf.write_touchstone(tmp_path / "branch.s4p", data)
