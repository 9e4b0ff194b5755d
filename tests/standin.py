"""Stand-in capture source for the trim tests: the ideal retimed loop, its RC scaled, k0 following the code."""

import math

import numpy as np

K_IN1 = 0.25
K_DAC1 = 0.25
K_IN2 = 0.5
K_DAC2 = 0.25
K0 = 0.1095
LIMIT = 1.2
TONE = 107.0
AMPLITUDE = 0.5
DELAY_NS = 20.0
RC_CORNER = {"tt": 1.0, "ss_cold": 1.21, "ff_hot": 0.81}


def capacitance(code):
    return 0.70 + 0.02 * code


def rc_nearest_code(rc_corner):
    return min(range(32), key=lambda code: (abs(rc_corner * capacitance(code) - 1), code))


class Part:
    """One part, running without a break: the state and the tone's phase carry over from one capture to the next."""

    def __init__(self, rc_corner=1.0, nominal_rc=False, delay_ns=DELAY_NS, amplitude=AMPLITUDE, tone=TONE, limit=LIMIT):
        self.rc_corner = rc_corner
        self.nominal_rc = nominal_rc
        self.edge = 0.5 + delay_ns * 1e-3
        self.amplitude = amplitude
        self.tone = tone
        self.limit = limit
        self.rc_nearest_code = rc_nearest_code(rc_corner)
        self.state = (0.0, 0.0, -1.0)
        self.cycle = 0

    def rc_scale(self, code):
        return 1.0 if self.nominal_rc else self.rc_corner * capacitance(code)

    def __call__(self, code, cycles):
        scale = self.rc_scale(code)
        k0 = K0 / capacitance(code)
        in1, dac1, in2, dac2 = K_IN1 / scale, K_DAC1 / scale, K_IN2 / scale, K_DAC2 / scale
        early, late = self.edge, 1 - self.edge
        time = self.cycle + np.arange(cycles)
        step = 2 * math.pi * self.tone * 1e-6
        inputs_early = (self.amplitude * np.sin(step * (time + early / 2))).tolist()
        inputs_late = (self.amplitude * np.sin(step * (time + early + late / 2))).tolist()
        limit = self.limit
        # time in clock periods, input held at its mid value either side of the dac edge
        x1, y2, dac = self.state
        bits = bytearray(cycles)
        for n in range(cycles):
            decision = 1.0 if y2 - k0 * dac > 0 else -1.0
            bits[n] = decision > 0

            slope = in1 * inputs_early[n] - dac1 * dac
            y2 += in2 * (x1 * early + slope * early * early / 2) - dac2 * dac * early
            x1 += slope * early
            dac = decision
            slope = in1 * inputs_late[n] - dac1 * dac
            y2 += in2 * (x1 * late + slope * late * late / 2) - dac2 * dac * late
            x1 += slope * late

            # each ota clips at its output limit, checked once a period
            x1 = min(max(x1, -limit), limit)
            y2 = min(max(y2, k0 * dac - limit), k0 * dac + limit)
        self.state = (x1, y2, dac)
        self.cycle += cycles
        return np.frombuffer(bytes(bits), dtype=np.uint8)


def capture_source(corner="tt", rc=None, rc_corner=None, delay_ns=DELAY_NS, **conditions):
    """The trim's factory. rc=nominal holds RC at design for every code, as the nominal table needs, and
    rc_corner overrides the corner's RC factor."""
    factor = RC_CORNER[corner] if rc_corner is None else float(rc_corner)
    return Part(factor, nominal_rc=rc == "nominal", delay_ns=float(delay_ns))
