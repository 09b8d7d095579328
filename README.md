# kaiden-clock

kaiden-clock is a 3.2 GHz quadrature clock PLL for the PHY of a wide stacked-memory interface, designed at transistor level in IHP SG13G2 with the 1.2 V lv devices. It works from a 400 MHz reference over 1.14 to 1.26 V and -40 to 105 C, and gives two CMOS clocks, clk_i and clk_q, with Q lagging I by 90 degrees.

Its technique is the pulse-interpolating charge pump. A four-tap interpolator repeats each detector correction pulse four times, a quarter of the reference period apart, into four matched pump units of a quarter of the pump current each. The filter then receives four small packets spread over the reference period, so the ripple at the first three reference harmonics cancels and the reference spur falls without narrowing the loop (after "Integrated Phase Locked Loop and ILFD with VCO for Robotics Transmitter", section II.A).

## 1 Block diagram

The signal path is shown below. Every analog block is one hand-written SPICE subcircuit in spice/, and the coil is a pi model in models/coil.spice, outside every block.

```
ref -> refbuf -+-> pfd -> interp --up/dn[3:0]--> pump (4 units) -> vctrl -> lpf -> vtune
               |    ^                               |                 |
               |    |                               vwin (low, high)  vco (band[2:0], coil)
               |    |                                                 |
               |    +-- tspc_div2 <- cml2cmos <- cml_div2 <- cml_div2 <- div2q --I,Q--> cml2cmos x2
               |          400 MHz     800 MHz    800 MHz    1.6 GHz    3.2 GHz           |
               +----------------------------------------------------------------> outmux x2 -> clk_i, clk_q
bias (beta multiplier on rppd, start-up leg, supply-over-rppd reference) -> nbias, pbias, vpark
```

The top netlist spice/kaiden_clock.spice instantiates every block. The control logic (band, pump_en, park, sel, lor) is not built yet, so its outputs are ports of the top netlist that the benches tie.

## 2 Results

The table below holds every row of signoff/pll.toml with its limit, its worst figure over the corners that it runs at, that corner, and whether the figure comes from the model, the schematic or an extracted layout. Rows that are not met stand in signoff/pending with their reasons. The table is written by scripts/results.py from the values of the run named in its last column.

<!-- results: written by scripts/results.py, do not edit by hand -->
<!-- end of results -->

## 3 Use

Two commands, run from the project's root on a fresh machine, give the tests and the sign-off:

| Command | What it does |
|---|---|
| `make test` | builds the Python environment and runs the unit tests of the measurement code |
| `make signoff` | runs `signoff run signoff/pll.toml` over every bench and corner |

The sign-off needs the `signoff` command, which is installed on the design machines with ngspice and the IHP SG13G2 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs the packages it needs, runs `make test`, runs `make signoff` and prints signoff/pending.
