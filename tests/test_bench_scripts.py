import numpy as np
import pytest

from nosdm.loopgain import LOOPS, break_loops, flat_integrators, loops
from nosdm.rctrim import PATHS, worst_error
from nosdm.settle import settle_cycles
from nosdm.spice import header_at
from nosdm.waves import MeasurementError

HEADER = """* tt
.lib /kit/cornerMOShv.lib mos_tt
.temp 105
.param vdd=3.6
.param vrefp=2.15
"""


def test_header_moves_to_production_conditions():
    text = header_at(HEADER, temp=27, vdd=3.3)
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text
    assert "mos_tt" in text and ".param vrefp=2.15" in text


def test_header_moves_the_core_supply_too():
    text = header_at(HEADER + ".param vddd=1.32\n", temp=27, vdd=3.3, vddd=1.2)
    assert ".param vddd=1.2\n" in text and "1.32" not in text
    with pytest.raises(MeasurementError, match="vddd"):
        header_at(HEADER, vddd=1.2)


def test_header_without_temperature_is_refused():
    with pytest.raises(MeasurementError):
        header_at(HEADER.replace(".temp 105\n", ""), temp=27)
    with pytest.raises(MeasurementError):
        header_at(HEADER + ".param vdd=3.0\n", vdd=3.3)


def paths(error):
    return {path: {"error_pct": error, "lag_ns": 0.0} for path in PATHS}


def test_worst_error_takes_the_largest_magnitude():
    result = paths(0.5)
    result["dac2"]["error_pct"] = -3.0
    assert worst_error(result) == 3.0
    result["in1"]["error_pct"] = 4.0
    assert worst_error(result) == 4.0


def test_settle_counts_from_the_ramp():
    common = np.concatenate([np.full(20, 0.3), np.full(180, 0.01)])
    bits = np.array([1] * 30 + [0, 1] * 85)
    # from cycle 23 the next 64 bits hold 35 ones, the first window within 0.05 of one half
    assert settle_cycles(common, bits, 9) == 23 - 9


def test_settle_waits_for_common_mode_in_either_order():
    bits = np.array([0, 1] * 100)
    late = np.full(200, 0.01)
    late[50] = 0.2
    assert settle_cycles(late, bits, 9) == 51 - 9
    early = np.full(200, 0.01)
    early[5] = 0.2
    assert settle_cycles(early, bits, 9) == 0


def test_settle_fails_when_never_settled():
    with pytest.raises(MeasurementError):
        settle_cycles(np.full(200, 0.01), np.ones(200), 9)
    with pytest.raises(MeasurementError):
        settle_cycles(np.full(100, 0.01), np.ones(200), 9)


OTA = """.subckt ota vdda vssa inp inn outp outn vcm vbp
xm1 f1 inp tail vdda sg13_hv_pmos w=10u l=1u
xm2 f2 inn tail vdda sg13_hv_pmos w=10u l=1u
xm3 x cms s vssa sg13_hv_nmos w=2u l=1u
cw_inp inp vssa 5f
.ends ota
"""


def test_break_loops_moves_only_gates():
    text = break_loops(OTA)
    assert "xm1 f1 inp_gate tail vdda" in text
    assert "xm2 f2 inn_gate tail vdda" in text
    assert "xm3 x cms_gate s vssa" in text
    assert "cw_inp inp vssa 5f" in text


def test_break_loops_refuses_a_missing_sense_net():
    with pytest.raises(MeasurementError):
        break_loops(OTA.replace(" cms ", " other "))
    with pytest.raises(MeasurementError):
        break_loops(OTA.replace(".subckt ota", ".subckt amp"))


FLAT = """.subckt integ1 vdda vssa inp inn outp outn
X0 xota_foldn sp xota_tail xota_tail sg13_hv_pmos w=18u l=0.9u
X1 xota_foldp sn xota_tail xota_tail sg13_hv_pmos w=18u l=0.9u
X2 xota_cmx xota_cms xota_cmtail vssa sg13_hv_nmos w=10u l=1u
X3 sp outn cap_cmim l=10.28u w=10.28u
X4 outn trim0 sp vssa sg13_hv_nmos w=1u l=0.45u
C0 sp vssa 2f
.ends integ1
.subckt integ2 vdda vssa inp inn outp outn
xota vdda vssa sp sn outp outn vcm ota2
.ends integ2
"""


def test_break_loops_moves_gates_of_a_flat_integrator():
    text = break_loops(FLAT + OTA.replace(".subckt ota ", ".subckt ota2 ").replace(".ends ota", ".ends ota2"))
    assert "X0 xota_foldn xota_inp_gate xota_tail xota_tail" in text
    assert "X1 xota_foldp xota_inn_gate xota_tail xota_tail" in text
    assert "X2 xota_cmx xota_cms_gate xota_cmtail vssa" in text
    assert "X4 outn trim0 sp vssa" in text and "X3 sp outn cap_cmim" in text and "C0 sp vssa 2f" in text
    assert "xm1 f1 inp_gate tail vdda" in text


def test_flat_integrators_are_found_and_probed_by_their_own_names():
    assert flat_integrators(FLAT) == {"integ1"}
    table = loops({"integ1"})
    assert table["dm1"] == [("p", "xi1.xota_inp_gate", "xi1.sp", 1), ("n", "xi1.xota_inn_gate", "xi1.sn", -1)]
    assert table["cm1"] == [("c", "xi1.xota_cms_gate", "xi1.xota_cms", 1)]
    assert table["cm2"] == [("c", "xi2.xota.cms_gate", "xi2.xota.cms", 1)]
    assert loops() == LOOPS and LOOPS["dm2"][0] == ("p", "xi2.xota.inp_gate", "xi2.sp", 1)


def test_flat_integrator_without_its_sense_gate_is_refused():
    with pytest.raises(MeasurementError):
        break_loops(FLAT.replace("xota_cms xota_cmtail", "other xota_cmtail"))
    with pytest.raises(MeasurementError):
        break_loops(FLAT.replace(" sp xota_tail", " spx xota_tail"))


def test_command_leaves_with_the_error_or_the_status():
    from nosdm.waves import MeasurementError, command

    def fails():
        raise MeasurementError("no data")

    with pytest.raises(SystemExit) as stop:
        command("bench", fails)
    assert stop.value.code == "bench: no data"
    with pytest.raises(SystemExit) as stop:
        command("tool", lambda value: value, 3)
    assert stop.value.code == 3
    with pytest.raises(SystemExit) as stop:
        command("bench", lambda: None)
    assert stop.value.code is None
