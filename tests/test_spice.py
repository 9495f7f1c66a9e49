# Bench plumbing tests
import pytest

from benches import spice


def test_operating_point_keeps_core_nets(tmp_path):
    listing = tmp_path / "tune.op"
    listing.write_text("vctrl = 4.47e-01\nxreg.vg = 4.4e-01\nn.xreg.npass#t = 1e-3\nreg_en_drive = 0.7\n"
                       "vsupply#branch = -6e-03\nxripple.q0b = 7e-01\n")
    values = spice.operating_point(listing)
    assert values == {"vctrl": pytest.approx(0.447), "xreg.vg": pytest.approx(0.44), "xripple.q0b": pytest.approx(0.7)}


def test_operating_point_fails_without_vctrl(tmp_path):
    listing = tmp_path / "tune.op"
    listing.write_text("xreg.vg = 4.4e-01\n")
    with pytest.raises(spice.SimulationError):
        spice.operating_point(listing)
    with pytest.raises(spice.SimulationError):
        spice.operating_point(tmp_path / "missing.op")


def test_corner_needs_the_tool_environment(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.Corner({"SIGNOFF_HEADER": "x"})
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7"}
    with pytest.raises(spice.SimulationError):
        spice.Corner(environ)


def test_standins_replace_a_named_block(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt maistep_buffer vdd vss in out\nN1 out in vss vss nmos_slvt nfin=1\n.ends maistep_buffer\n")
    text = spice.cells_with_standins(cells, tmp_path, ["buffer"]).read_text()
    assert "N1 out" not in text and "Bslice" in text
    with pytest.raises(spice.SimulationError):
        spice.cells_with_standins(cells, tmp_path, ["ring"])
