"""Tests of the command benches' deck composition"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from orpine import deck  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_cells_from_netlist_are_left_out_and_others_inlined(tmp_path):
    header = write(tmp_path / "header.spice", ".param vdd=3.3\n")
    netlist = write(tmp_path / "cells.spice", ".subckt int1 A B\n.ends\n")
    body = write(tmp_path / "bench.sp", "bench title\n.include $ROOT/spice/int1.spice\n"
                 ".include $ROOT/spice/int2.spice\nV1 a 0 1\n")
    text = deck.compose(body, header, netlist, tmp_path / "run").read_text().splitlines()
    print(f"composed {len(text)} lines")
    assert text[:3] == ["bench title", f".include {header}", f".include {netlist}"]
    assert "* spice/int1.spice: its cells come from the corner's netlist" in text
    assert any(line.lower().startswith(".subckt int2 ") for line in text)
    assert not any(line.lower().startswith(".subckt int1 ") for line in text)
    assert text[-1] == "V1 a 0 1"


def test_root_is_replaced(tmp_path):
    header = write(tmp_path / "header.spice", "")
    netlist = write(tmp_path / "cells.spice", "")
    body = write(tmp_path / "bench.sp", "title\n.model m d_cosim(sim_args=[\"$ROOT/build/x.vvp\"])\n")
    text = deck.compose(body, header, netlist, tmp_path / "run").read_text()
    assert f"{ROOT}/build/x.vvp" in text and "$ROOT" not in text


def test_missing_title_or_file_fails(tmp_path):
    header = write(tmp_path / "header.spice", "")
    netlist = write(tmp_path / "cells.spice", "")
    with pytest.raises(deck.DeckError):
        deck.compose(write(tmp_path / "a.sp", ".include $ROOT/spice/int2.spice\n"), header, netlist, tmp_path)
    with pytest.raises(deck.DeckError):
        deck.compose(write(tmp_path / "b.sp", "title\n.include $ROOT/spice/nothing.spice\n"), header, netlist, tmp_path)
    with pytest.raises(deck.DeckError):
        deck.compose(tmp_path / "missing.sp", header, netlist, tmp_path)
