import math
import re
import time
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from . import rctrim, spice
from .loopgain import bias_nets
from .waves import MeasurementError, command, read_columns

SWEEP = "dec 20 1 100k"
BAND = (10.0, 1e3)
LEAST_POINTS = 4
BOLTZMANN = 1.380649e-23
# path: output pair, noise input source, spectrum plot
PATHS = {
    "in1": (("x1p", "x1n"), "vinp", "noise1"),
    "in2": (("y2p", "y2n"), "vy1p", "noise3"),
}

# device check: one rppd segment at about 1 uA, and each hv switch fully on at 1 mV
RPPD_VOLTS = 0.0625
SWITCH_VOLTS = 1e-3
THERMAL_TOLERANCE = 0.1
LEAST_FLICKER_RATIO = 2.0
DEVICES = ("rppd", "nmos", "pmos")


def validated(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape:
        raise MeasurementError("frequency and density must be one row each, of equal length")
    if len(frequency) < LEAST_POINTS:
        raise MeasurementError(f"{len(frequency)} points, at least {LEAST_POINTS} are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasurementError("the spectrum holds a value that is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increase")
    if np.any(psd <= 0):
        raise MeasurementError(f"noise density not positive at {frequency[psd <= 0][0]:.4g} Hz")
    return frequency, psd


def fit(frequency, psd):
    """White and flicker density (V/rtHz, the latter at 1 Hz) of psd = white^2 + flicker^2 / f, in V^2/Hz."""
    frequency, psd = validated(frequency, psd)

    # least squares on the relative error, so that every point weighs alike whatever its level
    terms = np.column_stack([np.ones_like(frequency), 1 / frequency]) / psd[:, None]
    (white, flicker), _ = nnls(terms, np.ones_like(frequency))
    if white == 0 and flicker == 0:
        raise MeasurementError("the spectrum fits neither white nor flicker noise")
    return math.sqrt(white), math.sqrt(flicker)


def fitted_rms(white, flicker, band=BAND):
    low, high = band
    return math.sqrt(white**2 * (high - low) + flicker**2 * math.log(high / low))


def band_rms(frequency, psd, band=BAND):
    """rms over the band, with the density taken as a power law between points."""
    frequency, psd = validated(frequency, psd)
    low, high = band
    if not 0 < low < high or frequency[0] > low or frequency[-1] < high:
        raise MeasurementError(f"the spectrum {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover {low:g} to {high:g} Hz")

    inner = (frequency > low) & (frequency < high)
    edges = np.exp(np.interp(np.log([low, high]), np.log(frequency), np.log(psd)))
    points = np.concatenate([[low], frequency[inner], [high]])
    levels = np.concatenate([edges[:1], psd[inner], edges[1:]])

    ratio = points[1:] / points[:-1]
    slope = np.log(levels[1:] / levels[:-1]) / np.log(ratio)
    power = 0.0
    for start, level, step, exponent in zip(points[:-1], levels[:-1], ratio, slope):
        if abs(exponent + 1) < 1e-9:
            power += level * start * math.log(step)
        else:
            power += level * start * (step ** (exponent + 1) - 1) / (exponent + 1)
    return math.sqrt(power)


def temperature(header):
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", header)
    if len(found) != 1:
        raise MeasurementError("the header has no single .temp line")
    return float(found[0])


def device_deck(header):
    lines = ["device noise", header, "",
             "vdda vdda 0 {vdd}",
             f"vrppd rppd_top 0 dc {1.65 + RPPD_VOLTS} ac 1",
             "xrppd rppd_top rppd_bottom 0 rppd w=0.5u l=122.8u b=0",
             f"vnmos nmos_top 0 dc {1.65 + SWITCH_VOLTS} ac 1",
             "xnmos nmos_top vdda nmos_bottom 0 sg13_hv_nmos w=3.6u l=0.45u ng=2 as=0.68p ad=1.22p ps=4.36u pd=8.56u",
             f"vpmos pmos_top 0 dc {1.65 + SWITCH_VOLTS} ac 1",
             "xpmos pmos_top 0 pmos_bottom vdda sg13_hv_pmos w=41.6u l=0.4u ng=10 as=7.9p ad=9.15p ps=45.4u pd=54.3u"]
    for device in DEVICES:
        lines += [f"vsense_{device} {device}_bottom 0 1.65", f"hsense_{device} {device}_current 0 vsense_{device} 1"]

    # each noise run leaves a spectrum plot and a total plot, so the spectra are noise1, noise3 and noise5
    lines += ["", ".control", "op"]
    lines += [f"let {device}_amps = abs(i(vsense_{device}))" for device in DEVICES]
    lines.append("print " + " ".join(f"{device}_amps" for device in DEVICES))
    for number, device in enumerate(DEVICES):
        plot = f"noise{2 * number + 1}"
        lines += [f"noise v({device}_current) v{device} lin 2 1 100k",
                  f"let {device}_low = {plot}.onoise_spectrum[0]", f"let {device}_high = {plot}.onoise_spectrum[1]",
                  f"print {device}_low {device}_high"]
    return "\n".join(lines + [".endc", ".end", ""])


def judge_devices(figures, kelvin):
    """Thermal noise of each device against 4kT/R, and the rppd flicker at 1 Hz against its thermal floor."""
    volts = {"rppd": RPPD_VOLTS, "nmos": SWITCH_VOLTS, "pmos": SWITCH_VOLTS}
    ratios = {}
    for device in DEVICES:
        try:
            amps, low, high = (figures[f"{device}_{name}"] for name in ("amps", "low", "high"))
        except KeyError as missing:
            raise MeasurementError(f"the device check printed no {missing.args[0]}") from None
        if not all(math.isfinite(value) for value in (amps, low, high)) or amps <= 0:
            raise MeasurementError(f"{device}: current {amps:.4g} A and noise {low:.4g}, {high:.4g} A/rtHz are not usable")
        expected = 4 * BOLTZMANN * kelvin * amps / volts[device]
        ratios[f"{device}_thermal_ratio"] = high**2 / expected
        if abs(ratios[f"{device}_thermal_ratio"] - 1) > THERMAL_TOLERANCE:
            raise MeasurementError(f"{device} makes {ratios[f'{device}_thermal_ratio']:.3g} times its thermal noise 4kT/R")
    ratios["rppd_flicker_ratio"] = figures["rppd_low"] ** 2 / figures["rppd_high"] ** 2
    if ratios["rppd_flicker_ratio"] < LEAST_FLICKER_RATIO:
        raise MeasurementError(f"rppd at 1 uA makes no flicker noise (1 Hz over 100 kHz density {ratios['rppd_flicker_ratio']:.3g})")
    return ratios


def check_devices(folder, header):
    figures = spice.run(device_deck(header), folder, "noise_devices")
    return judge_devices(figures, temperature(header) + 273.15)


def spectra_deck(header, cells, code, vdd):
    bias2 = " ".join(f"{net}2" for net in bias_nets(cells, "integ1")[9:13])
    # Every input and DAC pin sits at 1.65 V, so no rppd carries DC current. Their flicker, which
    # grows with current, is therefore left out, as it is at zero input.
    lines = ["integrator noise", *rctrim.circuit(header, cells),

             # integ2 alone, fed by ideal sources, so that integ1's noise stays out of its figure
             "vy1p y1p 0 dc 1.65 ac 0", "vy1n y1n 0 dc 1.65 ac 0 180",
             f"xi2s vdda 0 y1p y1n d2p d2n k2p k2n y2p y2n vcm {bias2} t0 t1 t2 t3 t4 integ2",
             "cw_y2p y2p 0 20f", "cw_y2n y2n 0 20f", "lop2sp y2n xi2s.sp 1g", "lop2sn y2p xi2s.sn 1g",

             # never .option klu here, because KLU breaks .noise and the default Sparse solver does not
             ".control"]
    lines += rctrim.code_lines(vdd, code)

    # only the total is read, since noise2 mislabels the contributions of OSDI devices
    for path, ((outp, outn), source, plot) in PATHS.items():
        lines += [f"noise v({outp},{outn}) {source} {SWEEP}", f"setplot {plot}", f"wrdata noise_{path}.txt inoise_spectrum"]
    return "\n".join(lines + [".endc", ".end", ""])


def read_spectrum(path):
    """wrdata of inoise_spectrum: frequency and input-referred PSD in V^2/Hz."""
    frequency, columns = read_columns(path, ["inoise"])
    return validated(frequency, columns["inoise"] ** 2)


def spectra(folder, header, cells, code, vdd):
    """Input-referred PSD (V^2/Hz) of each integrator, keyed by its path: frequency and density.
    The deck includes cells.spice, which the caller has written into folder."""
    folder = Path(folder)
    spice.run(spectra_deck(header, cells, code, vdd), folder, "noise_spectra")
    return {path: read_spectrum(folder / f"noise_{path}.txt") for path in PATHS}


def parameters(spectra_by_path):
    """The model's four noise parameters in nV/rtHz, each fitted over the band.

    The OTAs' flicker falls a little faster than 1/f, so a fit over the whole sweep overstates the
    band power by about 5%. The band is what the model's SNDR sees.
    """
    values = {}
    for path, (frequency, psd) in spectra_by_path.items():
        inside = (frequency >= BAND[0] * (1 - 1e-6)) & (frequency <= BAND[1] * (1 + 1e-6))
        white, flicker = fit(frequency[inside], psd[inside])
        values[f"{path}_white_nv"] = white * 1e9
        values[f"{path}_flicker_nv"] = flicker * 1e9
    return values


def densities(folder, header, cells, code, vdd):
    check_devices(folder, header)
    return parameters(spectra(folder, header, cells, code, vdd))


def main():
    folder, header, cells = spice.bench_files()
    vdd = float(spice.environment("SIGNOFF_VDD"))
    start = time.perf_counter()

    ratios = check_devices(folder, header)
    measured = spectra(folder, header, cells, rctrim.MID_CODE, vdd)
    values = parameters(measured)

    for name, value in values.items():
        print(f"{name} = {value:.2f}")
    for path, (frequency, psd) in measured.items():
        print(f"{path}_band_uvrms = {band_rms(frequency, psd) * 1e6:.3f}")
        print(f"{path}_fit_uvrms = {fitted_rms(values[f'{path}_white_nv'], values[f'{path}_flicker_nv']) * 1e-3:.3f}")
    for name, value in ratios.items():
        print(f"{name} = {value:.4f}")
    print(f"noise_seconds = {time.perf_counter() - start:.1f}")


if __name__ == "__main__":
    command("noise", main)
