# Block figure parsing
import math

import numpy as np
import pytest

from orpine import blocks
from orpine.blocks import BlocksError

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
x1_cm = 2.0296937080e+00
gain1_low           =  6.715948e+01
a1_low = 2.2802055584e+03
Note: Simulation executed from .control section
"""

LOOP = """x1_cm = 2.03
q_cm = 2.02
vg1_cm = 1.5
vg2_cm = 1.59
in_cm = 1.5
vcmo = 2.04
x1_diff = 0.2
q_diff = -0.03
vg1_diff = 3e-4
vg2_diff = -1e-5
a1_low = 2000
a2_low = 4000
phase1_low = -0.1
phase2_low = -0.03
corner1_hz = 25000
corner2_hz = 20000
swing1_hi = 1.40
swing1_lo = -1.38
swing2_hi = 1.30
swing2_lo = -1.31
"""

CELL = """.subckt int1 INP INN VGP VGN OUTP OUTN X1P X1N RST_H RSTB_H VBN VCN VCP VBP VCMO AVDD AVSS
X143 VGN INN AVSS rppd l=0.24588m w=0.5u
X316 VGN X1P cap_cmim l=53.49u w=53.49u
X56 X1N VGP cap_cmim
+ l=40u w=50u
X349 VGP INP AVSS rppd l=0.24588m w=0.5u
.ends int1
"""


def write_table(path, columns, rows):
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_printed_figure_is_read_back_exactly():
    assert blocks.figure(LOG, "a1_low", "loop") == 2280.2055584
    assert blocks.figure(LOG, "gain1_low", "loop") == 67.15948


def test_missing_figure_fails():
    with pytest.raises(BlocksError, match="printed no corner1_hz"):
        blocks.figure(LOG, "corner1_hz", "loop")


@pytest.mark.parametrize("line", ["r2_delay_s = 4.83e-08,0.0", "r2_delay_s = 4.83e-08x", "r2_delay_s ="])
def test_garbled_figure_fails(line):
    with pytest.raises(BlocksError, match="not a number"):
        blocks.figure(line + "\n", "r2_delay_s", "passives")


@pytest.mark.parametrize("value", ["nan", "-nan", "inf"])
def test_non_finite_figure_fails(value):
    with pytest.raises(BlocksError, match="not finite"):
        blocks.figure(f"a1_low = {value}\n", "a1_low", "loop")


@pytest.mark.parametrize("line", [
    " meas tran clk2 when v(clk)=6.000000e-01 rise=1 from=5.859360e-07 failed!",
    "Error: measure  clk2  when(WHEN) : out of interval",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small; time = 9.19034e-08, timestep = 2.5e-21",
    "Warning from checkvalid: vector ck2 is not available or has zero length.",
])
def test_failed_run_in_log_fails(line):
    with pytest.raises(BlocksError):
        blocks.check_log(LOG + line + "\n", "edges.sp")


def test_clean_log_passes():
    blocks.check_log(LOG + "Warning: singular matrix:  check nodes a and b\nNote: Dynamic gmin stepping completed\n", "loop.sp")


def test_spice_numbers():
    assert blocks.spice_number("0.24588m") == pytest.approx(245.88e-6, rel=1e-12)
    assert blocks.spice_number("0.5u") == pytest.approx(0.5e-6, rel=1e-12)
    assert blocks.spice_number("53.49e-6") == pytest.approx(53.49e-6, rel=1e-12)
    assert blocks.spice_number("1meg") == 1e6
    with pytest.raises(BlocksError):
        blocks.spice_number("{c1}")


def test_instance_size_in_either_order_and_on_continuation_lines():
    assert blocks.instance_size(CELL, "int1", "rppd", ("INP", "VGP")) == pytest.approx((0.5e-6, 245.88e-6))
    assert blocks.instance_size(CELL, "int1", "cap_cmim", ("VGP", "X1N")) == pytest.approx((50e-6, 40e-6))
    with pytest.raises(BlocksError, match="no cap_cmim between VGP and QN"):
        blocks.instance_size(CELL, "int1", "cap_cmim", ("VGP", "QN"))
    with pytest.raises(BlocksError, match="no subcircuit int2"):
        blocks.instance_size(CELL, "int2", "cap_cmim", ("VGP", "QN"))


def test_white_and_flicker_band_power():
    frequency = 10 * 10 ** (np.arange(34) / 10)
    assert frequency[-1] < 24e3
    white = blocks.power_law_integral(frequency, np.full(frequency.size, 4e-15), 10, 24e3)
    assert white == pytest.approx(4e-15 * (24e3 - 10), rel=1e-9)
    flicker = blocks.power_law_integral(frequency, 1e-12 / frequency, 10, 24e3)
    assert flicker == pytest.approx(1e-12 * math.log(2400), rel=1e-9)


def test_band_short_of_the_top_fails():
    frequency = 10 * 10 ** (np.arange(20) / 10)
    with pytest.raises(BlocksError, match="short of"):
        blocks.power_law_integral(frequency, np.full(frequency.size, 1e-15), 10, 24e3)


def test_input_noise_divides_by_the_gain():
    gain = np.array([[1, 10, 100, 1e3, 1e4, 1e5], [3e4, 3e3, 300, 30, 3, 0.3]])
    frequency = 10 * 10 ** (np.arange(34) / 10)
    output = np.sqrt(9e-15) * 3e4 / frequency
    mean, rms = blocks.input_noise(gain, np.array([frequency, output]))
    assert mean == pytest.approx(9e-15, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(9e-15 * (24e3 - 10)), rel=1e-6)


def test_table_with_wrong_columns_or_text_fails(tmp_path):
    path = tmp_path / "x1_gain.dat"
    write_table(path, ("frequency", "gain"), [[1, 2], [2, 3]])
    with pytest.raises(BlocksError, match="columns"):
        blocks.read_table(path, ("frequency", "x1_gain"))
    path.write_text("frequency x1_gain\n1 2\n2 three\n")
    with pytest.raises(BlocksError, match="not a number"):
        blocks.read_table(path, ("frequency", "x1_gain"))
    with pytest.raises(BlocksError, match="missing"):
        blocks.read_table(tmp_path / "x1_noise.dat", ("frequency", "onoise_spectrum"))


def test_loop_figures_follow_the_model(tmp_path):
    frequency = 10 * 10 ** (np.arange(35) / 10)
    write_table(tmp_path / "x1_gain.dat", ("frequency", "x1_gain"), [[f, 1e5 / f] for f in [1, *frequency, 1e7]])
    write_table(tmp_path / "x1_noise.dat", ("frequency", "onoise_spectrum"), [[f, 1e-7 * 1e5 / f] for f in frequency])
    result, raw = blocks.loop_figures(LOOP, tmp_path)
    print(f"loop figures: {result}")
    assert raw["vg2_cm"] == 1.59
    assert result["a1"] == 2000 and result["gbw1_hz"] == pytest.approx(50e6)
    assert result["gbw2_hz"] == pytest.approx(80e6)

    # x = a (vg + vos) must give the printed output at the printed input
    assert result["a1"] * (3e-4 + result["vos1_v"]) == pytest.approx(0.2)
    assert result["a2"] * (-1e-5 + result["vos2_v"]) == pytest.approx(-0.03)
    assert result["swing1_v"] == pytest.approx(1.38) and result["swing2_v"] == pytest.approx(1.30)
    assert result["noise_v2_hz"] == pytest.approx(1e-14, rel=1e-6)


def test_loop_with_wrong_common_mode_or_gain_sign_fails(tmp_path):
    with pytest.raises(BlocksError, match="common mode"):
        blocks.loop_figures(LOOP.replace("x1_cm = 2.03", "x1_cm = 1.71"), tmp_path)
    with pytest.raises(BlocksError, match="phase of 179.9"):
        blocks.loop_figures(LOOP.replace("phase1_low = -0.1", "phase1_low = 179.9"), tmp_path)


def test_comparator_threshold_is_the_dither_mean():
    lines = [f"input_{n} = {(-5e-6 if n % 2 else -55e-6):.6e}\ndecision_{n} = {(3.3 if n % 2 else -3.3)}\n"
             for n in blocks.COMPARATOR_WINDOW]
    assert blocks.comparator_threshold("".join(lines)) == pytest.approx(-30e-6)
    stuck = "".join(line.replace("= -3.3", "= 3.3") for line in lines)
    with pytest.raises(BlocksError, match="did not reach"):
        blocks.comparator_threshold(stuck)


def test_edges_are_averaged_and_checked():
    text = "".join(f"sample_{n} = 0.75e-9\ndecide_{n} = {0.7e-9 + 0.1e-9 * (n - 2)}\nretime_{n} = 10.9e-9\ndac_{n} = 11.6e-9\n"
                   for n in blocks.EDGE_CYCLES)
    result = blocks.edge_figures(text)
    assert result["comp_delay_s"] == pytest.approx(0.75e-9)
    assert result["t_dac_s"] == pytest.approx(11.6e-9)
    with pytest.raises(BlocksError, match="outside"):
        blocks.edge_figures(text.replace("decide_3 = ", "decide_3 = -"))
