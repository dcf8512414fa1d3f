# Summary lines of signoff sim
from orpine.summary import summary_figures

OUTPUT = """reading mod.par
mod tt vin=0.5: error_pct=0.2907, ready_us=12.022, x1_cm_err_mv=10.864
row dc_error, met on the schematic: 0.2907 % FS (at most 1) at tt vin=0.5
bias_start ss_cold ramp_us=1.0: ramp_iref_ua=7.3811, wake_iref_ua=7.3811
int1_loop ff_hot: gain_db=67.28, pm_deg=69.32
"""


def test_line_with_parameters():
    assert summary_figures(OUTPUT, "mod") == {"error_pct": "0.2907", "ready_us": "12.022",
                                              "x1_cm_err_mv": "10.864"}
    assert summary_figures(OUTPUT, "bias_start", "ss_cold") == {"ramp_iref_ua": "7.3811",
                                                                "wake_iref_ua": "7.3811"}


def test_line_without_parameters():
    assert summary_figures(OUTPUT, "int1_loop", "ff_hot") == {"gain_db": "67.28", "pm_deg": "69.32"}


def test_other_bench_corner_or_row_line_is_not_read():
    assert summary_figures(OUTPUT, "int1_loop", "tt") is None
    assert summary_figures(OUTPUT, "loop_impulse") is None
    assert summary_figures("row mod, met: 1 (at most 2)\n", "mod") is None
