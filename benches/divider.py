# ----------------------------------------------------------------------
# divider.py  Input frequency range and headroom of div2q
# ----------------------------------------------------------------------
"""Command bench: sweeps the tank frequency from 6.4 GHz down and up until div2q fails."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import divider_measure as measure  # noqa: E402
import waves  # noqa: E402

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------
CENTRE_GHZ    = 6.4
STEP_GHZ      = 0.2
LOWEST_GHZ    = 4.4
HIGHEST_GHZ   = 9.0
SWING_LOW_V   = 0.4     # tank swing a side, the low end of 0.8 to 1.2 V differential
SWING_HIGH_V  = 0.6
SOURCE_OHM    = 200     # half the tank parallel resistance at 6.4 GHz
COIL_FF       = 40      # coil end capacitance
SETTLE_CYCLES = 30
COUNT_CYCLES  = 40
STEPS_A_CYCLE = 50

STACKED = ["xdut.xm1", "xdut.xm2", "xdut.xm7", "xdut.xm8",
           "xdut.xm3", "xdut.xm4", "xdut.xm9", "xdut.xm10"]

DECK = """divider bench, div2q at {ghz:.3f} GHz
.include {header}
.include {netlist}

* supply and unit bias
vdd   vdd   0     {{vdd}}
ibias vdd   nb    20u
xmnb  nb    nb    0     0    sg13_lv_nmos w=2u l=0.5u

* tank as a source, centred on vdd
vsp   sp    0     sin({{vdd}} {swing} {hz} 0 0 0)
vsn   sn    0     sin({{vdd}} {swing} {hz} 0 0 180)
rsp   sp    tank_p {source_ohm}
rsn   sn    tank_n {source_ohm}
ctp   tank_p 0    {coil_ff}f
ctn   tank_n 0    {coil_ff}f

* device and its loads as in the IP
xdut  vdd 0 nb tank_p tank_n i_p i_n q_p q_n div2q
xfb1  vdd 0 nb i_p i_n f_p f_n cml_div2
xfb2  vdd 0 nb f_p f_n e_p e_n cml_div2
xci   vdd 0 nb i_p i_n ci cml2cmos
xcq   vdd 0 nb q_p q_n cq cml2cmos
cci   ci    0     20f
ccq   cq    0     20f

* A perfectly balanced latch pair can rest at its metastable point in
* simulation, so each divider starts from a small offset.
.ic v(q_p)=1.1 v(q_n)=0.8 v(xfb1.s_p)=1.1 v(xfb1.s_n)=0.8 v(xfb2.s_p)=1.1 v(xfb2.s_n)=0.8

.options method=trap
.control
set num_threads=1
{saves}
tran {step:.4g} {stop:.4g} 0
set wr_singlescale
set wr_vecnames
wrdata {wavefile} v(tank_p) v(tank_n) v(i_p) v(i_n) v(q_p) v(q_n) {probes}
.endc
.end
"""


# ----------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------

def simulate(ghz, swing, probe=False):
    """Run one deck, return (waveforms, start of the counting window)."""
    workdir = Path(os.environ["SIGNOFF_DIR"])
    hz = ghz * 1e9
    tag = f"f{ghz:.2f}_a{swing:.2f}".replace(".", "p")
    wavefile = workdir / f"divider_{tag}.dat"
    probes = " ".join(f"@n.{device}.nsg13_lv_nmos[{item}]"
                      for device in STACKED for item in ("vds", "vdss", "ids")) if probe else ""
    deck = DECK.format(ghz=ghz, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       swing=swing, hz=f"{hz:.6g}", source_ohm=SOURCE_OHM, coil_ff=COIL_FF,
                       saves=f"save all {probes}" if probe else "",
                       step=1 / (STEPS_A_CYCLE * hz), stop=(SETTLE_CYCLES + COUNT_CYCLES) / hz,
                       wavefile=wavefile.name, probes=probes)
    deckfile = workdir / f"divider_{tag}.sp"
    deckfile.write_text(deck)
    result = subprocess.run(["ngspice", "-b", deckfile.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"divider_{tag}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed at {ghz:.2f} GHz, see divider_{tag}.log")
    return waves.read(wavefile), SETTLE_CYCLES / hz


def divides_at(ghz, swing=SWING_LOW_V):
    wave, start = simulate(ghz, swing)
    t = wave["time"]
    clock = measure.differential(wave, "v(tank_p)", "v(tank_n)")
    ok = all(measure.divides(t, clock, measure.differential(wave, p, n), start)
             for p, n in (("v(i_p)", "v(i_n)"), ("v(q_p)", "v(q_n)")))
    print(f"divider: {ghz:.2f} GHz {'divides' if ok else 'fails'}", file=sys.stderr)
    return ok


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def edge_of_range(direction, limit):
    """Last frequency from the centre outward that divides, refined to half a step."""
    passed = CENTRE_GHZ
    ghz = CENTRE_GHZ + direction * STEP_GHZ
    while direction * (limit - ghz) >= -1e-9:
        if not divides_at(ghz):
            middle = (passed + ghz) / 2
            return middle if divides_at(middle) else passed
        passed = ghz
        ghz += direction * STEP_GHZ
    return passed


def main():
    try:
        if not divides_at(CENTRE_GHZ):
            print("divider: no division at the centre frequency", file=sys.stderr)
            print(f"f_low_ghz = {CENTRE_GHZ}")
            print(f"f_high_ghz = {CENTRE_GHZ}")
            return 0
        f_low = edge_of_range(-1, LOWEST_GHZ)
        f_high = edge_of_range(+1, HIGHEST_GHZ)

        margins = []
        for swing in (SWING_LOW_V, SWING_HIGH_V):
            wave, start = simulate(CENTRE_GHZ, swing, probe=True)
            margins.append(measure.margin_mv(wave, STACKED, start))
    except (RuntimeError, waves.WaveError) as failure:
        print(f"divider: {failure}", file=sys.stderr)
        return 1

    print(f"f_low_ghz = {f_low:.3f}")
    print(f"f_high_ghz = {f_high:.3f}")
    print(f"margin_mv = {waves.worst(margins):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
