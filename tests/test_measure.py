"""Tests of the modulator bench figures"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# Import the package from this checkout, as plain pytest does not add the root
sys.path.insert(0, str(ROOT))
from orpine import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 325.52e-9

# Known figures of both cases, from the bit pattern in make_cases.py
TRIANGLE_SUM = 16512
EXPECTED = {
    "error_pct": 100 * 2 * 101 / TRIANGLE_SUM,
    "wake_error_pct": 100 * abs(78 / 256 - 0.5),
    "ready_us": 11.0,
    "idd_ma": 0.7,
    "x1_peak_v": 0.8,
    "q_peak_v": 0.5,
    "x1_cm_err_mv": 30.0,
    "q_cm_err_mv": 45.0,
    "x1_cm_worst_mv": 200.0,
    "q_cm_worst_mv": 300.0,
    "x1_wake_peak_v": 0.35,
    "q_wake_peak_v": 0.42,
}
OVERLOAD_EXPECTED = {
    "error_pct": 100 * 2 * 101 / TRIANGLE_SUM,
    "overload_cycles": 66.0,
    "x1_peak_v": 0.8,
    "q_peak_v": 0.5,
}


def run(folder, bench="mod"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "orpine.measure", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}, done.stderr


def figures_of(folder):
    return measure.measure(measure.read_parameters(folder / "mod.par"), measure.read_record(folder / "mod.dat"))


def overload_figures_of(folder):
    parameters = measure.read_parameters(folder / "overload.par", measure.PARAMETERS["overload"])
    return measure.measure_overload(parameters, measure.read_record(folder / "overload.dat"))


@pytest.fixture
def copy(tmp_path):
    shutil.copy(CASES / "plus_half" / "mod.par", tmp_path)
    shutil.copy(CASES / "plus_half" / "mod.dat", tmp_path)
    return tmp_path


@pytest.fixture
def overload_copy(tmp_path):
    shutil.copy(CASES / "overload" / "overload.par", tmp_path)
    shutil.copy(CASES / "overload" / "overload.dat", tmp_path)
    return tmp_path


def rewrite(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


# Known answers
@pytest.mark.parametrize("case", ["plus_half", "minus_half"])
def test_known_figures(case):
    found = figures_of(CASES / case)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def test_command_prints_figures():
    code, figures, _ = run(CASES / "plus_half")
    assert code == 0
    assert figures == pytest.approx(EXPECTED, rel=1e-5)


def test_overload_figures():
    found = overload_figures_of(CASES / "overload")
    for name, value in OVERLOAD_EXPECTED.items():
        assert found[name] == pytest.approx(value, rel=1e-9, abs=1e-12), name


def test_overload_command_prints_figures():
    code, figures, _ = run(CASES / "overload", "overload")
    assert code == 0
    assert figures == pytest.approx(OVERLOAD_EXPECTED, rel=1e-5)


def test_overload_reads_bits_after_the_step(overload_copy):
    # A step one cycle later shifts the window by one bit and drops one held cycle
    rewrite(overload_copy / "overload.par", lambda lines: [
        f"t_step_us = {float(line.split('=')[1]) + PERIOD * 1e6:.6f}" if line.startswith("t_step_us") else line
        for line in lines])
    found = overload_figures_of(overload_copy)
    assert found["overload_cycles"] == 67
    assert found["error_pct"] != pytest.approx(OVERLOAD_EXPECTED["error_pct"], rel=1e-3)


def test_common_mode_error_is_taken_at_ready(copy):
    # Move READY 2 us later, where the synthetic common modes are -0.2 and +0.3 V off
    record = measure.read_record(copy / "mod.dat")
    late = record["time"] > 12.0e-6 + 1e-6
    assert measure.common_mode_error(record, "v(xdut.x1p)", "v(xdut.x1n)", 12.0e-6) == pytest.approx(0.030)
    assert measure.common_mode_error(record, "v(xdut.qp)", "v(xdut.qn)", 12.0e-6) == pytest.approx(0.045)
    assert measure.common_mode_error(record, "v(xdut.x1p)", "v(xdut.x1n)", 14.0e-6) == pytest.approx(0.2)
    assert measure.common_mode_error(record, "v(xdut.qp)", "v(xdut.qn)", 14.0e-6) == pytest.approx(0.3)
    assert np.any(late)


def test_common_mode_error_follows_vcmo(copy):
    record = measure.read_record(copy / "mod.dat")
    record["v(xdut.vcmo)"] = record["v(xdut.vcmo)"] + 0.1
    assert measure.common_mode_error(record, "v(xdut.x1p)", "v(xdut.x1n)", 12.0e-6) == pytest.approx(0.070)
    assert measure.common_mode_error(record, "v(xdut.qp)", "v(xdut.qn)", 12.0e-6) == pytest.approx(0.145)


def test_sign_of_input_matters(copy):
    rewrite(copy / "mod.par", lambda lines: [line.replace("0.5", "-0.5") if line.startswith("vin") else line for line in lines])
    found = figures_of(copy)
    assert found["error_pct"] == pytest.approx(100 * (1 - 202 / TRIANGLE_SUM), rel=1e-9)
    assert found["wake_error_pct"] == pytest.approx(100 * (78 / 256 + 0.5), rel=1e-9)


def test_falling_edges_read_other_bits():
    record = measure.read_record(CASES / "plus_half" / "mod.dat")
    time, threshold = record["time"], 0.6
    t_ready = measure.crossings(time, record["v(ready)"], threshold)[0]
    means = {}
    for rising in (True, False):
        edges = measure.crossings(time, record["v(clk)"], threshold, rising)
        edges = edges[edges > t_ready][:measure.BITS]
        bits = measure.bits_at(time, record["v(bs)"], edges, threshold, 1.2)
        means[rising] = measure.triangular_mean(bits[32:]), measure.rectangular_mean(bits[:256])
    assert means[True] == pytest.approx((0.5 - 202 / TRIANGLE_SUM, 78 / 256), rel=1e-12)
    assert means[False] == pytest.approx((0.5 - 204 / TRIANGLE_SUM, 80 / 256), rel=1e-12)


# Small functions
def test_triangular_weights():
    impulse = np.eye(256)
    weights = [measure.triangular_mean(impulse[k]) * TRIANGLE_SUM for k in (0, 1, 127, 128, 254, 255)]
    assert weights == pytest.approx([1, 2, 128, 128, 2, 1])


def test_time_mean_weights_by_time():
    assert measure.time_mean(np.array([0.0, 1.0, 4.0]), np.array([1.0, 1.0, 4.0])) == pytest.approx(2.125)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.4, 1.2, 1.2, 0.0])
    assert measure.crossings(time, signal, 0.6) == pytest.approx([1.25])
    assert measure.crossings(time, signal, 0.6, rising=False) == pytest.approx([3.5])


@pytest.mark.parametrize("values, expected", [([0.3, -0.7], 0.7), ([0.7, -0.3], 0.7)])
def test_peak_takes_either_sign(values, expected):
    assert measure.peak(np.array(values)) == expected


# Records that must fail
def expect_failure(folder, message):
    code, figures, error = run(folder)
    assert code != 0
    assert not figures
    assert re.search(message, error)


@pytest.mark.parametrize("name", ["mod.par", "mod.dat"])
def test_missing_file(copy, name):
    (copy / name).unlink()
    expect_failure(copy, "missing")


def test_truncated_record(copy):
    last_edge = 12.0e-6 - 0.4e-9 + 288 * PERIOD
    rewrite(copy / "mod.dat", lambda lines: [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < last_edge])
    expect_failure(copy, "short of 288")


def test_cut_last_line(copy):
    rewrite(copy / "mod.dat", lambda lines: lines[:-1] + [lines[-1][:20]])
    expect_failure(copy, "values, not 13")


@pytest.mark.parametrize("word", ["0.6x", "nan", "inf"])
def test_garbled_value(copy, word):
    rewrite(copy / "mod.dat", lambda lines: lines[:500] + [re.sub(r"\S+$", word, lines[500])] + lines[501:])
    expect_failure(copy, "line 501")


def test_wrong_header(copy):
    rewrite(copy / "mod.dat", lambda lines: [lines[0].replace("v(bs)", "v(bs_d)")] + lines[1:])
    expect_failure(copy, "columns")


def test_missing_common_mode_column(copy):
    rewrite(copy / "mod.dat", lambda lines: [" ".join(line.split()[:-1]) for line in lines])
    expect_failure(copy, "columns")


def test_overload_held_too_short(overload_copy):
    rewrite(overload_copy / "overload.par", lambda lines: [
        f"t_step_us = {12.0 + 60 * PERIOD * 1e6:.6f}" if line.startswith("t_step_us") else line for line in lines])
    code, figures, error = run(overload_copy, "overload")
    assert code != 0 and not figures
    assert "short of 64" in error


def test_overload_step_before_ready(overload_copy):
    rewrite(overload_copy / "overload.par", lambda lines: [
        "t_step_us = 5.0" if line.startswith("t_step_us") else line for line in lines])
    code, figures, error = run(overload_copy, "overload")
    assert code != 0 and not figures
    assert "before READY" in error


@pytest.mark.parametrize("name", ["overload.par", "overload.dat"])
def test_overload_missing_file(overload_copy, name):
    (overload_copy / name).unlink()
    code, figures, error = run(overload_copy, "overload")
    assert code != 0 and not figures
    assert "missing" in error


def test_overload_missing_step(overload_copy):
    rewrite(overload_copy / "overload.par", lambda lines: [line for line in lines if not line.startswith("t_step_us")])
    code, figures, error = run(overload_copy, "overload")
    assert code != 0 and not figures
    assert "lacks t_step_us" in error


def test_unknown_bench(copy):
    code, figures, error = run(copy, "nobench")
    assert code != 0 and not figures
    assert "usage" in error


def test_missing_parameter(copy):
    rewrite(copy / "mod.par", lambda lines: [line for line in lines if not line.startswith("t_pd_us")])
    expect_failure(copy, "lacks t_pd_us")


def test_garbled_parameter(copy):
    rewrite(copy / "mod.par", lambda lines: [line.replace("1.0", "1,0") for line in lines])
    expect_failure(copy, "not a number")
