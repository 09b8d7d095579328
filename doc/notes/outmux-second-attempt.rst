outmux: second attempt on the stop pulse and duty cycle
=======================================================

This is the second of three recorded attempts on the stop_pulse row.

1 What failed
-------------

The first cut retimed the clock-side enable with two complementary TSPC
flops on the falling edge of clk and gated the clock in one AND-OR stage
with a ratioed inverter behind it. At ss_hot it gave a narrowest pulse of
77 ps and a duty cycle of 60.5 %. Three causes were found:

- the enable stage pulled up through three series PMOS and did not reach
  the rail within one low phase,
- the output inverter ratio was set at tt and moved the duty cycle with
  the corner,
- the testbench selected the clock at 4 ns, while the converter ahead of
  the mux was still settling its self-bias. At ss_hot its own pulses grow
  from 84 ps to 160 ps between 5 and 9 ns, so part of the creep of the
  first pulses came from the stimulus and not from the mux.

2 Changes
---------

The two synchronizing flops are now TSPC flops on the rising edge of clk,
and the enable is set by a static C2MOS latch that is open while clk is
low, with a clocked keeper. It switches rail to rail in one low phase.
The gate is a NAND-NAND pair, so the clock and the reference each pass two
inverting stages of similar fan-out. The clock reaches the gate through two
local inverters (clk_buf), which places the enable edge inside the low
phase of clk_buf at every corner. At ss_hot the enable changes 148 to
172 ps after the falling edge of clk, and clk_buf is low from about 105 ps
to 255 ps after that edge. The enable PMOS of the clock NAND is kept at
minimum width, because a full-size device sped up the edge that a falling
enable lands on and cut the last pulse by 8 ps.

The testbench now selects nothing before 14 ns. Every select change, the
reference stop and lor moved by 10 ns, which is a whole number of clock
and reference periods, so the arrival phases of the select changes are
unchanged. The duty window moved from 48 to 54 ns to 58 to 64 ns.

3 Results
---------

The figures below are from the schematic, with the converter as the clock
source, before and after the change.

=========  ==================  ==================  =====================================
Corner     min_pulse_ps        duty_pct            Run folder (after)
           before / after      before / after
=========  ==================  ==================  =====================================
tt         143 / 151.4         51.2 / 49.3         build/signoff/h6b_tt.sim.outmux
ss_hot     77 / 151.7          60.5 / 50.7         build/signoff/h6b_ss_hot.sim.outmux
ff_cold    157 / 146.8         50.9 / 50.1         build/signoff/h6b_ff_cold.sim.outmux
=========  ==================  ==================  =====================================

The first attempt's runs are in build/signoff/h6.sim.outmux. Note that
the narrowest pulse at ff_cold comes from power-up, where the enable latch
starts high and passes one whole pulse before the stop request clears it.
The narrowest pulse caused by a select change at ff_cold is 154.7 ps.

The gate itself shortens the high phase by 1.1 to 1.6 points at every
corner (clock at its input 50.9 %, 52.2 % and 51.2 %).

4 Open point
------------

Three mismatch samples at tt all met both rows (narrowest pulse 151.3 to
157.7 ps, duty cycle 49.3 to 51.4 %). Three samples at ss_hot were also
run. In two of them the converter output did not toggle cleanly (duty
64 %, and stuck high after 17 ns), so the duty cycle could not be
measured. In the third the converter gave 39 % with a peak of 1.05 V, and
the mux narrowed this to 24 % with a narrowest pulse of 58 ps. The row
therefore still fails under mismatch at ss_hot, on the converter first and
on pulse shrinking in the gate second. The runs are in
build/signoff/h6b_mc.sim.outmux (tt) and build/signoff/h6b.sim.outmux
(ss_hot).
