"""Tests of the extraction merge"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "merge_extracted.py"

spec = importlib.util.spec_from_file_location("merge_extracted", SCRIPT)
merge_extracted = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_extracted)


def devices(text, model):
    return [line.split() for line in text.splitlines() if line.startswith("X") and f" {model} " in f"{line} "]


def params(tokens):
    return {key: value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}


def value(text):
    return merge_extracted.parse_number(text, "test")


def capacitance(text, first, second):
    total = 0.0
    for line in text.splitlines():
        if line.startswith("C"):
            _, node_a, node_b, number = line.split()
            if {node_a, node_b} == {first, second}:
                total += value(number)
    return total


def run(tmp_path, extracted, schematic):
    (tmp_path / "extracted.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "extracted.spice"),
                             str(tmp_path / "schematic.spice"), str(tmp_path / "merged.spice")],
                            capture_output=True, text=True)
    text = (tmp_path / "merged.spice").read_text() if result.returncode == 0 else None
    return result, text


def chain(names, length, start=0):
    return "".join(f"X{start + index} {a} {b} VSS rppd l={length} w=0.5u\n"
                   for index, (a, b) in enumerate(zip(names, names[1:])))


# Check thirty fingers, a third of them drawn with drain and source swapped
def test_fingers_merge_to_one_device(tmp_path):
    lines = []
    for index in range(30):
        if index % 3 == 2:
            lines.append(f"X{index} S G D B sg13_hv_nmos ad=3p pd=11u as=2p ps=10.4u w=10u l=0.8u pre_layout=0")
        else:
            lines.append(f"X{index} D G S B sg13_hv_nmos ad=2p pd=10.4u as=3p ps=11u w=10u l=0.8u pre_layout=0")
    extracted = ".subckt cell D G S B\n" + "\n".join(lines) + "\nC0 D S 1f\n.ends cell\n"
    schematic = ".subckt cell D G S B\nXM D G S B sg13_hv_nmos w=300u l=0.8u ng=30\n.ends\n"

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    assert "merged 30 fingers" in result.stdout
    mos = devices(text, "sg13_hv_nmos")
    assert len(mos) == 1
    assert mos[0][1:5] == ["D", "G", "S", "B"]
    found = params(mos[0])
    assert found["ng"] == "30"
    assert value(found["w"]) == pytest.approx(300e-6)
    assert value(found["l"]) == pytest.approx(0.8e-6)
    assert value(found["ad"]) == pytest.approx(60e-12)
    assert value(found["as"]) == pytest.approx(90e-12)
    assert value(found["pd"]) == pytest.approx(312e-6)
    assert value(found["ps"]) == pytest.approx(330e-6)
    assert found["pre_layout"] == "0"
    assert "C0 D S 1f" in text


# Check that a different length or gate keeps a finger apart
def test_unlike_fingers_stay_apart(tmp_path):
    extracted = (".subckt cell D G S B H\n"
                 "X0 D G S B sg13_hv_nmos w=10u l=0.8u\n"
                 "X1 D G S B sg13_hv_nmos w=10u l=1u\n"
                 "X2 D H S B sg13_hv_nmos w=10u l=0.8u\n"
                 ".ends cell\n")
    schematic = (".subckt cell D G S B H\nXA D G S B sg13_hv_nmos w=10u l=0.8u\n"
                 "XB D G S B sg13_hv_nmos w=10u l=1u\nXC D H S B sg13_hv_nmos w=10u l=0.8u\n.ends\n")

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    assert len(devices(text, "sg13_hv_nmos")) == 3


# Check a twelve-piece chain and the wiring capacitance of its inner nodes
def test_chain_merges_and_keeps_capacitance(tmp_path):
    names = ["A"] + [f"net_{index}" for index in range(1, 12)] + ["B"]
    caps = "".join(f"Cw{index} net_{index} VSS 1f\n" for index in range(1, 12))
    extracted = (".subckt cell A B C VSS\n" + chain(names, "0.2m") + caps
                 + "Cw20 net_3 C 2f\nCw21 A B 0.5f\n.ends cell\n")
    schematic = ".subckt cell A B C VSS\nXR A B VSS rppd w=0.5e-6 l=2400e-6 b=0\n.ends\n"

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    assert "merged 12 rppd pieces" in result.stdout
    resistors = devices(text, "rppd")
    assert len(resistors) == 1
    assert set(resistors[0][1:3]) == {"A", "B"}
    assert value(params(resistors[0])["l"]) == pytest.approx(2.4e-3)
    assert "net_" not in text
    assert capacitance(text, "A", "VSS") == pytest.approx(5.5e-15)
    assert capacitance(text, "B", "VSS") == pytest.approx(5.5e-15)
    assert capacitance(text, "A", "C") == pytest.approx(2e-15)
    assert capacitance(text, "A", "B") == pytest.approx(0.5e-15)



# Check that resistor-body nets held only by a huge resistor become one node with their capacitance
def test_floating_nets_join(tmp_path):
    extracted = (".subckt cell A B VSS\nXR A B VSS rppd l=100u w=0.5u\n"
                 "Cb1 body_1 VSS 26f\nCb2 body_2 VSS 24f\nCc body_1 body_2 7f\nCa A body_1 0.2f\n"
                 "Cd B body_2 0.3f\nCk held VSS 3f\nRfloat0 body_1 0 1e15\nRfloat1 body_2 0 1e15\n"
                 "Rfloat2 held 0 1e15\nXM held A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends cell\n")
    schematic = (".subckt cell A B VSS\nXR A B VSS rppd w=0.5e-6 l=100e-6\n"
                 "XM held A VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    assert "joined 2 floating nets" in result.stdout
    assert "body_" not in text
    assert capacitance(text, "floating", "VSS") == pytest.approx(50e-15)
    assert capacitance(text, "A", "floating") == pytest.approx(0.2e-15)
    assert capacitance(text, "B", "floating") == pytest.approx(0.3e-15)
    assert [line.split()[1] for line in text.splitlines() if line.startswith("Rfloat")] == ["floating", "held"]
    assert capacitance(text, "held", "VSS") == pytest.approx(3e-15)


# Check that a port is never joined, even when only capacitors touch it
def test_port_never_joins(tmp_path):
    extracted = (".subckt cell A B VSS\nXR A B VSS rppd l=100u w=0.5u\nCb body VSS 5f\n"
                 "Cp B VSS 1f\nRfloat0 body 0 1e15\nRfloat1 B 0 1e15\n.ends cell\n")
    schematic = ".subckt cell A B VSS\nXR A B VSS rppd w=0.5e-6 l=100e-6\n.ends\n"

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    assert "joined 1 floating nets" in result.stdout
    assert capacitance(text, "B", "VSS") == pytest.approx(1e-15)
    assert "Rfloat1 B 0" in text

# Check that a chain is cut at a schematic node that the layout left unnamed
def test_chain_keeps_schematic_segments(tmp_path):
    names = ["A"] + [f"net_{index}" for index in range(1, 24)] + ["B"]
    extracted = ".subckt cell A B VSS\n" + chain(names, "100u") + ".ends cell\n"
    schematic = (".subckt cell A B VSS\nXR1 A mid VSS rppd w=0.5e-6 l=1200e-6\n"
                 "XR2 mid B VSS rppd w=0.5e-6 l=1200e-6\n.ends\n")

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    resistors = devices(text, "rppd")
    assert len(resistors) == 2
    assert [value(params(tokens)["l"]) for tokens in resistors] == pytest.approx([1.2e-3, 1.2e-3])
    middle = {tokens[2] for tokens in resistors} & {tokens[1] for tokens in resistors}
    assert middle == {"net_12"}


# Check that each schematic resistor can be kept as equal parts
def test_chain_in_parts(tmp_path):
    names = ["A"] + [f"net_{index}" for index in range(1, 12)] + ["B"]
    extracted = ".subckt cell A B VSS\n" + chain(names, "0.2m") + "Cw0 net_3 VSS 1f\n.ends cell\n"
    schematic = ".subckt cell A B VSS\nXR A B VSS rppd w=0.5e-6 l=2400e-6\n.ends\n"
    (tmp_path / "extracted.spice").write_text(extracted)
    (tmp_path / "schematic.spice").write_text(schematic)

    result = subprocess.run([sys.executable, str(SCRIPT), "--parts", "2", str(tmp_path / "extracted.spice"),
                             str(tmp_path / "schematic.spice"), str(tmp_path / "merged.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "merged.spice").read_text()
    resistors = devices(text, "rppd")
    assert [value(params(tokens)["l"]) for tokens in resistors] == pytest.approx([1.2e-3, 1.2e-3])
    assert {node for tokens in resistors for node in tokens[1:3]} == {"A", "net_6", "B"}
    assert capacitance(text, "A", "VSS") == pytest.approx(1e-15)


# Check that pieces meeting a third device are not merged across it
def test_third_device_stops_chain(tmp_path):
    extracted = (".subckt cell A B G VSS\n" + chain(["A", "net_1", "m", "net_2", "B"], "300u")
                 + "X9 G m VSS VSS sg13_hv_nmos w=1u l=1u\n"
                 + "X10 net_2 T VSS rppd l=300u w=0.5u\n.ends cell\n")
    schematic = (".subckt cell A B G VSS\nXR1 A m VSS rppd w=0.5e-6 l=600e-6\n"
                 "XR2 m n VSS rppd w=0.5e-6 l=300e-6\nXR3 n B VSS rppd w=0.5e-6 l=300e-6\n"
                 "XR4 n T VSS rppd w=0.5e-6 l=300e-6\nXM G m VSS VSS sg13_hv_nmos w=1u l=1u\n.ends\n")

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    resistors = devices(text, "rppd")
    lengths = {frozenset(tokens[1:3]): value(params(tokens)["l"]) for tokens in resistors}
    assert len(resistors) == 4
    assert lengths == {frozenset(("A", "m")): pytest.approx(600e-6), frozenset(("m", "net_2")): pytest.approx(300e-6),
                       frozenset(("net_2", "B")): pytest.approx(300e-6), frozenset(("net_2", "T")): pytest.approx(300e-6)}


# Check that a chain with a different width is not merged
def test_unlike_widths_stop_chain(tmp_path):
    extracted = (".subckt cell A B VSS\nX0 A net_1 VSS rppd l=300u w=0.5u\n"
                 "X1 net_1 B VSS rppd l=300u w=1u\n.ends cell\n")
    schematic = ".subckt cell A B VSS\nXR A B VSS rppd w=0.5e-6 l=600e-6\n.ends\n"

    result, text = run(tmp_path, extracted, schematic)
    assert result.returncode == 0, result.stderr
    assert len(devices(text, "rppd")) == 2


@pytest.mark.parametrize("line", [
    "X0 A B VSS rppd l=300u w=",
    "Q1 A B C npn",
    "Cw0 A VSS",
    "Cw0 A VSS 1ff",
    "X0 A B sg13_hv_nmos w=1u l=1u",
    ".include other.spice",
])
def test_garbled_line_fails(tmp_path, line):
    extracted = f".subckt cell A B VSS\nX1 A B VSS rppd l=300u w=0.5u\n{line}\n.ends cell\n"
    schematic = ".subckt cell A B VSS\nXR A B VSS rppd w=0.5e-6 l=300e-6\n.ends\n"

    result, _ = run(tmp_path, extracted, schematic)
    assert result.returncode != 0
    assert re.search(r"extracted\.spice:3", result.stderr)
    assert not (tmp_path / "merged.spice").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"),
                             str(tmp_path / "none.spice"), str(tmp_path / "merged.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "none.spice" in result.stderr


def test_unfinished_subcircuit_fails(tmp_path):
    result, _ = run(tmp_path, ".subckt cell A B VSS\nX1 A B VSS rppd l=300u w=0.5u\n",
                    ".subckt cell A B VSS\n.ends\n")
    assert result.returncode != 0
    assert "no complete .subckt" in result.stderr
