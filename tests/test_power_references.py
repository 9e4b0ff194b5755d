import numpy as np
import pytest

from benches import power
from nosdm.waves import MeasurementError

STEP = 1e-9
STATIC = 2e-6
CHARGE = 0.44e-12
TAU = 88e-9
EDGE_DELAY = 3e-9


def record(bits, charge=CHARGE, static=STATIC, stop=25e-6):
    """A pin current: a static part and, after each change of the retimed bit, an exponential of the given charge."""
    time = np.arange(0, stop + STEP / 2, STEP)
    current = np.full(len(time), float(static))
    retimed = np.zeros(len(time))
    level = 0
    for cycle, bit in enumerate(bits):
        edge = (cycle + 1) * 1e-6
        retimed[time >= edge] = 1.2 * bit
        if bit != level:
            after = time >= edge + EDGE_DELAY
            current[after] += charge / TAU * np.exp(-(time[after] - edge - EDGE_DELAY) / TAU)
        level = bit
    return time, current, retimed


BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0]


def transitions_in_span(bits):
    edges = [(cycle + 1) * 1e-6 for cycle in range(1, len(bits)) if bits[cycle] != bits[cycle - 1]]
    return [edge for edge in edges if power.SPAN_START <= edge < power.SPAN_STOP]


def test_charge_mean_and_peak_of_a_known_current():
    time, current, retimed = record(BITS)
    figures = power.reference_figures(time, current, retimed)
    count = len(transitions_in_span(BITS))
    assert figures["transitions"] == count
    assert figures["charge_pc"] == pytest.approx(0.44, rel=0.01)
    span = power.SPAN_STOP - power.SPAN_START
    assert figures["mean_ua"] == pytest.approx(1e6 * (STATIC + count * CHARGE / span), rel=0.01)
    assert figures["peak_ua"] == pytest.approx(1e6 * (STATIC + CHARGE / TAU), rel=0.01)


def test_absorbed_charge_keeps_its_sign():
    time, current, retimed = record(BITS, charge=-CHARGE, static=-STATIC)
    figures = power.reference_figures(time, current, retimed)
    assert figures["charge_pc"] == pytest.approx(-0.44, rel=0.01)
    assert figures["peak_ua"] == pytest.approx(-1e6 * (STATIC + CHARGE / TAU), rel=0.01)


@pytest.mark.parametrize("first", [3e-6, -5e-6])
def test_peak_is_the_largest_magnitude_in_either_order(first):
    time, current, retimed = record(BITS, charge=0, static=0)
    second = -5e-6 if first > 0 else 3e-6
    current[np.argmin(abs(time - 10e-6))] = first
    current[np.argmin(abs(time - 20e-6))] = second
    assert power.reference_figures(time, current, retimed)["peak_ua"] == pytest.approx(-5.0)


def test_a_bit_that_never_changes_fails():
    time, current, retimed = record([1] * 25)
    with pytest.raises(MeasurementError):
        power.reference_figures(time, current, retimed)


def test_a_record_short_of_the_span_fails():
    time, current, retimed = record(BITS, stop=20e-6)
    with pytest.raises(MeasurementError):
        power.reference_figures(time, current, retimed)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "references.txt"
    path.write_text("0 1e-6 0 -1e-6 0 0 0 1e-6 0 -1e-6\n1e-9 1e-6 1e-9 nan 1e-9 0 1e-9 1e-6 1e-9 -1e-6\n")
    with pytest.raises(MeasurementError):
        power.references(path)
    path.write_text("0 1e-6 0 -1e-6\n")
    with pytest.raises(MeasurementError):
        power.references(path)


def test_data_file_gives_pin_and_buffer_figures(tmp_path):
    time, current, retimed = record(BITS)
    buffer = np.convolve(current, np.full(20, 1 / 20))[:len(current)]
    path = tmp_path / "references.txt"
    columns = [current, -current, retimed, buffer, -buffer]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]), fmt="%.12e")
    figures = power.references(path)
    assert figures["vrefp_charge_pc"] == pytest.approx(0.44, rel=0.01)
    assert figures["vrefn_charge_pc"] == pytest.approx(-0.44, rel=0.01)
    assert figures["vrefp_peak_ua"] == pytest.approx(1e6 * (STATIC + CHARGE / TAU), rel=0.01)
    assert figures["vrefp_buffer_peak_ua"] < 0.95 * figures["vrefp_peak_ua"]
    assert figures["vrefn_buffer_peak_ua"] == pytest.approx(-figures["vrefp_buffer_peak_ua"])
