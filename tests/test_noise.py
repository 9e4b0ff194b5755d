import math

import numpy as np
import pytest

from nosdm import noise
from nosdm.waves import MeasurementError

KELVIN = 300.15
WHITE = 180e-9
FLICKER = 3.7e-6


def synthetic(white=WHITE, flicker=FLICKER, low=1.0, high=1e5, per_decade=20):
    frequency = np.logspace(math.log10(low), math.log10(high), round(per_decade * math.log10(high / low)) + 1)
    return frequency, white**2 + flicker**2 / frequency


def test_fit_recovers_white_and_flicker():
    white, flicker = noise.fit(*synthetic())
    assert white == pytest.approx(WHITE, rel=0.01)
    assert flicker == pytest.approx(FLICKER, rel=0.01)


def test_fit_keeps_white_and_flicker_apart():
    white, flicker = noise.fit(*synthetic(white=FLICKER / 10, flicker=WHITE * 10))
    assert white == pytest.approx(FLICKER / 10, rel=0.01)
    assert flicker == pytest.approx(WHITE * 10, rel=0.01)


def test_fit_over_the_band_alone():
    white, flicker = noise.fit(*synthetic(low=10, high=1e3))
    assert (white, flicker) == (pytest.approx(WHITE, rel=0.01), pytest.approx(FLICKER, rel=0.01))


def test_pure_white_gives_no_flicker():
    frequency, psd = synthetic(flicker=0)
    white, flicker = noise.fit(frequency, psd)
    assert white == pytest.approx(WHITE, rel=0.01)
    assert flicker < 0.01 * WHITE


@pytest.mark.parametrize("garble", ["nan", "negative", "zero", "few", "reversed", "repeated", "length", "zero_frequency"])
def test_fit_refuses_garbled_spectra(garble):
    frequency, psd = synthetic()
    if garble == "nan":
        psd[7] = math.nan
    elif garble == "negative":
        psd[30] = -psd[30]
    elif garble == "zero":
        psd[30] = 0
    elif garble == "few":
        frequency, psd = frequency[:3], psd[:3]
    elif garble == "reversed":
        frequency, psd = frequency[::-1], psd[::-1]
    elif garble == "repeated":
        frequency[11] = frequency[10]
    elif garble == "length":
        psd = psd[:-1]
    elif garble == "zero_frequency":
        frequency[0] = 0
    with pytest.raises(MeasurementError):
        noise.fit(frequency, psd)


def test_band_rms_of_white_and_flicker():
    assert noise.band_rms(*synthetic(flicker=0)) == pytest.approx(WHITE * math.sqrt(990), rel=1e-6)
    assert noise.band_rms(*synthetic(white=0)) == pytest.approx(FLICKER * math.sqrt(math.log(100)), rel=1e-6)
    both = math.sqrt(WHITE**2 * 990 + FLICKER**2 * math.log(100))
    assert noise.band_rms(*synthetic()) == pytest.approx(both, rel=0.001)
    assert noise.fitted_rms(WHITE, FLICKER) == pytest.approx(both, rel=1e-9)


def test_band_rms_between_sweep_points():
    frequency, psd = synthetic(white=0, low=3, high=3e3, per_decade=7)
    assert noise.band_rms(frequency, psd) == pytest.approx(FLICKER * math.sqrt(math.log(100)), rel=1e-6)


def test_band_rms_refuses_a_short_sweep():
    with pytest.raises(MeasurementError):
        noise.band_rms(*synthetic(low=20))
    with pytest.raises(MeasurementError):
        noise.band_rms(*synthetic(high=500))


def test_parameters_fit_each_path_over_the_band():
    frequency, psd = synthetic()
    # a large out-of-band hump must not move the fit
    hump = np.where(frequency > 2e3, psd * 100, psd)
    values = noise.parameters({"in1": (frequency, hump), "in2": synthetic(white=2 * WHITE, flicker=3 * FLICKER)})
    assert values["in1_white_nv"] == pytest.approx(WHITE * 1e9, rel=0.01)
    assert values["in1_flicker_nv"] == pytest.approx(FLICKER * 1e9, rel=0.01)
    assert values["in2_white_nv"] == pytest.approx(2 * WHITE * 1e9, rel=0.01)
    assert values["in2_flicker_nv"] == pytest.approx(3 * FLICKER * 1e9, rel=0.01)


def device_figures(rppd_flicker=12.0, switch_scale=1.0):
    figures = {}
    for device, volts in (("rppd", noise.RPPD_VOLTS), ("nmos", noise.SWITCH_VOLTS), ("pmos", noise.SWITCH_VOLTS)):
        amps = 1e-6 if device == "rppd" else 2e-6
        thermal = math.sqrt(4 * noise.BOLTZMANN * KELVIN * amps / volts)
        if device != "rppd":
            thermal *= switch_scale
        figures |= {f"{device}_amps": amps, f"{device}_high": thermal,
                    f"{device}_low": thermal * (math.sqrt(rppd_flicker) if device == "rppd" else 1)}
    return figures


def test_devices_with_thermal_and_flicker_pass():
    ratios = noise.judge_devices(device_figures(), KELVIN)
    assert ratios["rppd_thermal_ratio"] == pytest.approx(1)
    assert ratios["nmos_thermal_ratio"] == pytest.approx(1)
    assert ratios["rppd_flicker_ratio"] == pytest.approx(12)


def test_devices_at_the_wrong_temperature_fail():
    with pytest.raises(MeasurementError):
        noise.judge_devices(device_figures(), KELVIN + 78)


@pytest.mark.parametrize("figures", [device_figures(rppd_flicker=1.0), device_figures(switch_scale=0.5),
                                     device_figures(switch_scale=math.nan)])
def test_devices_without_flicker_or_with_low_switch_noise_fail(figures):
    with pytest.raises(MeasurementError):
        noise.judge_devices(figures, KELVIN)


def test_devices_with_a_missing_figure_fail():
    figures = device_figures()
    del figures["pmos_high"]
    with pytest.raises(MeasurementError):
        noise.judge_devices(figures, KELVIN)


def test_temperature_is_read_from_the_header():
    assert noise.temperature("* ss_cold\n.temp -40\n.param vdd=3.0\n") == -40
    with pytest.raises(MeasurementError):
        noise.temperature("* nokit\n.param vdd=3.0\n")


def test_deck_holds_both_paths_and_no_klu():
    cells = ".subckt integ1 vdda vssa inp inn dacp dacn outp outn vcm vbp vbpc vbnc vbn trim0 trim1 trim2 trim3 trim4\n.ends integ1\n"
    deck = noise.spectra_deck("* tt\n.temp 27\n", cells, 15, 3.3)
    assert "noise v(x1p,x1n) vinp dec 20 1 100k" in deck
    assert "noise v(y2p,y2n) vy1p dec 20 1 100k" in deck
    assert "vbp2 vbpc2 vbnc2 vbn2" in deck
    assert "alter vt3 dc = 3.3" in deck and "alter vt4 dc = 0.0" in deck
    assert "klu" not in deck.lower()


def write_spectrum(path, rows):
    path.write_text("".join(f" {frequency:.10e}  {density:.10e} \n" for frequency, density in rows))
    return path


def test_spectrum_file_gives_the_squared_density(tmp_path):
    path = write_spectrum(tmp_path / "noise_in1.txt", [(1.0, 4e-6), (10.0, 2e-6), (100.0, 1e-6), (1e3, 5e-7)])
    frequency, psd = noise.read_spectrum(path)
    assert list(frequency) == [1.0, 10.0, 100.0, 1e3]
    assert psd == pytest.approx([16e-12, 4e-12, 1e-12, 0.25e-12])


@pytest.mark.parametrize("text", [" 1.0e+00  4.7e-06\n 1.1e+00  nan\n 1.2e+00  4.1e-06\n 1.3e+00  4.0e-06\n",
                                  " 1.0e+00  4.7e-06\n 1.1e+00  0\n 1.2e+00  4.1e-06\n 1.3e+00  4.0e-06\n",
                                  " 1.0e+00  4.7e-06\n 1.1e+00\n",
                                  "Error: no such plot named noise3\n",
                                  ""])
def test_garbled_spectrum_file_fails(tmp_path, text):
    path = tmp_path / "noise_in2.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        noise.read_spectrum(path)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        noise.read_spectrum(tmp_path / "noise_in1.txt")
