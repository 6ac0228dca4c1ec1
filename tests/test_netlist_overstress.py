import numpy as np
import pytest

from runquil import netlist, overstress

CELLS = """* test cells
.subckt leaf a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 a b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29
c1 a vss 1f
.ends leaf
.subckt mid in out vdd vss
xl1 in inner vdd vss leaf
xl2 inner out vdd vss leaf
.ends mid
"""


def devices(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    return netlist.flatten(netlist.read([path]), "mid", "xtop", ["p", "q", "vddh", "0"])


def test_flatten_names_nodes_as_ngspice(tmp_path):
    found = devices(tmp_path)
    assert [device.path for device in found] == ["xtop.xl1.xm1", "xtop.xl1.xm2", "xtop.xl2.xm1", "xtop.xl2.xm2"]
    assert found[0].nodes == ("p", "xtop.inner", "0", "0")
    assert found[3].nodes == ("xtop.inner", "q", "vddh", "vddh")
    assert found[1].model == "sky130_fd_pr__pfet_g5v0d10v5"


def test_top_level_instances_keep_their_node_names(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS + "xa p q vddh 0 mid\nr1 p 0 1k\n")
    found = netlist.flatten(netlist.read([path], top="chip"), "chip", "", [])
    assert [device.path for device in found][:2] == ["xa.xl1.xm1", "xa.xl1.xm2"]
    assert found[0].nodes == ("p", "xa.inner", "0", "0")


def test_flatten_with_a_missing_master_or_wrong_port_count_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.replace("leaf\n.ends mid", "nothing\n.ends mid"))
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read([path]), "mid", "xtop", ["p", "q", "vddh", "0"])
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read([path]), "mid", "xtop", ["p", "q"])


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt leaf a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read([path])


def test_scan_finds_a_thin_device_past_its_rating(tmp_path):
    found = devices(tmp_path)
    time = np.linspace(0, 1e-6, 101)
    volts = {"p": np.full(101, 1.0), "q": np.zeros(101), "vddh": np.full(101, 5.0), "xtop.inner": np.full(101, 1.0)}
    volts["p"][50] = 2.5
    findings = overstress.scan(found, time, volts)
    assert [(one.device, one.terminals) for one in findings] == [("xtop.xl1.xm1", "ds")]
    assert findings[0].volts == pytest.approx(2.5)
    assert findings[0].time == pytest.approx(0.5e-6)


def test_scan_takes_the_thick_gate_rating(tmp_path):
    found = devices(tmp_path)
    time = np.linspace(0, 1e-6, 11)
    volts = {"p": np.zeros(11), "q": np.zeros(11), "vddh": np.full(11, 5.5), "xtop.inner": np.zeros(11)}
    assert overstress.scan(found, time, volts) == []
    volts["vddh"] = np.full(11, 6.0)
    assert sorted(one.device for one in overstress.scan(found, time, volts)) == ["xtop.xl1.xm2", "xtop.xl2.xm2"]


def test_scan_without_a_node_or_with_garbage_fails(tmp_path):
    found = devices(tmp_path)
    time = np.linspace(0, 1e-6, 11)
    volts = {"p": np.zeros(11), "q": np.zeros(11), "vddh": np.full(11, 5.0)}
    with pytest.raises(overstress.OverstressError):
        overstress.scan(found, time, volts)
    volts["xtop.inner"] = np.zeros(10)
    with pytest.raises(overstress.OverstressError):
        overstress.scan(found, time, volts)
