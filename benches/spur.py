#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spur.py  Locked detector, interpolator and pump spur bench
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spur_measure as sm  # noqa: E402
import waves  # noqa: E402

PERIOD = 1 / sm.F_REF
SETTLE_PERIODS = 8
RECORD_PERIODS = 8
MAX_STEP = 10e-12           # 250 points a reference period
EDGE = 50e-12
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

DECK = """spur bench: detector, interpolator and pump in lock
.include {header}
.include {netlist}
* Kit cells the netlist lacks come from the kit library, whose repeated
* definitions ngspice ignores.
.include {stdcells}

* supply and bias
vdd    vdd  0  {vdd}
xbias  vdd 0 nbias pbias vpark  bias

* reference and feedback from kit buffers through the spine impedance
vref   ref_src 0  pulse(0 {vdd} {delay} {edge} {edge} {high} {period})
xbr    ref_drv ref_src vdd 0  sg13g2_buf_4
rref   ref_drv ref  100
cref   ref 0  100f
vfb    fb_src 0  pulse(0 {vdd} {delay} {edge} {edge} {high} {period})
xbf    fb_drv fb_src vdd 0  sg13g2_buf_4
rfb    fb_drv fb  100
cfb    fb 0  100f

* detector, interpolator and pump
vpe    pump_en 0  {vdd}
vpa    park 0  0
xpfd   vdd 0 ref fb up dn  pfd
xint   vdd 0 nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3  interp
xpump  vdd 0 nbias up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl_pump vpark  pump

* filter, with the pump current sensed on its way in
vsense vctrl_pump vctrl  0
xlpf   vctrl vtune 0  lpf
.ic v(vctrl)={vpark} v(vtune)={vpark} v(xlpf.zero)={vpark}

* filter impedance at the reference rate
iac    0 zin  dc 0 ac 1
xlpfz  zin ztune 0  lpf

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} {start} {step}
wrdata {wave} i(vsense) v(vctrl) v(up) v(dn) v(up0) v(dn0)
ac lin 1 {fref} {fref}
let z400 = abs(v(ztune))
echo "z400_ohm = $&z400"
.endc
.end
"""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise sm.MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def main():
    header, netlist, folder, vdd = environment()
    started = time.time()
    start = SETTLE_PERIODS * PERIOD
    stop = (SETTLE_PERIODS + RECORD_PERIODS) * PERIOD + 0.2 * PERIOD

    # deck
    wave = folder / "spur.txt"
    if wave.exists():
        wave.unlink()
    deck = folder / "spur.sp"
    deck.write_text(DECK.format(
        header=header, netlist=netlist, stdcells=STDCELLS, vdd=vdd, vpark=vdd / 2,
        delay=0.5 * PERIOD, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
        step=MAX_STEP, stop=stop, start=start - 0.1 * PERIOD, wave=wave.name, fref=sm.F_REF))

    # simulation
    log = folder / "spur.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|aborted", text, re.IGNORECASE | re.MULTILINE):
        raise sm.MeasureError(f"ngspice failed, see {log}")

    # figures
    data = waves.read(wave)
    impedance = sm.log_value(text, "z400_ohm")
    for name, value in sm.figures(data, impedance, start, RECORD_PERIODS).items():
        print(f"{name} = {value:.4g}")
    print(f"* wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (sm.MeasureError, waves.WaveError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
