"""Power bench deck writer and shares"""
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import power  # noqa: E402
from gopril.run import BenchError, fill  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "benches", "power.py")
TOP_TEXT = power.TOP.read_text()


def cards(text):
    return [line for line in power.logical_lines(text) if line.strip()]


def found_currents(top, residual=0.0, vdd=1.8):
    """A deck's log as read, with 1 mA a block in active and 10 uA in standby."""
    found = {"supply_v": vdd, "fosc_ghz": 3.1}
    for state, current in (("active", 1e-3), ("standby", 1e-5)):
        found[f"i_{state}_vdd"] = -residual * current
        for _, _, net in top.supplies:
            found[f"i_{state}_{net}"] = -current
    return found


def test_every_supplied_block_gets_its_own_supply():
    print("checking that each instance on vdd moves to a supply net of its own")
    top = power.meter_top(TOP_TEXT)
    instances = [instance for instance, _, _ in top.supplies]
    assert instances == ["xbias", "xvco", "xbuffer", "xdiv2a", "xdiv2b", "xdiv8", "xpfd", "xcp"]
    assert top.unsupplied == [("xlpf", "lpf")]
    nets = [net for _, _, net in top.supplies]
    assert len(set(nets)) == len(nets)
    for instance, _, net in top.supplies:
        line = next(line for line in cards(top.text) if line.split()[0] == instance)
        assert line.split()[1] == net
        assert "vdd" not in line.split()
    header = next(line for line in cards(top.text) if line.startswith(".subckt"))
    assert header.split()[-len(nets):] == nets


def test_nothing_else_changes():
    print("checking that only the supply pins and the header differ from the top as written")
    top = power.meter_top(TOP_TEXT)
    before, after = cards(TOP_TEXT), cards(top.text)
    assert len(before) == len(after)
    nets = {instance: net for instance, _, net in top.supplies}
    changed = 0
    for old, new in zip(before, after):
        words = old.split()
        if words[0] == ".subckt":
            assert new.split() == words + list(nets.values())
        elif words[0] in nets:
            assert new.split() == [words[0], nets[words[0]]] + words[2:]
            changed += 1
        else:
            assert new == old
    assert changed == len(nets)


def test_new_pins_of_the_detector_and_pump():
    print("checking a top whose pfd and cp instances carry other pins")
    text = TOP_TEXT.replace("xpfd vdd vss ref_in fb en_div", "xpfd vdd vss ref_in fb en_div en_cp")
    text = text.replace("xcp vdd vss up upb dn dnb en_cp", "xcp vdd vss up upb dn dnb en_cp\n+ ib_spare")
    assert text != TOP_TEXT
    top = power.meter_top(text)
    lines = {line.split()[0]: line.split() for line in cards(top.text)}
    assert lines["xpfd"][:7] == ["xpfd", "vdd_xpfd", "vss", "ref_in", "fb", "en_div", "en_cp"]
    assert lines["xcp"][1] == "vdd_xcp" and "ib_spare" in lines["xcp"] and lines["xcp"][-1] == "cp"


def test_deck_has_a_source_and_measures_for_every_supply():
    print("checking the deck's sources, saves and measures")
    top = power.meter_top(TOP_TEXT)
    deck = fill("power.sp", power.deck_values({"header": "h.spice", "netlist": "n.spice"}, top))
    instance = next(line for line in deck.splitlines() if line.startswith("xana "))
    assert instance.split()[1:3] == ["vdd", "0"]
    for _, _, net in top.supplies:
        assert f"{net} {net} 0 {{vdd}}" in deck.splitlines()
        assert net in instance.split()
        for state in power.STATES:
            assert f"meas tran i_{state}_{net} avg i({net}) from=20n to=30n" in deck
    for state in power.STATES:
        assert f"meas tran i_{state}_vdd avg i(vdd)" in deck
    assert "set num_threads=1" in deck
    assert "@" not in deck


@pytest.mark.parametrize("case, text", [
    ("no subcircuit", TOP_TEXT.replace(".subckt gopril_analog", ".subckt gopril_top")),
    ("no .ends", TOP_TEXT.replace(".ends", "")),
    ("two definitions", TOP_TEXT + TOP_TEXT),
    ("nested subcircuit", TOP_TEXT.replace("* Bias\n", "* Bias\n.subckt inner a b\n")),
    ("vdd not first", TOP_TEXT.replace("xvco vdd vss", "xvco vss vdd")),
    ("vdd twice", TOP_TEXT.replace("xdiv8 vdd vss clk_div4", "xdiv8 vdd vss vdd")),
    ("unknown block", TOP_TEXT.replace("clk_div4 en_div fb div8", "clk_div4 en_div fb div16")),
    ("parameter for a name", TOP_TEXT.replace("clk_div4 en_div fb div8", "clk_div4 en_div fb div8 m=2")),
    ("short instance", TOP_TEXT.replace("xbias vdd vss en_bias ib_cp ib_buf vb bias", "xbias bias")),
    ("pins renamed", TOP_TEXT.replace("gopril_analog vdd vss", "gopril_analog vpwr vgnd")),
    ("no bias block", TOP_TEXT.replace("xbias vdd vss en_bias ib_cp ib_buf vb bias", "")),
    ("leading continuation", "+ vdd\n" + TOP_TEXT),
    ("empty", ""),
])
def test_garbled_top_fails(case, text):
    print(f"checking a top with {case}")
    with pytest.raises(BenchError):
        power.meter_top(text)


def test_missing_top_fails(tmp_path):
    print("checking a missing top")
    with pytest.raises(BenchError):
        power.read_top(tmp_path / "gopril_analog.spice")


def test_shares_add_up():
    print("checking the shares and totals of a known log")
    top = power.meter_top(TOP_TEXT)
    figures = power.shares(found_currents(top), top)
    assert figures["active_mw"] == pytest.approx(8 * 1.8)
    assert figures["active_vco_mw"] == pytest.approx(1.8)
    assert figures["active_buffer_mw"] == pytest.approx(1.8)
    assert figures["active_dividers_mw"] == pytest.approx(3 * 1.8)
    assert figures["active_pump_mw"] == pytest.approx(2 * 1.8)
    assert figures["active_bias_mw"] == pytest.approx(1.8)
    assert figures["standby_mw"] == pytest.approx(8 * 0.018)
    assert figures["standby_dividers_mw"] == pytest.approx(3 * 0.018)


def test_block_outside_the_shares_fails():
    print("checking that power drawn from the top's own vdd pin fails the sum")
    top = power.meter_top(TOP_TEXT)
    with pytest.raises(BenchError):
        power.shares(found_currents(top, residual=1.0), top)
    print("checking a top whose divide-by-8 was left on vdd")
    left = power.meter_top(TOP_TEXT)
    left.supplies = [supply for supply in left.supplies if supply[0] != "xdiv8"]
    found = found_currents(left) | {"i_active_vdd": -1e-3, "i_standby_vdd": -1e-5}
    with pytest.raises(BenchError):
        power.shares(found, left)


def test_unprinted_source_fails():
    print("checking a log without one block's current")
    top = power.meter_top(TOP_TEXT)
    found = found_currents(top)
    del found["i_standby_vdd_xcp"]
    with pytest.raises(BenchError):
        power.shares(found, top)
    print("checking a log without the supply voltage")
    found = found_currents(top)
    del found["supply_v"]
    with pytest.raises(BenchError):
        power.shares(found, top)


def test_log_garbled_or_failed():
    print("checking a garbled figure and a failed measure")
    assert power.read_log("i_active_vdd = -1.5E-03\nsupply_v = 1.8\n")["i_active_vdd"] == pytest.approx(-1.5e-3)
    with pytest.raises(BenchError):
        power.read_log("i_active_vdd = 1.2.3e-3\n")
    with pytest.raises(BenchError):
        power.read_log("i_active_vdd = nan\n")
    with pytest.raises(BenchError):
        power.read_log("meas tran tlast when vd=0 rise=25 td=20n failed!\n")


def test_bench_outside_signoff_fails():
    print("checking that the bench refuses to run without a corner")
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "active_mw" not in done.stdout


@pytest.mark.parametrize("text", [None, TOP_TEXT.replace(".ends", "")])
def test_bench_with_a_missing_or_garbled_top_fails(tmp_path, monkeypatch, capsys, text):
    print("checking that the bench fails before it runs ngspice")
    path = tmp_path / "gopril_analog.spice"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(power, "TOP", path)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(power, "ngspice", lambda *args: pytest.fail("ngspice ran"))
    assert power.main() != 0
    assert "active_mw" not in capsys.readouterr().out
