# ----------------------------------------------------------------------
# test_loop_top.py  Tests of the probed top netlist
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402


def instances(text):
    return {line.split()[0].lower(): line.split() for line in text.splitlines()
            if line.strip().lower().startswith("x")}


def test_every_supplied_block_gets_its_own_source():
    _, text, supplies = loop.probed_top()
    original = re.sub(r"\n\+", " ", loop.TOP_NETLIST.read_text())
    supplied = [words[0].lower() for words in instances(original).values()
                if "vdd" in [word.lower() for word in words[1:-1]]]
    sources = sorted(source for group in supplies.values() for source in group)
    assert sources == sorted(f"vsup_{name[1:]}" for name in supplied)
    for name in supplied:
        assert re.search(rf"^vsup_{name[1:]} vdd vdd_{name[1:]} 0$", text, re.M)
        assert f"vdd_{name[1:]}" in instances(text)[name]


def test_coil_counts_with_the_oscillator():
    _, _, supplies = loop.probed_top()
    assert sorted(supplies["vco"]) == ["vsup_coil", "vsup_vco"]
    assert "coil" not in supplies


def test_pump_output_goes_through_its_sense_source():
    _, text, _ = loop.probed_top()
    assert instances(text)["xpump"][14] == "vctrl_pump"
    assert re.search(r"^Vpump vctrl_pump vctrl 0$", text, re.M)


def test_top_without_pump_fails(tmp_path, monkeypatch):
    top = tmp_path / "top.spice"
    top.write_text(".subckt kaiden_clock vdd vss a\nXbias vdd vss a b c bias\n.ends\n")
    monkeypatch.setattr(loop, "TOP_NETLIST", top)
    with pytest.raises(loop.BenchError):
        loop.probed_top()
