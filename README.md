# kaiden-clock

kaiden-clock is a 3.2 GHz quadrature clock PLL for the PHY of a wide stacked-memory interface, designed at transistor level in IHP SG13G2 with the 1.2 V lv devices. It works from a 400 MHz reference over 1.14 to 1.26 V and -40 to 105 C, and gives two CMOS clocks, clk_i and clk_q, with Q lagging I by 90 degrees.

Its technique is the pulse-interpolating charge pump. A four-tap interpolator repeats each detector correction pulse four times, a quarter of the reference period apart, into four matched pump units of a quarter of the pump current each. The filter then receives four small packets spread over the reference period, so the ripple at the first three reference harmonics cancels and the reference spur falls without narrowing the loop (after "Integrated Phase Locked Loop and ILFD with VCO for Robotics Transmitter", section II.A).

## 1 Block diagram

The signal path is shown below. Every analog block is one hand-written SPICE subcircuit in spice/, and the coil is a pi model in models/coil.spice, outside every block.

```
ref -> refbuf -+-> pfd -> interp --up/dn[3:0]--> pump (4 units) -> vctrl -> lpf -> vtune
               |    ^                  pump_trim -->|                 |
               |    |                               vwin (low, high)  vco (band[2:0], coil) <- vco_bias
               |    |                                                 |
               |    +-- tspc_div2 <- cml2cmos <- cml_div2 <- cml_div2 <- div2q --I,Q--> cml2cmos x2
               |          400 MHz     800 MHz    800 MHz    1.6 GHz    3.2 GHz           |
               +------------------------------------------------> outmux_enable, outmux x2 -> clk_i, clk_q
bias (beta multiplier on rppd, start-up leg, supply-over-rppd reference) -> nbias, pbias, vpark
```

The top netlist spice/kaiden_clock.spice instantiates every block, and xschem/kaiden_clock.sch draws the same top level (section 3.2). The control logic is SystemVerilog in rtl/, described with its registers in doc/registers.rst. Its outputs (band, pump_en, park, sel, lor) stay ports of the top netlist, which the analog benches tie.

## 2 Results

The table below holds every row of signoff/pll.toml with its limit, its worst figure over the corners that it runs at, its margin to the nearer bound (negative when missed), that corner, and whether the figure comes from the model, the schematic or an extracted layout. Rows that are not met stand in signoff/pending with their reasons. The table is written by scripts/results.py from the values of the run named in its last column.

<!-- results: written by scripts/results.py, do not edit by hand -->

| Row | Limit | Figure | Margin | Unit | Corner | Source | Met | Run |
|---|---|---|---|---|---|---|---|---|
| vco_low | <= 6.24 | 6.02 | 0.22 | GHz | ff_cold | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| vco_high | >= 6.56 | 6.822 | 0.262 | GHz | ss_hot | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| vco_overlap | >= 33.34 | 39.11 | 5.77 | % | ss_hot | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| divider_low | <= 5.9 | 5.4 | 0.5 | GHz | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| divider_high | >= 6.9 | 7.4 | 0.5 | GHz | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| iq_phase | >= -2.5 and <= 2.5 | 3.021 | -0.521 | deg | ss_hot, 3sigma of 10 samples | schematic, div2q extracted | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| spur | <= -45 | -95.13 | 50.1 | dBc | ff_cold | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| spur_stretch (stretch) | <= -48 | -95.13 | 47.1 | dBc | ff_cold | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| spur_mismatch | <= -45 | -88.94 | 43.9 | dBc | tt sample 4 | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| bandwidth | >= 2.5 and <= 5 | 4.5 | 0.5 | MHz | ff_cold | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| peaking | <= 1.5 | 0.958 | 0.542 | dB | ff_cold | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| lock_time | <= 10 | 7.075 | 2.92 | us | ss_hot | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| lor_flag | <= 200 | 110.6 | 89.4 | ns | ss_hot | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| jitter | <= 1.5 | 0.2772 | 1.22 | ps | tt | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| jitter_stretch (stretch) | <= 1.1 | 0.2772 | 0.823 | ps | tt | model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| power | <= 36 | 26.71 | 9.29 | mW | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| lock_typical | <= 10 | 3.224 | 6.78 | ps | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| lock_corners | <= 10 | 6.782 | 3.22 | ps | ss_hot | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| lock_count | <= 0 | 0 | 0 |  | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| lock_sign | >= 0.5 and <= 2 | 0.9664 | 0.466 |  | ss_hot | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| model_agreement | <= 20 | 12.14 | 7.86 | % | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| stop_pulse | >= 125 | 146 | 21 | ps | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| logic_failures | <= 0 | 1 | -1 |  | tt | logic bench on the model | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| logic_unknown | <= 0 | 0 | 0 |  | tt | logic bench on the model | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| setup_slack | >= 0 | 0.2787 | 0.279 | ns | tt | routed logic, slow and fast | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| hold_slack | >= 0 | 0.091 | 0.091 | ns | tt | routed logic, slow and fast | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| route_violations | <= 0 | 0 | 0 |  | tt | routed logic, slow and fast | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| bias_vpark | >= -20 and <= 20 | -0.0006265 | 20 | mV | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| bias_start | <= 250 | 126.8 | 123 | ns | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| vwin_low | >= 0.32 and <= 0.38 | 0.3737 | 0.00635 | V | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| vwin_high | >= 0.32 and <= 0.38 | 0.3731 | 0.00694 | V | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| interp_width | <= 100 | 36.86 | 63.1 | ps | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| interp_tap_min | >= 406 | 419.2 | 13.2 | ps | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| interp_tap_max | <= 844 | 802.9 | 41.1 | ps | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| interp_updn_skew | <= 5 | 10.65 | -5.65 | ps | tt sample 2 | schematic | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| pfd_reset | >= 150 | 202.6 | 52.6 | ps | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| pfd_skew | >= -3 and <= 3 | -0.7433 | 2.26 | ps | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| pfd_gain | >= 1 | 1 | 0 |  | tt | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| pfd_disabled | <= 0 | 0 | 0 |  | tt | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| pump_up | >= 128 and <= 192 | 144.4 | 16.4 | uA | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| pump_dn | >= 128 and <= 192 | 143.8 | 15.8 | uA | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| pump_match | <= 2 | 1.908 | 0.0921 | % | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| clamp_low | >= 0.25 | 0.1259 | -0.124 | V | ff_cold | schematic | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| clamp_high | >= 0.25 | 0.1319 | -0.118 | V | ff_cold | schematic | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| park | <= 5 | 3.131 | 1.87 | mV | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| park_settle | <= 200 | 102.3 | 97.7 | ns | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| static_offset | >= -0.3 and <= 0.3 | -0.5287 | -0.229 | uA | ff_cold | schematic | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| spur_corners | <= -45 | -96.93 | 51.9 | dBc | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| device_voltage | <= 1.6 | 1.581 | 0.0191 | V | ff_cold | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| vco_swing | >= -15 and <= 15 | -10.49 | 4.51 | % | ss_hot | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| vco_kvco_flat | >= -20 and <= 20 | -8.95 | 11.1 | % | ss_hot | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| divider_margin | >= 0 | -167.4 | -167 | mV | ss_hot | schematic, div2q extracted | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| tspc_f_max | >= 1 | 3.6 | 2.6 | GHz | tt | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| cml2cmos_duty | >= 47 and <= 53 | 52.47 | 0.533 | % | tt sample 4 | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| cml2cmos_iq | >= -1 and <= 1 | -5.76 | -4.76 | deg | tt, 3sigma of 10 samples | schematic | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| outmux_duty | >= 47 and <= 53 | 50.95 | 2.05 | % | tt | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| outmux_order | >= 0 and <= 117 | 81.52 | 35.5 | ps | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| outmux_bypass_skew | <= 78 | 5.95 | 72 | ps | ff_cold | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| iq_outputs | >= -2.5 and <= 2.5 | 18.38 | -15.9 | deg | ss_hot, 3sigma of 10 samples | schematic, div2q extracted | no | clean-clone CI run of caf01e2 on 2026-12-23 |
| duty_clk_i | >= 47 and <= 53 | 50.99 | 2.01 | % | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| duty_clk_q | >= 47 and <= 53 | 50.97 | 2.03 | % | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| iq_clk | >= -2.5 and <= 2.5 | -0.416 | 2.08 | deg | ss_hot | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| analog_power | <= 30 | 26.71 | 3.29 | mW | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| div2q_power | <= 7 | 6.898 | 0.102 | mW | tt | schematic, div2q extracted | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| logic_power | <= 4.5 | 4.293 | 0.207 | mW | tt | routed logic, slow and fast | yes | clean-clone CI run of caf01e2 on 2026-12-23 |
| lor_stop | <= 2 | 1.51 | 0.49 | ns | ss_hot | schematic | yes | clean-clone CI run of caf01e2 on 2026-12-23 |

<!-- end of results -->

Every row that a run gives is met but those listed in signoff/pending. The table above comes from the clean-clone CI run of caf01e2 on 2026-12-23, and so does every figure of this paragraph. The settling run (schematic transistor detector, interpolator, pump and filter, phase-domain oscillator and dividers fitted at the corner) starts at least 100 ps off in the band the search leaves and ends 3.22 ps off at tt, 6.78 ps at ss_hot and 1.14 ps at ff_cold, and the model fitted at the same corner follows it within 12.1%, 9.7% and 8.6% of the start error. These peaks are the lock_corners figures, so the row is met at every corner, but the one at ss_hot still carries the solver error of the settling run at ngspice's default tolerance, so a change to the deck or its presets can move it by several picoseconds (doc/notes/lock-corners-rise.rst). On the whole transistor deck (schematic, div2q extracted), started in lock, the loop keeps the feedback count over ten reference cycles and corrects an injected 50 ps error with the right sign at every corner (correction ratio 1.22 at tt, 0.97 at ss_hot, 1.46 at ff_cold), and the analog IP draws 26.7 mW at tt, of which div2q takes 6.9 mW. The model gives 3.05 to 4.50 MHz of bandwidth and at most 0.96 dB of peaking over the three lock points of every corner with the model's pump trim (doc/plots/transfer.png). That trim is the reverse of the logic's (signoff/pending, case_sl7_trim_sign), and with the logic's trim the lowest or the highest lock point leaves 2.5 to 5 MHz at every corner (model: 5.05 MHz at tt's highest point, 2.10 MHz at ss_hot's lowest and 5.23 MHz at ff_cold's highest, model/pll.py's loop figures on the run's fitted corners with the two trims exchanged, computed outside the bench). The bandwidth also leaves 2.5 to 5 MHz between the sign-off corners (signoff/pending, case_sl6_bandwidth_grid). The model further gives a spur of -95.1 dBc at worst with nominal devices and -88.9 dBc at worst over eight mismatch samples at tt, 0.28 ps of random jitter at tt (an estimate from .noise and the impulse sensitivity, doc/plots/phase_noise.png), and the loss-of-reference flag within 110.6 ns (doc/plots/loss_of_reference.png). With the logic in Icarus on the plant's swing comparator and delay-locked line, lock from reset comes within 7.08 us at worst (lock_time, model). The IP as built does not lock from reset. The logic searches the amplitude code on a swing comparator and waits for the delay-locked line's flag, neither of which is in the analog top level yet, and with swing_high tied the sequence ends in fail (logic bench cases amplitude_stuck_low and amplitude_stuck_high, signoff/pending lock_from_reset). The routed control logic draws 4.29 mW at typical (flow bench), so the IP draws 31.0 mW at tt with its logic. doc/datasheet.rst gives these by corner, block and lock point.

The clock path holds its swing over corners in the same run (vco, divider and iq benches, schematic, div2q extracted). The VCO's tail is set by an amplitude calibration while the loop is parked and held from loop close, so the swing a side at vpark lies within -10.5% to +8.5% of 0.275 V over every band and corner, and the highest device voltage is 1.581 V, in start-up at ff_cold. The varactor's longer upper segment and lower middle tap hold Kvco within -9.0% to +8.4% of its value at vpark over vpark -/+ 0.25 V at every corner with the tail held (doc/notes/vco-kvco-flat.rst). Between the vwin flags (vctrl 0.35 V to vdd - 0.35 V), where lock is held and the VCO rows are judged, the bands cover 5.84 to 6.82 GHz at ss_hot and 6.02 to 6.93 GHz at ff_cold, and adjacent bands share 39.1% of a band at worst, at ss_hot, with the bank's step at about 0.6 of a band there (doc/notes/vco-band-overlap.rst). div2q and cml_div2 take their current from tail sources, and the whole chain divides from 5.4 to 7.4 GHz, the ends of the sweep, at every corner behind the calibrated VCO on the extracted div2q. The redrawn div2q holds iq_phase within 1.52 deg at tt and 1.19 deg at ff_cold, but reaches 3.02 deg at ss_hot. The outputs' I/Q phase under mismatch (iq_outputs) misses by far: the converters give 2.2 to 2.6 deg of sigma and the muxes add 2 to 3 deg (doc/notes/iq-outputs.rst). Two I/Q loops across the converters were built and taken out, the first because its own detector left 1.65 deg of sigma and the third, with a chopped detector sensing behind the muxes, because its two chop phases integrate with unequal gain and it hardly trimmed (doc/notes/iq-loop-first-attempt.rst, doc/notes/iq-loop-chopped.rst). The stacked devices of the real-tail latches still reach triode at the clock peak (divider_margin).

The whole loop on transistors at tt was run by `make lock-transistors` outside CI from a 50 ps phase step (run of 5bdec6f, measured again from its record after the bench's log check tripped on the deck title). It kept the feedback count and brought the error from a peak of 63.2 ps down to 16.4 ps after 87 cycles, still falling, so it had not settled within 5 ps when it ended (doc/plots/lock_transistors.png, doc/notes/lock-transistors.rst). It stays listed as loop_transistors_tt, and a run of 220 cycles is next.

The rows still missed are listed in section 2.1. The tuning curves, the settling transient, the loop transfer, the phase noise and the loss-of-reference waveforms in doc/plots/ are drawn by scripts/plots.py from the clean-clone CI run of caf01e2.

### 2.1 Open rows

The rows below are missed in the clean-clone CI runs of caf01e2 and 67a0bfe on 2026-12-23, which gave the same figures. The run of 67a0bfe, with the IP's benches one for every four cores (two at a time on 8 cores, PLL_JOBS in the Makefile), took 6286 s and printed 186.6 bench minutes for the IP and 11.9 for div2q, 198.5 in all, within the 200 of the budget (doc/notes/bench-minutes.rst). div2q ended SIGNOFF PASS and pll SIGNOFF OPEN, with every failing item on signoff/pending. Each row below is in signoff/pending with its best figure and attempts. A row may stand at a release only with the records of three attempts that show it out of reach, so no release is cut.

| Row | Figure in the run | Reason | Attempts |
|---|---|---|---|
| iq_phase | 3.02 deg at ss_hot (within 2.5); met at tt and ff_cold | div2q's latch offset against its clock steering at ss_hot | three on the real-tail circuit, one drawing |
| iq_outputs | 18.4 deg at ss_hot (within 2.5) | the converters give 2.2 to 2.6 deg of sigma and the muxes add 2 to 3 deg | three (an I/Q loop across the converters, a larger first inverter, a chopped loop behind the muxes) |
| cml2cmos_iq | -5.76 deg at tt, 3 sigma (within 1) | the converters' own mismatch; both loops' detectors kept 1.35 to 1.65 deg of sigma of their own | three recorded, a loop with equal gain in both chop phases is next |
| divider_margin | -167.4 mV at ss_hot (at least 0) | the real-tail latch's stack leaves the clock pair and tail about 0.3 V at 1.14 V | three on the real tail |
| static_offset | +0.427 uA at ss_hot, -0.529 uA at ff_cold (within 0.3) | the switches' channel charge split follows process and temperature | three |
| interp_updn_skew | 10.65 ps at tt sample 2 (at most 5) | mismatch along each delay line | two |
| clamp_low, clamp_high | 0.126 V and 0.132 V at ff_cold (at least 0.25) | a one-pole clamp that keeps pump_match holds about 0.12 V | three, out of reach |
| logic_failures | 1 failed case (drift_after_lock) | band 4's drift over temperature at ss_hot takes vctrl from the lowest lock point below the low vwin flag, so the band steps | none on the logic |
| faults: logic_tie_upper_band | cannot be judged | logic_failures already fails without the fault | waits for drift_after_lock |

The project's own rows that stay open (iq_target, iq_loop, loop_transistors_tt, vco_hold, lock_from_reset, vco_code_rows, logic_corners_refit, crossings and the review cases of the next steps) are also in signoff/pending.

div2q is drawn, and every bench of signoff/pll.toml that holds it (vco, divider, iq, model, settle, cycles) simulates its extracted netlist; the other blocks are schematics with their junction areas, and the top-level wires around them keep their estimated loads. The drawn block is signed off on its own by signoff/div2q.toml (section 3.1).

## 3 Blocks

Every analog block is one subcircuit in spice/, with the reason for each size beside its device. The blocks and their ports are listed below.

| Block | Ports | Function |
|---|---|---|
| bias | vdd vss nbias pbias vpark | beta multiplier on rppd with start-up leg, amplifier holding vdd/4 across rppd for the unit current (20 uA into nbias and pbias), vpark at vdd/2 |
| refbuf | vdd vss ref ref_buf | two-inverter reference buffer |
| pfd | vdd vss ref fb up dn | tri-state detector of two kit flip-flops, an inverter pair on each clock input, symmetric reset NAND without added delay |
| interp | vdd vss nbias up dn up0..up3 dn0..dn3 | four taps a quarter reference period apart, chains of plain inverters |
| pump | vdd vss nbias up0..up3 dn0..dn3 pump_en park vctrl vpark | four 40 uA current-steering units, replica servo, dump buffer, vctrl clamps that steer the units' own tail currents, park driver (a two-stage amplifier holding vctrl at vpark through the park switch while park is high, off while it is low) |
| pump_trim | vdd vss nbias trim0 trim1 ntrim | the pump's bias at 0.8, 1 or 1.2 of the unit current, set by the logic from the count of the band it keeps |
| lpf | vctrl vtune vss | passive third-order filter, R1 3.58 kohm, C1 136.6 pF, C2 0.68 pF, R3 1.42 kohm, C3 1 pF |
| vwin | vdd vss nbias vctrl low high | window comparator, flags below 0.35 V and above vdd - 0.35 V |
| vco_bias | vdd vss nbias park tank_p tank_n nbias_vco | amplitude calibration of the VCO tail: while park is high an OTA holds the tank swing, read by source followers, at a reference from the bias; the tail gate is held on 3 pF from loop close and starts low at power-up |
| vco | vdd vss nbias tank_p tank_n vtune band0 band1 band2 | NMOS cross-coupled LC oscillator, three varactor segments at staggered bias, 3-bit cap_cmim bank (a set bit raises the frequency) |
| coil | tank_p tank_n ct vss | 1 nH centre-tapped pi model with Q from coil_q, in models/coil.spice |
| div2q | vdd vss nbias tank_p tank_n i_p i_n q_p q_n | CML master-slave divide-by-2, a tail source under an AC-coupled steering clock pair in each latch, I and Q leaving the block alike |
| cml_div2 | vdd vss nbias clk_p clk_n out_p out_n | CML divide-by-2 at 3.2 and 1.6 GHz, a tail source under an AC-coupled steering clock pair in each latch |
| cml_load | vdd vss nbias clk_p clk_n | copy of cml_div2's clock input on Q, so Q meets the load that the first cml_div2 puts on I |
| cml2cmos | vdd vss nbias in_p in_n out | CML preamplifier and inverter chain with duty-cycle correction |
| tspc_div2 | vdd vss in out | TSPC divide-by-2, 800 MHz to 400 MHz |
| outmux_enable | vdd vss clk_i clk_q ref sel0 sel1 lor en_q q2 en_q_in en_ref | select decoding shared by both outputs; clock enable retimed once by two static master-slave flops on clk_i (q2) and handed to Q through a pass gate on a delayed clk_q (en_q_in); reference enable from kit flops on ref, cleared under lor only on an idle reference; dummy clock loads |
| outmux | vdd vss clk ref en_in en_ref en_out out | gate of one output with a C2MOS enable latch on the clock it gates; two instances, so Q starts and stops a quarter period after I on the same cycle |

The loop is planned for 160 uA of pump current, 430 MHz/V of Kvco at 6.4 GHz (the middle lock point at tt), N = 16 and a 2.8 MHz open-loop crossover. The bandwidth that the rows judge is the -3 dB frequency of the closed-loop transfer from reference phase to output phase (model/loop_design.py), about a third above the crossover. model/loop_design.py sizes the filter from these figures for about 74 degrees of phase margin, including 2.2 ns of sampling and interpolator delay and the third pole. Kvco rises with vctrl on every band, and the band search can leave a band up to about 1.5% off the target at vpark, so the model trims the pump current up by a fifth for a band two or more counts fast, which locks low on its curve where Kvco is low, and down by a fifth for a band two or more counts slow (doc/notes/bandwidth-window.rst). The logic trims the other way. Its count window is timed on fb, so a slow band counts above 256, and it sets trim0 (1.2 times the pump current) when the kept band counts two or more above 256 and trim1 (0.8 times) when it counts two or more below. This is the reverse of the model's rule and stands in signoff/pending (case_sl7_trim_sign).

The control logic (rtl/, SystemVerilog) runs at 100 MHz from fb divided by 4, with a Gray-coded reference counter and an APB register block in the pclk domain; doc/registers.rst gives its ports, sequence and registers. The phase-domain model (model/) fits the loop at each corner from block runs of the same bench: the VCO frequency of each band at vpark and the tuning curve of the band the search leaves (model/tuning.py), the pump current through pump_trim at each trim, the filter's transimpedance, the tap delays, ripple and net current of a lock run, the park path and the VCO drift over temperature (benches/model_fit.py). model/pll.py gives the lock points, bandwidth, peaking and the cycle-by-cycle step response, model/noise.py the random jitter by source, and model/plant.py the time-domain loop that the logic bench closes around.

### 3.1 Layout

div2q is the one drawn block. layout/div2q.tcl draws it in Magic from the kit's device generators, places and wires it, and writes its GDS; `make layout` runs the script and then layout/extblock.py, which adds the EXTBlock layer that Magic leaves off the poly resistors. Neither GDS nor extraction is committed. The drawing is shown below (doc/plots/div2q_layout.png, drawn by scripts/layout_plot.py from the GDS that `make layout` builds).

![div2q layout](doc/plots/div2q_layout.png)

Each differential pair is one multi-finger device whose even strips are the shared source. Every group of two fingers drains into the odd strip between them, and the groups follow A B B A, so the clock pair, the data pairs and the hold pairs are common-centroid. Each latch is stacked as tail, clock pair, data and hold pairs, then loads, and the Q latch is the mirror image of the I latch. The outputs leave on Metal4 trunks at mirrored pins on the top edge, and the four cross-coupling links are each 19.6 um long with the same layers and via counts, so I and Q meet the same wiring. Q's dummy clock input is no longer inside the block: cml_load sits on Q at the top level as the first cml_div2 sits on I. Ports are labelled on metal in the top cell, and the coil stays outside. The faults met while drawing it are in doc/notes/div2q-layout.rst.

The drawn div2q covers 51.2 um x 99.95 um, 5117 um² (its bounding box, 6667 um² in the first drawing), and carries 379.5 fF of extracted wiring capacitance in all, with 23.94 and 24.04 fF on i_p and i_n, 23.88 and 23.97 fF on q_p and q_n, and 27.0 and 27.5 fF on the clock gates (extraction of the redrawn block, 2026-12-22). The first drawing had 27 to 28 fF on each Q output against 23 to 24 fF on I. 

The table below gives its figures on the extracted layout in the clean-clone CI run of caf01e2 on 2026-12-23 (signoff/div2q.toml for div2q alone, signoff/pll.toml for the chain, I/Q and margin), each as tt, ss_hot, ff_cold.

| Figure | Limit | Extracted layout |
|---|---|---|
| div2q alone, highest frequency halved into I and Q (GHz) | >= 6.9 | 8.4 or more at each corner (the top of the sweep) |
| whole chain, lowest frequency divided (GHz) | <= 5.9 | 5.4, 5.4, 5.4 (the bottom of the sweep) |
| whole chain, highest frequency divided (GHz) | >= 6.9 | 7.4, 7.4, 7.4 (the top of the sweep) |
| I/Q phase error, mean -/+ 3 sigma of 10 samples (deg) | within 2.5 | -1.08 / 1.52, -2.26 / 3.02, -0.85 / 1.19 |
| stacked-device margin (mV) | >= 0 | -110.0, -167.4, -82.1 |
| div2q power at tt, in lock (mW) | <= 7 | 6.88 |

The I/Q error at ss_hot and the stacked-device margin stay in signoff/pending.

### 3.2 Schematic views

xschem/ holds the xschem view of the top level. Each analog block and the coil has a symbol whose pins follow its .subckt line, and xschem/kaiden_clock.sch places every block and wire estimate of spice/kaiden_clock.spice with the same instance and net names, the nets joined by labels. The symbols are of type primitive, so xschem writes a subcircuit call for each instance and does not descend, and the blocks stay in SPICE. xschem/xschemrc puts xschem/ and xschem's own devices on the library path and netlists the top level as .subckt kaiden_clock.

`make xschem` netlists the schematic with xschem 3.4.7 in batch mode without X into build/xschem, and scripts/xschem_compare.py compares the result with spice/kaiden_clock.spice. Elements are matched by instance name, and any difference in the port order, in an element's subcircuit or capacitor value, or in its ordered nodes fails the check. xschem writes ~/.xschem on start, so it runs with HOME in build/xschem. tests/test_xschem.py runs the same check under `make test`. It also checks that the pins of every symbol follow its .subckt line, and tests the comparison on small netlists. The netlist itself is not committed.

## 4 Verification

The benches below are run by the sign-off at tt (1.2 V, 27 C, coil_q 11), ss_hot (ss, 1.14 V, 105 C, passives wcs, coil_q 10) and ff_cold (ff, 1.26 V, -40 C, passives bcs, coil_q 12).

| Bench | Blocks | Figures |
|---|---|---|
| vco | bias, vco_bias, vco, div2q | every band calibrated at vpark with park high from power-up: calibrated swing a side against 0.275 V, device voltage in start-up; then with the tail held as in lock: band set range and overlap between the vwin flags (vtune 0.35 V to vdd - 0.35 V, where lock is held), Kvco at vpark and vpark +/- 0.25 V and its spread, device voltage at vtune 0.30 V and vdd - 0.30 V in bands 0 and 7, droop of the hold, drift of band 4 at vpark from -40 to 105 C |
| divider | bias, vco_bias, vco, div2q, cml_div2, cml_load, cml2cmos, tspc_div2 | the calibrated VCO's swing, common mode and tank resistance at the corner; range from 6.4 GHz down and up in which every stage from div2q to fb divides, driven by the VCO at 6.4 GHz and by a source of its measured drive elsewhere; stacked-device margin of div2q's tails, clock, data and hold pairs |
| iq | bias, vco_bias, vco, div2q, cml_div2, cml_load, cml2cmos, outmux_enable, outmux | one transient a sample under mismatch, the VCO at the nominal devices' preset for 6.4 GHz (band, vtune and held tail) from benches/vco_tuning.json, in the band the logic keeps (make vco-tuning writes the table; a point it lacks is tuned in the run); the table's fingerprint, the VCO's frequency (1%) and the swing a side of a preset check beside the run (3%) are checked against the table: I/Q phase error at div2q's outputs, at the converters' outputs and at clk_i and clk_q with both muxes in PLL mode and the IP's output loads |
| cml2cmos | cml2cmos | duty cycle and added I/Q error under mismatch |
| tspc | tspc_div2, cml2cmos | highest input frequency divided |
| pfd | pfd, refbuf, tspc_div2 | reset overlap, gain sign, skew between the two clock paths with ref through refbuf and fb from tspc_div2 |
| interp | interp | per-tap pulse transfer for 0.3 to 1 ns pulses, tap spacing |
| pump | pump, bias, pump_trim, lpf | up and down current and match over the control range; park settling time of vctrl and vtune on the filter from 0 V and from vdd |
| clamp | pump, lpf | vctrl clamp levels, park accuracy |
| spur | bias, refbuf, pfd, interp, pump_trim, pump, lpf, tspc_div2 | reference spur from the pump current in lock, under mismatch; net current with ref and fb aligned at the detector pins through their own drivers; with nominal devices, the same run with all four pump units on tap 0 for comparison |
| bias, refbuf, vwin | each block | unit current, start-up, vpark, edges, window thresholds |
| model | every block, in short runs at the corner | every band at vpark from benches/vco_tuning.json (its fingerprint, the kept band's frequency at vpark within 0.3% of the bench's own held sweep and the swing a side of a preset check within 3% are checked; `make vco-tuning` runs it with every band calibrated in the run); the loop fitted at the corner: bandwidth and peaking at the lowest, middle and highest lock point the search can leave, the spur at 400 MHz offset with the gain and trimmed pump current of each lock point, random jitter from 10 kHz to 200 MHz at 3.2 GHz by source and the phase noise by source (an estimate from .noise and the impulse sensitivity), lock time from reset at the worst residual for closing phases of both signs and the loss-of-reference flag delay with the logic in Icarus on the plant's swing comparator and delay-locked line, the control-voltage budget |
| settle | transistor detector, interpolator, pump_trim, pump, filter, bias, refbuf, vwin; phase-domain oscillator and dividers fitted to the corner's VCO, ending in a copy of tspc_div2's output stage | peak phase error over the last ten reference cycles, from a start error of at least 100 ps (aimed at 103 ps) with the filter at its lock state, in the table's preset band, the band the logic keeps (the bands at vpark from benches/vco_tuning.json, its fingerprint checked, the band's frequency checked within 0.3% against the bench's own held sweep and the swing a side of a preset check within 3%), for as long as the loop fitted at the corner needs to settle within 3 ps, plus ten cycles; the largest gap between that fitted model's step response and the run, in percent of the start error |
| cycles | whole transistor deck, in the table's preset band with the settle bench's checks | edge count and correction charge over ten reference cycles started in lock, power in all and by block from a sense source on each block's supply, duty and I/Q at clk_i and clk_q |
| outmux | outmux_enable, outmux x2, cml2cmos x2 | both outputs in quadrature as in the IP: narrowest pulse, order of I and Q at clock starts and stops, skew in bypass, duty, stop on lor over select and lor changes swept in 20 to 52 ps steps of clock phase |
| logic | control logic in Icarus around the loop model (model/plant.py), no corner of its own | cocotb cases at the three corners of tests/cases/model_corners.json and a reset test for unknown outputs, giving failures and unknown_outputs |
| flow | control logic through OpenROAD-flow-scripts (flow/), no corner of its own | worst setup and hold slack of the routed logic, each corner timed alone with a 5% derate, DRC and antenna violations left by routing, cell area, and power at typical with an input activity of 0.1 |
| div2q (signoff/div2q.toml) | the extracted div2q alone, with the schematics of bias, cml_div2 and cml2cmos as its bias and loads | highest frequency that div2q halves into I and Q, driven by a source of the VCO's swing, common mode and tank resistance at the corner (tests/cases/div2q_drive.json, written by scripts/div2q_drive.py from the divider bench of a named run, with the same fingerprint as the VCO presets, checked before the run), swept upward from 6.4 GHz to 8.4 GHz; the kit's DRC, LVS against spice/div2q.spice, area and wiring capacitance |

The settling run keeps its oscillator and dividers behavioural because a closed loop on transistors runs for about four and a half hours a simulated microsecond (doc/notes/lock-transistors.rst). The behavioural part emits only the 400 MHz feedback edges, so the run's steps follow the detector. The run's length comes from the cycle-by-cycle step response of the loop fitted at the corner (doc/notes/settle-length.rst). The logic bench closes the loop around a time-domain model of the detector, pump, filter and VCO stepped eight times a reference period, and also serves the model bench with the lock time and loss-of-reference delay of one corner (`benches/logic.py lock` and `benches/logic.py lor`) and gives the band and amplitude code that the logic keeps on a corner's plant (`benches/logic.py band`). `make logic-build` builds the logic with Icarus and yosys and fails on any warning not explained in rtl/explained_warnings.txt. Measurement scripts in benches/ have unit tests in tests/. The planted faults in tests/faults/ cross UP and DN at the pump, which must fail the pump_up row; draw R1 of the filter at twice its length, which must fail the bandwidth row of the model; give a band tie to the upper band in the search, which must fail logic_failures; and leave out the via from each data pair's source bus to its clock device's drain in layout/div2q.tcl, which LVS of the drawn div2q must catch.

## 5 Use

The commands below run from the project's root on a fresh machine. `make test` is the test command; CI runs it with the logic build and the sign-off.

| Command | What it does |
|---|---|
| `make test` | builds the Python environment (NumPy, SciPy, Matplotlib, pytest, cocotb) and runs the unit tests of the measurement code and the models, and the xschem check of the top level |
| `make logic-build` | builds the logic with Icarus and with yosys (read_slang) and fails on any warning not explained in rtl/explained_warnings.txt |
| `make flow` | runs the logic through OpenROAD-flow-scripts at the slow and fast corners into build/flow, in about 7 minutes |
| `make layout` | draws div2q with Magic and writes build/layout/div2q.gds |
| `make xschem` | netlists xschem/kaiden_clock.sch with xschem and compares it with spice/kaiden_clock.spice |
| `make signoff` | builds the layout, then runs `signoff run signoff/div2q.toml` and `signoff run signoff/pll.toml` over every bench and corner |
| `make lock-transistors` | runs the whole loop on transistors at tt from a 50 ps phase step for 220 reference cycles, outside CI (about three hours); `build/venv/bin/python scripts/plots.py --transistors FOLDER --name NAME` draws doc/plots/lock_transistors.png from it |
| `make vco-tail` | runs the bench of the code-set VCO tail (cell vco_tail, not yet in the IP) at tt from benches/vco_tail.toml, outside CI; the same file's amp_search bench runs the logic's search co-simulated with the cell (doc/notes/vco-amplitude-code.rst) |
| `make crossings` | runs each block's shortest bench at the corner crossings outside CI (doc/notes/crossings.rst) |
| `make vco-tuning` | calibrates every band at vpark (model bench), takes the band the logic keeps on the fitted plant (`benches/logic.py band`), tunes the VCO to 6.4 GHz in that band (iq bench) at each corner with nominal devices, one corner after another, and writes benches/vco_tuning.json with the fingerprint of its sources, which the iq bench's samples and the divider, model, settle and cycles benches check and use; rerun it after any change to a listed source, or those benches fail on the fingerprint (doc/notes/vco-presets.rst) |
| `make results RUN_NAME=...`, `make plots RUN_NAME=...` | the README and datasheet tables and the plots from a finished run |

The sign-off needs the `signoff` command, which is installed on the design machines with ngspice and the IHP SG13G2 PDK under $PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. CI (.ci/run) installs the packages it needs, builds the logic, runs `make test`, runs `make signoff`, prints each bench's minutes at each corner and their sum, and prints signoff/pending. Besides ngspice and `signoff`, it needs Icarus Verilog (iverilog, vvp), yosys, Magic, xschem, OpenROAD and tclsh on the PATH, OpenROAD-flow-scripts in $FLOW_HOME, and a Python with the klayout module in $PYTHON_EXE for the layout build.
