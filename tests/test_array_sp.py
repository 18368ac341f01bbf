import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from ustor_quad.benches import array_sp, device_msg
from ustor_quad.benches.hybrid_sp import BenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CELL = "emitter_array_2"
NETLIST = CASES / "array_extracted.spice"
SIDECAR = CASES / "array_extracted.lk"
SETTINGS = ("PDK_ROOT", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER")


def header(folder):
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    path = folder / "header.spice"
    path.write_text("\n".join(["* typical", f".lib {models / 'cornerHBT.lib'} hbt_typ",
                               f".lib {models / 'cornerRES.lib'} res_typ", ".option seed=1", ".temp 27"]) + "\n")
    return path


def bench(folder, *mode, netlist=NETLIST, drop=()):
    """The bench as signoff runs it: from the project root, with the corner's header and its own folder."""
    folder.mkdir()
    environment = dict(os.environ) | {
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header(folder)), "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": "typical", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.2"}
    for name in drop:
        environment.pop(name, None)
    return subprocess.run([sys.executable, "-m", "ustor_quad.benches.array_sp", "--cell", CELL,
                           "--sidecar", str(SIDECAR), *mode],
                          cwd=ROOT, env=environment, capture_output=True, text=True, check=False)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name not in values, line
        values[name] = float(value)
        assert math.isfinite(values[name]), line
    return values


def logged(folder):
    return dict(device_msg.read_prints((folder / "ngspice.log").read_text()))


# BOTH BIAS MODES
def test_current_mode(tmp_path):
    done = bench(tmp_path / "run", "--current", "4")
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    values = printed(done.stdout)
    assert list(values) == list(array_sp.FIGURES)
    assert values["ic_ma"] == pytest.approx(4.0, rel=1e-6)
    assert values["vce_v"] == pytest.approx(1.2, abs=1e-3)
    assert 0.9 < values["vbias_v"] < 1.0

    log = logged(tmp_path / "run")
    assert values["s21_db"] == pytest.approx(20 * math.log10(math.hypot(log["s21_re"], log["s21_im"])), abs=1e-8)
    for name in ("gain_db", "msg_db", "k", "h21_db", "vbias_v"):
        assert values[name] == pytest.approx(log[name], rel=1e-9)
    assert values["k"] < 1 and values["gain_db"] == values["msg_db"]
    deck = (tmp_path / "run" / "array_sp.sp").read_text().splitlines()
    assert deck[:2] == ["array_sp emitter_array_2 typical", f".include {tmp_path / 'run' / 'header.spice'}"]
    assert (tmp_path / "run" / ".spiceinit").is_file()

    # device_msg's array mode at the same corner and current runs the same circuit
    [point] = device_msg.run_array_sweep(tmp_path / "device_msg", "typical",
                                         device_msg.read_array(CELL, NETLIST, SIDECAR), (4.0,))
    for name in ("gain_db", "msg_db", "k", "h21_db", "ic_ma", "vce_v", "vbias_v"):
        assert values[name] == pytest.approx(point.figures[name], rel=1e-9, abs=1e-12), name


def test_bias_volts_mode_agrees_with_the_current_mode(tmp_path):
    servo = printed(bench(tmp_path / "servo", "--current", "4").stdout)
    done = bench(tmp_path / "held", "--bias-volts", f"{servo['vbias_v']:.10g}")
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    values = printed(done.stdout)
    assert list(values) == list(array_sp.FIGURES)
    assert values["vce_v"] == 1.2
    assert values["vbias_v"] == float(f"{servo['vbias_v']:.10g}")
    # the servo leaves Vce 0.08 mV high, so Ic at exactly 1.2 V differs by about 1e-4
    assert values["ic_ma"] == pytest.approx(4.0, rel=1e-3)
    assert values["ic_ma"] != pytest.approx(4.0, rel=1e-6)
    for name in ("gain_db", "msg_db", "h21_db", "s21_db"):
        assert values[name] == pytest.approx(servo[name], abs=1e-3), name
    assert values["k"] == pytest.approx(servo["k"], abs=1e-4)

    lower = printed(bench(tmp_path / "lower", "--bias-volts", "0.9").stdout)
    assert 0 < lower["ic_ma"] < values["ic_ma"]


# FAILURES
@pytest.mark.parametrize("missing", SETTINGS)
def test_a_missing_setting_fails(tmp_path, missing):
    done = bench(tmp_path / "run", "--current", "4", drop=[missing])
    assert done.returncode != 0
    assert missing in done.stderr
    assert done.stdout == ""


def test_a_missing_netlist_fails(tmp_path):
    done = bench(tmp_path / "run", "--current", "4", netlist=tmp_path / "none.spice")
    assert done.returncode != 0
    assert "none.spice: no such file" in done.stderr
    assert done.stdout == ""


def test_a_failed_simulation_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(NETLIST.read_text().replace("Cc0 b__4 c__3 1.7e-15", "Xbad b__4 c__3 nokit_cap w=5u l=5u"))
    done = bench(tmp_path / "run", "--current", "4", netlist=netlist)
    assert done.returncode != 0
    assert "ngspice" in done.stderr
    assert done.stdout == ""


def test_an_op_that_cannot_hold_the_current_fails(tmp_path):
    done = bench(tmp_path / "run", "--current", "2000")
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("mode, code, message", [
    ([], 2, "one of the arguments --current --bias-volts is required"),
    (["--current", "4", "--bias-volts", "0.9"], 2, "not allowed with argument"),
    (["--current", "0"], 1, "not a positive number"),
    (["--current", "nan"], 1, "not a positive number"),
    (["--bias-volts", "-0.9"], 1, "not a positive number"),
])
def test_a_wrong_bias_fails(tmp_path, mode, code, message):
    done = bench(tmp_path / "run", *mode)
    assert done.returncode == code
    assert message in done.stderr
    assert done.stdout == ""


def test_a_stale_log_is_not_read(tmp_path, monkeypatch):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "ngspice.log").write_text((CASES / "array_log.txt").read_text())
    for name, value in (("SIGNOFF_NETLIST", NETLIST), ("SIGNOFF_HEADER", header(folder)), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_CORNER", "typical")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(device_msg, "run_ngspice", lambda where, deck: where / "sparams.txt")
    with pytest.raises(BenchError, match="left no log"):
        array_sp.run(CELL, SIDECAR, current_ma=4.0)


@pytest.mark.parametrize("case, mode, message", [
    ("array_log.txt", {"bias_volts": 0.92}, "point_ma printed, but the bias voltage is fixed"),
    ("array_log_volts.txt", {"current_ma": 4.0}, "ic_ma printed before the first point_ma"),
])
def test_a_log_of_the_other_mode_fails(tmp_path, monkeypatch, case, mode, message):
    folder = tmp_path / "run"
    folder.mkdir()
    for name, value in (("SIGNOFF_NETLIST", NETLIST), ("SIGNOFF_HEADER", header(folder)), ("SIGNOFF_DIR", folder),
                        ("SIGNOFF_CORNER", "typical")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(device_msg, "run_ngspice",
                        lambda where, deck: (where / "ngspice.log").write_text((CASES / case).read_text()))
    with pytest.raises(BenchError, match=message):
        array_sp.run(CELL, SIDECAR, **mode)


def test_read_point_of_a_case_log():
    figures = device_msg.read_point((CASES / "array_log_volts.txt").read_text(), "typical")
    assert list(figures) == list(device_msg.ARRAY_FIGURES)
    assert figures["vbias_v"] == 0.92 and figures["vce_v"] == 1.2
    assert figures["ic_ma"] == 3.467097045766


@pytest.mark.parametrize("old, new, message", [
    ("ib_ua = 7.101321598424e+00\n", "", "no ib_ua"),
    ("k = 6.946066921313e-01\n", "k = 6.946066921313e-01\nk = 6.946066921313e-01\n", "k printed twice"),
    ("vce_v = 1.200000000000e+00", "vce_v = 1.201100000000e+00", "more than 1 mV off"),
    ("ib_ua = 7.101321598424e+00", "ib_ua = -7.101321598424e+00", "not between 0 and Ic"),
    ("freq_ghz = 9.400000000000e+01", "freq_ghz = 9.500000000000e+01", "at 95 GHz"),
    ("s21_re = 1.403482471660e-01", "s21_re = nan", "s21_re is nan"),
])
def test_read_point_refuses(old, new, message):
    text = (CASES / "array_log_volts.txt").read_text()
    assert text.count(old) == 1
    with pytest.raises(BenchError, match=message):
        device_msg.read_point(text.replace(old, new), "typical")
