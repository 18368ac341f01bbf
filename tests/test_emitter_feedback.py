import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ustor_quad.analysis import emitter_feedback
from ustor_quad.analysis.emitter_feedback import (FeedbackError, Gains, estimate, gain_drop_db, gains, read_log,
                                                  two_port, with_emitter)
from ustor_quad.benches import device_msg

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LOG = (CASES / "array_device_msg.txt").read_text()
BARE = ("slow_hot", "N2", 4.0)
ARRAY = ("slow_hot", "emitter_array_2", 4.0)
CLI = ["--corner", "slow_hot", "--current", "4", "--array", "emitter_array_2", "--count", "2"]


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def bare_s():
    return two_port(read_log(LOG)[BARE])


def z_route(s, impedance, z0=50.0):
    unit = np.eye(2)
    z = z0 * (unit + s) @ np.linalg.inv(unit - s) + impedance
    return (z - z0 * unit) @ np.linalg.inv(z + z0 * unit)


# THE ESTIMATE
def test_no_emitter_impedance_gives_the_bare_figures_exactly():
    s = bare_s()
    assert np.array_equal(with_emitter(s, 0j), s)
    assert estimate(s, 0.0, 0.0) == gains(s)
    printed = read_log(LOG)[BARE]
    bare = gains(s)
    assert bare.k == pytest.approx(printed["k"], abs=1e-9)
    assert bare.msg_db == pytest.approx(printed["msg_db"], abs=1e-8)
    assert bare.gain_db == bare.msg_db == pytest.approx(printed["gain_db"], abs=1e-8)
    assert gain_drop_db(bare, estimate(s, 0.0)) == 0.0


@pytest.mark.parametrize("impedance", [0.3 + 1.2j, 1.5 + 0j, 2.4j, -0.5j])
def test_the_closed_form_is_z_plus_ze_on_every_entry(impedance):
    s = bare_s()
    assert np.max(np.abs(with_emitter(s, impedance) - z_route(s, impedance))) < 1e-12


def test_the_emitter_impedance_at_94ghz():
    assert emitter_feedback.emitter_impedance(2e-12, 0.15) == pytest.approx(0.15 + 2j * math.pi * 94e9 * 2e-12)
    for inductance, resistance in ((-1e-12, 0.0), (math.nan, 0.0), (1e-12, -0.1), (1e-12, math.inf)):
        with pytest.raises(FeedbackError, match="not a number of at least zero"):
            emitter_feedback.emitter_impedance(inductance, resistance)


def test_gain_drop_is_positive_for_a_loss():
    assert gain_drop_db(Gains(0.9, 11.0, 11.0), Gains(1.2, 11.1, 8.5)) == pytest.approx(2.5)
    assert gain_drop_db(Gains(1.2, 11.1, 8.5), Gains(0.9, 11.0, 11.0)) == pytest.approx(-2.5)


def switch_point(offset):
    # S11 = 1 - S21^2 with S21 = S12 = 0.5 and S22 = 0 puts K at exactly 1 and MSG at 0 dB
    return np.array([[0.75 + offset, 0.5], [0.5, 0.0]], dtype=np.complex128)


def test_msg_just_below_k_of_one():
    below = gains(switch_point(1e-6))
    assert 1 - 1e-5 < below.k < 1
    assert below.gain_db == below.msg_db


def test_mag_just_above_k_of_one():
    above = gains(switch_point(-1e-6))
    assert 1 < above.k < 1 + 1e-5
    assert above.gain_db == pytest.approx(above.msg_db - 10 * math.log10(above.k + math.sqrt(above.k ** 2 - 1)),
                                          abs=1e-12)
    assert above.gain_db < above.msg_db - 0.005


# AGAINST NGSPICE
def test_estimate_against_an_ideal_emitter_inductor(tmp_path):
    done = subprocess.run([sys.executable, "-m", "ustor_quad.benches.device_msg", "--corner", "slow_hot", "--count",
                           "8", "--currents", "16", "--out", str(tmp_path / "bare")],
                          cwd=ROOT, env=dict(os.environ), capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    s = two_port(read_log(done.stdout)[("slow_hot", "N8", 16.0)])

    # Substrate goes on the inductor with the emitters, so the device sees one common lead. With bn left on
    # ground the simulation moved by 0.05 dB in MAG and 0.016 in K.
    deck = device_msg.deck_text("slow_hot", 8, (16.0,), device_msg.models_folder())
    deck = edited(deck, "* DEVICE\n", "* DEVICE\nLe e 0 2p\n").replace(" c b 0 0 npn13G2", " c b e e npn13G2")
    assert deck.count(" c b e e npn13G2") == 8
    log = device_msg.simulate(tmp_path / "inductor", deck)
    simulated = device_msg.read_points(log, "slow_hot", 8, (16.0,))[0].figures

    estimated = estimate(s, 2e-12)
    assert simulated["k"] >= 1 and estimated.k >= 1
    assert abs(estimated.gain_db - simulated["gain_db"]) < 0.05
    assert abs(estimated.k - simulated["k"]) < 0.01
    assert gains(s).gain_db - simulated["gain_db"] > 1.0

    doubled = estimate(s, 4e-12)
    assert abs(doubled.gain_db - simulated["gain_db"]) > 0.05
    assert abs(doubled.k - simulated["k"]) > 0.01


# THE LOG AND THE COMMAND
def test_read_log_of_both_modes():
    points = read_log(LOG)
    assert list(points) == [BARE, ARRAY]
    assert list(points[BARE]) == list(device_msg.FIGURES)
    assert list(points[ARRAY]) == list(device_msg.ARRAY_FIGURES)
    assert points[ARRAY]["vbias_v"] == 0.9403013406


@pytest.mark.parametrize("old, new, message", [
    ("k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2,4mA] = 0.98118.3504", "log line 12: the k '0.98118.3504'"),
    ("k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2,4mA] = nan", "the k 'nan' is not a finite number"),
    ("k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2,4mA] = 1e999", "not a finite number"),
    ("k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2,4mA]= 0.981183504", "log line 12: cannot read"),
    ("k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2] = 0.981183504", "log line 12: cannot read"),
    ("k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2,4.x0mA] = 0.981183504", "the current '4.x0'"),
    ("k[slow_hot,N2,4mA] = 0.981183504", "Note: Starting dynamic gmin stepping", "log line 12: cannot read"),
    ("k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2,4mA] = 0.981183504\nk[slow_hot,N2,4.0mA] = 0.98",
     "log line 13: k of slow_hot,N2,4.0mA printed twice"),
])
def test_read_log_refuses(old, new, message):
    with pytest.raises(FeedbackError, match=message):
        read_log(edited(LOG, old, new))


def test_read_log_refuses_an_empty_log():
    with pytest.raises(FeedbackError, match="holds no point"):
        read_log("\n\n")


def run(capsys, text, *arguments, folder):
    log = folder / "device_msg.txt"
    log.write_text(text)
    code = emitter_feedback.main([str(log), *arguments])
    out, err = capsys.readouterr()
    return code, out, err


def test_command_prints_the_three_rows(capsys, tmp_path):
    code, out, err = run(capsys, LOG, *CLI, "--emitter-ph", "1.3", "--emitter-mohm", "120", folder=tmp_path)
    assert code == 0, err
    assert err == ""
    lines = out.splitlines()
    assert lines[0].startswith("slow_hot at 4 mA and 94 GHz, Ze = 120 mohm + 1.3 pH (0.1200 + j0.7678 ohm)")
    rows = {line.split()[0]: [float(word) for word in line.split()[1:]] for line in lines[2:]}
    assert list(rows) == ["N2", "emitter_array_2", "estimate"]

    points = read_log(LOG)
    s = two_port(points[BARE])
    bare, loaded = gains(s), estimate(s, 1.3e-12, 0.12)
    assert rows["N2"] == pytest.approx([bare.k, bare.msg_db, bare.gain_db], abs=1e-3)
    array = points[ARRAY]
    assert rows["emitter_array_2"] == pytest.approx(
        [array["k"], array["msg_db"], array["gain_db"], bare.gain_db - array["gain_db"]], abs=1e-3)
    assert rows["estimate"] == pytest.approx(
        [loaded.k, loaded.msg_db, loaded.gain_db, gain_drop_db(bare, loaded)], abs=1e-3)


@pytest.mark.parametrize("text, arguments, message", [
    (LOG, ["--current", "4.1"], r"no point slow_hot,N2,4.1mA in the log; N2 at slow_hot has 4 mA"),
    (LOG, ["--corner", "typical"], "no point typical,N2,4mA in the log; N2 at typical has no mA"),
    (LOG, ["--array", "emitter_array_8"], "no point slow_hot,emitter_array_8,4mA"),
    (LOG, ["--count", "8"], "no point slow_hot,N8,4mA"),
    (edited(LOG, "s22_im[slow_hot,N2,4mA] = -0.3683150533\n", ""), [], "slow_hot,N2,4mA: no s22_im in the log"),
    (edited(LOG, "k[slow_hot,emitter_array_2,4mA] = 0.933884691\n", ""), [], "emitter_array_2,4mA: no k in the log"),
    (edited(LOG, "k[slow_hot,N2,4mA] = 0.981183504", "k[slow_hot,N2,4mA] = 0.981184604"), [],
     "the printed k 0.981184604 does not follow from the printed S"),
    (edited(LOG, "msg_db[slow_hot,N2,4mA] = 11.48983658", "msg_db[slow_hot,N2,4mA] = 11.48983548"), [],
     "the printed msg_db 11.48983548 does not follow"),
    (edited(LOG, "vbias_v", "vbias v"), [], "cannot read"),
    ("", [], "holds no point"),
])
def test_command_fails_on_a_log(capsys, tmp_path, text, arguments, message):
    code, out, err = run(capsys, text, *CLI, "--emitter-ph", "2", *arguments, folder=tmp_path)
    assert code == 1
    assert out == ""
    assert message in err


@pytest.mark.parametrize("k, holds", [("0.981184404", True), ("0.981182604", True),
                                      ("0.981184604", False), ("0.981182404", False)])
def test_printed_k_must_follow_from_s_within_1e_6(capsys, tmp_path, k, holds):
    text = edited(LOG, "k[slow_hot,N2,4mA] = 0.981183504", f"k[slow_hot,N2,4mA] = {k}")
    code, _, err = run(capsys, text, *CLI, "--emitter-ph", "2", folder=tmp_path)
    assert code == (0 if holds else 1), err


def test_command_fails_without_the_log(capsys, tmp_path):
    assert emitter_feedback.main([str(tmp_path / "none.txt"), *CLI, "--emitter-ph", "2"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "none.txt: no such file" in err


def test_command_refuses_a_negative_inductance(capsys, tmp_path):
    code, out, err = run(capsys, LOG, *CLI, "--emitter-ph", "-2", folder=tmp_path)
    assert code == 1 and out == ""
    assert "not a number of at least zero" in err


# EVERY PATH
def _device() -> np.ndarray:
    # a made-up unilateral-ish two-port, enough to exercise the algebra
    return np.array([[0.55 - 0.6j, 0.05 + 0.04j], [2.1 - 1.5j, 0.3 - 0.5j]], dtype=np.complex128)


def test_paths_with_nothing_added_give_the_device_back() -> None:
    s = _device()
    assert np.allclose(emitter_feedback.with_paths(s, 0j, 0j, 0j), s, atol=1e-12)


def test_paths_with_only_the_emitter_equal_the_closed_form() -> None:
    s = _device()
    impedance = 0.3 + 1.2j
    assert np.allclose(emitter_feedback.with_paths(s, 0j, 0j, impedance), emitter_feedback.with_emitter(s, impedance),
                       atol=1e-12)


def test_series_paths_on_a_resistor_tee() -> None:
    # a tee of 20, 30 and 40 ohm: Z = [[60, 40], [40, 70]]; 5 ohm in the base, 7 in the collector and 2 in the
    # common lead give [[67, 42], [42, 79]]
    identity = np.eye(2)
    z = np.array([[60.0, 40.0], [40.0, 70.0]], dtype=np.complex128)
    s = (z - 50 * identity) @ np.linalg.inv(z + 50 * identity)
    loaded = emitter_feedback.with_paths(s, 5 + 0j, 7 + 0j, 2 + 0j)
    back = 50 * (identity + loaded) @ np.linalg.inv(identity - loaded)
    assert np.allclose(back, [[67, 42], [42, 79]], atol=1e-9)


@pytest.mark.parametrize("first, second", [(0.2, 0.6), (0.6, 0.2)])
def test_base_and_collector_in_both_orders(first: float, second: float) -> None:
    s = _device()
    one = emitter_feedback.gains(emitter_feedback.with_paths(s, complex(first), complex(second), 0j))
    other = emitter_feedback.gains(emitter_feedback.with_paths(s, complex(second), complex(first), 0j))
    assert one.k != pytest.approx(other.k, abs=1e-6)  # the paths are told apart


def test_shunt_only_changes_the_input() -> None:
    s = _device()
    loaded = emitter_feedback.with_paths(s, 0j, 0j, 0j, shunt_ohm=1600.0)
    identity = np.eye(2)
    before = np.linalg.inv(50 * (identity + s) @ np.linalg.inv(identity - s))
    after = np.linalg.inv(50 * (identity + loaded) @ np.linalg.inv(identity - loaded))
    assert after[0, 0] - before[0, 0] == pytest.approx(1 / 1600, rel=1e-6)
    assert after[1, 0] == pytest.approx(before[1, 0], rel=1e-9)


@pytest.mark.parametrize("shunt", [0.0, -5.0])
def test_paths_refuse_a_bad_shunt(shunt: float) -> None:
    with pytest.raises(emitter_feedback.FeedbackError, match="shunt"):
        emitter_feedback.with_paths(_device(), 0j, 0j, 0j, shunt_ohm=shunt)


def test_paths_refuse_a_non_finite_impedance() -> None:
    with pytest.raises(emitter_feedback.FeedbackError, match="not finite"):
        emitter_feedback.with_paths(_device(), complex(math.nan, 0), 0j, 0j)
