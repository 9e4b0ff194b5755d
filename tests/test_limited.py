import pytest

from nosdm import limited
from nosdm.waves import MeasurementError

NETLIST = """* cell
.subckt cell a b
r1 a n1 1k
r2 n1 n2 1k
+ tc1=0
r3 n2 b 1k
c1 n1 0 1f
.ends cell
"""


def test_shuffle_keeps_every_line_and_continuations():
    shuffled = limited.shuffle(NETLIST, 3)
    assert sorted(shuffled.splitlines()) == sorted(NETLIST.splitlines())
    lines = shuffled.splitlines()
    assert lines[lines.index("r2 n1 n2 1k") + 1] == "+ tc1=0"
    assert lines[1] == ".subckt cell a b" and lines[-1] == ".ends cell"


def test_shuffle_changes_the_order():
    orders = {limited.shuffle(NETLIST, seed) for seed in range(6)}
    assert len(orders) > 1


def test_shuffle_refuses_an_open_subcircuit():
    with pytest.raises(MeasurementError):
        limited.shuffle(".subckt cell a\nr1 a 0 1k\n", 1)


def test_header_has_the_corner_sections(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    text = limited.header("ss_cold")
    assert "cornerMOShv.lib mos_ss" in text and "cornerRES.lib res_wcs" in text and "cornerDIO.lib dio_ss" in text
    assert ".temp -40" in text and ".param vdd=3.0" in text and ".param vddd=1.08" in text
    with pytest.raises(MeasurementError):
        limited.header("nokit")


def test_stop_record():
    text = "doAnalyses: TRAN:  Timestep too small; time = 3.15e-05, timestep = 6.25e-20: trouble with node \"xdut.clk\"\n"
    assert limited.stop_record(text) == {"time": 3.15e-05, "node": "xdut.clk"}
    assert limited.stop_record("Transient analysis time = 12.0\n") is None


def test_unknown_models_fail(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(MeasurementError):
        limited.osdi_files("nokit")
    monkeypatch.setattr(limited, "LIMITED", limited.Path("/nokit/devices"))
    with pytest.raises(MeasurementError):
        limited.osdi_files("limited")
