# ----------------------------------------------------------------------
# test_loop_park.py  Tests of the park driver's slew for the plant
# ----------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402


def test_slew_takes_the_slower_side():
    # 0.6 V in 40 ns from 0 V is 15 V/us, 0.6 V in 100 ns from vdd is 6 V/us
    assert loop.park_slew(40e-9, 100e-9, 0.6, 1.2) == pytest.approx(6e6)
    assert loop.park_slew(100e-9, 40e-9, 0.6, 1.2) == pytest.approx(6e6)


def test_slew_uses_each_side_s_own_swing():
    assert loop.park_slew(57e-9, 50e-9, 0.57, 1.14) == pytest.approx(0.57 / 57e-9)


@pytest.mark.parametrize("low, high", [(0.0, 50e-9), (50e-9, 0.0), (50e-9, 589e-9), (-1e-9, 50e-9)])
def test_unsettled_or_missing_times_fail(low, high):
    with pytest.raises(loop.BenchError, match="did not settle"):
        loop.park_slew(low, high, 0.6, 1.2)


def test_vpark_outside_the_supply_fails():
    with pytest.raises(loop.BenchError, match="vpark"):
        loop.park_slew(40e-9, 40e-9, 1.3, 1.2)


def test_deck_reads_both_starts_and_the_band():
    deck = loop.PARK_DRIVER_DECK.format(header="h", netlist="n", vdd=1.2, rise=loop.PARK_RISE,
                                        rise_end=loop.PARK_RISE + 50e-12, run=loop.PARK_RUN,
                                        band=loop.PARK_BAND)
    for name in ("park_low_s", "park_high_s", "park_vpark"):
        assert f'echo "{name} = ' in deck
    assert "v(vctrl_l)=0" in deck and "v(vctrl_h)=1.2" in deck
    assert "gt 0.025" in deck
