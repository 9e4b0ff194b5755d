import numpy as np
import pytest

from nosdm import equivalence
from nosdm.waves import MeasurementError

TABLE = """ v-sweep                id                     ib
 0.000000000000000e+00 -8.772899042413270e-04  7.693955762777538e-08
 5.000000000000000e-02 -8.768350768516496e-04  5.755206102658894e-08
 1.000000000000000e-01  1.000000000000000e-03  1.000000000000000e-20
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_worst_difference_known_answer():
    worst = equivalence.worst_difference([1.0, 2.0, 1e-20], [1.0, 2.000000001, 3e-16], 1e-9, 1e-15)
    assert worst["index"] == 1
    assert worst["difference"] == pytest.approx(1e-9, rel=1e-6)
    assert worst["limit"] == pytest.approx(2.000000001e-9, rel=1e-9)
    assert worst["ratio"] == pytest.approx(0.5, rel=1e-6)


def test_floor_holds_values_near_zero():
    assert equivalence.worst_difference([1e-18], [9e-16], 1e-9, 1e-15)["ratio"] < 1
    assert equivalence.worst_difference([1e-18], [1.2e-15], 1e-9, 1e-15)["ratio"] > 1


def test_just_over_the_tolerance_fails():
    below = equivalence.worst_difference([1e-3], [1e-3 * (1 + 0.99e-9)], 1e-9, 1e-15)
    above = equivalence.worst_difference([1e-3], [1e-3 * (1 + 1.01e-9)], 1e-9, 1e-15)
    assert below["ratio"] <= 1 < above["ratio"]
    doubled = equivalence.worst_difference([1e-3], [1e-3 * (1 + 2e-9)], 1e-9, 1e-15)
    assert doubled["ratio"] == pytest.approx(2, rel=1e-3)


def test_sign_is_not_lost():
    assert equivalence.worst_difference([1e-3], [-1e-3], 1e-9, 1e-15)["ratio"] > 1e8


def test_both_orders_give_the_same_worst():
    first = np.array([1.0, 5.0, -3.0, 1e-16])
    second = np.array([1.0, 5.0 + 4e-9, -3.0 - 9e-9, 2e-16])
    one = equivalence.worst_difference(first, second, 1e-9, 1e-15)
    other = equivalence.worst_difference(second, first, 1e-9, 1e-15)
    assert one == other and one["index"] == 2
    assert equivalence.worst_difference(first[::-1], second[::-1], 1e-9, 1e-15)["index"] == 1


def test_worst_difference_refuses_bad_input():
    with pytest.raises(MeasurementError):
        equivalence.worst_difference([], [], 1e-9, 1e-15)
    with pytest.raises(MeasurementError):
        equivalence.worst_difference([1.0, 2.0], [1.0], 1e-9, 1e-15)
    with pytest.raises(MeasurementError):
        equivalence.worst_difference([1.0], [float("nan")], 1e-9, 1e-15)
    with pytest.raises(MeasurementError):
        equivalence.worst_difference([1.0], [1.0], 1e-9, 0.0)


def test_compare_tables(tmp_path):
    reference = write(tmp_path, "kit", TABLE)
    same = write(tmp_path, "same", TABLE)
    worst = equivalence.compare_tables(reference, same, 1e-9, 1e-15)
    assert worst["ratio"] == 0
    moved = write(tmp_path, "moved", TABLE.replace("-8.768350768516496e-04", "-8.768350778516496e-04"))
    worst = equivalence.compare_tables(reference, moved, 1e-9, 1e-15)
    assert worst["column"] == "id" and worst["ratio"] > 1
    assert equivalence.compare_tables(moved, reference, 1e-9, 1e-15)["ratio"] == worst["ratio"]


def test_compare_tables_checks_the_scale(tmp_path):
    reference = write(tmp_path, "kit", TABLE)
    shifted = write(tmp_path, "shifted", TABLE.replace("5.000000000000000e-02", "5.000000010000000e-02"))
    worst = equivalence.compare_tables(reference, shifted, 1e-9, 1e-15)
    assert worst["column"] == "v-sweep" and worst["ratio"] > 1


@pytest.mark.parametrize("text", ["", " v-sweep id ib\n", TABLE.replace("7.693955762777538e-08", "x"),
                                  TABLE.replace("7.693955762777538e-08", "nan"), TABLE + " 1.0 2.0\n"])
def test_compare_tables_refuses_garbled_or_empty(tmp_path, text):
    reference = write(tmp_path, "kit", TABLE)
    bad = write(tmp_path, "bad", text)
    with pytest.raises(MeasurementError):
        equivalence.compare_tables(reference, bad, 1e-9, 1e-15)
    with pytest.raises(MeasurementError):
        equivalence.compare_tables(bad, reference, 1e-9, 1e-15)


def test_compare_tables_refuses_other_shapes(tmp_path):
    reference = write(tmp_path, "kit", TABLE)
    short = write(tmp_path, "short", "\n".join(TABLE.splitlines()[:3]) + "\n")
    renamed = write(tmp_path, "renamed", TABLE.replace(" ib", " ig"))
    for other in (short, renamed, tmp_path / "missing"):
        with pytest.raises(MeasurementError):
            equivalence.compare_tables(reference, other, 1e-9, 1e-15)


def states(times, values):
    return "".join(" ".join(f"{time:.9e} {value + offset:.10e}" for offset in (0.0, 0.1, 0.2, 0.3)) + "\n"
                   for time, value in zip(times, values))


def test_compare_states_at_shared_time_points(tmp_path):
    reference = write(tmp_path, "kit", states([0, 1e-9, 2e-9, 3e-9], [1.65, 1.66, 1.67, 1.68]))
    other = write(tmp_path, "limited", states([0, 0.5e-9, 1e-9, 3e-9], [1.65, 9.0, 1.66 + 0.2e-6, 1.68]))
    worst = equivalence.compare_states(reference, other, 0.3e-6, 3)
    assert worst["samples"] == 3
    assert worst["difference"] == pytest.approx(0.2e-6, rel=1e-3) and worst["time"] == pytest.approx(1e-9)
    assert worst["ratio"] < 1
    far = write(tmp_path, "far", states([0, 0.5e-9, 1e-9, 3e-9], [1.65, 9.0, 1.66 + 0.4e-6, 1.68]))
    assert equivalence.compare_states(reference, far, 0.3e-6, 3)["ratio"] > 1
    assert equivalence.compare_states(far, reference, 0.3e-6, 3)["ratio"] > 1


def test_compare_states_needs_enough_shared_points(tmp_path):
    reference = write(tmp_path, "kit", states([0, 1e-9, 2e-9], [1.65, 1.66, 1.67]))
    other = write(tmp_path, "limited", states([0.5e-9, 1.5e-9, 2.5e-9], [1.65, 1.66, 1.67]))
    with pytest.raises(MeasurementError):
        equivalence.compare_states(reference, other, 0.3e-6, 1)
    with pytest.raises(MeasurementError):
        equivalence.compare_states(reference, tmp_path / "missing", 0.3e-6, 1)
    empty = write(tmp_path, "empty", "")
    with pytest.raises(MeasurementError):
        equivalence.compare_states(reference, empty, 0.3e-6, 1)


def test_every_dc_result_is_compared(tmp_path, monkeypatch):
    monkeypatch.setattr(equivalence.limited, "cell_netlist", lambda order=None: "")
    runs, comparisons = equivalence.jobs(tmp_path)
    labels = [label for label, *rest in comparisons]
    assert len(runs) == 2 * (3 * 3 + 2)
    for corner in equivalence.CORNERS:
        assert f"{corner} mos_n_vgs_0" in labels and f"{corner} mos_p_vds_1" in labels and f"{corner} rppd_long_10" in labels
        assert f"{corner} step_tran" in labels
    assert "tt integ1_ac_input" in labels
