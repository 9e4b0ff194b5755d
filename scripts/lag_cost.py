"""Ideal-loop cost of path lag: SQNR at -6 dBFS and the 20 to 100 kHz noise level of the bitstream."""

import argparse
import math
import sys

import numpy as np
from scipy.linalg import expm

K_IN1 = 0.25
K_DAC1 = 0.25
K_IN2 = 0.5
K_DAC2 = 0.25
K0 = 0.1095
BAND = 1e3
FS = 1e6
WINDOW = (20e3, 100e3)

# state: x1, y2 (x2 without the k0 branch), then the lagged signals u1, v1, x1 into integrator 2, v2, and k0
X1, Y2, U1, V1, XI2, V2, VK = range(7)


class CaptureError(ValueError):
    pass


def state_matrices(lags_ns):
    """ds/dt = A s + B [u, v] in units of Ts; each lag is a first-order lowpass, which has the delay's charge deficit after an edge."""
    tau = {name: max(value * 1e-9 * FS, 1e-6) for name, value in lags_ns.items()}
    a = np.zeros((7, 7))
    b = np.zeros((7, 2))
    a[X1, U1], a[X1, V1] = K_IN1, -K_DAC1
    a[Y2, XI2], a[Y2, V2] = K_IN2, -K_DAC2
    for state, name, source in ((U1, "in1", 0), (V1, "dac1", 1), (V2, "dac2", 1), (VK, "k0", 1)):
        a[state, state] = -1 / tau[name]
        b[state, source] = 1 / tau[name]
    a[XI2, XI2] = -1 / tau["in2"]
    a[XI2, X1] = 1 / tau["in2"]
    return a, b


def discretize(a, b, step):
    size = a.shape[0]
    block = np.zeros((size + 2, size + 2))
    block[:size, :size] = a * step
    block[:size, size:] = b * step
    exponent = expm(block)
    return exponent[:size, :size], exponent[:size, size:]


def simulate(lags_ns, cycles, amplitude=0.5, bin_index=7):
    """Bitstream of the retimed loop: decision at n Ts, DAC edge at (n + 0.5) Ts."""
    a, b = state_matrices(lags_ns)
    first, first_input = discretize(a, b, 0.5)
    second, second_input = discretize(a, b, 0.5)
    state = np.zeros(7)
    bits = np.empty(cycles)
    dac = -1.0
    for n in range(cycles):
        x2 = state[Y2] - K0 * state[VK]
        decision = 1.0 if x2 > 0 else -1.0
        bits[n] = decision
        u_early = amplitude * math.sin(2 * math.pi * bin_index * (n + 0.25) / cycles)
        u_late = amplitude * math.sin(2 * math.pi * bin_index * (n + 0.75) / cycles)
        state = first @ state + first_input @ np.array([u_early, dac])
        dac = decision
        state = second @ state + second_input @ np.array([u_late, dac])
    return bits


def spectrum_figures(samples, bin_index, bitstream=True):
    """SQNR in the band and the mean PSD between 20 and 100 kHz, from a Hann-windowed, coherently sampled capture."""
    bits = np.asarray(samples, dtype=float)
    cycles = len(bits)
    if bits.ndim != 1 or cycles < 4096 or cycles & (cycles - 1):
        raise CaptureError(f"a capture needs a power-of-two length of at least 4096 cycles, not {cycles}")
    if not np.all(np.isfinite(bits)):
        raise CaptureError("the capture holds a value that is not finite")
    if bitstream and not np.all(np.isin(bits, (-1.0, 1.0))):
        raise CaptureError("a bitstream holds only -1 and +1")
    band_bins = int(cycles * BAND / FS)
    if not 3 < bin_index < band_bins - 3:
        raise CaptureError(f"the tone bin {bin_index} is not inside the band of {band_bins} bins")
    window = np.hanning(cycles)
    power = np.abs(np.fft.rfft(bits * window)) ** 2 / np.sum(window**2)
    tone = slice(bin_index - 2, bin_index + 3)
    signal = power[tone].sum()
    if power[bin_index] < 100 * np.median(power[3:band_bins]):
        raise CaptureError("the capture holds no tone at the given bin")
    noise = power[3:band_bins].sum() - signal
    low, high = (int(cycles * edge / FS) for edge in WINDOW)
    return 10 * math.log10(signal / noise), 10 * math.log10(power[low:high].mean())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=1 << 16)
    parser.add_argument("--case", action="append", nargs=6, metavar=("NAME", "IN1", "DAC1", "IN2", "DAC2", "K0"),
                        help="a case name and its five lags in ns")
    args = parser.parse_args()
    cases = args.case or [["ideal", "0", "0", "0", "0", "0"]]
    reference = None
    for name, *lags in cases:
        lag = dict(zip(("in1", "dac1", "in2", "dac2", "k0"), map(float, lags)))
        sqnr, window_db = spectrum_figures(simulate(lag, args.cycles), 7)
        if reference is None:
            reference = window_db
        print(f"{name}: sqnr_db = {sqnr:.1f}, window_db = {window_db:.2f}, window_shift_db = {window_db - reference:+.2f}")


if __name__ == "__main__":
    try:
        main()
    except CaptureError as error:
        sys.exit(f"lag_cost: {error}")
