"""Tests of the loop-gain margins"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

sys.path.insert(0, str(ROOT))
from orpine import loop  # noqa: E402

CROSSOVER = 40e6
FREQUENCY = np.logspace(3, 10, 141)          # the benches' ac dec 20 1k 10g


def poles_for(margin_deg):
    # One pole far below the crossover, the rest sharing the remaining phase
    lag = 180 - margin_deg - math.degrees(math.atan(1e3))
    count = 1 if lag < 80 else 2
    return [CROSSOVER / 1e3] + [CROSSOVER / math.tan(math.radians(lag / count))] * count


def return_ratio(margin_deg, frequency=FREQUENCY):
    poles = poles_for(margin_deg)
    dc = math.prod(math.hypot(1, CROSSOVER / pole) for pole in poles)
    s = 1j * frequency
    return dc / np.prod([1 + s / pole for pole in poles], axis=0)


def probes(mode, gain, frequency=FREQUENCY):
    # Amplifier of output impedance Zo into a load Zl: Tv = a + b, Ti = (a + 1)/b
    load = 1 / (1 / 1e6 + 2j * math.pi * frequency * 5e-12)
    output = 10e6 + 0 * frequency
    a = gain * (output + load) / load
    b = output / load
    tv, ti = a + b, (a + 1) / b
    x = 0.3 + 0.1j
    into_amplifier = ti / (1 + ti)
    sign = -1 if mode == "dm" else 1
    voltages = {"frequency": frequency, "op": -tv * x, "on": sign * -tv * x, "xp": x + 0 * frequency,
                "xn": sign * x + 0 * frequency}
    currents = {"frequency": frequency, "ip": into_amplifier, "in": sign * into_amplifier}
    return voltages, currents


def write(folder, mode, gain):
    voltages, currents = probes(mode, gain)
    for suffix, columns, table in (("v", loop.VOLTAGES, voltages), ("i", loop.CURRENTS, currents)):
        lines = [" ".join(columns)]
        for k in range(len(FREQUENCY)):
            values = [table["frequency"][k]]
            for name in columns[1::2]:
                value = complex(table[name[:-3]][k])
                values += [value.real, value.imag]
            lines.append(" ".join(f"{value:.9e}" for value in values))
        (folder / f"loop_{mode}_{suffix}.dat").write_text("\n".join(lines) + "\n")


def run(folder, *modes):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "orpine.loop", *modes], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


# Known margins, both loops
@pytest.mark.parametrize("mode", ["dm", "cm"])
@pytest.mark.parametrize("margin_deg", [60.0, -15.0, 20.0])
def test_known_margin(tmp_path, mode, margin_deg):
    write(tmp_path, mode, return_ratio(margin_deg))
    code, figures, _ = run(tmp_path, mode)
    prefix = loop.MODES[mode]
    assert code == 0
    assert figures[f"{prefix}pm_deg"] == pytest.approx(margin_deg, abs=0.3)
    assert figures[f"{prefix}ugf_mhz"] == pytest.approx(CROSSOVER / 1e6, rel=0.01)


def test_negative_margin_fails_the_row(tmp_path):
    write(tmp_path, "dm", return_ratio(-15.0))
    write(tmp_path, "cm", return_ratio(-15.0))
    code, figures, _ = run(tmp_path, "dm", "cm")
    assert code == 0
    assert figures["pm_deg"] < 55 and figures["cm_pm_deg"] < 55
    assert figures["pm_deg"] == pytest.approx(-15.0, abs=0.3)


def test_both_loops_in_one_run(tmp_path):
    write(tmp_path, "dm", return_ratio(60.0))
    write(tmp_path, "cm", return_ratio(20.0))
    code, figures, _ = run(tmp_path, "dm", "cm")
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.3)
    assert figures["cm_pm_deg"] == pytest.approx(20.0, abs=0.3)


def test_phase_a_turn_away_reads_the_same():
    gain = return_ratio(60.0)
    for turns in (-1, 1, 2):
        _, _, margin = loop.margin(FREQUENCY, gain * np.exp(2j * math.pi * turns + 0j))
        assert margin == pytest.approx(60.0, abs=0.3)
    _, phase, margin = loop.margin(FREQUENCY, return_ratio(-15.0))
    assert phase == pytest.approx(-195.0, abs=0.3)
    assert margin == pytest.approx(-15.0, abs=0.3)


def test_positive_feedback_reads_unstable():
    _, _, margin = loop.margin(FREQUENCY, -return_ratio(60.0))
    assert margin == pytest.approx(-120.0, abs=0.3)



# Check that a phase falling past a whole turn before the crossover reads unstable
def test_phase_past_a_turn_reads_unstable():
    s = 1j * FREQUENCY
    gain = 1e4 / ((1 + s / 1e3) * (1 + s / 2e4) ** 4)
    crossover, phase, margin = loop.margin(FREQUENCY, gain)
    assert crossover == pytest.approx(67e3, rel=0.02)
    assert phase == pytest.approx(-382.5, abs=0.5)
    assert margin == pytest.approx(-202.5, abs=0.5)

# Inputs that must fail
def test_missing_file_fails(tmp_path):
    write(tmp_path, "dm", return_ratio(60.0))
    (tmp_path / "loop_dm_i.dat").unlink()
    code, figures, error = run(tmp_path, "dm")
    assert code != 0 and not figures and "missing" in error


def test_garbled_value_fails(tmp_path):
    write(tmp_path, "dm", return_ratio(60.0))
    path = tmp_path / "loop_dm_v.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(tmp_path, "dm")
    assert code != 0 and not figures and "not all numbers" in error


def test_truncated_record_fails(tmp_path):
    write(tmp_path, "dm", return_ratio(60.0))
    path = tmp_path / "loop_dm_i.dat"
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    code, figures, error = run(tmp_path, "dm")
    assert code != 0 and not figures and "different frequencies" in error


def test_wrong_loop_form_fails(tmp_path):
    write(tmp_path, "dm", return_ratio(60.0))
    for suffix in "vi":
        (tmp_path / f"loop_dm_{suffix}.dat").rename(tmp_path / f"loop_cm_{suffix}.dat")
    code, figures, error = run(tmp_path, "cm")
    assert code != 0 and not figures


def test_no_crossover_fails(tmp_path):
    write(tmp_path, "dm", return_ratio(60.0) * 1e-6)
    code, figures, error = run(tmp_path, "dm")
    assert code != 0 and "never above unity" in error


def test_unknown_mode_is_refused(tmp_path):
    code, figures, _ = run(tmp_path, "sideways")
    assert code == 2 and not figures
