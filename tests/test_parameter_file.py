"""Tests of the typical parameter file and its filter against the netlist."""

import json
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model.parameters import TYPICAL, ParameterError, Parameters, load, run_header, save, to_json

ROOT = Path(__file__).resolve().parent.parent
LPF = ROOT / "spice" / "lpf.spice"
PORTS = ("vctrl", "vfilt", "vtune", "vss")

# SKY130 model cards at nominal: res_high_po_1p41 (rcon and rsheet per um of length) and
# cap_mim_m3_1 (camimc per area, cpmimc per perimeter)
POLY_CONTACT_OHM = 254.77
POLY_OHM_PER_UM = 230.05
POLY_WIDTH_UM = 1.41
MIM_F_PER_UM2 = 2.0e-15
MIM_F_PER_UM = 0.19e-15

# The file's values are measured at tt and carry what the parse leaves out: the resistors' own
# capacitance to the substrate (a few fF at each end) and their voltage coefficient. 5% covers
# them and still tells one C1 unit of thirteen and every value of the first loop's filter.
TOLERANCE = 0.05
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


def number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise ValueError(f"lpf netlist: {text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def devices(text):
    """(kind, nodes, value) of every device of subcircuit lpf; an unknown or garbled device fails."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("lpf netlist: a continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "lpf"]]
    if len(starts) != 1:
        raise ValueError("lpf netlist: no single .subckt lpf")
    body = []
    for line in lines[starts[0]:]:
        if line.lower().startswith(".ends"):
            break
        body.append(line)
    else:
        raise ValueError("lpf netlist: no .ends")
    if body[0].split()[2:] != list(PORTS):
        raise ValueError(f"lpf netlist: ports {body[0].split()[2:]}, expected {list(PORTS)}")

    found = []
    for line in body[1:]:
        words = line.split()
        options = dict(word.split("=", 1) for word in words if "=" in word)
        words = [word for word in words if "=" not in word]
        name = words[0].lower()
        if name.startswith("x") and words[-1] == "sky130_fd_pr__res_high_po_1p41" and len(words) == 5:
            if "w" in options and abs(number(options["w"]) - POLY_WIDTH_UM) > 1e-9:
                raise ValueError(f"lpf netlist: {words[0]} has another width")
            found.append(("r", words[1:3], POLY_CONTACT_OHM + POLY_OHM_PER_UM * number(options["l"])))
        elif name.startswith("x") and words[-1] == "sky130_fd_pr__cap_mim_m3_1" and len(words) == 4:
            w, l = number(options["w"]), number(options["l"])
            found.append(("c", words[1:3], MIM_F_PER_UM2 * w * l + MIM_F_PER_UM * 2 * (w + l)))
        elif name[0] in "rc" and len(words) == 4 and not options:
            found.append((name[0], words[1:3], number(words[3])))
        else:
            raise ValueError(f"lpf netlist: cannot read {line!r}")
    return found


def filter_values(text):
    """R, C1, C2, R3 and C3 as the model bench defines them: one port driven, the others held at 0 V."""
    parts = devices(text)
    nodes = list(PORTS) + sorted({node for _, pair, _ in parts for node in pair} - set(PORTS))
    index = {node: k for k, node in enumerate(nodes)}
    size = len(nodes)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    for kind, (a, b), value in parts:
        if not value > 0:
            raise ValueError(f"lpf netlist: a {kind} of {value}")
        matrix, entry = (conductance, 1 / value) if kind == "r" else (capacitance, value)
        i, j = index[a], index[b]
        matrix[i, i] += entry
        matrix[j, j] += entry
        matrix[i, j] -= entry
        matrix[j, i] -= entry

    # Place the inner nodes at their resistive share, as they sit at 100 kHz
    inner = list(range(len(PORTS), size))

    def voltages(port):
        v = np.zeros(size)
        v[index[port]] = 1.0
        if inner:
            block = conductance[np.ix_(inner, inner)]
            if np.linalg.matrix_rank(block) < len(inner):
                raise ValueError("lpf netlist: an inner node without a resistive path")
            v[inner] = np.linalg.solve(block, -conductance[np.ix_(inner, range(len(PORTS)))] @ v[:len(PORTS)])
        return v

    def resistance(port, to):
        current = -(conductance @ voltages(port))[index[to]]
        return 1 / current if current > 0 else np.inf

    def capacitance_at(port):
        v = voltages(port)
        return float(v @ capacitance @ v)

    return {"r": resistance("vctrl", "vfilt"), "r3": resistance("vctrl", "vtune"),
            "c1": capacitance_at("vfilt"), "c2": capacitance_at("vctrl"), "c3": capacitance_at("vtune")}


def mismatches(measured, drawn, tolerance=TOLERANCE):
    """Names whose measured value is missing, not finite, or off its netlist value by more than tolerance."""
    bad = []
    for name in ("r", "c1", "c2", "r3", "c3"):
        value, expected = measured.get(name), drawn.get(name)
        if not isinstance(value, (int, float)) or not np.isfinite(value) or not np.isfinite(expected or np.nan):
            bad.append(f"{name}: {value} against {expected}")
        elif abs(value / expected - 1) > tolerance:
            bad.append(f"{name}: {value:.4g} against {expected:.4g}")
    return bad


def record():
    return json.loads(TYPICAL.read_text())


# Case file against the netlist
def test_netlist_reads_the_built_filter():
    drawn = filter_values(LPF.read_text())
    print(", ".join(f"{name} {value:.4g}" for name, value in drawn.items()))
    assert abs(drawn["r"] - 8.1e3) < 0.1e3
    assert abs(drawn["c1"] - 52e-12) < 1e-12
    assert abs(drawn["c2"] - 0.73e-12) < 0.02e-12
    assert abs(drawn["r3"] - 2.0e3) < 0.1e3
    assert abs(drawn["c3"] - 0.10e-12) < 0.01e-12


def test_typical_filter_matches_the_netlist():
    assert mismatches(record(), filter_values(LPF.read_text())) == []


def test_first_loop_filter_fails_against_the_netlist():
    first = {"r": 9998.4, "c1": 34.03e-12, "c2": 0.933e-12, "r3": 2995.5, "c3": 0.501e-12}
    assert len(mismatches(first, filter_values(LPF.read_text()))) == 5


def test_one_c1_unit_less_fails():
    text = LPF.read_text()
    line = "xc1_13 vfilt vss sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57\n"
    assert line in text
    assert [item.split(":")[0] for item in mismatches(record(), filter_values(text.replace(line, "")))] == ["c1"]


def test_a_missing_value_in_the_file_fails():
    measured = record()
    del measured["c3"]
    assert [item.split(":")[0] for item in mismatches(measured, filter_values(LPF.read_text()))] == ["c3"]
    measured["c3"] = "0.1p"
    assert [item.split(":")[0] for item in mismatches(measured, filter_values(LPF.read_text()))] == ["c3"]


@pytest.mark.parametrize("old, new", [
    ("xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=7.48", "xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=7.4x8"),
    ("xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=7.48", "xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41"),
    ("xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=7.48", "xr3 vctrl vtune vss sky130_fd_pr__res_xhigh_po_1p41 l=7.48"),
    ("cwctrl vctrl vss 30f", "cwctrl vctrl vss 30q"),
    (".ends lpf", ""),
])
def test_a_garbled_netlist_fails(old, new):
    text = LPF.read_text()
    assert old in text
    with pytest.raises((ValueError, KeyError)):
        filter_values(text.replace(old, new))


def test_a_missing_resistor_fails():
    text = LPF.read_text()
    line = "xr3 vctrl vtune vss sky130_fd_pr__res_high_po_1p41 l=7.48\n"
    assert line in text
    drawn = filter_values(text.replace(line, ""))
    assert [item.split(":")[0] for item in mismatches(record(), drawn)] == ["r3"]


# Case file
def test_typical_file_names_its_run():
    header = record()["header"]
    for name in ("bench", "corner", "commit", "date", "generated"):
        assert header.get(name), name
    assert header["bench"] == "model" and header["corner"] == "tt"
    assert re.match(r"^[0-9a-f]{40}", header["commit"])


def test_typical_loads_and_runs_the_plant():
    parameters = Parameters.typical()
    assert parameters.sources["corner"] == "tt"
    assert parameters.port is not None and len(parameters.charge_curve) >= 6


def test_file_round_trip(tmp_path):
    parameters = Parameters.typical()
    path = tmp_path / "parameters.json"
    save(parameters, path, run_header("model", "tt", 27))
    back, header = load(path)
    assert to_json(back, header) == to_json(parameters, header)
    assert header["bench"] == "model"


def test_a_missing_or_garbled_field_fails(tmp_path):
    parameters = Parameters.typical()
    entry = to_json(parameters, {"bench": "test"})
    path = tmp_path / "parameters.json"
    for name, value in (("restart_phase_s", None), ("port", {"cp": 1e-12}), ("r", "ten"), ("band_table", [])):
        broken = dict(entry)
        if value is None:
            del broken[name]
        else:
            broken[name] = value
        path.write_text(json.dumps(broken))
        with pytest.raises(ParameterError, match=name):
            load(path)
    path.write_text("{")
    with pytest.raises(ParameterError):
        load(path)
    with pytest.raises(ParameterError):
        load(tmp_path / "absent.json")


def test_a_bad_value_fails_the_check(tmp_path):
    path = tmp_path / "parameters.json"
    save(replace(Parameters.typical(), c1=-1.0), path, {"bench": "test"})
    with pytest.raises(ParameterError, match="c1"):
        load(path)
