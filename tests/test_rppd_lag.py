import math
import os
import subprocess

import pytest

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")

DECK = """rppd lag into a virtual ground
.lib {models}/models/cornerRES.lib res_typ
{chain}
vin a 0 dc {dc} ac 1
vground b 0 0
.control
op
print i(vground)
ac lin 1 100k 100k
print i(vground)
.endc
.end
"""

SHUNT = """rppd capacitance with both ends driven
.lib {models}/models/cornerRES.lib res_typ
{chain}
vin a 0 dc 0 ac 1
vtie a b 0
.control
ac lin 1 100k 100k
print i(vin)
.endc
.end
"""


def chain(segments, length):
    nodes = ["a"] + [f"n{index}" for index in range(1, segments)] + ["b"]
    return "\n".join(f"xr{index} {nodes[index]} {nodes[index + 1]} 0 rppd w=0.5u l={length}u b=0" for index in range(segments))


def ngspice(tmp_path, name, text):
    (tmp_path / ".spiceinit").write_text(f"osdi '{MODELS}/osdi/r3_cmc.osdi'\nset num_threads=1\n")
    (tmp_path / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    values = []
    for line in done.stdout.splitlines():
        if line.strip().startswith("i(") and "=" in line:
            parts = line.split("=", 1)[1].split(",")
            values.append(complex(float(parts[0]), float(parts[1]) if len(parts) > 1 else 0.0))
    return values


def lag_and_time_constant(tmp_path, segments, length):
    body = chain(segments, length)
    dc, ac = ngspice(tmp_path, "lag", DECK.format(models=MODELS, chain=body, dc=1))
    resistance = 1 / abs(dc.real)
    lag = -math.atan2(ac.imag, ac.real) / (2 * math.pi * 100e3)
    (shunt,) = ngspice(tmp_path, "shunt", SHUNT.format(models=MODELS, chain=body))
    capacitance = abs(shunt.imag) / (2 * math.pi * 100e3)
    return lag, resistance, capacitance


def test_segmented_resistor_lags_a_sixth_of_its_time_constant(tmp_path):
    lag, resistance, capacitance = lag_and_time_constant(tmp_path, 8, 122.8)
    assert resistance == pytest.approx(500e3, rel=0.01)
    assert 70e-15 < capacitance < 120e-15
    assert lag == pytest.approx(resistance * capacitance / 6, rel=0.2)


def test_single_instance_hides_the_lag(tmp_path):
    lag, resistance, capacitance = lag_and_time_constant(tmp_path, 1, 982.4)
    assert abs(lag) < 0.1 * resistance * capacitance / 6
