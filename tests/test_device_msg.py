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


# EXTRACTED ARRAY
ARRAY = "emitter_array_2"
ARRAY_NETLIST = (CASES / "array_extracted.spice").read_text()
ARRAY_SIDECAR = (CASES / "array_extracted.lk").read_text()
ARRAY_LOG = (CASES / "array_log.txt").read_text()
ARRAY_SUBCKT = ".subckt emitter_array_2 c b bias vss"


def fixture_array(netlist=ARRAY_NETLIST, sidecar=ARRAY_SIDECAR):
    return device_msg.load_array(ARRAY, netlist, sidecar)


def test_load_array_finds_transistors_and_feeds():
    array = fixture_array()
    assert array.ports == ("c", "b", "bias", "vss")
    assert array.transistors == ("xq1", "xq2")
    assert array.count == 2
    assert array.feeds["c__3"] == array.feeds["c__1"] == array.feeds["rc_2_l"] == "c"
    assert array.feeds["b__3"] == array.feeds["b__4"] == array.feeds["rb_head_l"] == "b"
    assert array.feeds["e__1"] == array.feeds["re_2_l"] == "vss"
    assert "bias" not in array.feeds.values()
    assert "Lb_head rb_head_l b__3 1.2e-11" in array.text.splitlines()
    assert "K2 Le_1 Le_2 0.35" in array.text.splitlines()


@pytest.mark.parametrize("count, currents", [
    (8, (12.8, 16.0, 18.8)), (4, (6.4, 8.0, 9.4)), (2, (3.2, 4.0, 4.7)), (6, (9.6, 12.0, 14.1))])
def test_array_default_currents_scale_with_the_count(count, currents):
    array = device_msg.Array("cell", "", device_msg.ARRAY_PORTS, tuple(f"xq{n}" for n in range(count)), {})
    assert array.default_currents() == currents


def drop_line(text, line):
    assert text.count(line + "\n") == 1, line
    return text.replace(line + "\n", "")


@pytest.mark.parametrize("netlist, sidecar, message", [
    (ARRAY_NETLIST, drop_line(ARRAY_SIDECAR, "L Rb_head 1.2e-11"), "no L line in the sidecar: rb_head"),
    (ARRAY_NETLIST, ARRAY_SIDECAR + "L Rghost 1e-12\n", "name no resistor .*: rghost"),
    (ARRAY_NETLIST, "", "holds no L line"),
    (ARRAY_NETLIST, ARRAY_SIDECAR.replace("L Rc_1 4.4e-12", "L Rc_1 4.4e-1x"), "cannot read the number"),
    (drop_line(ARRAY_NETLIST, ".ends emitter_array_2"), ARRAY_SIDECAR, "has no .ends"),
    ("+ tc1=0.0032\n" + ARRAY_NETLIST, ARRAY_SIDECAR, "continuation with no card"),
    (ARRAY_NETLIST.replace("Rb_2 b__4 b__2 0.93", "+ Rb_2 b__4 b__2 0.93"), ARRAY_SIDECAR, "name no resistor .*: rb_2"),
    (ARRAY_NETLIST.replace("Rc_2 c__3 c__2 0.71 tc1=0.0032", "Rc_2 c__3"), ARRAY_SIDECAR, "resistor Rc_2: cannot read"),
    (ARRAY_NETLIST.replace("XQ2 c__2 b__2 e__2 vss npn13G2", "XQ2 c__2 b__2 e__2 npn13G2"), ARRAY_SIDECAR,
     "XQ2: npn13G2 takes the nodes c b e bn"),
    (ARRAY_NETLIST.replace(" npn13G2 Nx=1", " npn13G3 Nx=1"), ARRAY_SIDECAR, "holds no npn13G2"),
    (ARRAY_NETLIST.replace(ARRAY_SUBCKT, ".subckt emitter_array_2 c b vss"), ARRAY_SIDECAR, r"lacks the port\(s\) bias"),
    (ARRAY_NETLIST.replace(ARRAY_SUBCKT, ARRAY_SUBCKT + " sub"), ARRAY_SIDECAR, "drives exactly c b bias vss"),
    (ARRAY_NETLIST.replace("Rb_head b__4 b__3", "Rb_head b__4 c__3"), ARRAY_SIDECAR, "ports c and b are joined"),
    (ARRAY_NETLIST.replace("Re_2 e__2 vss", "Re_2 c__2 vss"), ARRAY_SIDECAR, "ports c and vss are joined"),
    ("garbage\n", ARRAY_SIDECAR, "no .subckt emitter_array_2"),
])
def test_load_array_refuses(netlist, sidecar, message):
    with pytest.raises(BenchError, match=message):
        fixture_array(netlist, sidecar)


def test_read_array_needs_both_files(tmp_path):
    (tmp_path / "cell.spice").write_text(ARRAY_NETLIST)
    (tmp_path / "cell.lk").write_text(ARRAY_SIDECAR)
    assert device_msg.read_array(ARRAY, tmp_path / "cell.spice", tmp_path / "cell.lk").count == 2
    with pytest.raises(BenchError, match="cell.lk: no such file"):
        device_msg.read_array(ARRAY, tmp_path / "cell.spice", tmp_path / "missing" / "cell.lk")
    with pytest.raises(BenchError, match="other.spice: no such file"):
        device_msg.read_array(ARRAY, tmp_path / "other.spice", tmp_path / "cell.lk")


def nodesets(deck):
    return [word for line in deck.splitlines() if line.startswith(".nodeset") for word in line.split()[1:]]


def test_array_deck_with_the_servo():
    lines = device_msg.array_deck_text("slow_hot", fixture_array(), (3.2, 4.0), MODELS).splitlines()
    assert lines[:4] == ["device_msg slow_hot emitter_array_2", f".lib {MODELS / 'cornerHBT.lib'} hbt_wcs",
                         f".lib {MODELS / 'cornerRES.lib'} res_wcs", ".temp 85"]
    for line in ("Xdut c b bias 0 emitter_array_2", "Ibias 0 feed dc 3.2m", "Lc feed sense 1", "Vsense sense c 0",
                 "Cc c p2 1", "Esense buffered 0 c 0 1", "Rsense buffered held 1", "Csense held 0 1",
                 "Eb drive 0 vol='0.85+1000*(v(held)-1.2)'", "Vbsense drive bias 0", "Cb b p1 1",
                 "foreach ma 3.2 4.0", "  alter ibias dc = $ma / 1000", "  let vbias_v = v(bias)",
                 "  let ib_ua = i(vbsense)*1e6", "  print ic_ma vce_v vbe_v vbias_v ib_ua"):
        assert line in lines, line
    assert not any(line.startswith(("Lb ", "Vcc", "Vb ")) for line in lines)
    starts = nodesets("\n".join(lines))
    assert starts[:5] == ["v(c)=1.2", "v(b)=0.9", "v(bias)=0.9", "v(buffered)=1.2", "v(held)=1.2"]
    assert {"v(xdut.c__3)=1.2", "v(xdut.rc_1_l)=1.2", "v(xdut.b__3)=0.9", "v(xdut.rb_head_l)=0.9",
            "v(xdut.xq1.t)=10", "v(xdut.xq2.t)=10"} <= set(starts)
    assert not [start for start in starts if "e__" in start or "re_" in start]
    assert all(len(line.split()) <= 1 + device_msg.NODESET_LINE for line in lines if line.startswith(".nodeset"))


def test_array_deck_at_a_bias_voltage():
    lines = device_msg.array_deck("title", ["* models"], fixture_array(), bias_volts=0.92).splitlines()
    assert lines[:2] == ["title", "* models"]
    for line in ("Vcc feed 0 dc 1.2", "Lc feed sense 1", "Vsense sense c 0", "Vb drive 0 dc 0.92",
                 "Vbsense drive bias 0", "op", "print ic_ma vce_v vbe_v vbias_v ib_ua"):
        assert line in lines, line
    assert not any(line.startswith(("Eb", "Esense", "Ibias", "foreach", "alter")) for line in lines)
    assert nodesets("\n".join(lines))[:4] == ["v(c)=1.2", "v(b)=0.92", "v(bias)=0.92", "v(xdut.rc_feed_l)=1.2"]


def test_array_deck_follows_the_port_order():
    netlist = ARRAY_NETLIST.replace(ARRAY_SUBCKT, ".subckt emitter_array_2 vss bias b c")
    deck = device_msg.array_deck("title", [], fixture_array(netlist), currents_ma=(4.0,))
    assert "Xdut 0 bias b c emitter_array_2" in deck.splitlines()


@pytest.mark.parametrize("currents, volts, message", [
    ((4.0,), 0.9, "either collector currents or a bias voltage"),
    (None, None, "either collector currents or a bias voltage"),
    ((), None, "no collector current"),
    (None, 0.0, "not a positive number"),
    (None, -0.9, "not a positive number"),
    (None, math.nan, "not a positive number"),
])
def test_array_deck_refuses(currents, volts, message):
    with pytest.raises(BenchError, match=message):
        device_msg.array_deck("title", [], fixture_array(), currents_ma=currents, bias_volts=volts)


def test_read_array_points_of_a_case_log():
    [point] = read_points(ARRAY_LOG, "typical", 2, (4.0,), ARRAY)
    assert point.label == "typical,emitter_array_2,4mA"
    assert list(point.figures) == list(device_msg.ARRAY_FIGURES)
    assert point.figures["vbias_v"] == 0.933361001511
    assert point.figures["ib_ua"] == 8.835370373106
    assert point.figures["gain_db"] == 11.03565477908


@pytest.mark.parametrize("old, new, message", [
    ("vbias_v = 9.333610015110e-01\n", "", r"typical,emitter_array_2,4mA: no vbias_v"),
    ("ib_ua = 8.835370373106e+00\n", "", r"no ib_ua"),
    ("point_ma = 4.000000000000e+00", "point_ma = 4.1", r"typical emitter_array_2: the log holds the points \[4.1\]"),
    ("ic_ma = 4.000000000000e+00", "ic_ma = 4.1", "does not hold the set 4 mA"),
    ("vbias_v = 9.333610015110e-01", "vbias_v = 9.3336100.5110e-01", "cannot read the number"),
])
def test_read_array_points_refuses(old, new, message):
    with pytest.raises(BenchError, match=message):
        read_points(edited(ARRAY_LOG, old, new), "typical", 2, (4.0,), ARRAY)


@pytest.mark.parametrize("ib, holds", [
    ("1.0e-12", True), ("0.0", False), ("-1.0e-12", False), ("3.99999e+03", True), ("4.0e+03", False)])
def test_base_current_must_lie_between_zero_and_ic(ib, holds):
    log = edited(ARRAY_LOG, "ib_ua = 8.835370373106e+00", f"ib_ua = {ib}")
    if holds:
        assert read_points(log, "typical", 2, (4.0,), ARRAY)[0].figures["ib_ua"] == float(ib)
    else:
        with pytest.raises(BenchError, match="base current .* is not between 0 and Ic"):
            read_points(log, "typical", 2, (4.0,), ARRAY)


def test_a_run_without_bare_counts_or_arrays_fails(tmp_path):
    with pytest.raises(BenchError, match="nothing to run"):
        device_msg.run(tmp_path, ("typical",), (), None, ())


def test_a_bare_read_keeps_the_bare_figures():
    assert list(read_points(LOG, "typical", 8, (4.0, 6.0))[0].figures) == list(device_msg.FIGURES)


def recorded_array_sweeps(monkeypatch):
    calls = []

    def record(out, corner, array, currents):
        calls.append((corner, array.cell, currents))
        return []

    monkeypatch.setattr(device_msg, "run_array_sweep", record)
    return calls


def array_files(tmp_path, cell=ARRAY):
    (tmp_path / f"{cell}.spice").write_text(ARRAY_NETLIST.replace(ARRAY, cell))
    (tmp_path / f"{cell}.lk").write_text(ARRAY_SIDECAR)
    return ["--netlist", str(tmp_path / f"{cell}.spice"), "--sidecar", str(tmp_path / f"{cell}.lk")]


def test_array_plan(monkeypatch, tmp_path):
    bare = recorded_sweeps(monkeypatch)
    arrays = recorded_array_sweeps(monkeypatch)
    assert device_msg.main(["--out", str(tmp_path), "--array", ARRAY, *array_files(tmp_path)]) == 0
    assert bare == []
    assert arrays == [(corner, ARRAY, (3.2, 4.0, 4.7)) for corner in ("typical", "slow_hot", "fast_cold")]


def test_a_count_with_an_array_runs_both(monkeypatch, tmp_path):
    bare = recorded_sweeps(monkeypatch)
    arrays = recorded_array_sweeps(monkeypatch)
    assert device_msg.main(["--out", str(tmp_path), "--corner", "slow_hot", "--count", "2", "--currents", "4",
                            "--array", ARRAY, *array_files(tmp_path)]) == 0
    assert bare == [("slow_hot", 2, (4.0,))]
    assert arrays == [("slow_hot", ARRAY, (4.0,))]


def test_arrays_default_to_the_pex_folder(monkeypatch, tmp_path):
    arrays = recorded_array_sweeps(monkeypatch)
    pex = tmp_path / "pex"
    pex.mkdir()
    array_files(pex, "emitter_array_8")
    array_files(pex, "emitter_array_4")
    monkeypatch.setattr(device_msg, "PEX", pex)
    assert device_msg.main(["--out", str(tmp_path), "--corner", "typical", "--array", "emitter_array_8",
                            "--array", "emitter_array_4"]) == 0
    assert arrays == [("typical", "emitter_array_8", (3.2, 4.0, 4.7)), ("typical", "emitter_array_4", (3.2, 4.0, 4.7))]


@pytest.mark.parametrize("arguments, message", [
    (["--netlist", "x.spice"], "need exactly one --array"),
    (["--array", ARRAY, "--array", "other", "--sidecar", "x.lk"], "need exactly one --array"),
    (["--array", ARRAY, "--array", ARRAY], "repeats a cell"),
    (["--array", ARRAY, "--netlist", "missing.spice", "--sidecar", "missing.lk"], "missing.spice: no such file"),
])
def test_array_options_refused(monkeypatch, capsys, tmp_path, arguments, message):
    calls = recorded_array_sweeps(monkeypatch)
    monkeypatch.chdir(tmp_path)
    assert device_msg.main(["--out", str(tmp_path), *arguments]) == 1
    out, err = capsys.readouterr()
    assert message in err
    assert out == "" and calls == []


def test_array_bench_with_ngspice(tmp_path):
    done = bench("--corner", "typical", "--currents", "4", "--array", ARRAY, "--netlist",
                 str(CASES / "array_extracted.spice"), "--sidecar", str(CASES / "array_extracted.lk"),
                 "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    values = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"([a-z0-9_]+)\[typical,emitter_array_2,4mA\] = (\S+)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    assert list(values) == list(device_msg.ARRAY_FIGURES)
    assert all(math.isfinite(value) for value in values.values())

    assert values["ic_ma"] == pytest.approx(4.0, rel=1e-6)
    assert values["vce_v"] == pytest.approx(1.2, abs=1e-3)
    assert 0 < values["ib_ua"] < 100
    assert values["vbias_v"] > values["vbe_v"] > 0.8
    check_gains(values)
    deck = (tmp_path / "typical_emitter_array_2" / "device_msg.sp").read_text()
    assert "Xdut c b bias 0 emitter_array_2" in deck.splitlines()
