"""Readers of scripts/plots.py: known answers, and a missing or garbled input stops them."""
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CURRENTS = (10e-12, 20e-12, 50e-12, 100e-12, 200e-12, 500e-12, 1e-9, 2e-9, 5e-9, 10e-9)

VALUES = """row,where,value,unit,netlist
gain_p1n,tt,0.102,%,schematic
gain_p1n,ss_cold,0.0181,%,schematic
gain_p1n,ff_hot,0.0599,%,extracted
gain_pn_mismatch,tt,-0.0086,%,schematic
offset,tt sample 1,0.0503,pA,schematic
"""

NOISE = """c_in_pf = 21.801
r1g_fa = 52.56
az_fa = 240.48
irms_fa = 316.02
"""


def readings_text(skip=None):
    lines = ["applied_a,read_a,error_pct"]
    for sign in (1, -1):
        for current in CURRENTS:
            applied = sign * current
            if applied != skip:
                lines.append(f"{applied:.6e},{applied * 1.001:.6e},0.1000")
    return "\n".join(lines) + "\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# values.csv

def test_values_known_answer(tmp_path):
    path = write(tmp_path, "values.csv", VALUES)
    values, netlists = plots.read_values(path, ["gain_p1n"], ["tt", "ss_cold", "ff_hot"])
    assert values == {"gain_p1n": {"tt": 0.102, "ss_cold": 0.0181, "ff_hot": 0.0599}}
    assert netlists == {"schematic", "extracted"}


def test_values_missing_file(tmp_path):
    with pytest.raises(plots.InputError, match="values.csv"):
        plots.read_values(tmp_path / "values.csv", ["gain_p1n"], ["tt"])


def test_values_missing_row(tmp_path):
    path = write(tmp_path, "values.csv", VALUES)
    with pytest.raises(plots.InputError, match="values.csv: no value of gain_n1n at tt"):
        plots.read_values(path, ["gain_n1n"], ["tt"])


def test_values_missing_corner(tmp_path):
    path = write(tmp_path, "values.csv", VALUES)
    with pytest.raises(plots.InputError, match="no value of gain_pn_mismatch at ss_cold"):
        plots.read_values(path, ["gain_pn_mismatch"], ["tt", "ss_cold"])


def test_values_garbled_value(tmp_path):
    path = write(tmp_path, "values.csv", VALUES.replace("0.0181", "0.01x1"))
    with pytest.raises(plots.InputError, match="values.csv:3"):
        plots.read_values(path, ["gain_p1n"], ["tt"])


def test_values_short_line(tmp_path):
    path = write(tmp_path, "values.csv", VALUES + "gain_n1n,tt,0.1\n")
    with pytest.raises(plots.InputError, match="values.csv:7"):
        plots.read_values(path, ["gain_p1n"], ["tt"])


def test_values_wrong_unit(tmp_path):
    path = write(tmp_path, "values.csv", VALUES.replace("0.102,%", "0.102,pA"))
    with pytest.raises(plots.InputError, match="expected '%'"):
        plots.read_values(path, ["gain_p1n"], ["tt"])


# model_readings.csv

def test_readings_known_answer(tmp_path):
    path = write(tmp_path, "model_readings.csv", readings_text())
    readings = plots.read_model_readings(path)
    assert len(readings) == 20
    assert readings[0] == (1e-11, 1.001e-11, 0.1)
    assert readings[10] == (-1e-11, -1.001e-11, 0.1)


def test_readings_missing_file(tmp_path):
    with pytest.raises(plots.InputError, match="model_readings.csv"):
        plots.read_model_readings(tmp_path / "model_readings.csv")


def test_readings_missing_line(tmp_path):
    path = write(tmp_path, "model_readings.csv", readings_text(skip=-5e-9))
    with pytest.raises(plots.InputError, match="10 positive and 9 negative"):
        plots.read_model_readings(path)


def test_readings_garbled_value(tmp_path):
    text = readings_text().replace("1.000000e-10,", "1.0000OOe-10,")
    path = write(tmp_path, "model_readings.csv", text)
    with pytest.raises(plots.InputError, match="model_readings.csv:5"):
        plots.read_model_readings(path)


def test_readings_wrong_sign(tmp_path):
    text = readings_text().replace("-1.000000e-09,-1.001000e-09", "-1.000000e-09,1.001000e-09")
    path = write(tmp_path, "model_readings.csv", text)
    with pytest.raises(plots.InputError, match="model_readings.csv:18: .* wrong sign"):
        plots.read_model_readings(path)


def test_readings_wrong_header(tmp_path):
    path = write(tmp_path, "model_readings.csv", readings_text().replace("error_pct", "err"))
    with pytest.raises(plots.InputError, match="header"):
        plots.read_model_readings(path)


# noise command.log

def test_noise_known_answer(tmp_path):
    path = write(tmp_path, "command.log", NOISE)
    assert plots.read_noise_terms(path, ["az_fa", "irms_fa"]) == {"az_fa": 240.48, "irms_fa": 316.02}


def test_noise_missing_file(tmp_path):
    with pytest.raises(plots.InputError, match="command.log"):
        plots.read_noise_terms(tmp_path / "command.log", ["irms_fa"])


def test_noise_missing_name(tmp_path):
    path = write(tmp_path, "command.log", NOISE)
    with pytest.raises(plots.InputError, match="command.log: no ramp_fa"):
        plots.read_noise_terms(path, ["ramp_fa", "irms_fa"])


def test_noise_garbled_value(tmp_path):
    path = write(tmp_path, "command.log", NOISE.replace("52.56", "52,56"))
    with pytest.raises(plots.InputError, match="command.log:2"):
        plots.read_noise_terms(path, ["r1g_fa"])


def test_noise_failure_message(tmp_path):
    path = write(tmp_path, "command.log", "noise bench: ngspice failed on noise_az\n")
    with pytest.raises(plots.InputError, match="command.log:1"):
        plots.read_noise_terms(path, ["irms_fa"])


# command line

def test_incomplete_run_exits_with_the_file(tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    values = "row,where,value,unit,netlist\n" + "".join(
        f"{row},{corner},0.1,%,schematic\n"
        for row in plots.GAIN_ROWS + (plots.MISMATCH_ROW,) for corner in plots.CORNERS)
    write(run / "spec", "values.csv", values)
    for corner in plots.CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        write(run / "spec" / "model" / corner, "model_readings.csv", readings_text())
    out = tmp_path / "plots"

    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"),
                           "--run", str(run), "--out", str(out)], capture_output=True, text=True)
    assert done.returncode != 0
    assert str(run / "spec" / "noise" / "tt" / "command.log") in done.stderr
    assert not out.exists()


# the commit named in the footers
def test_commit_known_answer(tmp_path):
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    (tmp_path / "f").write_text("x\n")
    env = ["-c", "user.name=t", "-c", "user.email=t@t"]
    subprocess.run(["git", "-C", str(tmp_path), "add", "f"], check=True)
    subprocess.run(["git", *env, "-C", str(tmp_path), "commit", "-qm", "x"], check=True)
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    run = tmp_path / "build" / "signoff" / "litint"
    run.mkdir(parents=True)
    assert plots.commit_of(run) == head


def test_commit_outside_a_repository(tmp_path):
    with pytest.raises(plots.InputError, match="no commit"):
        plots.commit_of(tmp_path)
