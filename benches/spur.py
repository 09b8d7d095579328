#!/usr/bin/env python3
# ----------------------------------------------------------------------
# spur.py  Locked detector, interpolator and pump spur bench
# ----------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spur_measure as sm  # noqa: E402
import waves  # noqa: E402

PERIOD = 1 / sm.F_REF
SETTLE_PERIODS = 8
RECORD_PERIODS = 8
MAX_STEP = 10e-12           # 250 points a reference period
EDGE = 50e-12
CLOCK_DELAY = 1.5e-9        # s, room to move the feedback clock either way
ALIGN_PERIODS = 5
ALIGN_TOLERANCE = 1e-12     # s, left between fb and ref_buf at the pins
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

* reference through the spine impedance and refbuf, loaded as in the IP
vref   ref_src 0  pulse(0 {vdd} {delay} {edge} {edge} {high} {period})
xbr    ref_drv ref_src vdd 0  sg13g2_buf_4
rref   ref_drv ref  100
cref   ref 0  100f
xrefb  vdd 0 ref ref_buf  refbuf
xlr1   nc1 ref_buf vdd 0  sg13g2_buf_8
xlr2   nc2 ref_buf vdd 0  sg13g2_buf_8
cwr    ref_buf 0  50f

* feedback from tspc_div2 clocked at twice the rate, loaded as in the IP
vclk   clk_src 0  pulse(0 {vdd} {clock_delay} {edge} {edge} {clock_high} {clock_period})
xbc    clk clk_src vdd 0  sg13g2_buf_4
xtspc  vdd 0 clk fb  tspc_div2
xlf    nc3 fb vdd 0  sg13g2_buf_1
cwf    fb 0  10f

* detector
xpfd   vdd 0 ref_buf fb pump_en up dn  pfd
{loop}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{impedance}
tran {step} {stop} {start} {step}
wrdata {wave} v(ref_buf) v(fb) {probes}
.endc
.end
"""

LOOP = """
* interpolator and pump
vpe    pump_en 0  {vdd}
vpa    park 0  0
xint   vdd 0 nbias up dn up0 up1 up2 up3 dn0 dn1 dn2 dn3  interp
vtr0   trim0 0  {trim0}
vtr1   trim1 0  {trim1}
xtrim  vdd 0 nbias trim0 trim1 ntrim  pump_trim
xpump  vdd 0 ntrim up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en park vctrl_pump vpark  pump

* filter, with the pump current sensed on its way in
vsense vctrl_pump vctrl  0
xlpf   vctrl vtune 0  lpf
.ic v(vctrl)={vstart} v(vtune)={vstart} v(xlpf.zero)={vstart}

* filter impedance at the reference rate
iac    0 zin  dc 0 ac 1
xlpfz  zin ztune 0  lpf
"""

# The comparison without the technique: every pump unit switched by tap 0,
# so the same charge arrives as one pulse, with the same filter and the
# same total pump current, hence the same bandwidth.
LOOP_TAP0 = LOOP.replace("up0 up1 up2 up3 dn0 dn1 dn2 dn3 pump_en",
                         "up0 up0 up0 up0 dn0 dn0 dn0 dn0 pump_en")

# The impedance run comes first. Its own operating point, in which vctrl has
# no DC path, failed to converge at ff_cold when it followed the transient.
IMPEDANCE = """ac lin 1 {fref} {fref}
let z400 = abs(v(ztune))
echo "z400_ohm = $&z400"
"""


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise sm.MeasureError(f"not run by signoff: {', '.join(missing)} unset")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def simulate(folder, name, values):
    """Run the deck with these values; return the waveforms and the log text."""
    wave = folder / f"{name}.txt"
    wave.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(wave=wave.name, **values).format(**values))
    # The solver's notes go to stderr and can land inside an echoed line,
    # so the printed figures are read from stdout alone.
    log = folder / f"{name}.log"
    notes = folder / f"{name}.err"
    with open(log, "w") as out, open(notes, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    both = text + notes.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|aborted", both, re.IGNORECASE | re.MULTILINE):
        raise sm.MeasureError(f"ngspice failed, see {log} and {notes}")
    return waves.read(wave), text


def locked_run(header, netlist, folder, vdd, vstart, probes="", stem="spur", trim=(0, 0),
               periods=(SETTLE_PERIODS, RECORD_PERIODS), loop=LOOP):
    """Align fb to ref_buf at the pins, then run in lock; return (waveforms, log, start)."""
    start = periods[0] * PERIOD
    stop = sum(periods) * PERIOD + 0.2 * PERIOD
    values = dict(header=header, netlist=netlist, stdcells=STDCELLS, vdd=vdd, vstart=vstart,
                  delay=0.5 * PERIOD, edge=EDGE, high=PERIOD / 2 - EDGE, period=PERIOD,
                  clock_delay=CLOCK_DELAY, clock_high=PERIOD / 4 - EDGE, clock_period=PERIOD / 2,
                  step=MAX_STEP, fref=sm.F_REF, trim0=trim[0] * vdd, trim1=trim[1] * vdd)

    # The two driver paths differ in delay, so a short run of the drivers
    # and detector finds the clock delay that brings fb onto ref_buf at the
    # detector pins.
    data, _ = simulate(folder, f"{stem}_align", dict(values, stop=ALIGN_PERIODS * PERIOD, start=0,
                                                     loop="", probes="", impedance=""))
    offset = sm.pin_offset(data, vdd / 2, (ALIGN_PERIODS - 2) * PERIOD)
    shift = -((offset + PERIOD / 2) % PERIOD - PERIOD / 2)
    values["clock_delay"] = CLOCK_DELAY + shift

    data, text = simulate(folder, stem, dict(values, stop=stop, start=start - 0.1 * PERIOD,
                                             loop=loop, impedance=IMPEDANCE,
                                             probes="i(vsense) v(vctrl) v(up) v(dn) " + probes))
    residual = sm.pin_offset(data, vdd / 2, start)
    print(f"* fb less ref_buf at the detector pins: {offset * 1e12:.1f} ps in the first run, "
          f"{residual * 1e12:.2f} ps after alignment")
    if abs(residual) > ALIGN_TOLERANCE:
        raise sm.MeasureError(f"fb and ref_buf are {residual * 1e12:.1f} ps apart after alignment")
    return data, text, start


def main():
    header, netlist, folder, vdd = environment()
    started = time.time()
    if LOOP_TAP0 == LOOP:
        raise sm.MeasureError("the tap 0 variant found no pump instance to rewire")

    # The tap 0 run, nominal devices only, goes beside the main run in a
    # second ngspice process.
    runs = {"": ("spur", LOOP)}
    if not os.environ.get("SIGNOFF_SEED"):
        runs["tap0_"] = ("spur_tap0", LOOP_TAP0)
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {prefix: pool.submit(locked_run, header, netlist, folder, vdd, vdd / 2,
                                       "v(up0) v(dn0)", stem=stem, loop=loop)
                   for prefix, (stem, loop) in runs.items()}
        results = {prefix: future.result() for prefix, future in futures.items()}

    # figures
    for prefix, (data, text, start) in results.items():
        impedance = sm.log_value(text, "z400_ohm")
        for name, value in sm.figures(data, impedance, start, RECORD_PERIODS).items():
            if prefix and name == "z400_ohm":
                continue
            print(f"{prefix}{name} = {value:.4g}")
    print(f"* wall time {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (sm.MeasureError, waves.WaveError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
