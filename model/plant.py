# ----------------------------------------------------------------------
# plant.py  Time-domain model of the analog loop around the logic
# ----------------------------------------------------------------------
"""Detector, pump, filter, VCO and dividers stepped in fixed sub-steps.

The filter state is (v_zero, v_ctrl, v_tune). Over a sub-step h the pump
current i and the park source are held, so

    x[k+1] = Ad x[k] + Bd (i, vpark),   (Ad, Bd) from expm([[A, B], [0, 0]] h)

with A from the third-order filter and, while park is high, a conductance
1 / park_r from vctrl to vpark. A corner that gives park_slew (V/s) parks
through the pump's park driver instead: vctrl moves towards vpark at most
park_slew h a sub-step and is then held there, and the zero node and vtune
follow it through R1 C1 and R3 C3. The VCO advances its phase by f(band,
v_tune) h, fb rises every 16 VCO cycles and clk toggles every 32.

The tail current is set by the amplitude code as in the code-set tail,
a base of 85 units and one unit a code, and the swing a side is

    swing = 2/pi (vdd / 1.2) (85 + code) i_unit R(band),   R = Q w L

with the coil's Q taken in proportion to f, so R grows as f squared. The
comparator reads high above a set point half a code below the swing that
code 27 gives at tt and 6.4 GHz, and below stop_code the tank stops.
"""

import json
import math
from pathlib import Path

import numpy as np
from scipy.linalg import expm

import loop_design
import tuning

F_REF = 400e6
N_FB = 16                   # VCO cycles a feedback cycle
N_CLK = 64                  # VCO cycles a logic clock cycle
SUBSTEPS = 8                # sub-steps a reference period
CORNER_KEYS = ("vdd", "vpark", "vwin_low", "vwin_high", "clamp_low", "clamp_high",
               "band_hz", "curve_band", "curve_vctrl", "curve_hz", "drift_hz",
               "icp", "icp_trim", "filter", "delay_s", "tap_delays_s", "park_r")
FILTER_KEYS = ("r1", "c1", "c2", "r3", "c3")
TABLE_STEP = 1e-3           # V, grid of the tuning table
DLL_LOCK_S = 200e-9         # delay-locked line, lor low and edges present to locked

# tank and tail DAC
F_TARGET = N_FB * F_REF
COIL_H = 1e-9
COIL_Q = 10.0               # at F_TARGET
VDD_NOMINAL = 1.2
TAIL_BASE_UNITS = 85
TAIL_UNIT_A = 23.7e-6       # 2.65 mA at code 27
TARGET_CODE = 27            # code of the target swing at tt and F_TARGET
CODES = 64
STOP_CODE = 0               # the tank stops below this code, so never by default


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------
def load_corners(path):
    """Corners of a model parameter file, checked against the schema."""
    data = json.loads(Path(path).read_text())
    corners = data.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise ValueError(f"{path}: no corners")
    for name, corner in corners.items():
        check_corner(corner, name)
    return corners


def check_corner(corner, name="corner"):
    missing = [key for key in CORNER_KEYS if key not in corner]
    missing += [f"filter.{key}" for key in FILTER_KEYS if key not in corner.get("filter", {})]
    if missing:
        raise ValueError(f"{name}: missing {', '.join(missing)}")
    if len(corner["band_hz"]) != 8:
        raise ValueError(f"{name}: band_hz needs 8 values, not {len(corner['band_hz'])}")
    if len(corner["curve_vctrl"]) != len(corner["curve_hz"]) or len(corner["curve_hz"]) < 2:
        raise ValueError(f"{name}: curve_vctrl and curve_hz must pair up, at least two points")
    if not corner["clamp_low"] < corner["vwin_low"] < corner["vwin_high"] < corner["clamp_high"]:
        raise ValueError(f"{name}: clamps and vwin thresholds out of order")
    for key in ("icp", "delay_s", "park_r"):
        if not corner[key] > 0:
            raise ValueError(f"{name}: {key} must be positive")
    if "park_slew" in corner and not corner["park_slew"] > 0:
        raise ValueError(f"{name}: park_slew must be positive")
    if sorted(corner["icp_trim"]) != ["down", "none", "up"] or \
            not 0 < corner["icp_trim"]["down"] < corner["icp_trim"]["none"] < corner["icp_trim"]["up"]:
        raise ValueError(f"{name}: icp_trim needs down < none < up, all positive")


def filter_parts(corner):
    return tuple(float(corner["filter"][key]) for key in FILTER_KEYS)


def discrete_filter(corner, h, park):
    """Ad and Bd of the filter over a sub-step, inputs (pump current, vpark)."""
    r1, c1, c2, r3, c3 = filter_parts(corner)
    a = loop_design.filter_matrix(r1, c1, c2, r3, c3)[:3, :3]
    b = np.zeros((3, 2))
    b[1, 0] = 1 / c2
    if park:
        g = 1 / (corner["park_r"] * c2)
        a = a.copy()
        a[1, 1] -= g
        b[1, 1] = g
    m = np.zeros((5, 5))
    m[:3, :3] = a
    m[:3, 3:] = b
    e = expm(m * h)
    return e[:3, :3], e[:3, 3:]


# ----------------------------------------------------------------------
# Swing comparator
# ----------------------------------------------------------------------
def tank_resistance(f):
    return COIL_Q * 2 * math.pi * F_TARGET * COIL_H * (f / F_TARGET) ** 2


def swing(corner, band, code, scale=1.0):
    """Swing a side in V at the band's frequency at vpark."""
    tail = corner["vdd"] / VDD_NOMINAL * (TAIL_BASE_UNITS + code) * TAIL_UNIT_A
    return scale * 2 / math.pi * tail * tank_resistance(corner["band_hz"][band])


SWING_SET_V = 2 / math.pi * (TAIL_BASE_UNITS + TARGET_CODE - 0.5) * TAIL_UNIT_A * tank_resistance(F_TARGET)


def amp_code(corner, band, scale=1.0):
    """Lowest code that reads high in the band, or None when none does."""
    high = [code for code in range(CODES) if swing(corner, band, code, scale) > SWING_SET_V]
    return high[0] if high else None


# ----------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------
class Plant:
    """Loop around the logic, advanced one reference period at a time.

    Inputs set by the caller: band, amp, pump_en, park, trim, lor,
    frequency_offset (Hz added to every band), and the reference through
    stop_reference, start_reference and shift_reference. dll_locked is the
    delay-locked line's flag, which rises dll_lock_s after lor falls or the
    reference returns, whichever comes later. swing_high is the comparator,
    and swing_scale and stop_code change the tank for a case.
    """

    def __init__(self, corner, start_vctrl=0.0, f_ref=F_REF, dll_lock_s=DLL_LOCK_S):
        check_corner(corner)
        self.corner = corner
        self.period = 1 / f_ref
        self.h = self.period / SUBSTEPS
        self.vpark = float(corner["vpark"])

        self.filters = {park: discrete_filter(corner, self.h, park) for park in (False, True)}
        # the park driver, when the corner gives its slew
        self.park_step = corner["park_slew"] * self.h if "park_slew" in corner else None
        r1, c1, _, r3, c3 = filter_parts(corner)
        self.follow = (math.exp(-self.h / (r1 * c1)), math.exp(-self.h / (r3 * c3)))
        # Charge reaches the filter at the interpolator's mean tap delay.
        self.delay = max(1, round(float(np.mean(corner["tap_delays_s"])) / self.h))
        self.pipeline = [0.0] * self.delay

        # tuning table, held at its ends outside the clamp range
        self.v_low = float(corner["clamp_low"])
        self.v_high = float(corner["clamp_high"])
        grid = np.arange(self.v_low, self.v_high + TABLE_STEP / 2, TABLE_STEP)
        self.grid_points = grid.size
        self.tables = [tuning.frequency(corner, band, grid).tolist() for band in range(8)]

        # inputs
        self.band = 4
        self.amp = TARGET_CODE
        self.pump_en = False
        self.park = True
        self.trim = 0
        self.lor = False
        self.frequency_offset = 0.0
        self.dll_lock_s = float(dll_lock_s)
        self.swing_scale = 1.0
        self.stop_code = STOP_CODE

        # state
        self.time = 0.0
        self.state = np.full(3, float(start_vctrl))
        self.state[1] = self.clamped(self.state[1])
        self.vco_phase = 0.0            # VCO cycles since start
        self.up = False
        self.dn = False
        self.up_since = 0.0
        self.dn_since = 0.0
        self.clk_level = 0
        self.ref_level = 0
        self.ref_running = True
        self.ref_stopping = False
        self.ref_stop_high = True
        self.next_ref_rise = self.period / 2
        self.last_ref_edge = None
        self.last_error = 0.0           # fb less ref at the last detector pulse, s
        self.charge = 0.0               # net pump charge delivered so far, C
        self.dll_since = 0.0            # start of the line's lock, None while held off

    # ------------------------------------------------------------------
    # Read-outs
    # ------------------------------------------------------------------
    @property
    def vctrl(self):
        return float(self.state[1])

    @property
    def vtune(self):
        return float(self.state[2])

    @property
    def vwin_low(self):
        return self.vctrl < self.corner["vwin_low"]

    @property
    def vwin_high(self):
        return self.vctrl > self.corner["vwin_high"]

    @property
    def dll_locked(self):
        return self.dll_since is not None and self.time - self.dll_since >= self.dll_lock_s - 1e-15

    @property
    def swing(self):
        return swing(self.corner, self.band, self.amp, self.swing_scale)

    @property
    def swing_high(self):
        return self.swing > SWING_SET_V

    @property
    def running(self):
        return self.amp >= self.stop_code

    def clamped(self, v):
        return min(max(v, self.corner["clamp_low"]), self.corner["clamp_high"])

    def frequency(self, vtune=None):
        """VCO frequency of the present band at vtune, Hz."""
        v = self.vtune if vtune is None else vtune
        position = (min(max(v, self.v_low), self.v_high) - self.v_low) / TABLE_STEP
        index = min(int(position), self.grid_points - 2)
        fraction = position - index
        table = self.tables[self.band]
        return table[index] + fraction * (table[index + 1] - table[index]) + self.frequency_offset

    def pump_current(self):
        """trim 01 adds a leg (up), 10 drops one (down), 00 and 11 are nominal."""
        trims = self.corner["icp_trim"]
        return self.corner["icp"] * trims[{1: "up", 2: "down"}.get(self.trim, "none")] / trims["none"]

    # ------------------------------------------------------------------
    # Reference control
    # ------------------------------------------------------------------
    def stop_reference(self, high=True):
        """Stop after the next edge that leaves the reference at the given level."""
        self.ref_stopping = True
        self.ref_stop_high = high

    def start_reference(self, delay=0.0):
        """Restart with a rising edge after half a period plus delay."""
        if not self.ref_running:
            self.ref_running = True
            self.ref_stopping = False
            self.next_ref_rise = self.time + delay + self.period / 2

    def shift_reference(self, shift):
        """Move every later reference edge by shift seconds."""
        self.next_ref_rise += shift

    def align_reference(self, fb_less_ref):
        """Place a reference edge fb_less_ref ahead of the next fb edge.

        When that edge would fall before now, the detector is set as if it
        had just been seen, so the pulse is still exactly fb_less_ref wide.
        """
        to_fb = (N_FB * (math.floor(self.vco_phase / N_FB) + 1) - self.vco_phase) / self.frequency()
        rise = self.time + to_fb - fb_less_ref
        self.up = self.dn = False
        if rise <= self.time:
            self.up, self.up_since = True, rise
            rise += self.period
        self.next_ref_rise = rise

    # ------------------------------------------------------------------
    # Stepping
    # ------------------------------------------------------------------
    def ref_edges(self, end):
        """Reference edges (time, level) in (time, end]."""
        edges = []
        while self.ref_running:
            if self.ref_level:
                t = max(self.next_ref_rise - self.period / 2, self.time)
                if t > end:
                    break
                edges.append((t, 0))
                self.ref_level = 0
                if self.ref_stopping and not self.ref_stop_high:
                    self.ref_running = False
            else:
                t = self.next_ref_rise
                if t > end:
                    break
                edges.append((t, 1))
                self.ref_level = 1
                self.next_ref_rise = t + self.period
                if self.ref_stopping and self.ref_stop_high:
                    self.ref_running = False
        if edges:
            self.last_ref_edge = edges[-1][0]
        return edges

    def substep(self):
        """Advance by one sub-step and return the edges of ref, fb and clk in it."""
        start, end = self.time, self.time + self.h
        f = self.frequency() if self.running else 0.0

        # feedback and logic clock edges
        events = []
        phase_end = self.vco_phase + f * self.h
        fb_phase = N_FB * (math.floor(self.vco_phase / N_FB) + 1)
        while fb_phase <= phase_end:
            t = start + (fb_phase - self.vco_phase) / f
            events.append((t, "fb", 1))
            if fb_phase % (N_CLK // 2) == 0:
                self.clk_level ^= 1
                events.append((t, "clk", self.clk_level))
            fb_phase += N_FB
        events += [(t, "ref", level) for t, level in self.ref_edges(end)]
        events.sort(key=lambda event: event[0])

        # tri-state detector, net UP less DN time in the sub-step
        net = 0.0
        last = start
        for t, name, level in events:
            if name == "clk" or (name == "ref" and level == 0):
                continue
            net += (t - last) * (self.up - self.dn)
            last = t
            if name == "ref":
                if self.dn:
                    self.dn = False
                    self.last_error = -(t - self.dn_since)
                else:
                    self.up = True
                    self.up_since = t
            else:
                if self.up:
                    self.up = False
                    self.last_error = t - self.up_since
                else:
                    self.dn = True
                    self.dn_since = t
        net += (end - last) * (self.up - self.dn)

        # pump behind the sampling and interpolator delay
        self.pipeline.append(self.pump_current() * net / self.h if self.pump_en else 0.0)
        current = self.pipeline.pop(0)
        self.charge += current * self.h

        # filter, with the clamps on vctrl
        if self.park and self.park_step is not None:
            self.state = self.driven(self.state)
        else:
            a, b = self.filters[bool(self.park)]
            self.state = a @ self.state + b @ np.array([current, self.vpark])
        self.state[1] = self.clamped(self.state[1])

        self.vco_phase = phase_end
        self.time = end

        # delay-locked line, reset by lor and lost without edges
        if self.lor or not self.ref_running:
            self.dll_since = None
        elif self.dll_since is None:
            self.dll_since = end
        return [(t, name, level) for t, name, level in events if name != "fb"]

    def driven(self, state):
        """Filter state after a sub-step with vctrl driven towards vpark by the park driver.

        The pump is off while park is high, so the driver alone sets vctrl;
        the zero node and vtune follow the mean of vctrl over the sub-step."""
        start = state[1]
        end = start + min(max(self.vpark - start, -self.park_step), self.park_step)
        mean = (start + end) / 2
        return np.array([mean + (state[0] - mean) * self.follow[0], end,
                         mean + (state[2] - mean) * self.follow[1]])

    def run_period(self):
        """Advance by one reference period, returning the ref and clk edges in it."""
        events = []
        for _ in range(SUBSTEPS):
            events += self.substep()
        return events

    def run(self, duration):
        events = []
        while self.time < duration - self.h / 2:
            events += self.substep()
        return events
