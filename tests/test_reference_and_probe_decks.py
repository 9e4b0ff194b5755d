import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
WHOLE_MACRO = ["modulator.sp", "power.sp", "startup.sp", "alias.sp"]
BLOCK_FIXTURES = ["ck_step.sp", "loopgain.sp", "rctrim.sp", "psrr.sp", "dac.sp", "edges.sp"]


def values(deck):
    text = (ROOT / "benches" / deck).read_text()
    return text, {name: value for name, value in re.findall(r"(?m)^\.param (rref|cref)=(\S+)$", text)}


@pytest.mark.parametrize("deck", WHOLE_MACRO)
def test_whole_macro_benches_feed_the_references_through_the_stated_impedance(deck):
    text, found = values(deck)
    assert found == {"rref": "1k", "cref": "20p"}
    for side in ("p", "n"):
        assert re.search(rf"(?m)^vref{side} ref{side}_buffer 0 ", text)
        assert re.search(rf"(?m)^rref{side} ref{side}_buffer \S+ {{rref}}$", text)
        assert re.search(rf"(?m)^cref{side} \S+ 0 {{cref}}$", text)
        assert not re.search(rf"(?m)^vref{side} vref{side} 0 ", text)


@pytest.mark.parametrize("deck", BLOCK_FIXTURES)
def test_block_benches_keep_ideal_references(deck):
    text = (ROOT / "benches" / deck).read_text()
    assert "rref" not in text


def test_ck_step_probes_name_ota2_devices():
    deck = (ROOT / "benches/ck_step.sp").read_text()
    cell = (ROOT / "cells/ota2.spice").read_text()
    probes = set(re.findall(r"@n\.xi2\.xota\.(\w+)\.nsg13_hv_(nmos|pmos)\[ids\]", deck))
    assert {name for name, _ in probes} >= {"xpcas_p", "xpcas_n", "xncas_p", "xncas_n", "xsource_p", "xsource_n",
                                            "xsink_p", "xsink_n", "xctrl_p", "xctrl_n"}
    for name, kind in probes:
        assert re.search(rf"(?m)^{name} \S+ \S+ \S+ \S+ sg13_hv_{kind} ", cell), name
