import ast
from pathlib import Path

import pytest

from nosdm import blocks, loopgain, rctrim
from nosdm.netlist import bench_deck, fill
from nosdm.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def test_fill_replaces_exactly_one_marker():
    assert fill(["a", "* here", "b"], "* here", ["x", "y"]) == ["a", "x", "y", "b"]
    with pytest.raises(MeasurementError):
        fill(["a", "b"], "* here", ["x"])
    with pytest.raises(MeasurementError):
        fill(["* here", "* here"], "* here", ["x"])


def test_bench_decks_lose_their_cell_includes_and_end():
    title, lines = bench_deck("rctrim.sp")
    assert title.startswith("nosdmtrim")
    assert lines[-1] != ".end" and not any(line.startswith(".include ../cells/") for line in lines)


def test_transfer_circuit_holds_what_the_block_runs_replace():
    lines = rctrim.circuit("* header", "")
    assert lines[:2] == ["* header", ".include cells.spice"] and ".control" not in lines
    for name, plus, minus in blocks.DC_PATHS:
        assert f"{name} {plus} {minus} 1g" in lines
    assert "vinp in1p 0 dc 1.65 ac 0" in lines and "vinn in1n 0 dc 1.65 ac 0 180" in lines
    for source in rctrim.SOURCES + [f"vt{bit}" for bit in range(5)]:
        assert sum(line.split()[:1] == [source] for line in lines) == 1


def test_loop_gain_deck_drives_only_the_probed_loop():
    text = loopgain.deck("* header", "", "dm1", "v")
    assert "vtdm1p xi1.xota.inp_gate xi1.sp dc 0 ac 0.5" in text
    assert "vtdm1n xi1.xota.inn_gate xi1.sn dc 0 ac -0.5" in text
    assert "vtdm2p xi2.xota.inp_gate xi2.sp dc 0 ac 0\n" in text and "itdm1p 0 xi1.xota.inp_gate dc 0 ac 0\n" in text
    assert "wrdata dm1_v.txt v(xi1.xota.inp_gate) v(xi1.sp) i(vtdm1p) v(xi1.xota.inn_gate) v(xi1.sn) i(vtdm1n)" in text
    assert ".include cells_broken.spice" in text and text.rstrip().endswith(".end")
    assert loopgain.PROBES not in text and loopgain.RECORDS not in text
    current = loopgain.deck("* header", "", "cm2", "i")
    assert "itcm2c 0 xi2.xota.cms_gate dc 0 ac 1.0" in current and "vtcm2c xi2.xota.cms_gate xi2.xota.cms dc 0 ac 0\n" in current


def imports(path):
    """Modules of nosdm that a file imports at its top level, and whether any import sits inside a function."""
    tree = ast.parse(path.read_text())
    found = set()
    for node in tree.body:
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module.split(".")[0]} if node.module else {alias.name for alias in node.names}
        if isinstance(node, (ast.Import, ast.ImportFrom)) and not getattr(node, "level", 0):
            names = [node.module] if isinstance(node, ast.ImportFrom) else [alias.name for alias in node.names]
            assert not any(name.split(".")[0] == "benches" for name in names), f"{path.name} imports benches"
    nested = [node for function in ast.walk(tree) if isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef))
              for node in ast.walk(function) if isinstance(node, (ast.Import, ast.ImportFrom))]
    return found, nested


def test_the_library_imports_one_way():
    graph = {}
    for path in sorted((ROOT / "nosdm").glob("*.py")):
        found, nested = imports(path)
        assert not [node for node in nested if getattr(node, "level", 0) or getattr(node, "module", "") == "nosdm"], \
            f"{path.name} imports nosdm inside a function"
        graph[path.stem] = found

    state = {}

    def visit(name, trail):
        if state.get(name) == "done" or name not in graph:
            return
        assert state.get(name) != "open", "import circle: " + " -> ".join(trail + [name])
        state[name] = "open"
        for other in sorted(graph[name]):
            visit(other, trail + [name])
        state[name] = "done"

    for name in graph:
        visit(name, [])
