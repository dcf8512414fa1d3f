# Results table
import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "results_table.py"
spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)


def write_config(root):
    (root / "signoff").mkdir()
    (root / "signoff" / "limits.toml").write_text(
        '[[spec]]\nname = "gain"\nfigure = "int1_loop.gain_db"\nmin = 60.0\nunit = "dB"\n\n'
        '[[spec]]\nname = "spread"\nfigure = "dac_edge.spread_ps"\nmax = 20.0\nunit = "ps"\nstretch = true\n')
    (root / "signoff" / "top.toml").write_text(
        'include = "signoff/limits.toml"\n\n'
        '[[spec]]\nname = "cm"\nfigure = "mod.x1_cm_err_mv"\nmax = 50.0\nunit = "mV"\n')


def test_every_corner_and_source(tmp_path):
    write_config(tmp_path)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "gain,tt,67.15948,dB,schematic\ngain,ss_cold,66.7022,dB,schematic\n"
                      "cm,tt vin=0.5,11.02,mV,schematic\n"
                      "spread,tt 3sigma,-2.115,ps,schematic\nspread,tt 3sigma,2.518,ps,schematic\n")
    text, missing = results_table.table(Path("signoff/top.toml"), values, "a test run", tmp_path)
    assert "tt: 67.16; ss_cold: 66.7 dB" in text
    assert "tt vin=0.5: 11.02 mV" in text
    assert "int1 and int2 extracted, with their loads" in text
    assert "<= 20 ps (stretch)" in text
    assert "tt 3sigma: -2.115 to 2.518 ps" in text
    assert missing == []


def test_row_without_value_reads_not_measured(tmp_path):
    write_config(tmp_path)
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    text, missing = results_table.table(Path("signoff/top.toml"), values, "a test run", tmp_path)
    assert text.count("not measured") == 3
    assert missing == ["gain", "spread", "cm"]
