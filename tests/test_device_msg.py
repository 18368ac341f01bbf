import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ustor_quad.benches import device_msg
from ustor_quad.benches.device_msg import BenchError, deck_text, read_points, read_prints, sp_lines
from ustor_quad.benches.hybrid_sp import run_ngspice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LOG = (CASES / "device_msg_log.txt").read_text()
MODELS = Path("/kit/models")
PRINTED = re.compile(r"([a-z0-9_]+)\[(\w+),N(\d+),([0-9.]+)mA\] = (\S+)")


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# DECK
@pytest.mark.parametrize("count", [1, 4, 8])
def test_deck_writes_one_card_per_instance(count):
    deck = deck_text("typical", count, (2.0,), MODELS)
    instances = [line for line in deck.splitlines() if line.startswith("X")]
    assert instances == [f"X{number} c b 0 0 npn13G2 Nx=1" for number in range(1, count + 1)]
    assert not re.search(r"\bm\s*=", deck, re.IGNORECASE)
    nodeset = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert nodeset.split()[3:] == [f"v(x{number}.t)=10" for number in range(1, count + 1)]


@pytest.mark.parametrize("corner, section, temperature", [
    ("typical", "hbt_typ", "27"), ("slow_hot", "hbt_wcs", "85"), ("fast_cold", "hbt_bcs", "-40")])
def test_deck_takes_the_corner_library(corner, section, temperature):
    lines = deck_text(corner, 8, (4.0,), MODELS).splitlines()
    assert lines[0] == f"device_msg {corner} N8"
    assert lines[1] == f".lib {MODELS / 'cornerHBT.lib'} {section}"
    assert lines[2] == f".temp {temperature}"
    assert sum(line.startswith(".lib") for line in lines) == 1


def test_deck_sets_the_current_and_sweeps_it_in_one_session():
    lines = [line.strip() for line in deck_text("typical", 8, (4.0, 6.5, 14.0), MODELS).splitlines()]
    assert "set num_threads=1" in lines
    assert "foreach ma 4.0 6.5 14.0" in lines
    assert "alter ibias dc = $ma / 1000" in lines
    assert "Ibias 0 feed dc 4.0m" in lines
    assert "Vsense sense c 0" in lines
    assert "Eb drive 0 vol='0.85+1000*(v(c)-1.2)'" in lines
    assert "Lb drive b 1" in lines and "Lc feed sense 1" in lines
    assert "V1 p1 0 dc 0 ac 1 portnum 1 z0 50" in lines
    assert "V2 p2 0 dc 0 ac 1 portnum 2 z0 50" in lines
    assert "sp lin 1 94e9 94e9" in lines
    assert "let msg_db = 10*log10(mag(S_2_1)/mag(S_1_2))" in lines
    assert sum(line.startswith("foreach") for line in lines) == 1


@pytest.mark.parametrize("corner, count, currents, message", [
    ("nokit", 8, (4.0,), "unknown corner 'nokit'"),
    ("Typical", 8, (4.0,), "unknown corner"),
    ("hbt_typ", 8, (4.0,), "unknown corner"),
    ("typical", 0, (4.0,), "at least one"),
    ("typical", 8, (), "no collector current"),
    ("typical", 8, (0.0,), "not a positive number"),
    ("typical", 8, (-4.0,), "not a positive number"),
    ("typical", 8, (math.nan,), "not a positive number"),
    ("typical", 8, (math.inf,), "not a positive number"),
    ("typical", 8, (10.0, 10.0000001), "repeat a value"),
])
def test_deck_refuses(corner, count, currents, message):
    with pytest.raises(BenchError, match=message):
        deck_text(corner, count, currents, MODELS)


def test_deck_accepts_the_least_count_and_a_small_current():
    assert "foreach ma 0.001" in deck_text("typical", 1, (0.001,), MODELS)


# LOG
def test_read_points_of_a_case_log():
    points = read_points(LOG, "typical", 8, (4.0, 6.0))
    assert [point.label for point in points] == ["typical,N8,4mA", "typical,N8,6mA"]
    first, second = (point.figures for point in points)
    assert list(first) == list(device_msg.FIGURES)
    assert first["ic_ma"] == 4.0 and second["ic_ma"] == 6.0
    assert first["vce_v"] == 1.199993050807
    assert first["s21_im"] == 1.868156379881
    assert second["s22_re"] == -0.191625185761
    assert first["k"] == 0.675728771552
    assert second["msg_db"] == 11.08482161728
    assert second["h21_db"] == 9.675193257016


@pytest.mark.parametrize("case, message", [
    ("device_msg_log_empty.txt", r"the points \[\] mA"),
    ("device_msg_log_missing.txt", "typical,N8,6mA: no h21_db"),
    ("device_msg_log_garbled.txt", "log line 52: cannot read the number '2.0362050109.44e"),
    ("device_msg_log_nan.txt", "log line 57: k is -nan"),
])
def test_read_points_refuses_a_case_log(case, message):
    with pytest.raises(BenchError, match=message):
        read_points((CASES / case).read_text(), "typical", 8, (4.0, 6.0))


@pytest.mark.parametrize("old, new, message", [
    ("k = 6.757287715520e-01", "k = inf", "k is inf"),
    ("k = 6.757287715520e-01", "k = 1e999", "overflows"),
    ("k = 6.757287715520e-01", "k =", "cannot read 'k ='"),
    ("k = 6.757287715520e-01", "k 6.757287715520e-01", "cannot read"),
    ("k = 6.757287715520e-01", "k = 6.757287715520e-01 6.7e-01", "cannot read"),
    ("msg_db = 1.016141052238e+01", "msg_db = 1.016141052238e+01\nmsg_db = 1.016141052238e+01", "msg_db printed twice"),
    ("point_ma = 4.000000000000e+00", "gain_db = 1\npoint_ma = 4.000000000000e+00", "before the first point_ma"),
    ("point_ma = 6.000000000000e+00", "point_ma = 6.000000010000e+00", r"points \[4 6.00000001\] mA, not \[4 6\]"),
    ("freq_ghz = 9.400000000000e+01\ns11_re = -5.03", "freq_ghz = 9.400000010000e+01\ns11_re = -5.03", "at 94.0000001 GHz"),
])
def test_read_points_refuses_an_edited_log(old, new, message):
    with pytest.raises(BenchError, match=message):
        read_points(edited(LOG, old, new), "typical", 8, (4.0, 6.0))


@pytest.mark.parametrize("old, new", [
    ("point_ma = 6.000000000000e+00", "point_ma = 6.000000005000e+00"),
    ("freq_ghz = 9.400000000000e+01\ns11_re = -5.03", "freq_ghz = 9.399999995000e+01\ns11_re = -5.03"),
])
def test_read_points_accepts_a_print_just_inside(old, new):
    assert len(read_points(edited(LOG, old, new), "typical", 8, (4.0, 6.0))) == 2


def test_read_points_refuses_other_points():
    with pytest.raises(BenchError, match=r"the points \[4 6\] mA, not \[4 8\]"):
        read_points(LOG, "typical", 8, (4.0, 8.0))
    with pytest.raises(BenchError, match=r"the points \[4 6\] mA, not \[4\]"):
        read_points(LOG, "typical", 8, (4.0,))
    with pytest.raises(BenchError, match=r"the points \[4 6\] mA, not \[6 4\]"):
        read_points(LOG, "typical", 8, (6.0, 4.0))


@pytest.mark.parametrize("vce, holds", [
    ("1.200999000000e+00", True), ("1.199001000000e+00", True),
    ("1.201001000000e+00", False), ("1.198999000000e+00", False),
])
def test_vce_must_hold_within_a_millivolt(vce, holds):
    log = edited(LOG, "vce_v = 1.199993050807e+00", f"vce_v = {vce}")
    if holds:
        assert read_points(log, "typical", 8, (4.0, 6.0))[0].figures["vce_v"] == float(vce)
    else:
        with pytest.raises(BenchError, match="typical,N8,4mA: Vce .* more than 1 mV off 1.2 V"):
            read_points(log, "typical", 8, (4.0, 6.0))


@pytest.mark.parametrize("ic, holds", [
    ("4.000003900000e+00", True), ("3.999996100000e+00", True),
    ("4.000004100000e+00", False), ("3.999995900000e+00", False),
])
def test_ic_must_hold_the_set_current(ic, holds):
    log = edited(LOG, "ic_ma = 4.000000000000e+00", f"ic_ma = {ic}")
    if holds:
        assert read_points(log, "typical", 8, (4.0, 6.0))[0].figures["ic_ma"] == float(ic)
    else:
        with pytest.raises(BenchError, match="does not hold the set 4 mA"):
            read_points(log, "typical", 8, (4.0, 6.0))


def test_read_prints_passes_over_other_lines():
    text = "Circuit: device_msg typical n8\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\nkx = 3\nk = 0.5\n"
    assert read_prints(text) == [("k", 0.5)]


# RUNS WITHOUT NGSPICE
def recorded_sweeps(monkeypatch):
    calls = []

    def record(out, corner, count, currents):
        calls.append((corner, count, currents))
        return []

    monkeypatch.setattr(device_msg, "run_sweep", record)
    return calls


def test_default_plan(monkeypatch, tmp_path):
    calls = recorded_sweeps(monkeypatch)
    assert device_msg.main(["--out", str(tmp_path)]) == 0
    assert calls == [(corner, count, device_msg.CURRENTS_MA[count])
                     for corner in ("typical", "slow_hot", "fast_cold") for count in (8, 4)]
    assert device_msg.CURRENTS_MA == {8: (4.0, 6.0, 8.0, 10.0, 12.0, 12.8, 14.0, 16.0, 18.8), 4: (2.0, 3.0, 4.0, 5.0, 6.0, 7.0)}


def test_given_currents_apply_to_every_count(monkeypatch, tmp_path):
    calls = recorded_sweeps(monkeypatch)
    assert device_msg.main(["--out", str(tmp_path), "--corner", "fast_cold", "--count", "6", "--count", "2",
                            "--currents", "3", "1.5"]) == 0
    assert calls == [("fast_cold", 6, (3.0, 1.5)), ("fast_cold", 2, (3.0, 1.5))]


def test_a_count_without_default_currents_fails(capsys, tmp_path):
    assert device_msg.main(["--out", str(tmp_path), "--count", "6"]) == 1
    assert "no default currents for N = 6" in capsys.readouterr().err


def test_a_stale_log_is_not_read(monkeypatch, tmp_path):
    folder = tmp_path / "typical_N8"
    folder.mkdir()
    (folder / "ngspice.log").write_text(LOG)
    monkeypatch.setattr(device_msg, "models_folder", lambda: MODELS)
    monkeypatch.setattr(device_msg, "run_ngspice", lambda folder, deck: folder / "sparams.txt")
    with pytest.raises(BenchError, match="left no log"):
        device_msg.run_sweep(tmp_path, "typical", 8, (4.0, 6.0))


def test_a_log_without_points_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(device_msg, "models_folder", lambda: MODELS)
    monkeypatch.setattr(device_msg, "run_ngspice",
                        lambda folder, deck: (folder / "ngspice.log").write_text("Circuit: device_msg\n"))
    with pytest.raises(BenchError, match=r"the points \[\] mA, not \[4 6\]"):
        device_msg.run_sweep(tmp_path, "typical", 8, (4.0, 6.0))


# THE BENCH WITH NGSPICE
def bench(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "ustor_quad.benches.device_msg", *arguments], cwd=ROOT,
                          env=environment or dict(os.environ), capture_output=True, text=True, check=False)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        match = PRINTED.fullmatch(line)
        assert match, line
        name, corner, count, current, value = match.groups()
        assert math.isfinite(float(value)), line
        values.setdefault((corner, int(count), float(current)), {})[name] = float(value)
    return values


def stability(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def check_gains(figures, tolerance_db=0.01):
    s11, s21, s12, s22 = (complex(figures[f"s{port}_re"], figures[f"s{port}_im"]) for port in ("11", "21", "12", "22"))
    msg = 10 * np.log10(abs(s21) / abs(s12))
    k = stability(s11, s21, s12, s22)
    gain = msg + 10 * np.log10(k - np.sqrt(k * k - 1)) if k >= 1 else msg
    h21 = -2 * s21 / ((1 - s11) * (1 + s22) + s12 * s21)
    assert abs(figures["msg_db"] - msg) < tolerance_db
    assert abs(figures["k"] - k) < 1e-6
    assert abs(figures["gain_db"] - gain) < tolerance_db
    assert abs(figures["h21_db"] - 20 * np.log10(abs(h21))) < tolerance_db
    return msg, k


def test_bench_at_one_point_against_numpy(tmp_path):
    done = bench("--corner", "typical", "--count", "8", "--currents", "10", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    values = parse(done.stdout)
    assert list(values) == [("typical", 8, 10.0)]
    figures = values[("typical", 8, 10.0)]
    assert list(figures) == list(device_msg.FIGURES)

    assert figures["ic_ma"] == pytest.approx(10.0, rel=1e-6)
    assert figures["vce_v"] == pytest.approx(1.2, abs=1e-3)
    assert 0.8 < figures["vbe_v"] < 1.0
    msg, k = check_gains(figures)
    assert k < 1 and figures["gain_db"] == figures["msg_db"]
    assert 11.0 < msg < 13.0

    # ngspice's db() of S21/S12 would print twice the MSG
    doubled = dict(figures, msg_db=20 * np.log10(abs(complex(figures["s21_re"], figures["s21_im"]))
                                                 / abs(complex(figures["s12_re"], figures["s12_im"]))))
    with pytest.raises(AssertionError):
        check_gains(doubled)

    deck = (tmp_path / "typical_N8" / "device_msg.sp").read_text()
    assert sum(line.startswith("X") for line in deck.splitlines()) == 8
    assert (tmp_path / "typical_N8" / ".spiceinit").is_file()


def test_mag_where_k_is_at_least_one(tmp_path):
    # a lossy pad is unconditionally stable, so the deck's figure lines must take the MAG branch
    deck = tmp_path / "pad.sp"
    deck.write_text("\n".join([
        "pad", "R1 p1 0 300", "R2 p1 p2 20", "R3 p2 0 150", "C1 p2 0 10f",
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50", "V2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        ".control", "set num_threads=1", "set numdgt=12", *sp_lines(), ".endc", ".end"]) + "\n")
    run_ngspice(tmp_path, deck)
    prints = read_prints((tmp_path / "ngspice.log").read_text())
    figures = dict(prints)
    assert [name for name, _ in prints] == ["freq_ghz", *device_msg.SPARAMETERS, *device_msg.GAINS]
    assert figures["freq_ghz"] == 94.0
    msg, k = check_gains(figures)
    assert k > 1.3
    assert abs(msg) < 1e-9
    assert figures["gain_db"] < -3.0


@pytest.mark.parametrize("corner", ["nokit", "slow_cold"])
def test_bench_refuses_a_wrong_corner(tmp_path, corner):
    done = bench("--corner", corner, "--out", str(tmp_path))
    assert done.returncode == 1
    assert f"unknown corner '{corner}'" in done.stderr
    assert done.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_bench_fails_without_the_kit(tmp_path):
    environment = dict(os.environ)
    environment.pop("PDK_ROOT", None)
    done = bench("--corner", "typical", "--currents", "10", "--out", str(tmp_path / "out"), environment=environment)
    assert done.returncode == 1
    assert "PDK_ROOT is not set" in done.stderr
    assert done.stdout == ""

    done = bench("--corner", "typical", "--currents", "10", "--out", str(tmp_path / "out"),
                 environment=environment | {"PDK_ROOT": str(tmp_path)})
    assert done.returncode == 1
    assert "cornerHBT.lib: no such file" in done.stderr
    assert done.stdout == ""


def test_bench_fails_where_the_op_fails(tmp_path):
    done = bench("--corner", "typical", "--count", "1", "--currents", "200", "--out", str(tmp_path))
    assert done.returncode == 1
    assert "ngspice" in done.stderr
    assert done.stdout == ""
