# ----------------------------------------------------------------------
# test_xschem.py  Top schematic netlist against the SPICE top
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import xschem_compare  # noqa: E402

TOP = """* top
.subckt kaiden_clock vdd vss ref out
Xbuf  vdd vss ref mid  refbuf
Xdiv  vdd vss mid out  tspc_div2
CWmid mid vss 20f
.ends kaiden_clock
"""


def compare(tmp_path, first_text, second_text):
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    first.write_text(first_text)
    second.write_text(second_text)
    return xschem_compare.main([str(first), str(second)])


def both_orders(tmp_path, changed):
    return compare(tmp_path, TOP, changed), compare(tmp_path, changed, TOP)


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def test_schematic_netlists_to_the_spice_top(tmp_path, capsys):
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH, so the schematic cannot be checked")

    # xschem writes ~/.xschem on start, so it gets a HOME of its own
    home = tmp_path / "home"
    out = tmp_path / "netlist"
    home.mkdir()
    out.mkdir()
    result = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", "xschem/xschemrc",
         "-o", str(out), "xschem/kaiden_clock.sch"],
        cwd=ROOT, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    netlist = out / "kaiden_clock.spice"
    assert netlist.is_file() and netlist.stat().st_size > 0, "xschem wrote no netlist"
    status = xschem_compare.main([str(ROOT / "spice" / "kaiden_clock.spice"), str(netlist)])
    assert status == 0, capsys.readouterr().out


def test_symbol_pins_follow_each_subckt_line():
    blocks = {path.stem: path for path in (ROOT / "spice").glob("*.spice") if path.stem != "kaiden_clock"}
    blocks["coil"] = ROOT / "models" / "coil.spice"
    symbols = {path.stem: path for path in (ROOT / "xschem").glob("*.sym")}
    assert symbols.keys() == blocks.keys()
    for name, symbol in symbols.items():
        pins = re.findall(r"^B 5 .*\{name=(\S+) ", symbol.read_text(), re.M)
        ports, _, _ = xschem_compare.read_subcircuit(blocks[name], name)
        assert pins == ports, name


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def test_same_netlist_in_another_layout_matches(tmp_path):
    layout = """** written by hand
.SUBCKT KAIDEN_CLOCK vdd vss
+ ref out
* buffer
xbuf vdd   vss ref
+ mid REFBUF  $ input buffer
XDIV  vdd vss mid out tspc_div2
cwmid   mid vss 0.02p m=1
.ENDS
.end
"""
    assert both_orders(tmp_path, layout) == (0, 0)


def test_values_in_other_notations_match():
    assert xschem_compare.same_value("20f", "20e-15")
    assert xschem_compare.same_value("20fF", "0.02p")
    assert xschem_compare.same_value("1meg", "1e6")
    assert not xschem_compare.same_value("1m", "1meg")
    assert not xschem_compare.same_value("20f", "2f")


def test_swapped_pins_are_reported(tmp_path, capsys):
    swapped = TOP.replace("Xdiv  vdd vss mid out", "Xdiv  vdd vss out mid")
    assert both_orders(tmp_path, swapped) == (1, 1)
    printed = capsys.readouterr().out
    assert "xdiv: node 3" in printed and "xdiv: node 4" in printed


def test_missing_and_extra_instances_fail(tmp_path, capsys):
    missing = TOP.replace("Xdiv  vdd vss mid out  tspc_div2\n", "")
    assert both_orders(tmp_path, missing) == (1, 1)
    printed = capsys.readouterr().out
    assert "xdiv: only in" in printed

    extra = TOP.replace(".ends", "CWout out vss 5f\n.ends")
    assert both_orders(tmp_path, extra) == (1, 1)
    assert "cwout: only in" in capsys.readouterr().out


def test_other_subcircuit_fails(tmp_path, capsys):
    assert both_orders(tmp_path, TOP.replace("tspc_div2", "cml_div2")) == (1, 1)
    assert "subcircuit cml_div2" in capsys.readouterr().out


def test_changed_capacitor_fails(tmp_path, capsys):
    assert both_orders(tmp_path, TOP.replace("20f", "30f")) == (1, 1)
    assert "cwmid: c 20f" in capsys.readouterr().out
    assert both_orders(tmp_path, TOP.replace("20f", "20f m=2")) == (1, 1)


def test_changed_port_order_fails(tmp_path, capsys):
    assert both_orders(tmp_path, TOP.replace("vdd vss ref out\n", "vss vdd ref out\n")) == (1, 1)
    assert "ports differ" in capsys.readouterr().out


def test_missing_file_fails(tmp_path, capsys):
    (tmp_path / "first.spice").write_text(TOP)
    assert xschem_compare.main([str(tmp_path / "first.spice"), str(tmp_path / "none.spice")]) == 1
    assert xschem_compare.main([str(tmp_path / "none.spice"), str(tmp_path / "first.spice")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_netlist_without_the_subcircuit_fails(tmp_path, capsys):
    garbled = "Xbuf vdd vss ref mid refbuf\nCWmid mid vss 20f\n.end\n"
    assert both_orders(tmp_path, garbled) == (1, 1)
    assert "0 definitions" in capsys.readouterr().err

    unterminated = TOP.replace(".ends kaiden_clock\n", "")
    assert both_orders(tmp_path, unterminated) == (1, 1)
    assert "no .ends" in capsys.readouterr().err

    short = TOP.replace("CWmid mid vss 20f", "CWmid mid vss")
    assert both_orders(tmp_path, short) == (1, 1)
