import numpy as np

from .waves import MeasurementError


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from a series voltage injection (Tv = -vy/vx) and a shunt current injection (Ti = iy/ix)."""
    tv = np.asarray(voltage_ratio)
    ti = np.asarray(current_ratio)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Unity-gain frequency and phase margin above the loop gain's peak, the worst of every falling crossing.

    An integrator's loop gain is small at DC, where its capacitor is open, so the phase is taken
    relative to the peak, where negative feedback is in phase.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(gain) != len(frequency) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the sweep needs at least three rising frequencies, one gain each")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("the loop gain holds a value that is not finite")
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 1:
        raise MeasurementError(f"the loop gain peaks at {magnitude[peak]:.3g}, so it never crosses unity from above")
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[peak] / (2 * np.pi))
    if abs(phase[peak]) > np.pi / 2:
        raise MeasurementError(f"the loop gain is at {np.degrees(phase[peak]):.0f} degrees at its peak, so the feedback is positive")
    crossings = []
    for index in range(peak + 1, len(frequency)):
        if magnitude[index - 1] >= 1 > magnitude[index]:
            fraction = np.log(magnitude[index - 1]) / (np.log(magnitude[index - 1]) - np.log(magnitude[index]))
            log_crossing = np.log(frequency[index - 1]) + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1]))
            crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            crossings.append((float(180 + np.degrees(crossing_phase)), float(np.exp(log_crossing))))
    if not crossings:
        raise MeasurementError("the loop gain stays above unity over the whole sweep")
    margin, crossing = min(crossings)
    return crossing, margin
