import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("reduce", ROOT / "layout" / "reduce.py")
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)

HEAD = ".subckt cell a b vssa\n"
RESISTOR = "X1 a b vssa rppd l=10u w=0.5u\n"


def capacitors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_a_loose_net_between_two_nets_becomes_their_series_capacitance():
    text = HEAD + RESISTOR + "C1 a body 2f\nC2 body b 2f\nRfloat0 body 0 1e15\n.ends cell\n"
    assert capacitors(reduce.reduce(text, "x")) == {("a", "b"): pytest.approx(1e-15)}


def test_a_chain_of_loose_nets_is_taken_out_whole():
    text = HEAD + RESISTOR + "C1 a x1 1f\nC2 x1 x2 1f\nC3 x2 b 1f\nC4 a b 0.5f\n.ends cell\n"
    assert capacitors(reduce.reduce(text, "x")) == {("a", "b"): pytest.approx(0.5e-15 + 1e-15 / 3)}


def test_a_loose_group_that_reaches_no_kept_net_is_dropped():
    text = HEAD + RESISTOR + "C1 x1 x2 5f\nC2 a vssa 3f\n.ends cell\n"
    assert capacitors(reduce.reduce(text, "x")) == {("a", "vssa"): pytest.approx(3e-15)}


def test_a_loose_net_to_three_nets_shares_its_capacitance_by_the_star_mesh_rule():
    text = HEAD + RESISTOR + "C1 a body 1f\nC2 b body 2f\nC3 vssa body 3f\n.ends cell\n"
    found = capacitors(reduce.reduce(text, "x"))
    assert found[("a", "b")] == pytest.approx(2e-15 / 6)
    assert found[("a", "vssa")] == pytest.approx(3e-15 / 6)
    assert found[("b", "vssa")] == pytest.approx(6e-15 / 6)


def test_fingers_with_source_and_drain_either_way_merge_with_their_areas_on_the_right_side():
    text = (HEAD + "X1 a g b vssa sg13_hv_nmos ad=2p pd=2u as=1p ps=1u w=2u l=1u\n"
            "X2 b g a vssa sg13_hv_nmos ad=20p pd=20u as=10p ps=10u w=2u l=1u\n.ends cell\n")
    text = text.replace(".subckt cell a b vssa", ".subckt cell a b g vssa")
    (merged,) = devices(reduce.reduce(text, "x"))
    assert merged[1:5] == ["a", "g", "b", "vssa"]
    words = dict(word.split("=") for word in merged[6:])
    assert float(words["w"]) == pytest.approx(4e-6)
    assert float(words["ad"]) == pytest.approx(12e-12)
    assert float(words["as"]) == pytest.approx(21e-12)
    assert float(words["pd"]) == pytest.approx(12e-6)
    assert float(words["ps"]) == pytest.approx(21e-6)
    assert words["ng"] == "2"


def test_fingers_of_another_width_or_gate_stay_apart():
    text = (".subckt cell a b g h vssa\n"
            "X1 a g b vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u\n"
            "X2 a g b vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=3u l=1u\n"
            "X3 a h b vssa sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=1u\n.ends cell\n")
    assert len(devices(reduce.reduce(text, "x"))) == 3


@pytest.mark.parametrize("text", [
    HEAD + RESISTOR + "+ l=2u\n.ends cell\n",
    HEAD + RESISTOR + ".ends cell\n" + HEAD + ".ends cell\n",
    HEAD + RESISTOR + "L1 a b 1n\n.ends cell\n",
    HEAD + "C1 a b 2x\n.ends cell\n",
    HEAD + "X1 a g b vssa sg13_hv_nmos w=2u l=1u ng=2 as=1p ad=1p ps=1u pd=1u\n.ends cell\n",
    RESISTOR,
])
def test_a_netlist_that_is_not_read_whole_fails(text):
    with pytest.raises(reduce.NetlistError):
        reduce.reduce(text, "x")


def test_a_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit):
        reduce.main(["reduce.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
