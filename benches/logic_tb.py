# ----------------------------------------------------------------------
# logic_tb.py  cocotb cases of the control logic around the plant
# ----------------------------------------------------------------------
import copy
import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import plant as plant_model  # noqa: E402
import tuning  # noqa: E402

CORNERS = Path(os.environ.get("LOGIC_CORNERS", ROOT / "tests/cases/model_corners.json"))
RESULT = os.environ.get("LOGIC_RESULT")

PCLK_NS = 10
RELEASE_NS = 100
TARGET_HZ = plant_model.N_FB * plant_model.F_REF
TARGET_COUNT = 256
LOCK_LIMIT_US = 10.0
LOR_LIMIT_NS = 200.0
WATCHDOG_US = 5.0
DLL_BIT = 12                # status bit of the synchronised dll_locked
CLK_FAIL_BIT = 3
START_CODE = 27
FLOOR_CODE = 0
TOP_CODE = 63
KEPT_CYCLES = 17            # band final before park falls

# ----------------------------------------------------------------------
# Register map
# ----------------------------------------------------------------------
MODE, BAND, TRIM, STATUS, COUNT, RAIL, AMP = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
AUTOMATIC, BYPASS, STOP = 0, 1, 2
START, SETTLE, COUNTING, DECIDE, PULL_IN, LOCKED, NO_REF, FAILED, KEPT_BAND, AMPLITUDE = range(10)
WATCHED = ("lock", "lor", "fail", "sel0", "sel1", "park", "pump_en", "band")
RECORDED = WATCHED + ("amp", "clk")


def unsigned(value):
    """Integer of a bus or single-bit value; raises on x or z."""
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


# ----------------------------------------------------------------------
# Corners and band placement
# ----------------------------------------------------------------------
def corner(name, path=CORNERS):
    return copy.deepcopy(plant_model.load_corners(path)[name])


def count_of(frequency):
    """Reference cycles in a 64-cycle window of clk at a VCO frequency."""
    return TARGET_COUNT * TARGET_HZ / frequency


def scale_bands(c, factor):
    c["band_hz"] = [f * factor for f in c["band_hz"]]


def place_band(c, band, count):
    """Scale every band so that one band counts the given value at vpark."""
    scale_bands(c, TARGET_HZ * TARGET_COUNT / count / c["band_hz"][band])


def place_between(c, band, margin):
    """Scale every band so that band's count error exceeds band + 1's by margin counts."""
    def excess(factor):
        low = count_of(c["band_hz"][band] * factor) - TARGET_COUNT
        high = TARGET_COUNT - count_of(c["band_hz"][band + 1] * factor)
        return low - high - margin

    low, high = 0.9, 1.1
    for _ in range(60):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    scale_bands(c, (low + high) / 2)


def place_pair(c, band, count_low, count_high):
    """Set the counts of a band and the next one at vpark, moving the bands beyond with them."""
    scale_bands(c, TARGET_HZ * TARGET_COUNT / count_low / c["band_hz"][band])
    ratio = TARGET_HZ * TARGET_COUNT / count_high / c["band_hz"][band + 1]
    c["band_hz"][band + 1:] = [f * ratio for f in c["band_hz"][band + 1:]]


def band_below(c):
    return max(band for band in range(7) if c["band_hz"][band] < TARGET_HZ)


def nearest_band(c):
    """Band whose count at vpark is nearest the target, the lower one on a tie."""
    errors = [round(abs(count_of(f) - TARGET_COUNT), 6) for f in c["band_hz"]]
    return min(range(8), key=lambda band: (errors[band], band))


def band_near_target(c):
    return min(range(8), key=lambda band: abs(c["band_hz"][band] - TARGET_HZ))


def compress_curve(c, band, top_hz):
    """Scale the tuning curve about vpark so that the band reaches only top_hz at clamp_high."""
    reach = tuning.frequency(c, band, c["clamp_high"]) - c["band_hz"][band]
    wanted = top_hz - c["band_hz"][band]
    mean = sum(c["curve_hz"]) / len(c["curve_hz"])
    c["curve_hz"] = [mean + (f - mean) * wanted / reach for f in c["curve_hz"]]


# ----------------------------------------------------------------------
# Bench around the plant
# ----------------------------------------------------------------------
class Bench:
    def __init__(self, dut, c, start_vctrl=0.0, clock_alive=True, dll_lock_s=plant_model.DLL_LOCK_S):
        self.dut = dut
        self.corner = c
        self.plant = plant_model.Plant(c, start_vctrl, dll_lock_s=dll_lock_s)
        self.clock_alive = clock_alive
        self.force_low = False
        self.force_high = False
        self.force_swing = None
        self.dll_drop = False
        self.dll_rises = []
        self.close_phase = None
        self.closes = []
        self.origin_ps = 0
        self.release_ps = 0
        self.changes = {name: [] for name in RECORDED}
        self.vctrl_low = self.plant.vctrl
        self.vctrl_high = self.plant.vctrl
        self.pump_was_on = False

    # ------------------------------------------------------------------
    # Start and stimulus
    # ------------------------------------------------------------------
    async def start(self, release=True):
        d = self.dut
        d.rst_n.value = 0
        for name in ("clk", "ref_clk", "vwin_low", "vwin_high", "dll_locked", "swing_high", "psel",
                     "penable", "pwrite", "paddr", "pwdata"):
            getattr(d, name).value = 0
        cocotb.start_soon(Clock(d.pclk, PCLK_NS, "ns").start())
        await Timer(1, "ns")
        self.origin_ps = get_sim_time("ps")
        for name in RECORDED:
            cocotb.start_soon(self.watch(name))
        cocotb.start_soon(self.drive())
        if release:
            await Timer(RELEASE_NS - 1, "ns")
            await self.release()

    async def release(self):
        self.dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")

    async def drive(self):
        d, p = self.dut, self.plant
        while True:
            p.band = unsigned(d.band.value)
            p.amp = unsigned(d.amp.value)
            p.pump_en = bool(unsigned(d.pump_en.value))
            p.park = bool(unsigned(d.park.value))
            p.trim = unsigned(d.trim.value)
            p.lor = bool(unsigned(d.lor.value))
            if p.pump_en and not self.pump_was_on:
                self.closes.append(get_sim_time("ps"))
                if self.close_phase is not None:
                    p.align_reference(self.close_phase)
            self.pump_was_on = p.pump_en

            for t, name, level in p.run_period():
                await self.until_plant_time(t)
                if name == "ref":
                    d.ref_clk.value = level
                elif self.clock_alive:
                    d.clk.value = level
            self.vctrl_low = min(self.vctrl_low, p.vctrl)
            self.vctrl_high = max(self.vctrl_high, p.vctrl)
            d.vwin_low.value = int(p.vwin_low or self.force_low)
            d.vwin_high.value = int(p.vwin_high or self.force_high)
            d.swing_high.value = int(p.swing_high if self.force_swing is None else self.force_swing)
            dll = int(p.dll_locked and not self.dll_drop)
            if dll and not unsigned(d.dll_locked.value):
                self.dll_rises.append(get_sim_time("ps"))
            d.dll_locked.value = dll
            await self.until_plant_time(p.time)

    async def until_plant_time(self, t):
        wait = self.origin_ps + round(t * 1e12) - get_sim_time("ps")
        if wait > 0:
            await Timer(wait, "ps")

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self.changes[name].append((get_sim_time("ps"), unsigned(signal.value)))

    # ------------------------------------------------------------------
    # APB
    # ------------------------------------------------------------------
    async def write(self, address, data):
        d = self.dut
        await RisingEdge(d.pclk)
        d.psel.value, d.pwrite.value, d.paddr.value, d.pwdata.value = 1, 1, address, data
        await RisingEdge(d.pclk)
        d.penable.value = 1
        await RisingEdge(d.pclk)
        ready = unsigned(d.pready.value)
        d.psel.value, d.penable.value, d.pwrite.value = 0, 0, 0
        if ready != 1:
            raise AssertionError(f"no pready on the write to {address:#04x}")

    async def read(self, address):
        d = self.dut
        await RisingEdge(d.pclk)
        d.psel.value, d.pwrite.value, d.paddr.value = 1, 0, address
        await RisingEdge(d.pclk)
        d.penable.value = 1
        await RisingEdge(d.pclk)
        ready = unsigned(d.pready.value)
        data = unsigned(d.prdata.value)
        d.psel.value, d.penable.value = 0, 0
        if ready != 1:
            raise AssertionError(f"no pready on the read of {address:#04x}")
        return data

    # ------------------------------------------------------------------
    # Waits and read-outs
    # ------------------------------------------------------------------
    def value(self, name):
        return unsigned(getattr(self.dut, name).value)

    def now_us(self):
        return (get_sim_time("ps") - self.release_ps) / 1e6

    def us_since_release(self, time_ps):
        return (time_ps - self.release_ps) / 1e6

    async def wait_for(self, name, level, limit_us, poll_ns=20):
        """Time in ps at which an output takes a level, or None within the limit."""
        end = get_sim_time("ps") + round(limit_us * 1e6)
        while get_sim_time("ps") < end:
            if self.value(name) == level:
                changes = [t for t, v in self.changes[name] if v == level]
                return changes[-1] if changes else get_sim_time("ps")
            await Timer(poll_ns, "ns")
        return None

    async def wait_us(self, duration):
        await Timer(round(duration * 1e6), "ps")

    def rises(self, name):
        return [t for t, v in self.changes[name] if v == 1]

    def falls(self, name):
        return [t for t, v in self.changes[name] if v == 0]

    def clk_edges(self, after_ps, until_ps):
        return sum(after_ps < t <= until_ps for t in self.rises("clk"))

    def codes(self):
        return [v for _, v in self.changes["amp"]]

    def select(self):
        return (self.value("sel1"), self.value("sel0"))


class Checks:
    """Collects failed checks of a case and fails it at the end with all of them."""

    def __init__(self, dut):
        self.log = dut._log
        self.failed = []

    def __call__(self, condition, text):
        if not condition:
            self.failed.append(text)
            self.log.error("check failed: %s", text)
        return condition

    def done(self):
        if self.failed:
            raise AssertionError("; ".join(self.failed))


def report(**figures):
    if RESULT:
        Path(RESULT).write_text(json.dumps(figures))
    for name, value in figures.items():
        cocotb.log.info("%s = %s", name, value)


# ----------------------------------------------------------------------
# Shared sequences
# ----------------------------------------------------------------------
async def lock_case(dut, c, start_vctrl=0.0, expected_band=None, limit_us=LOCK_LIMIT_US,
                    settle_us=1.0, check=None, dll_lock_s=plant_model.DLL_LOCK_S, setup=None):
    """Reset, search and lock, then check the locked state; returns the bench."""
    check = check or Checks(dut)
    bench = Bench(dut, c, start_vctrl, dll_lock_s=dll_lock_s)
    if setup:
        setup(bench)
    await bench.start()
    locked = await bench.wait_for("lock", 1, limit_us + 0.5)
    if check(locked is not None, f"no lock within {limit_us} us"):
        lock_us = bench.us_since_release(locked)
        check(lock_us <= limit_us, f"lock after {lock_us:.2f} us, over {limit_us} us")
        await bench.wait_us(settle_us)
        check(bench.value("lock") == 1, "lock lost after it was declared")
        check(bench.select() == (0, 1), f"select {bench.select()} in lock, not the PLL clock")
        error = bench.plant.frequency() / TARGET_HZ - 1
        check(abs(error) < 1e-4, f"VCO {error * 100:.3f}% off the target in lock")
        cocotb.log.info("lock after %.3f us, band %d, vctrl %.3f V, phase error %.1f ps",
                        lock_us, bench.value("band"), bench.plant.vctrl,
                        bench.plant.last_error * 1e12)
    if expected_band is not None:
        check(bench.value("band") == expected_band,
              f"band {bench.value('band')}, expected {expected_band}")
    check(bench.value("fail") == 0, "fail raised")
    return bench, check


async def fail_case(dut, c, limit_us, start_vctrl=0.0, dll_lock_s=plant_model.DLL_LOCK_S, setup=None):
    """Reset and expect fail with no lock and the outputs stopped."""
    check = Checks(dut)
    bench = Bench(dut, c, start_vctrl, dll_lock_s=dll_lock_s)
    if setup:
        setup(bench)
    await bench.start()
    failed = await bench.wait_for("fail", 1, limit_us)
    if check(failed is not None, f"no fail within {limit_us} us"):
        cocotb.log.info("fail after %.3f us", bench.us_since_release(failed))
        await bench.wait_us(0.1)
        check(bench.select() == (0, 0), f"select {bench.select()} after fail, not stop")
        check((bench.value("park"), bench.value("pump_en")) == (1, 0), "pump not parked after fail")
        status = await bench.read(STATUS)
        check(status & 0x4, f"status {status:#x} does not report fail")
        check(status >> 8 & 0xF == FAILED, f"status {status:#x} does not show the failed state")
    check(not bench.rises("lock"), "lock declared on the way to fail")
    check(not bench.rises("sel0"), "PLL clock selected on the way to fail")
    return bench, check


# ----------------------------------------------------------------------
# Lock from reset at each corner
# ----------------------------------------------------------------------
async def corner_lock(dut, name):
    c = corner(name)
    _, check = await lock_case(dut, c, expected_band=nearest_band(c))
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_tt(dut):
    await corner_lock(dut, "tt")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_ss_hot(dut):
    await corner_lock(dut, "ss_hot")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_ff_cold(dut):
    await corner_lock(dut, "ff_cold")


# The band pair around the target is moved to equal count errors, the
# largest residual, and the search may keep either band.
async def worst_residual(dut, name):
    c = corner(name)
    below = band_below(c)
    place_between(c, below, 0.0)
    _, check = await lock_case(dut, c)
    check(bench_band(dut) in (below, below + 1), f"band {bench_band(dut)} outside {below} and {below + 1}")
    check.done()


def bench_band(dut):
    return unsigned(dut.band.value)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def worst_residual_tt(dut):
    await worst_residual(dut, "tt")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def worst_residual_ss_hot(dut):
    await worst_residual(dut, "ss_hot")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def worst_residual_ff_cold(dut):
    await worst_residual(dut, "ff_cold")


# ----------------------------------------------------------------------
# Lock points and band edges
# ----------------------------------------------------------------------
# These cases start with the filter at vpark, so every search count is that
# of the band table and the expected band is known exactly.
async def placed_lock(dut, name, place, vwin_margin=None):
    c = corner(name)
    place(c)
    if vwin_margin is not None:
        c["vwin_low"] = vwin_margin
        c["vwin_high"] = c["vdd"] - vwin_margin
    band = nearest_band(c)
    cocotb.log.info("counts at vpark: %s, expected band %d",
                    " ".join(f"{count_of(f):.2f}" for f in c["band_hz"]), band)
    bench, check = await lock_case(dut, c, start_vctrl=c["vpark"], expected_band=band)
    check(bench.vctrl_low >= c["clamp_low"] and bench.vctrl_high <= c["clamp_high"],
          "vctrl outside the clamps")
    steps = await bench.read(RAIL)
    cocotb.log.info("rail steps %d, vctrl in lock %.3f V", steps, bench.plant.vctrl)
    check(steps == 0, f"{steps} rail steps")
    check.done()


# Whole counts give readings free of the phase at which the window opens.
# A band 3 counts off is the largest residual that the search keeps: 253
# against 260 keeps the upper band below vpark, 259 against 252 the lower
# band above it.
def lowest_point(c):
    place_pair(c, band_below(c), 260, 253)


def highest_point(c):
    place_pair(c, band_below(c), 259, 252)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_point_lowest(dut):
    await placed_lock(dut, "ss_hot", lowest_point)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_point_highest(dut):
    await placed_lock(dut, "ss_hot", highest_point)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def band_edge_inside(dut):
    # band 3 counts 257.3, kept by its binary step
    await placed_lock(dut, "tt", lambda c: place_band(c, 3, TARGET_COUNT + 1.3))


@cocotb.test(timeout_time=100, timeout_unit="us")
async def band_edge_outside(dut):
    # band 3 counts 254.7 and is dropped by its binary step; the neighbour step brings it back
    await placed_lock(dut, "tt", lambda c: place_band(c, 3, TARGET_COUNT - 1.3))


@cocotb.test(timeout_time=100, timeout_unit="us")
async def band_tie(dut):
    # Bands 3 and 4 count exactly 258 and 254, so both are 2 off and band 3 must be kept.
    def tie(c):
        c["band_hz"][3] = TARGET_HZ * TARGET_COUNT / 258
        c["band_hz"][4] = TARGET_HZ * TARGET_COUNT / 254
        # The other bands stay in order and at least 4 counts further off than
        # the tie, whatever the fit: a band 5 of the fitted table 1.5 counts
        # off would otherwise be the nearest, above band 4.
        for band in range(5, 8):
            c["band_hz"][band] = max(c["band_hz"][band], TARGET_HZ * TARGET_COUNT / (254 - 4 * (band - 4)))
        for band in range(0, 3):
            c["band_hz"][band] = min(c["band_hz"][band], TARGET_HZ * TARGET_COUNT / (258 + 4 * (3 - band)))
    await placed_lock(dut, "tt", tie)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def residual_vwin_0p38_low(dut):
    await placed_lock(dut, "ss_hot", lowest_point, vwin_margin=0.38)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def residual_vwin_0p38_high(dut):
    await placed_lock(dut, "ss_hot", highest_point, vwin_margin=0.38)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def residual_vwin_0p32_low(dut):
    await placed_lock(dut, "ss_hot", lowest_point, vwin_margin=0.32)


# ----------------------------------------------------------------------
# Searches that must end in fail
# ----------------------------------------------------------------------
async def short_case(dut, short):
    # Band 7 passes the search 3 counts slow, but its curve tops out short of the target.
    c = corner("ss_hot")
    place_band(c, 7, TARGET_COUNT + 3)
    compress_curve(c, 7, TARGET_HZ * (1 - short))
    bench, check = await fail_case(dut, c, limit_us=30, start_vctrl=c["vpark"])
    check(len(bench.closes) == 2, f"{len(bench.closes)} loop closes, not one for each search")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def short_0p1(dut):
    await short_case(dut, 0.001)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def short_0p3(dut):
    await short_case(dut, 0.003)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def short_0p5(dut):
    await short_case(dut, 0.005)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_timeout(dut):
    # With no pump current the loop never pulls in and never rails, so only
    # the timeout ends each attempt, and not before 5 us after each close.
    # Band 4 counts 258 at vpark, so the loop stays 2 counts a window off.
    c = corner("tt")
    c["icp"] = 1e-12
    place_band(c, 4, TARGET_COUNT + 2)
    bench, check = await fail_case(dut, c, limit_us=25, start_vctrl=c["vpark"])
    check(len(bench.closes) == 2, f"{len(bench.closes)} loop closes, not one for each search")
    failed = bench.rises("fail")
    if len(bench.closes) == 2 and failed:
        first = (bench.closes[1] - bench.closes[0]) / 1e6
        second = (failed[0] - bench.closes[1]) / 1e6
        cocotb.log.info("attempts of %.2f and %.2f us from close", first, second)
        check(first >= 5.0 and second >= 5.0, f"attempts of {first:.2f} and {second:.2f} us, under 5 us")
        check(second <= 5.6, f"second attempt ended {second:.2f} us after close")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def loss_of_lock(dut):
    # The pump dies in lock and the VCO walks off by 0.5%, 1.3 counts a window.
    c = corner("tt")
    bench, check = await lock_case(dut, c, settle_us=0.2)
    if bench.value("lock") == 1:
        bench.plant.corner["icp"] = 1e-12
        bench.plant.frequency_offset = 0.005 * TARGET_HZ
        lost_from = get_sim_time("ps")
        lost = await bench.wait_for("lock", 0, 3.0)
        if check(lost is not None, "lock held with the VCO 0.5% off"):
            cocotb.log.info("lock lost %.2f us after the pump died", (lost - lost_from) / 1e6)
            await bench.wait_us(0.05)
            check(bench.select() == (0, 0), f"select {bench.select()} after loss of lock")
        failed = await bench.wait_for("fail", 1, 25.0)
        check(failed is not None, "no fail after loss of lock and two timeouts")
        check(len(bench.rises("lock")) == 1, "lock declared again with the pump dead")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def no_band(dut):
    c = corner("tt")
    place_band(c, 7, TARGET_COUNT * 1.05)
    _, check = await fail_case(dut, c, limit_us=8)
    check.done()


# ----------------------------------------------------------------------
# Loss of reference
# ----------------------------------------------------------------------
async def lor_sequence(bench, check, outage_us=1.0):
    """Stop the reference high in lock; returns last edge to lor in ns."""
    p = bench.plant
    p.stop_reference(high=True)
    while p.ref_running:
        await Timer(1, "ns")
    last_edge_ps = bench.origin_ps + round(p.last_ref_edge * 1e12)
    raised = await bench.wait_for("lor", 1, 1.0, poll_ns=5)
    if not check(raised is not None, "no lor within 1 us of the last reference edge"):
        return None
    flag_ns = (raised - last_edge_ps) / 1e3
    check(flag_ns <= LOR_LIMIT_NS, f"lor {flag_ns:.1f} ns after the last edge")
    for name, level in (("sel0", 0), ("sel1", 0), ("park", 1), ("pump_en", 0)):
        done = [t for t, v in bench.changes[name] if v == level and t >= last_edge_ps]
        if bench.value(name) == level and not done:
            done = [last_edge_ps]
        check(done and (done[-1] - last_edge_ps) / 1e3 <= LOR_LIMIT_NS,
              f"{name} not {level} within {LOR_LIMIT_NS} ns of the last edge")
    check(bench.value("lock") == 0, "lock still high with the reference stopped")
    await bench.wait_us(outage_us)
    return flag_ns


async def record(bench, path, span_us, step_ns=5):
    """Sample the reference, vctrl and the logic's outputs into a CSV for the datasheet."""
    names = ("lor", "sel0", "sel1", "park", "pump_en", "lock")
    with open(path, "w") as handle:
        handle.write("time_us,ref_running,vctrl_v," + ",".join(names) + "\n")
        for _ in range(int(span_us * 1e3 / step_ns)):
            p = bench.plant
            handle.write(f"{bench.now_us():.4f},{int(p.ref_running)},{p.vctrl:.4f},"
                         + ",".join(str(bench.value(name)) for name in names) + "\n")
            await Timer(step_ns, "ns")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def loss_of_reference(dut):
    c = corner("tt")
    bench, check = await lock_case(dut, c, expected_band=nearest_band(c))
    if os.environ.get("LOGIC_WAVES"):
        cocotb.start_soon(record(bench, os.environ["LOGIC_WAVES"], 8.0))
    bench.vctrl_low = bench.plant.vctrl
    flag_ns = await lor_sequence(bench, check)
    if flag_ns is not None:
        cocotb.log.info("lor %.1f ns after the last edge, vctrl down to %.3f V",
                        flag_ns, bench.vctrl_low)
        check(bench.vctrl_low >= c["clamp_low"] - 1e-9, "vctrl below the clamp")
        bench.plant.start_reference()
        restart_ps = get_sim_time("ps")
        cleared = await bench.wait_for("lor", 0, 1.0)
        check(cleared is not None, "lor not cleared after the reference returned")
        relocked = await bench.wait_for("lock", 1, LOCK_LIMIT_US)
        if check(relocked is not None, "no relock after the reference returned"):
            cocotb.log.info("relock %.2f us after the reference returned", (relocked - restart_ps) / 1e6)
            await bench.wait_us(0.5)
            check(bench.select() == (0, 1), "PLL clock not selected after relock")
    check(bench.value("fail") == 0, "fail raised")
    check.done()


# ----------------------------------------------------------------------
# Delay-locked line
# ----------------------------------------------------------------------
def pump_starts(bench, after_ps):
    return [t for t in bench.rises("pump_en") if t > after_ps]


async def check_waiting(bench, check, when):
    """The sequence holds in START with the pump parked and the DLL bit clear."""
    status = await bench.read(STATUS)
    check(status >> 8 & 0xF == START, f"state {status >> 8 & 0xF} {when}, not START")
    check(not status >> DLL_BIT & 1, f"status {status:#x} shows the DLL locked {when}")
    check((bench.value("park"), bench.value("pump_en")) == (1, 0), f"pump not parked {when}")


@cocotb.test(timeout_time=100, timeout_unit="us")
async def dll_slow_start(dut):
    # The line locks 5 us after power-up, beyond the 2.56 us start wait.
    check = Checks(dut)
    c = corner("tt")
    bench = Bench(dut, c, dll_lock_s=5e-6)
    await bench.start()
    await bench.wait_us(4.0)
    await check_waiting(bench, check, "at 4 us with the DLL unlocked")
    locked = await bench.wait_for("lock", 1, 5.0 + LOCK_LIMIT_US)
    if check(locked is not None and bench.dll_rises, "no lock after the DLL locked"):
        dll_ps = bench.dll_rises[0]
        cocotb.log.info("DLL locked %.3f us, pump on %.3f us, lock %.3f us after release",
                        bench.us_since_release(dll_ps), bench.us_since_release(bench.closes[0]),
                        bench.us_since_release(locked))
        check(bench.rises("pump_en")[0] > dll_ps, "pump enabled before the DLL locked")
        check((locked - dll_ps) / 1e6 <= LOCK_LIMIT_US, "lock more than 10 us after the DLL locked")
        await bench.wait_us(0.5)
        check(bench.select() == (0, 1), f"select {bench.select()} in lock")
        status = await bench.read(STATUS)
        check(status & 0x7 == 0x1 and status >> DLL_BIT & 1, f"status {status:#x} in lock")
    check(len(bench.closes) == 1, f"{len(bench.closes)} loop closes")
    check(bench.value("fail") == 0, "fail raised")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def dll_relock_after_outage(dut):
    # The line takes 4 us to relock after lor, longer than the start wait,
    # so the return must hold the pump off on the DLL's flag alone.
    c = corner("tt")
    bench, check = await lock_case(dut, c, expected_band=nearest_band(c), settle_us=0.5)
    bench.plant.dll_lock_s = 4e-6
    flag_ns = await lor_sequence(bench, check, outage_us=1.0)
    if flag_ns is not None:
        lor_ps = bench.rises("lor")[-1]
        bench.plant.start_reference()
        restart_ps = get_sim_time("ps")
        cleared = await bench.wait_for("lor", 0, 1.0)
        if check(cleared is not None, "lor not cleared after the reference returned"):
            await bench.wait_us(3.0)
            await check_waiting(bench, check, "3 us after lor fell")
            relocked = await bench.wait_for("lock", 1, 4.0 + LOCK_LIMIT_US)
            back = [t for t in bench.dll_rises if t > restart_ps]
            if check(relocked is not None and back, "no relock after the DLL locked again"):
                cocotb.log.info("lor cleared %.3f us, DLL back %.3f us, pump on %.3f us, lock %.3f us "
                                "after the reference returned", (cleared - restart_ps) / 1e6,
                                (back[0] - restart_ps) / 1e6,
                                (pump_starts(bench, lor_ps)[0] - restart_ps) / 1e6,
                                (relocked - restart_ps) / 1e6)
                check(pump_starts(bench, lor_ps)[0] > back[0], "pump enabled before the DLL locked again")
                await bench.wait_us(0.5)
                check(bench.select() == (0, 1), "PLL clock not selected after relock")
    check(bench.value("fail") == 0, "fail raised")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def dll_never_locks(dut):
    # The start waits 1000 cycles for the line, about 10 us, then fails.
    c = corner("tt")
    bench, check = await fail_case(dut, c, limit_us=12.0, dll_lock_s=math.inf)
    failed = bench.rises("fail")
    if failed:
        at = bench.us_since_release(failed[0])
        check(9.5 <= at <= 11.0, f"fail after {at:.2f} us, not after the 10 us wait")
    check(not bench.closes, "pump enabled without the DLL")
    status = await bench.read(STATUS)
    check(not status >> DLL_BIT & 1, f"status {status:#x} shows the DLL locked")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def dll_loss_in_lock(dut):
    # The flag drops for 0.5 us in lock: lock and the pump go at once, and
    # the sequence starts again from its wait.
    c = corner("tt")
    bench, check = await lock_case(dut, c, expected_band=nearest_band(c), settle_us=0.5)
    bench.dll_drop = True
    dropped_ps = get_sim_time("ps")
    await bench.wait_us(0.1)
    check(bench.value("lock") == 0, "lock held 0.1 us after the DLL dropped")
    check(bench.select() == (0, 0), f"select {bench.select()} 0.1 us after the DLL dropped")
    await check_waiting(bench, check, "with the DLL dropped")
    await bench.wait_us(0.4)
    bench.dll_drop = False
    relocked = await bench.wait_for("lock", 1, LOCK_LIMIT_US)
    if check(relocked is not None, "no relock after the DLL returned"):
        cocotb.log.info("relock %.2f us after the DLL dropped", (relocked - dropped_ps) / 1e6)
        await bench.wait_us(0.5)
        check(bench.select() == (0, 1), "PLL clock not selected after relock")
    check(len(bench.closes) == 2, f"{len(bench.closes)} loop closes, not two")
    check(bench.value("fail") == 0, "fail raised")
    check.done()


# ----------------------------------------------------------------------
# Kept band and amplitude code
# ----------------------------------------------------------------------
def check_close(bench, check, close_ps, kept):
    """Band final for KEPT_CYCLES before park falls, and the kept band's own code."""
    changes = [t for t, _ in bench.changes["band"] if t <= close_ps]
    final_ps = changes[-1] if changes else bench.release_ps
    cycles = bench.clk_edges(final_ps, close_ps)
    code = bench.value("amp")
    expected = plant_model.amp_code(bench.corner, kept)
    cocotb.log.info("band %d final %d cycles before park fell, code %d (plant %s)",
                    kept, cycles, code, expected)
    check(cycles >= KEPT_CYCLES, f"band final {cycles} cycles before park fell, under {KEPT_CYCLES}")
    return code, expected


async def kept_band_case(dut, name, place, last_counted, kept):
    """The last band counted is not the one kept, and the kept one is set before close."""
    c = corner(name)
    if place:
        place(c)
    cocotb.log.info("counts at vpark: %s", " ".join(f"{count_of(f):.2f}" for f in c["band_hz"]))
    bench, check = await lock_case(dut, c, start_vctrl=c["vpark"], expected_band=kept)
    close_ps = bench.falls("park")[0] if bench.falls("park") else None
    if check(close_ps is not None, "park never fell"):
        bands = [v for t, v in bench.changes["band"] if t <= close_ps]
        check(bands[-2:] == [last_counted, kept],
              f"bands {bands} before close, not {last_counted} counted last and {kept} kept")
        code, expected = check_close(bench, check, close_ps, kept)
        check(code == expected, f"code {code} at close, the plant's code of band {kept} is {expected}")
        wrong = plant_model.amp_code(c, last_counted)
        check(wrong != expected, f"bands {last_counted} and {kept} share code {wrong}, the case cannot tell them")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def kept_band_tt(dut):
    # At tt the table of the clock-path review counts band 4 85.3 MHz slow
    # and band 5 36.5 MHz fast, so band 4 is counted last and band 5 kept.
    counts = (count_of(TARGET_HZ - 85.3e6), count_of(TARGET_HZ + 36.5e6))
    await kept_band_case(dut, "tt", lambda c: place_pair(c, 4, *counts), last_counted=4, kept=5)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def kept_band_ss_hot(dut):
    # band 5 counts 257.2 and its neighbour step counts band 6 last
    await kept_band_case(dut, "ss_hot", None, last_counted=6, kept=5)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def rail_step_parks(dut):
    # 2% of drift after lock moves band 3's lock point from 0.66 to 0.94 V,
    # and band 4 holds it at 0.70 V, so the band steps exactly once. The
    # step parks, settles the new band and finds its code before the loop
    # closes again.
    c = corner("tt")
    drift = -0.02 * TARGET_HZ
    bench = Bench(dut, c)
    p = bench.plant
    p.frequency_offset = -drift
    await bench.start()
    check = Checks(dut)
    locked = await bench.wait_for("lock", 1, LOCK_LIMIT_US + 0.5)
    if check(locked is not None, "no lock at the cold end"):
        first = bench.value("band")
        for step in range(1, 301):
            p.frequency_offset = -drift * (1 - step / 300)
            await bench.wait_us(0.01)
        relocked = await bench.wait_for("lock", 1, LOCK_LIMIT_US)
        if check(relocked is not None, "no lock after the band step"):
            steps = [t for t, _ in bench.changes["band"] if t > locked]
            check(len(steps) == 1, f"{len(steps)} band changes after lock, not one")
            parked = [t for t in bench.rises("park") if t > locked]
            stopped = [t for t in bench.falls("pump_en") if t > locked]
            if check(steps and parked and stopped, "band step without park and pump off"):
                check(parked[0] <= steps[0] and stopped[0] <= steps[0],
                      "band changed before park rose and the pump stopped")
                close_ps = [t for t in bench.falls("park") if t > steps[0]]
                if check(close_ps, "park never fell after the band step"):
                    kept = bench.value("band")
                    check(kept == first + 1, f"band {kept} after the step from {first}")
                    code, expected = check_close(bench, check, close_ps[0], kept)
                    check(code == expected, f"code {code} after the step, the plant's is {expected}")
            check(await bench.read(RAIL) == 1, "rail step count not one")
    check(bench.value("fail") == 0, "fail raised")
    check.done()


async def amplitude_fail(dut, setup, end_code):
    c = corner("tt")
    bench, check = await fail_case(dut, c, limit_us=15.0, start_vctrl=c["vpark"], setup=setup)
    codes = bench.codes()
    cocotb.log.info("codes %s", codes)
    check(end_code in codes, f"search never reached code {end_code}")
    check(all(FLOOR_CODE <= code <= TOP_CODE for code in codes), "code outside the floor and top")
    check(not bench.closes, "loop closed with the comparator stuck")
    check(bench.value("amp") == START_CODE, f"code {bench.value('amp')} after fail, not the start code")
    return bench, check


@cocotb.test(timeout_time=100, timeout_unit="us")
async def amplitude_stuck_low(dut):
    def stuck(bench):
        bench.force_swing = False
    _, check = await amplitude_fail(dut, stuck, TOP_CODE)
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def amplitude_stuck_high(dut):
    def stuck(bench):
        bench.force_swing = True
    _, check = await amplitude_fail(dut, stuck, FLOOR_CODE)
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def amplitude_floor(dut):
    # A tank four times too strong reads high down to the floor, and below
    # the floor fb would stop, so the search must end there with clk alive.
    def strong(bench):
        bench.plant.swing_scale = 4.0
        bench.plant.stop_code = FLOOR_CODE
    bench, check = await amplitude_fail(dut, strong, FLOOR_CODE)
    check(min(bench.codes()) == FLOOR_CODE, f"code went below the floor to {min(bench.codes())}")
    failed = bench.rises("fail")
    if failed:
        await bench.wait_us(1.0)
        edges = bench.clk_edges(failed[0], get_sim_time("ps"))
        check(edges >= 90, f"{edges} clk edges in the 1 us after fail, clk stopped")
        status = await bench.read(STATUS)
        check(not status >> CLK_FAIL_BIT & 1, f"status {status:#x} shows the clock fail")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def amplitude_longest_search(dut):
    # The code-set tail flips 26 codes above the start code at ss_hot in
    # its preset band and 32 in band 4. With the tank weakened until the
    # kept band flips 32 codes up, lock must still come within the limit.
    c = corner("ss_hot")
    band = nearest_band(c)
    target = START_CODE + 32
    scale = plant_model.SWING_SET_V / plant_model.swing(c, band, target - 0.5)

    def weak(bench):
        bench.plant.swing_scale = scale

    bench, check = await lock_case(dut, c, expected_band=band, settle_us=0.1, setup=weak)
    codes = bench.codes()
    check(bench.value("amp") == target, f"code {bench.value('amp')} kept, not {target}")
    check(all(abs(after - before) <= 1 for before, after in zip(codes, codes[1:])),
          "the search moved more than one step at a time")
    check.done()


# ----------------------------------------------------------------------
# Dead logic clock
# ----------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def dead_clock(dut):
    check = Checks(dut)
    bench = Bench(dut, corner("tt"), clock_alive=False)
    await bench.start()
    check((bench.value("band"), bench.value("park"), bench.value("pump_en"), bench.value("amp"))
          == (4, 1, 0, START_CODE), "reset outputs not held without clk")
    failed = await bench.wait_for("fail", 1, WATCHDOG_US + 1.0)
    if check(failed is not None, "watchdog did not raise fail"):
        at = bench.us_since_release(failed)
        cocotb.log.info("watchdog fail %.3f us after reset release", at)
        check(WATCHDOG_US <= at <= WATCHDOG_US + 0.1, f"watchdog fail at {at:.3f} us, not 5 us")
    status = await bench.read(STATUS)
    check(status & 0xC == 0xC, f"status {status:#x} lacks fail and the clock fail bit")
    await bench.write(MODE, BYPASS)
    await bench.wait_us(0.05)
    check(bench.select() == (1, 0), f"select {bench.select()} in bypass without clk")
    check(await bench.read(MODE) == BYPASS, "mode not read back without clk")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def clock_stop_after_lock(dut):
    # The tank stops in lock, and with it fb and clk. Once the watchdog
    # fails, the tank starts again at the start code, and the clk domain
    # must stay in reset.
    c = corner("tt")
    bench, check = await lock_case(dut, c, settle_us=0.5)
    reset_values = {"lock": 0, "sel0": 0, "park": 1, "pump_en": 0, "band": 4, "amp": START_CODE}
    if bench.value("lock") == 1:
        bench.plant.stop_code = plant_model.CODES + 1
        failed = await bench.wait_for("fail", 1, WATCHDOG_US + 1.0)
        last_ps = bench.rises("clk")[-1]
        if check(failed is not None, "no fail after clk stopped"):
            # The heartbeat's last toggle can come up to three cycles before the last edge.
            at = (failed - last_ps) / 1e6
            cocotb.log.info("watchdog fail %.3f us after the last clk edge", at)
            check(WATCHDOG_US - 0.05 <= at <= WATCHDOG_US + 0.1, f"fail {at:.3f} us after clk stopped")
            amp_ps = [t for t, v in bench.changes["amp"] if v == START_CODE and t >= failed]
            check(amp_ps and amp_ps[0] == failed, "code not back to the start code with fail")
            await bench.wait_us(0.05)
            outputs = {name: bench.value(name) for name in reset_values}
            check(outputs == reset_values, f"outputs {outputs} after the clock fail")
            bench.plant.stop_code = plant_model.STOP_CODE
            await bench.wait_us(1.0)
            check(bench.clk_edges(failed, get_sim_time("ps")) >= 90, "tank not started again at the start code")
            outputs = {name: bench.value(name) for name in reset_values}
            check(outputs == reset_values, f"outputs {outputs} with clk back, the clk domain left reset")
            check(bench.value("fail") == 1, "fail cleared without reset")
            check(not [t for t in bench.rises("pump_en") if t > failed], "pump enabled after the clock fail")
            status = await bench.read(STATUS)
            check(status & 0xC == 0xC, f"status {status:#x} lacks fail and the clock fail bit")
            check(await bench.read(AMP) >> 8 & 0x3F == START_CODE, "code register not at the start code")
    check.done()


# Section 3.4 of the plan budgets lock from reset by step, in cycles of clk.
PLAN_CYCLES = (
    ("clock start and synchronisers", 12),
    ("start wait", 40),
    ("band search", 320),
    ("kept band settled", 17),
    ("amplitude code", 40),
    ("loop gain counted", 204),
    ("C1 parked, loop closed", 1),
    ("pull-in and lock windows", 256),
)


async def count_states(dut, cycles, first):
    while True:
        await RisingEdge(dut.clk)
        if unsigned(dut.sequencer.rst_n.value):
            first.append(get_sim_time("ps"))
            state = unsigned(dut.sequencer.state_code.value)
            cycles[state] = cycles.get(state, 0) + 1
            if state == LOCKED:
                return


@cocotb.test(timeout_time=100, timeout_unit="us")
async def lock_cycles(dut):
    c = corner("ss_hot")
    cycles, counted = {}, []
    cocotb.start_soon(count_states(dut, cycles, counted))
    bench, check = await lock_case(dut, c, expected_band=nearest_band(c), settle_us=0.1)
    locked = bench.rises("lock")
    if locked and counted:
        # clock start in 10 ns cycles from release to the first cycle out of reset
        start = round((counted[0] - bench.release_ps) / 10e3)
        measured = (start, cycles.get(START, 0),
                    cycles.get(SETTLE, 0) + cycles.get(COUNTING, 0) + cycles.get(DECIDE, 0),
                    cycles.get(KEPT_BAND, 0), cycles.get(AMPLITUDE, 0), None, None, cycles.get(PULL_IN, 0))
        cocotb.log.info("%-32s %6s %8s", "step", "plan", "measured")
        for (step, plan), value in zip(PLAN_CYCLES, measured):
            cocotb.log.info("%-32s %6d %8s", step, plan, "not built" if value is None else value)
        cocotb.log.info("%-32s %6d %8d", "total", sum(plan for _, plan in PLAN_CYCLES),
                        sum(value or 0 for value in measured))
        cocotb.log.info("lock %.3f us after release", bench.us_since_release(locked[0]))
    check.done()


# ----------------------------------------------------------------------
# Rail flags during pull-in and after lock
# ----------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def rail_during_pull_in(dut):
    # Flags shorter than a window, in the first window, after it, and across
    # the first end of window at which lock could be declared (2.56 us after
    # the close), must neither end the attempt nor let lock through.
    check = Checks(dut)
    c = corner("tt")
    bench = Bench(dut, c)
    await bench.start()
    closed = await bench.wait_for("pump_en", 1, 7.0)
    if check(closed is not None, "loop never closed"):
        for start_us, end_us, side in ((0.1, 0.5, "high"), (0.8, 1.2, "low"), (2.3, 2.8, "high")):
            await bench.wait_us(start_us - (get_sim_time("ps") - closed) / 1e6)
            setattr(bench, f"force_{side}", True)
            await bench.wait_us(end_us - start_us)
            setattr(bench, f"force_{side}", False)
            if bench.value("lock"):
                check(False, f"lock declared during the flag from {start_us} to {end_us} us")
        locked = await bench.wait_for("lock", 1, 6.0)
        if check(locked is not None, "no lock after short rail flags in pull-in"):
            after = (locked - closed) / 1e6
            cocotb.log.info("lock %.2f us after close, %.2f us after release", after,
                            bench.us_since_release(locked))
            check(after >= 2.8, f"lock {after:.2f} us after close, inside the last flag")
            check(bench.us_since_release(locked) <= LOCK_LIMIT_US,
                  f"lock after {bench.us_since_release(locked):.2f} us")
        check(len(bench.closes) == 1, f"{len(bench.closes)} loop closes, the attempt was ended")
    check(bench.value("fail") == 0, "fail raised")
    check.done()


async def drift_case(dut, c, drift_hz, expect_steps, start_vctrl=0.0):
    """Lock at the cold end, then move the VCO by drift_hz over 3 us."""
    bench = Bench(dut, c, start_vctrl)
    p = bench.plant
    p.frequency_offset = -drift_hz
    await bench.start()
    check = Checks(dut)
    locked = await bench.wait_for("lock", 1, LOCK_LIMIT_US + 0.5)
    if check(locked is not None, "no lock at the cold end"):
        cocotb.log.info("locked at the cold end, band %d, vctrl %.3f V", bench.value("band"), p.vctrl)
        for step in range(1, 301):
            p.frequency_offset = -drift_hz * (1 - step / 300)
            await bench.wait_us(0.01)
        # A band step that does not lock within the timeout searches again,
        # and every search first waits for vctrl to park.
        relocked = await bench.wait_for("lock", 1, LOCK_LIMIT_US)
        check(relocked is not None, "no lock at the hot end")
        await bench.wait_us(1.0)
        check(bench.value("lock") == 1, "lock lost at the hot end")
        steps = await bench.read(RAIL)
        cocotb.log.info("hot end: band %d, vctrl %.3f V, %d rail steps",
                        bench.value("band"), p.vctrl, steps)
        check(steps == expect_steps, f"{steps} rail steps, expected {expect_steps}")
        stopped = [t for t, v in bench.changes["sel0"] if v == 0 and t > locked]
        check(bool(stopped) == (expect_steps > 0),
              "outputs not stopped for the band step" if expect_steps else "outputs stopped")
    check(bench.value("fail") == 0, "fail raised")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def drift_after_lock(dut):
    # The ss_hot table is the hot end. The search leaves its largest residual
    # on the side towards which the drift then moves vctrl.
    c = corner("ss_hot")
    drift = c["drift_hz"]
    cocotb.log.info("drift_hz %.4g from the parameter file", drift)
    c["band_hz"] = [f - drift for f in c["band_hz"]]
    (highest_point if drift <= 0 else lowest_point)(c)
    c["band_hz"] = [f + drift for f in c["band_hz"]]
    await drift_case(dut, c, drift, expect_steps=0, start_vctrl=c["vpark"])


@cocotb.test(timeout_time=100, timeout_unit="us")
async def drift_rail_step(dut):
    # 4% of drift is more than the window holds, so the band must step once.
    await drift_case(dut, corner("tt"), -0.04 * TARGET_HZ, expect_steps=1)


# ----------------------------------------------------------------------
# Modes, reset and registers
# ----------------------------------------------------------------------
@cocotb.test(timeout_time=100, timeout_unit="us")
async def bypass_and_stop(dut):
    c = corner("tt")
    bench, check = await lock_case(dut, c)
    for mode, select in ((BYPASS, (1, 0)), (STOP, (0, 0)), (AUTOMATIC, (0, 1)), (BYPASS, (1, 0)),
                         (AUTOMATIC, (0, 1))):
        await bench.write(MODE, mode)
        await bench.wait_us(0.1)
        check(bench.select() == select, f"select {bench.select()} in mode {mode}, not {select}")
        check(bench.value("lock") == 1, f"lock lost in mode {mode}")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def reset_mid_search(dut):
    check = Checks(dut)
    c = corner("tt")
    bench = Bench(dut, c)
    await bench.start()
    await bench.wait_us(1.5)
    check(bench.value("park") == 1 and bench.value("lock") == 0, "not searching at 1.5 us")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    outputs = {name: bench.value(name) for name in WATCHED}
    expected = {"lock": 0, "lor": 0, "fail": 0, "sel0": 0, "sel1": 0, "park": 1, "pump_en": 0,
                "band": 4}
    check(outputs == expected, f"outputs in reset {outputs}")
    await bench.wait_us(0.2)
    await bench.release()
    locked = await bench.wait_for("lock", 1, LOCK_LIMIT_US + 0.5)
    if check(locked is not None, "no lock after the second release"):
        check(bench.us_since_release(locked) <= LOCK_LIMIT_US, "slow lock after the second release")
    check.done()


@cocotb.test(timeout_time=100, timeout_unit="us")
async def registers(dut):
    check = Checks(dut)
    c = corner("tt")
    bench = Bench(dut, c)
    await bench.start()

    # reset values
    resets = {MODE: 0, BAND: 0x4, TRIM: 0x0, COUNT: 0, RAIL: 0}
    for address, value in resets.items():
        read = await bench.read(address)
        check(read == value, f"register {address:#04x} reads {read:#x} after reset, not {value:#x}")
    status = await bench.read(STATUS)
    check(status & 0xF == 0 and status >> 4 & 0x7 == 4, f"status {status:#x} after reset")

    # writable fields, with every bit set and cleared
    for address, mask in ((MODE, 0x3), (BAND, 0xF), (TRIM, 0x7)):
        for value in (mask, 0, 0x5 & mask, 0xA & mask):
            await bench.write(address, value | 0xFFFFFFF0 & ~mask)
            read = await bench.read(address)
            check(read == value, f"register {address:#04x} reads {read:#x} after writing {value:#x}")
    await bench.write(TRIM, 0x6)
    await bench.read(TRIM)
    check(bench.value("trim") == 0x2, f"trim port {bench.value('trim')} after overriding with 2")
    await bench.write(TRIM, 0x0)
    await bench.write(MODE, AUTOMATIC)
    await bench.write(BAND, 0x4)

    # read-only registers ignore writes and alias nothing
    for address in (STATUS, COUNT, RAIL):
        await bench.write(address, 0xFFFFFFFF)
    check(await bench.read(RAIL) == 0, "rail step count changed on a write")
    check(await bench.read(COUNT) != 0x3FF, "last count took a written value")
    for address, value in ((MODE, AUTOMATIC), (BAND, 0x4), (TRIM, 0x0)):
        read = await bench.read(address)
        check(read == value, f"register {address:#04x} reads {read:#x} after writes elsewhere")

    # band override reaches the port and the status
    await bench.write(BAND, 0x8 | 6)
    await bench.wait_us(0.2)
    check(bench.value("band") == 6, f"band port {bench.value('band')} under override 6")
    status = await bench.read(STATUS)
    check(status >> 4 & 0x7 == 6, f"status band {status >> 4 & 7} under override 6")
    await bench.write(BAND, 0x4)

    # amplitude override reaches the port and the code field
    code = await bench.read(AMP)
    check(code == START_CODE << 8 | START_CODE, f"amplitude register {code:#x} after reset")
    for value in (0x7F, 0x00, 0x55, 0x2A):
        await bench.write(AMP, value | 0xFFFFFF80)
        read = await bench.read(AMP) & 0x7F
        check(read == value, f"amplitude register reads {read:#x} after writing {value:#x}")
    await bench.write(AMP, 0x40 | 21)
    await bench.wait_us(0.05)
    check(bench.value("amp") == 21, f"amp port {bench.value('amp')} under override 21")
    check(await bench.read(AMP) >> 8 & 0x3F == 21, "code field not 21 under override")
    await bench.write(AMP, START_CODE)
    await bench.wait_us(0.02)
    check(bench.value("amp") == START_CODE, f"amp port {bench.value('amp')} after the override")
    await bench.write(TRIM, 0x2)

    # the logic then locks; status, count and state follow
    locked = await bench.wait_for("lock", 1, LOCK_LIMIT_US)
    if check(locked is not None, "no lock after the register writes"):
        await bench.wait_us(0.1)
        status = await bench.read(STATUS)
        check(status & 0x7 == 0x1, f"status {status:#x} in lock")
        check(status >> DLL_BIT & 1, f"status {status:#x} in lock lacks the DLL's locked bit")
        check(status >> 8 & 0xF == LOCKED, f"state {status >> 8 & 0xF} in lock")
        check(status >> 4 & 0x7 == bench.value("band"), "status band differs from the port")
        count = await bench.read(COUNT)
        check(abs(count - TARGET_COUNT) <= 1, f"last count {count} in lock")
        code = await bench.read(AMP) >> 8 & 0x3F
        check(code == bench.value("amp") == plant_model.amp_code(c, bench.value("band")),
              f"code field {code}, port {bench.value('amp')} in lock")
    check.done()


# ----------------------------------------------------------------------
# Entries for the model bench
# ----------------------------------------------------------------------
def entry_corner():
    c = corner(os.environ["LOGIC_CORNER"], Path(os.environ["LOGIC_PARAMS"]))
    residual = os.environ.get("LOGIC_RESIDUAL_PCT")
    if residual is not None:
        band = band_near_target(c)
        scale_bands(c, TARGET_HZ * (1 + float(residual) / 100) / c["band_hz"][band])
    return c


@cocotb.test(timeout_time=100, timeout_unit="us", skip=os.environ.get("LOGIC_ENTRY") != "lock")
async def entry_lock(dut):
    c = entry_corner()
    bench = Bench(dut, c)
    if "LOGIC_PHASE_PS" in os.environ:
        bench.close_phase = float(os.environ["LOGIC_PHASE_PS"]) * 1e-12
    await bench.start()
    locked = await bench.wait_for("lock", 1, 40.0)
    if locked is None:
        raise AssertionError("no lock within 40 us")
    report(lock_time_us=round(bench.us_since_release(locked), 4), band=bench.value("band"))


@cocotb.test(timeout_time=100, timeout_unit="us", skip=os.environ.get("LOGIC_ENTRY") != "lor")
async def entry_lor(dut):
    c = entry_corner()
    bench = Bench(dut, c)
    await bench.start()
    if await bench.wait_for("lock", 1, 40.0) is None:
        raise AssertionError("no lock within 40 us")
    await bench.wait_us(0.5)
    check = Checks(dut)
    flag_ns = await lor_sequence(bench, check, outage_us=0.1)
    if flag_ns is None:
        raise AssertionError("no lor")
    report(lor_flag_ns=round(flag_ns, 2))


# The filter starts at vpark, so the counts are those of the band table.
@cocotb.test(timeout_time=100, timeout_unit="us", skip=os.environ.get("LOGIC_ENTRY") != "band")
async def entry_band(dut):
    c = entry_corner()
    bench = Bench(dut, c, start_vctrl=c["vpark"])
    await bench.start()
    closed = await bench.wait_for("pump_en", 1, 40.0)
    if closed is None:
        raise AssertionError("loop not closed within 40 us")
    await bench.wait_us(0.1)
    if bench.value("fail"):
        raise AssertionError("fail raised before the loop closed")
    report(band=bench.value("band"), amp_code=bench.value("amp"))
