"""Extracted netlist reduction"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import reduce_extracted  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "scripts", "reduce_extracted.py")

CELL = """* cell, extracted by Magic
.subckt cell vdd vss a y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.4 ps=3 w=1.5 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.2 ps=1.5 w=1.5 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3.5 as=0.5 ps=3.5 w=3 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X4 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2
+ ps=1.5 w=1.5 l=0.15
X5 vdd mid vss sky130_fd_pr__res_high_po_0p35 l=8
X6 mid a vss sky130_fd_pr__res_high_po_0p35 l=8
Cw0 mid vss 3e-16
Cw1 y vss 2e-15
Cw2 vss y 1e-15
.ends cell
"""


def devices(text):
    result = {}
    for line in text.splitlines():
        if line.startswith("X"):
            tokens = line.split()
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=") for token in tokens if "=" in token)
            result[tokens[0]] = (nodes[:-1], nodes[-1], params)
    return result


def capacitors(text):
    result = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, one, other, value = line.split()
            result[tuple(sorted((one, other)))] = float(value)
    return result


def test_parallel_fingers_merge():
    print("checking three nfet fingers, one of them turned round")
    text, summary = reduce_extracted.reduce(CELL)
    merged = devices(text)
    nodes, model, params = merged["X0"]
    assert "X1" not in merged and "X4" not in merged
    assert nodes == ["y", "a", "vss", "vss"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert params["w"] == "1.5" and params["l"] == "0.15"
    assert params["m"] == "3" and params["mult"] == "3"
    assert float(params["ad"]) == pytest.approx((0.2 + 0.2 + 0.2) / 3)
    assert float(params["as"]) == pytest.approx((0.4 + 0.6 + 0.2) / 3)
    assert float(params["pd"]) == pytest.approx((1.5 + 1.5 + 1.5) / 3)
    assert float(params["ps"]) == pytest.approx((3 + 4 + 1.5) / 3)
    assert summary["devices"] == (7, 5)


def test_other_devices_kept():
    print("checking that other widths, types and the resistor segments stay apart")
    merged = devices(reduce_extracted.reduce(CELL)[0])
    assert merged["X2"][2] == {"ad": "0.5", "pd": "3.5", "as": "0.5", "ps": "3.5", "w": "3", "l": "0.15"}
    assert "m" not in merged["X3"][2]
    assert merged["X5"] == (["vdd", "mid", "vss"], "sky130_fd_pr__res_high_po_0p35", {"l": "8"})
    assert merged["X6"] == (["mid", "a", "vss"], "sky130_fd_pr__res_high_po_0p35", {"l": "8"})


def test_wiring_kept():
    print("checking that the wiring capacitance adds up")
    text, summary = reduce_extracted.reduce(CELL)
    caps = capacitors(text)
    assert caps == {("mid", "vss"): pytest.approx(3e-16), ("vss", "y"): pytest.approx(3e-15)}
    assert summary["capacitance_ff"] == (pytest.approx(3.3), pytest.approx(3.3))


@pytest.mark.parametrize("line", [
    "Cw9 y vss",
    "Cw9 y vss 2x-15",
    "Cw9 y y 1e-15",
    "X9 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.2 pd=1.5 as=0.2 ps=1.5 m=2",
    "X9 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad= pd=1.5 as=0.2 ps=1.5",
    "X9 y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2 pd=1.5 as=0.2",
    "R9 y vss 1k",
    "X9 sky130_fd_pr__nfet_01v8 w=1",
])
def test_garbled_line_fails(line, tmp_path):
    print(f"checking that {line!r} is refused")
    source = tmp_path / "cell.spice"
    source.write_text(CELL.replace(".ends cell", line + "\n.ends cell"))
    target = tmp_path / "reduced.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(target)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "reduce_extracted" in result.stderr
    assert not target.exists()


def test_missing_ends_fails():
    print("checking a netlist cut short")
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(CELL.replace(".ends cell\n", ""))


def test_missing_file_fails(tmp_path):
    print("checking a missing netlist")
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.spice"),
                             str(tmp_path / "reduced.spice")], capture_output=True, text=True)
    assert result.returncode != 0
