import shutil
from pathlib import Path

import pytest

from jewpa import netlist
from jewpa.netlist import NetlistError

CASE = Path(__file__).resolve().parent / "cases" / "netlist"

# name: (model, drain, gate, source, bulk) of every MOS below Xdut in the case deck
EXPECTED = {
    "xdut.xfirst.xmp": ("sg13_lv_pmos", "xdut.mid", "a", "vdd", "vdd"),
    "xdut.xfirst.xpull.xm1": ("sg13_lv_nmos", "xdut.mid", "a", "xdut.xfirst.xpull.mid", "0"),
    "xdut.xfirst.xpull.xm2": ("sg13_lv_nmos", "0", "a", "xdut.xfirst.xpull.mid", "0"),
    "xdut.xsecond.xmp": ("sg13_lv_pmos", "y", "xdut.mid", "vdd", "vdd"),
    "xdut.xsecond.xpull.xm1": ("sg13_lv_nmos", "y", "xdut.mid", "xdut.xsecond.xpull.mid", "0"),
    "xdut.xsecond.xpull.xm2": ("sg13_lv_nmos", "0", "xdut.mid", "xdut.xsecond.xpull.mid", "0"),
}


@pytest.fixture
def deck(tmp_path):
    """The case deck copied to tmp_path, and a function that replaces one of its lines."""
    for name in ("deck.sp", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    path = tmp_path / "deck.sp"

    def edit(old, new, file="deck.sp"):
        target = tmp_path / file
        text = target.read_text()
        assert old in text
        target.write_text(text.replace(old, new))
        return path

    return path, edit


# HIERARCHY

def test_devices_and_nets_of_the_case():
    found = netlist.devices(CASE / "deck.sp")
    assert {mos.name: (mos.model, mos.drain, mos.gate, mos.source, mos.bulk) for mos in found} == EXPECTED
    assert [mos.name for mos in found] == list(EXPECTED)


def test_terminals_are_vectors_with_ground_as_zero():
    first = netlist.devices(CASE / "deck.sp")[1]
    assert first.terminals == {"d": "v(xdut.mid)", "g": "v(a)", "s": "v(xdut.xfirst.xpull.mid)", "b": "0"}


def test_node_list():
    assert netlist.nodes(netlist.devices(CASE / "deck.sp")) == [
        "v(a)", "v(vdd)", "v(xdut.mid)", "v(xdut.xfirst.xpull.mid)", "v(xdut.xsecond.xpull.mid)", "v(y)"]


def test_ground_port_inside_a_subcircuit(deck):
    path, edit = deck
    edit("Xdut A Y VDD 0 pair", "Xdut A Y 0 0 pair")
    pmos = next(mos for mos in netlist.devices(path) if mos.name == "xdut.xsecond.xmp")
    assert (pmos.source, pmos.bulk) == ("0", "0")


def test_global_net(deck):
    path, edit = deck
    edit(".param vdd=1.2", ".param vdd=1.2\n.global SUB")
    edit("XM1 D G MID B sg13_lv_nmos", "XM1 D G MID SUB sg13_lv_nmos", "cells.spice")
    assert {mos.bulk for mos in netlist.devices(path) if mos.name.endswith("xm1")} == {"sub"}


def test_other_top_instance(deck):
    path, _ = deck
    names = [mos.name for mos in netlist.devices(path, top="xmbench")]
    assert names == ["xmbench"]


# REFUSALS

def test_unknown_subcircuit_fails(deck):
    path, edit = deck
    edit("XCout Y VSS cap_cmim", "XCout Y VSS cap_mystery", "cells.spice")
    with pytest.raises(NetlistError, match="cells.spice, line 6: xcout instantiates cap_mystery, which is neither"):
        netlist.devices(path)


@pytest.mark.parametrize("old, new, file, message", [
    ("Xfirst IN MID VDD VSS inverter", "%% IN MID VDD VSS inverter", "deck.sp", "not an element name"),
    ("Xfirst IN MID VDD VSS inverter", "Xfirst IN MID VDD inverter", "deck.sp", "gives 3 nodes to inverter"),
    ("XMP Y A VDD VDD sg13_lv_pmos", "XMP Y A VDD sg13_lv_pmos", "cells.spice", "sg13_lv_pmos takes 4 nodes"),
    ("w={w} l={0.13u * 2}", "w={w l=0.13u", "cells.spice", "unbalanced"),
    (".ends pair", "", "deck.sp", "pair has no .ends"),
    (".ends pulldown", "", "cells.spice", ".subckt inside .subckt pulldown"),
    ("* inverter", "+ l=1u", "cells.spice", "continuation line follows nothing"),
    ("Cwire MID VSS 2f", "Cwire MID", "deck.sp", "too few fields"),
    ("XM2 0 G MID B sg13_lv_nmos", "M2 0 G MID B sg13_lv_nmos", "cells.spice", "bare device"),
    ("Xpull Y A VSS pulldown", "Xpull pulldown", "cells.spice", "needs nodes and a subcircuit"),
    (".subckt pulldown D G B", ".subckt inverter D G B", "cells.spice", "defined twice"),
    (".include cells.spice", ".include missing.spice", "deck.sp", "missing.spice: No such file"),
    ("Xdut A Y VDD 0 pair", "Xdit A Y VDD 0 pair", "deck.sp", "0 instances named xdut"),
    (".endc", "", "deck.sp", ".control has no .endc"),
])
def test_garbled_deck_fails(deck, old, new, file, message):
    path, edit = deck
    edit(old, new, file)
    with pytest.raises(NetlistError, match=message):
        netlist.devices(path)


def test_no_mos_fails(deck):
    path, edit = deck
    edit("Xdut A Y VDD 0 pair", "Xdut A Y VDD 0 bare\n.subckt bare IN OUT VDD VSS\nR1 IN OUT 1k\n.ends bare")
    assert netlist.devices(path) == []
    with pytest.raises(NetlistError, match="no MOS"):
        netlist.nodes([])


# SCRIPT

def test_script_sets_the_whole_list():
    vectors = [f"v(n{index})" for index in range(19)]
    lines = netlist.script(vectors).splitlines()
    assert lines[0] == "*ng_script"
    assert lines[1] == "set device_nodes = ( " + " ".join(vectors[:8]) + " )"
    assert lines[3] == "set device_nodes = ( $device_nodes " + " ".join(vectors[16:]) + " )"
    assert len(lines) == 4


def test_command_writes_script_and_removes_a_stale_one(deck, tmp_path, capsys):
    path, edit = deck
    script = tmp_path / "nodes.ng"
    assert netlist.main([str(path), "--script", str(script)]) == 0
    assert "v(xdut.xsecond.xpull.mid)" in script.read_text()

    edit("XCout Y VSS cap_cmim", "XCout Y VSS cap_mystery", "cells.spice")
    assert netlist.main([str(path), "--script", str(script)]) == 1
    assert not script.exists()
    assert "cap_mystery" in capsys.readouterr().err
