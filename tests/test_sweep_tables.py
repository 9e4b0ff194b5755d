import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from sweep_tables import TableError, corner_table, main, read_samples, read_table, read_values, spread  # noqa: E402

VALUES = """row,where,value,unit,netlist
comparator_offset,tt sample 1,1.0,mV,schematic
comparator_offset,tt sample 2,3.0,mV,schematic
comparator_offset,tt sample 3,-4.0,mV,schematic
comparator_offset,ss_cold sample 1,2.0,mV,schematic
"""

TABLE_TT = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential phase margin of OTA1 in its integrator | at least 55 | 72.3 | deg | tt | 72.3 | 72.3 | met on the schematic |
| Comparator kickback | at most 20 | 6.0 | mV | tt | 6.0 | 6.0 | met on the schematic |
"""

TABLE_HOT = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential phase margin of OTA1 in its integrator | at least 55 | 41.0 | deg | ff_wcs_hot | 41.0 | 41.0 | missed on the schematic |
"""


def test_spread_known_answer():
    result = spread(read_values(VALUES))
    tt = result[("comparator_offset", "tt")]
    assert tt["count"] == 3
    assert tt["mean"] == pytest.approx(0.0)
    assert tt["sigma"] == pytest.approx(math.sqrt(13.0))
    assert (tt["least"], tt["greatest"]) == (-4.0, 3.0)
    assert result[("comparator_offset", "ss_cold")]["count"] == 1


def test_spread_least_and_greatest_in_either_order():
    lines = VALUES.splitlines()
    reversed_values = "\n".join([lines[0]] + lines[:0:-1])
    for text in (VALUES, reversed_values):
        tt = spread(read_values(text))[("comparator_offset", "tt")]
        assert (tt["least"], tt["greatest"]) == (-4.0, 3.0)


def test_garbled_values_fail():
    with pytest.raises(TableError):
        read_values("")
    with pytest.raises(TableError):
        read_values("name,value\nx,1\n")
    with pytest.raises(TableError):
        read_values(VALUES.replace("3.0,mV", "n/a,mV"))
    with pytest.raises(TableError):
        read_values(VALUES.replace("-4.0,mV", "nan,mV"))


def test_corner_table_keeps_each_corner_verdict():
    text = corner_table({"tt": read_table(TABLE_TT), "ff_wcs_hot": read_table(TABLE_HOT)})
    lines = text.splitlines()
    assert lines[0] == "| Row | Limit | tt | ff_wcs_hot |"
    margin = next(line for line in lines if line.startswith("| Differential"))
    assert "| 72.3 deg, met on the schematic | 41.0 deg, missed on the schematic |" in margin
    kickback = next(line for line in lines if line.startswith("| Comparator kickback"))
    assert kickback.endswith("| not run |")


def test_garbled_table_fails():
    with pytest.raises(TableError):
        read_table("")
    with pytest.raises(TableError):
        read_table(TABLE_TT.replace("| Status |", "| State |"))
    with pytest.raises(TableError):
        read_table(TABLE_TT.replace(" | 6.0 | mV |", " | 6.0 |"))


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["spread", str(tmp_path / "values.csv")])
    assert stop.value.code != 0
    with pytest.raises(SystemExit) as stop:
        main(["corners", str(tmp_path / "table.md")])
    assert stop.value.code != 0


def test_runs_of_one_corner_add_up(tmp_path, capsys):
    first = tmp_path / "first.md"
    second = tmp_path / "second.md"
    first.write_text(TABLE_TT)
    second.write_text(TABLE_HOT.replace("ff_wcs_hot", "tt").replace("| Differential phase margin of OTA1", "| Cycles to settle"))
    main(["corners", f"tt={first}", f"tt={second}"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "| Row | Limit | tt |"
    assert len(lines) == 5


def sample_runs(folder, logs):
    for name, text in logs.items():
        (folder / name).mkdir(parents=True)
        (folder / name / "run.log").write_text(text)
    return folder


def test_sample_logs_count_failed_runs(tmp_path):
    folder = sample_runs(tmp_path / "runs", {
        "tt_sample_1": "offset_mv = 2.0\n",
        "tt_sample_2": "offset_mv = -4.0\n",
        "tt_sample_3": "doAnalyses: TRAN:  Timestep too small; time = 3.65e-05\noffset_mv = 9.0\n",
        "ss_cold_sample_1": "x = 1\noffset_mv = 5.5e+00\n",
    })
    result = spread(read_samples(folder, "offset_mv"))
    tt = result[("offset_mv", "tt")]
    assert (tt["count"], tt["failed"]) == (2, 1)
    assert tt["mean"] == pytest.approx(-1.0)
    assert tt["sigma"] == pytest.approx(math.sqrt(18.0))
    assert (tt["least"], tt["greatest"]) == (-4.0, 2.0)
    assert result[("offset_mv", "ss_cold")]["mean"] == pytest.approx(5.5)


def test_sample_logs_garbled_fail(tmp_path):
    with pytest.raises(TableError):
        read_samples(tmp_path / "missing", "offset_mv")
    with pytest.raises(TableError):
        read_samples(sample_runs(tmp_path / "bad_name", {"tt": "offset_mv = 1\n"}), "offset_mv")
    with pytest.raises(TableError):
        read_samples(sample_runs(tmp_path / "bad_value", {"tt_sample_1": "offset_mv = x1\n"}), "offset_mv")
