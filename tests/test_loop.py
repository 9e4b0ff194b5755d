import subprocess

import numpy as np
import pytest

from nosdm.loop import middlebrook, phase_margin
from nosdm.spice import read_complex
from nosdm.waves import MeasurementError


def two_pole(frequency, gain, first, second):
    s = 2j * np.pi * np.asarray(frequency)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(0, 9, 1801)
    crossing, margin = phase_margin(frequency, two_pole(frequency, 1000, 1e3, 10e6))
    # unity near 1 MHz, where the second pole adds atan(0.1)
    assert crossing == pytest.approx(0.995e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.0995)), abs=0.2)


def test_phase_margin_sees_a_second_pole_moved_down():
    frequency = np.logspace(0, 9, 1801)
    _, wide = phase_margin(frequency, two_pole(frequency, 1000, 1e3, 10e6))
    _, narrow = phase_margin(frequency, two_pole(frequency, 1000, 1e3, 1e6))
    assert wide - narrow > 30


def test_phase_margin_of_integrator_loop_rising_from_zero():
    frequency = np.logspace(0, 9, 1801)
    s = 2j * np.pi * frequency
    gain = two_pole(frequency, 1000, 1e3, 10e6) * s / (s + 2 * np.pi * 100)
    crossing, margin = phase_margin(frequency, gain)
    assert crossing == pytest.approx(0.995e6, rel=0.01)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(0.0995)), abs=0.3)


def shaped(frequency, phase_points):
    corners = [(1e3, 100), (1e5, 0.5), (1e6, 3), (1e8, 0.01), (1e9, 0.001)]
    magnitude = 10 ** np.interp(np.log10(frequency), *np.log10(np.array(corners)).T)
    phase = np.interp(np.log10(frequency), *np.array(phase_points).T)
    return magnitude * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worst_of_two_crossings_in_either_order():
    frequency = np.logspace(3, 9, 1201)
    # falling crossings near 55 kHz and 2.4 MHz; the worse margin is first in one case, last in the other
    early_bad = shaped(frequency, [(3, 0), (4.85, -150), (6.5, -30), (9, -30)])
    late_bad = shaped(frequency, [(3, 0), (4.85, -30), (6.5, -150), (9, -150)])
    first, margin = phase_margin(frequency, early_bad)
    assert first < 1e5 and margin == pytest.approx(39, abs=2)
    last, margin = phase_margin(frequency, late_bad)
    assert last > 1e6 and margin == pytest.approx(38, abs=2)


def test_phase_margin_refuses_bad_input():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, two_pole(frequency, 0.5, 1e3, 1e6))
    with pytest.raises(MeasurementError):
        phase_margin(frequency, -two_pole(frequency, 1000, 1e3, 1e6))
    with pytest.raises(MeasurementError):
        phase_margin(frequency[::-1], two_pole(frequency, 1000, 1e3, 1e6))
    gain = two_pole(frequency, 1000, 1e3, 1e6)
    gain[10] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(frequency, gain)
    with pytest.raises(MeasurementError):
        phase_margin(frequency[:20], two_pole(frequency[:20], 1e9, 1e3, 1e6))


def test_middlebrook_recovers_a_loaded_loop():
    # return side 1k into a forward side of 10k: T = T0 * zf / (zf + zr)
    t0, zr, zf = 100.0, 1e3, 1e4
    tv = t0 + zr / zf
    ti = (1 + t0) * zf / zr
    assert middlebrook(tv, ti) == pytest.approx(t0 * zf / (zf + zr))


IDEAL_LOOP = """ideal two-pole loop
e1 o1 0 0 x 1000
r1 o1 o2 1k
c1 o2 0 {c1}
e2 o3 0 o2 0 1
rr o3 y 1k
cin x 0 1n
vt x y dc 0 ac {volts}
it 0 x dc 0 ac {amps}
.control
ac dec 50 10 100meg
wrdata {name}.txt v(x) v(y) i(vt)
.endc
.end
"""


def test_probe_on_ideal_loop_in_ngspice(tmp_path):
    c1 = 1 / (2 * np.pi * 1e3 * 1e3)
    values = {}
    for name, volts, amps in (("v", 1, 0), ("i", 0, 1)):
        (tmp_path / f"{name}.sp").write_text(IDEAL_LOOP.format(c1=c1, volts=volts, amps=amps, name=name))
        subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, check=True, capture_output=True)
        values[name] = read_complex(tmp_path / f"{name}.txt", ["x", "y", "i"])
    frequency, voltage = values["v"]
    _, current = values["i"]
    gain = middlebrook(-voltage["y"] / voltage["x"], current["i"] / (1 - current["i"]))
    expected = two_pole(frequency, 1000, 1e3, 1 / (2 * np.pi * 1e3 * 1e-9))
    assert np.allclose(gain, expected, rtol=1e-3)
    _, margin = phase_margin(frequency, gain)
    _, expected_margin = phase_margin(frequency, expected)
    assert margin == pytest.approx(expected_margin, abs=0.1)
