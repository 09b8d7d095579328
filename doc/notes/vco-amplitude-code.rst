.. ----------------------------------------------------------------------
.. vco-amplitude-code.rst  VCO amplitude set by a code
.. ----------------------------------------------------------------------

vco_tail: the VCO amplitude set by a code
=========================================

1 Design
--------

The cell vco_tail sets the VCO tail gate by a static current DAC, and a
comparator tells the logic whether the swing a side is above its set
point. No capacitor holds the amplitude. The logic keeps a 6-bit code,
and the gate follows the DAC with the code held (see the note on the
droop of the held VCO tail for the analog hold it replaces). The ports
are those of the first attempt and are given in the table below.

============== ========= ==================================================
Port           Direction Function
============== ========= ==================================================
vdd, vss       supply
nbias          input     iref gate line (NMOS) from bias, for the OTA tail
pbias          input     iref gate line (PMOS) from bias, for the reference
tank_p, tank_n input     tank nodes, read by the peak detector
amp0 .. amp5   input     amplitude code, CMOS levels, static between steps
swing_high     output    high when the swing a side is above the set point
nbias_vco      output    VCO tail gate
============== ========= ==================================================

1.1 DAC reference
~~~~~~~~~~~~~~~~~

The DAC does not copy iref. It copies the current that the Vgs of an
NMOS device in strong inversion (XMRA, 2 um by 2 um, carrying iref)
drives through an rppd (XRR, 13 kohm). A two-stage loop holds that Vgs
across XRR: XMRA's drain drives XMRC, which sets the gate line y of the
PMOS device XMRE through the diode XMRD, and XMRE feeds XRR. XMRE is
made of 26 DAC units, so every unit of the DAC copies 1/26 of the XRR
current, 1.73 uA at tt. The Vgs rises at slow devices, where the tank
needs more current, and it follows vdd only through iref in XMRA (4% for
10% of supply at ss_hot). XCX on XMRA's drain is
the loop's dominant pole. The loop needs no start-up circuit, because
iref pulls XMRA's drain up until XMRC conducts.

The unit gates sit behind XRP (2 kohm) and XCS, a PMOS capacitor of
about 30 pF to vdd, so the gate line's noise is filtered above about
2.4 MHz.

1.2 Current DAC
~~~~~~~~~~~~~~~

A base of 85 units is always on, and the six code bits switch binary
groups of 1 to 32 units, all 1 um wide and 2 um long. The units source
into a diode of 9 tail units (XMDD), and the tail carries about 13 times
the DAC current:

   I_DAC = (85 + code) x I_XRR / 26

A higher code gives more tail current, and one code step is 1/(85 +
code) of the DAC current, from 1.2% at code 0 to 0.7% at code 63. Each
unit's PMOS switch is on with its gate low, behind a kit inverter on
each bit, and works as a cascode of its units. The tail gate sits behind
XRF (1 kohm) and XCF (10 pF), which with the diode give a code step a
time constant of 11 to 16 ns and set the search step (section 6.1).

1.3 Set point and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two source followers (XMDP, XMDN) charge det to one follower drop below
the upper tank peak, and a replica follower with its gate at vdd gives
ref. The set point current I_set flows through XRT, so sense = det -
I_set x R_T, and the comparator flips where sense crosses ref. With A
the swing a side, the flip lies where

   I_set x R_T + V_os = A + E - F

in which V_os is the comparator's offset, E is the upper peak of a tank
node less vdd + A, and F is the followers' drop at the peak less the
replica's drop. E and F belong to the tank and the detector. At 0.275 V
a side, E - F lies between -110 and -115 mV at the six points of
section 5, and near there A + E - F grows by 0.58 mV for 1 mV of swing.

The set point current is a bandgap current. XMGA and XMGB feed two
vertical PNP devices of the kit, XQGA with one emitter and XQGB with
eight behind XRG0, and an OTA holds their emitter nodes ea and eb equal.
XRG0 then carries the Vbe difference of the two, and the pairs XRGA and
XRGB carry Vbe. XMGO copies the sum, 1.5 times a branch, into a
cascoded NMOS mirror that sinks it from sense and from ref. R_T, XRG0
and the Vbe resistors are all rppd, so I_set x R_T is a ratio of
resistors times a bandgap voltage. It rose by 0.9% from 1.14 to 1.26 V
at ss, 105 C (8% for the previous set point), and it differs by 1.3%
between ss and ff at 105 C, 1.14 V (section 5.1). The share of XRG0
makes it fall by 2 to 3% from -40 to 105 C, as A + E - F at 0.275 V
does.

The OTA compares taps at 0.35 of ea and eb, so that its PMOS pair and
tail fit under vdd at ss, -40 C, 1.14 V, where the emitters sit at
0.86 V. It drives XMGS into the diode XMGD, which sets the gate line g
of the PMOS units. Its tail is a unit on g, so its balance does not
follow iref, which is vdd/4 over rppd. An offset of 1 mV at the taps
moves the set point by 3.1 mV and the flip by 2% of swing (operating
points at tt and ss_hot), so the pair and the mirrors are large. XMGW pulls g down while ea is low after power-up. XMGI
lifts ea by about 0.1 uA from pbias, so the loop leaves the state in
which both emitters are off and the resistors alone hold ea equal to
eb. From a supply ramp of 1 us, ea came within 2 mV of its final value
1.4 to 2.2 us after the ramp began at the six points.

The comparator is a symmetric OTA (27.5 uA a side) followed by a
common-source stage (XMCI, loaded by XMCJ at half of a side's current)
and two kit inverters, and swing_high is high when sense is above ref.
XMCI trips near the Vgs of the mirror diode XMCG, so the output mirrors
XMCE and XMCH work at the Vds of their diodes at the flip and the offset
stays between -0.6 and -1.4 mV. XRT (13.4 kohm) places the crossing just
below 0.275 V a side.

2 Status
--------

The cell is kept in the project beside vco_bias, outside the IP and
outside CI. The top level and every sign-off bench still use vco_bias
with its parked calibration and its park port, and the sign-off
configuration does not hold vco_tail. Its own configuration
(benches/vco_tail.toml) lies outside signoff/, so CI's sign-off does not
read it, and make vco-tail runs its vco_code bench at tt. The vco_floor,
vco_step, vco_search and amp_search benches in the same configuration are
run with signoff sim by name. The five testbenches are listed in the table
below.

========== ================================ ===========================================
Bench      Cells                            Figures
========== ================================ ===========================================
vco_code   bias, vco_tail, vco, div2q       preset band at vpark: swing a side at each
                                            static code around the comparator's flip,
                                            flip code, largest step, swing at the flip
                                            against 0.275 V, comparator offset at DC,
                                            tail gate drift with the code held, device
                                            voltage from rest at the start code
vco_floor  bias, vco_tail, vco, div2q,      the chain from div2q to fb driven by the
           cml_div2, cml_load, cml2cmos,    VCO in band 0 at the floor code, with the
           tspc_div2                        tank swinging at least 0.05 V a side
vco_step   bias, vco_tail, vco, div2q       preset band at vpark, tank running: one
                                            code step each way across the flip, with
                                            the times of swing_high and of sense - ref
                                            through the comparator's offset, and the
                                            settling of the tail gate, swing and sense
vco_search bias, vco_tail, vco, div2q       the logic's search from four codes either
                                            side of the flip at step_cycles a step (8
                                            unless -D gives another), each read taken
                                            as the synchroniser's first flop takes it,
                                            failing below 10 ns of margin
amp_search bias, vco_tail, vco, div2q       the logic's own synchroniser and search
                                            (RTL through d_cosim) from the start code
                                            in the preset band: kept code, steps, time
                                            and the swing at the kept code (section 10)
========== ================================ ===========================================

The flip code now falls between 10 and 54 at the three corners and the
three crossings in their preset bands (10 to 59 with the neighbouring
bands at the two ends), with a step of at most 1.08%, and the swing at
the flip code lies within 0.7% of 0.275 V a side at all six points
(section 5). The base alone runs the divider chain at ss, -40 C, 1.14 V
in band 0. These faults remain:

- The search walks from the start code to the flip one step at a time,
  up to 27 steps in the preset bands and 32 at ss_hot in band 4. At the
  logic's 80 ns a step that is 2.2 and 2.6 us, against the 0.4 us of the
  plan's lock budget (sections 6 and 6.1). The logic takes this cell's
  codes 27 and 0, and with the park driver's shorter start wait lock from
  reset holds with the longest search (see the note on the logic's
  amplitude code, section 8).
- The flip under mismatch is known from five samples at tt only, which
  moved it by +0.6 to +2.8% of swing (section 5.1). A sample 2.8% high
  at ss_hot in band 4 would put the flip near code 62 or 63.

3 Sizes
-------

The sizes follow from the table below. Every size has its reason beside
the device in the netlist as well.

============================= =================================================
Devices                       Reason
============================= =================================================
XMRA, 2 um / 2 um, at iref    strong inversion, so its Vgs rises at slow
                              devices. In the loop the spread of section 4
                              was 1.49, against 1.55 for 1 um / 0.5 um
XRR 13 kohm                   45 uA at tt. The share of XRR's own noise in
                              the tail falls as the square root of this current
XMRE, 26 units                the units copy 1/26 of the XRR current
XMRD 4 units, XMRC            loop gain stage, 7 uA at tt
XCX 0.6 pF                    dominant pole. A 2 uA step into XRR settles with
                              a single overshoot (5% at tt) at tt, ss, -40 C
                              and ff_cold
Units 1 um / 2 um             low gm for the current, so their own noise and
                              the gate line's noise reach the tail less
Base XMB, 85 units            flip codes between 8 and 53 (section 5), and
                              code 0 still runs fb at ss, -40 C, 1.14 V
XRP 2 kohm, XCS 30 pF         2.4 MHz on the unit gates. The resistor's own
                              noise grows with its value (section 7)
Switches, PMOS, gate low = on cascodes of their units, kept from the first
                              attempt
Tail diode XMDD, 9 units      kept from the first attempt
XRF 1 kohm, XCF 10 pF         a code step within 10% in 27 to 41 ns, inside
                              the 80 ns search step, with a fifth of the
                              first attempt's resistor noise power
XQGA, XQGB, 1 and 8 emitters  54 mV of Vbe difference at tt
XRG0 23 kohm                  PTAT share, so the set point falls by 2 to 3%
                              from -40 to 105 C, as A + E - F does
XRGA, XRGB 151 kohm, tap 0.35 Vbe share 5 uA at tt. The taps at 0.23 to
                              0.30 V leave the OTA's PMOS pair and tail room
                              at ss, -40 C, 1.14 V
XMGA, XMGB 2 units, XMGO 3    units 4 um / 2 um, wide for 0.28 V of Vsd at
                              ss, -40 C, 1.14 V. I_set is about 12 uA at tt,
                              as before, so the followers keep their drop
OTA pair 16 um / 2 um,        1 mV of offset at the taps moves the flip by
mirrors 4 um / 2 um           2% of swing
XMGS, twice XMGN              one unit at the mirror diode's level, so the
                              OTA's output rests where its loads match
XCG 1 pF                      dominant pole of the loop
XMGI, 0.5 um / 10 um          about 0.1 uA into ea, so the loop leaves the
                              state with both emitters off within 2.2 us of a
                              1 us supply ramp
Sinks 8 um / 4 um, cascodes   the sink current follows neither the level of
4 um / 0.5 um, XRSC 14 kohm   sense nor that of ref. 32 um2 a device for
                              matching, 0.18 V of drain room under the
                              cascodes
XRT 13.4 kohm                 crossing just below 0.275 V a side
XMCI 1 um / 0.5 um, XMCJ      trips near XMCG's Vgs, so the offset stays
at half a side's current      between -0.6 and -1.4 mV. Small, so it loads
                              ota little
XMCT 5.5 um / 0.5 um          2.75 iref, 27.5 uA a side, so a one-code step
                              is answered within 6.6 ns (section 5.2)
OTA pair, mirrors, followers  unchanged from the first attempt
============================= =================================================

4 Choice of the reference
-------------------------

The tail current that gives 0.275 V a side was measured at each corner
and crossing by driving the tail gate from an ideal current into a diode
of 9 tail units, with the vco_code deck otherwise unchanged (preset
band, vpark, 20 ns from the operating point with a charge kick, swing
over the last 4 ns). The same ideal drive ran the vco_floor deck in band
0 and the vco_code start-up deck. These were direct ngspice runs of
2026-12-23 on branch tail2 at 642fcf3 with the models and netlists that
signoff sim writes. The table below gives the current into the diode
and the tail current at 0.275 V a side, interpolated between runs 40 or
60 uA apart.

================= ==== ================ =========== ============
Point             Band Diode current    Tail (mA)   Relative to
                       (uA)                         tt
================= ==== ================ =========== ============
tt                5    194.0            2.65        1.000
ss_hot            5    232.6            2.99        1.199
ff_cold           4    169.7            2.49        0.875
ss, -40 C, 1.14   5    216.8            2.78        1.118
ff, 105 C, 1.14   4    198.9            2.76        1.025
ss, 105 C, 1.26   5    222.5            2.96        1.147
================= ==== ================ =========== ============

The tail current the tank needs spreads by 1.20 from ff_cold to ss_hot,
the ratio of their coil Q. The diode current spreads by 1.37, because
the ratio of tail to diode current runs from 12.8 at ss, -40 C, 1.14 V
to 14.7 at ff_cold. In band 0 the ideal current gave these limits:

- ss, -40 C, 1.14 V: 100 uA failed at div2q's I, and 110 and 125 uA
  divided to fb (0.087 and 0.113 V a side). At 90 uA the tank did not
  oscillate (8 mV peak to peak) while the chain's count passed, which
  led to the bench change of section 9.
- ss_hot: 140 uA failed at the cml_div2 to 1.6 GHz (0.100 V a side), and
  160 uA divided to fb (0.136 V a side).

From rest in band 7 at ff_cold, 220 uA gave 1.580 V on xvco.xm1 and
240 uA gave 1.603 V.

A reference fits when the need divided by the reference current, which
is where the flip falls in units of the DAC, varies little from point to
point. Candidate references were run in operating-point decks beside
the bias block at the six points (direct ngspice runs, 2026-12-23,
branch tail2 at 642fcf3). The table below gives that ratio against its
value at tt, and its spread, the largest over the smallest.

================================= ======= ======= ======= ======= ======= ======
Reference                         ss_hot  ff_cold ss,     ff,     ss,     Spread
                                                  -40 C,  105 C,  105 C,
                                                  1.14 V  1.14 V  1.26 V
================================= ======= ======= ======= ======= ======= ======
iref, NMOS copy from nbias        1.458   0.717   1.313   0.992   1.238   2.04
NMOS diode 1/0.5 beside 46 kohm   1.323   0.801   1.109   1.073   1.213   1.65
NMOS diode 1/2 beside 46 kohm     1.310   0.808   1.206   0.980   1.181   1.62
NMOS diode 1/2 beside 94 kohm     1.270   0.828   1.226   0.947   1.156   1.53
PMOS diode 1/0.5 beside 46 kohm   1.370   0.779   1.225   1.012   1.228   1.76
PTAT, weak inversion, 10/1, K=8   1.269   0.822   1.423   0.863   1.112   1.73
PTAT, weak inversion, 40/1, K=8   1.241   0.841   1.586   0.840   1.104   1.89
Vgs of 2/2 at iref held across    1.250   0.838   1.219   0.926   1.150   1.49
13 kohm by a loop (chosen)
A current equal at every point    1.199   0.875   1.118   1.025   1.147   1.37
================================= ======= ======= ======= ======= ======= ======

Sizes are W/L in um. The diodes beside a resistor carry iref less the
resistor's current, and their resistor current is the candidate. The
PTAT references are self-biased beta multipliers with a start-up leg.
They rise at hot as the tank's need does, but they fall by 17 to 27%
from ss_hot to ss, -40 C, 1.14 V, where the need falls by 7%. A mix of
half PTAT and half Vgs would reach 1.56. An NMOS source follower that put the
Vgs across the resistor left its drain 8 to 59 mV above its source at
ss, -40 C, 1.14 V, under the unit diode, so the output was taken by the
loop of section 1.1 instead. The chosen row is the unit current of the
final cell at DC.

With a spread of 1.49 and the step at most 1.8% of swing, 6 bits hold
the range: a base of 85 units puts the lowest flip near code 8 with a
step of 1.1% of current, and the highest near code 54.

5 Flip code, step and swing
---------------------------

The vco_code bench takes the corner's preset band from the tuning table
and, at a crossing, the record of the same process. Each code runs 20 ns
from its operating point with a charge kick, and the swing a side, the
comparator's output and sense - ref are read over the last 4 ns. The
flip code is the lowest code that reads high, and the step is the
largest change of swing between adjacent codes read around it. Every
run below is signoff sim benches/vco_tail.toml vco_code of 2026-12-23 on
branch setpoint, started on the working copy with the netlist of
4d6d40d.

================= ==== ===== ======== ========= ======== ========== ============================
Point             Band Flip  Step (%) Swing (V) Swing    Offset     Run
                                                vs 0.275 (mV)
================= ==== ===== ======== ========= ======== ========== ============================
tt                5    27    0.97     0.2738    -0.5%    -1.00      --corner tt
ss_hot            5    54    0.81     0.2731    -0.7%    -1.14      --corner ss_hot
ff_cold           4    10    1.08     0.2767    +0.6%    -0.61      --corner ff_cold
ss, -40 C, 1.14   5    52    0.84     0.2747    -0.1%    -1.38      --corner ss_hot --at temp=-40
ff, 105 C, 1.14   4    19    0.91     0.2767    +0.6%    -0.88      --corner ff_cold --at temp=105 --at vdd=1.14
ss, 105 C, 1.26   5    44    0.86     0.2747    -0.1%    -1.14      --corner ss_hot --at vdd=1.26
================= ==== ===== ======== ========= ======== ========== ============================

The swing at the flip code lies within 0.7% of 0.275 V at the six
points, and the step around the flip is at most 1.08%. The flip lies
between codes 10 and 54, so at least 10 codes are spare at the bottom
and 9 at the top. The DAC is unchanged, so the coarse codes give the
same swings as before: from code 0 to 12 the swing rose by 1.1 to 1.5% a
code on average, the most at ss_hot, where code 0 gives 0.149 V a side.
At five points the flip code read low after 20 ns and high after 50 ns,
because sense - ref still rises by about 2 mV between 12 and 20 ns of
the run. The bench reads the two codes at the flip again after 50 ns for
this reason (section 9).

The preset band is read at each point by the bench. The neighbouring
band on the side that moves the flip outward was run at the two ends of
the range with the bench's code deck run by hand for 50 ns a code and
the band forced, on the netlists of the runs above (2026-12-23, branch
setpoint at 4d6d40d). The table below gives them.

================= ==== ===== ========= ======== ==========
Point             Band Flip  Swing (V) Swing    Codes
                                       vs 0.275 read
================= ==== ===== ========= ======== ==========
ss_hot            4    59    0.2717    -1.2%    58 to 63
ff, 105 C, 1.14   5    17    0.2765    +0.5%    14 to 18
================= ==== ===== ========= ======== ==========

In these bands the flip keeps 4 codes spare at the top and 17 at the
bottom. Bands further out were not read.

5.1 Terms of the flip
~~~~~~~~~~~~~~~~~~~~~

The terms of section 1.3 were read at each point from the bench's code
deck run by hand at a code either side of 0.275 V a side, with det
saved as well, and interpolated to 0.275 V (direct ngspice runs,
2026-12-23, branch setpoint, on the netlists that signoff sim writes).
The table below gives them in mV for the previous set point and
comparator (at f3193aa) and the set point and offset of this cell (at
4d6d40d). I_set x R_T is the mean of det - sense, V_os is the bench's
offset at DC, and the swing is that at the flip code from the vco_code
runs of each.

================= ======= ====== ===== ====== ======== ======= ====== ========
Point             Before                               This cell
----------------- ------------------------------------ -----------------------
\                 I_set x V_os   F     E      Swing vs I_set x V_os   Swing vs
                  R_T                         0.275    R_T            0.275
================= ======= ====== ===== ====== ======== ======= ====== ========
tt                165.8   -4.60  68.1  -44.0  -0.5%    162.8   -1.00  -0.5%
ss_hot            161.8   -4.15  68.6  -45.6  -1.5%    160.0   -1.14  -0.7%
ff_cold           169.6   -4.82  67.3  -42.3  +0.6%    165.4   -0.61  +0.6%
ss, -40 C, 1.14   165.9   -2.64  57.0  -54.0  -0.1%    164.7   -1.38  -0.1%
ff, 105 C, 1.14   152.7   -7.98  79.0  -35.8  -9.8%    162.0   -0.88  +0.6%
ss, 105 C, 1.26   174.6   -4.85  69.5  -43.7  +5.6%    161.5   -1.14  -0.1%
================= ======= ====== ===== ====== ======== ======= ====== ========

A change of 1 mV in any term moves the flip by about 1.7 mV of swing
(0.63%). Against tt, the flip at ff, 105 C, 1.14 V was moved by the set
point (13.1 mV lower, -8.2%), the offset (3.4 mV more negative, -2.1%),
the followers' drop F (10.9 mV higher, +6.9%) and the tank's waveform E
(8.2 mV higher, -5.2%). F and E nearly cancel, and the set point and the
offset made the error. Against ss_hot, the flip at ss, 105 C, 1.26 V was
moved by the set point (12.9 mV higher, +8.1%), while F, E and the
offset moved it by +0.6, -1.2 and -0.4%. The previous set point was the
difference of two copies of iref, which is vdd/4 over rppd, and its sink
XMDS had its drain at sense, which follows vdd. Its comparator's offset
followed the trip of a kit inverter near vdd/2. F and E are the same
within 0.5 mV in this cell. Their sum E - F moves by 5 mV over the six
points, and the set point's fall of 2 to 3% from -40 to 105 C takes up
most of it.

Under the kit's mismatch models for MOS, rppd and the HBT library at tt
(fixed seeds 11 to 15, the bench's DC offset deck with the DC tank level
at the flip read as well, direct ngspice runs, 2026-12-23, branch
setpoint), the DC tank level at the flip moved by +3.4, +2.9, +0.9, +4.4
and +4.5 mV from 1358.8 mV, and I_set x R_T ranged from 158.7 to
165.2 mV against 162.0 mV. The same seeds moved the previous set point
and comparator by +5.5, -8.0, +7.0, +18.0 and -7.5 mV from 1358.2 mV.
Near the flip sense - ref moves by 0.58 mV for 1 mV of swing a side, so
the five samples move the flip by about +0.6 to +2.8% of swing, against
-5 to +11% before. Five samples are too few for a spread, and no
mismatch run was made away from tt. Under the same models the DAC current at code 0
moved by -0.5 to +1.3% from 148.2 uA, and the step from code 31 to 32
was 0.95 to 1.17 units (0.82 to 0.99% of the current) against 0.99
without mismatch (operating points of the DAC into its diode, direct
ngspice runs, 2026-12-23, branch tail2 at 6b925d5), so the code stays
monotonic with a step under 1% there.

5.2 Comparator speed
~~~~~~~~~~~~~~~~~~~~

A one-code step at the comparator's input was run from DC: the bench's
DC offset deck with the tank level stepped from 1.6 mV below the flip
to 1.6 mV above it and back (0.58 times a 1% step of 0.275 V), the flip
first found in a sweep of 10 uV steps. The table below gives the mean
of the rising and falling delay of swing_high to mid-rail (direct
ngspice runs, 2026-12-23, branch setpoint).

================= ========== ==========
Point             Before     This cell
                  (ns)       (ns)
================= ========== ==========
tt                5.42       5.17
ss_hot            6.95       6.57
ff_cold           4.27       4.13
ss, -40 C, 1.14   6.21       5.29
ff, 105 C, 1.14   5.52       5.77
ss, 105 C, 1.26   6.43       6.30
================= ========== ==========

The OTA's tail was raised from 40 to 55 uA for this, and the answer is
faster than before except at ff, 105 C, 1.14 V, where it is 0.25 ns
slower. With 20 uA a side and XMCI, the answer took up to 7.53 ns. The
search reads the comparator 100 ns after each step.

6 Floor and start codes
-----------------------

FLOOR_CODE is 0. At ss, -40 C, 1.14 V in band 0 code 0 gave 0.127 V a
side and divided to fb (signoff sim benches/vco_tail.toml vco_floor
--corner ss_hot --at temp=-40, 2026-12-23, branch tail2 at 6b925d5 and
again at f4b289c, with the same figures).
Code 0 carries 136.5 uA into the diode there (operating point, tank at
vdd), 24% above the 110 uA that divided with the ideal drive (section 4)
and 37% above the 100 uA that failed.

START_CODE is 27. At ss_hot in band 0 codes 0, 8, 16 and 27 all divided
to fb, code 27 with 0.171 V a side and code 0 with 0.105 V (signoff sim
vco_floor at ss_hot with codes 0, 8, 16 and 27 given to the bench's
--floor option from a scratch configuration, 2026-12-23, branch tail2 at
6b925d5 and again at f4b289c, with the same figures). Code 27 carries 187 uA into the diode there, 17% above the
160 uA that divided with the ideal drive and 34% above the 140 uA that
failed. From rest in band 7 at ff_cold the bench's start-up deck, run by
hand on the netlist of the vco_code ff_cold run (2026-12-23, branch
tail2 at 6b925d5), gave the device voltages in the table below.

======= ================== ====================== ==================
Code    Device voltage (V) Swing a side at 40 ns  Device
======= ================== ====================== ==================
27      1.553              0.338                  xvco.xm1
36      1.571              0.358                  xvco.xm1
45      1.589              0.376                  xvco.xm1
======= ================== ====================== ==================

The start code therefore stays 47 mV under 1.60 V at ff_cold in band 7,
and codes up to about 50 would stay under it. The vco_code runs of
section 5 start the tank from rest at code 27 in their own band and
gave the figures below, the same to the digit as the runs with the
previous set point.

================= ==== ================== ======================
Point             Band Device voltage (V) Swing a side at 40 ns
================= ==== ================== ======================
tt                5    1.432              0.273
ss_hot            5    1.323              0.213
ff_cold           4    1.532              0.321
ss, -40 C, 1.14   5    1.320              0.217
ff, 105 C, 1.14   4    1.398              0.295
ss, 105 C, 1.26   5    1.462              0.235
================= ==== ================== ======================

The logic searches from the start code one step at a time. From code 27
the search reaches the flip in 27 steps at ss_hot and 8 at ff, 105 C,
1.14 V in their preset bands, and in 32 at ss_hot in band 4, up to
2.6 us at 80 ns a step (section 6.1), while the lock budget of the
architecture allows 0.4 us for the code. Even a reference that gave
the same current at every point would leave a need that spreads by
1.37, and at steps of about 2% the flips would then span about 16 codes,
so the farthest flip lies at least 8 steps from any start code. The
budget, not the cell, has to change, and the park driver's shorter start
wait now pays for the longer search. The logic's START_CODE and
FLOOR_CODE are this cell's 27 and 0. The earlier provisional floor of 12
would have stopped the search above the flip at ff_cold (10).

6.1 Step time
~~~~~~~~~~~~~

The runs of this section were made on the cell with the earlier set point
and comparator, before the bandgap set point of section 1.3, and were not
repeated on it. The bench's flip codes now follow the new cell (27, 54
and 10 at the corners, 52, 19 and 44 at the crossings). The new
comparator answered a one-code step from DC within 4.1 to 6.6 ns against
4.3 to 7.0 ns before (section 5.2).

The logic changes the code from a flop on a clock edge and acts on the
comparator STEP_CYCLES cycles of 10 ns later, through a two-flop
synchroniser, so the first flop samples swing_high STEP_CYCLES - 2
cycles after the code changes. Two benches time this in a running tank
in the preset band at vpark, with the code bits driven by kit inverters.
vco_step starts from the operating point at one code with a charge
kick, steps the code across the flip after 80 ns and runs 200 ns more.
vco_search walks the code as the logic does, from four codes above the
flip down to the code below it, and from four codes below up to the
flip, one code every STEP_CYCLES cycles, and samples swing_high where the
first flop would. The margin of a read is the time from swing_high's last
crossing of mid-rail within the step to the sample.

The table below gives the single steps, in ns from the code edge. Input
is the time at which sense - ref, averaged over 4 ns, first crosses the
comparator's offset at DC, and comparator is the time from there to the
fall or rise of swing_high. Tail and swing are the times after which the
tail gate and the swing a side stay within 10% of their step. Threshold
is the height of the comparator's offset above sense - ref at the lower
code, in percent of the step between the two codes. Each point is
signoff sim benches/vco_tail.toml vco_step (2026-12-23, branch steptime,
working copy of 036f27c), with --corner tt, ss_hot, ff_cold, and
ff_cold --at temp=105 --at vdd=1.14 for the crossing.

================= ======= ========== ===== ========== ==== ===== =========
Point             Step    swing_high Input Comparator Tail Swing Threshold
                          (ns)       (ns)  (ns)       (ns) (ns)  (%)
================= ======= ========== ===== ========== ==== ===== =========
tt                27 > 26 18.4       14.4  3.9        35.2 35.8  47
tt                26 > 27 21.9       12.0  10.0       34.2 33.5  47
ss_hot            53 > 52 43.8       41.4  2.4        41.4 42.7  12
ss_hot            52 > 53 12.2       3.4   8.8        40.3 39.4  9
ff_cold           10 > 9  24.2       15.3  8.9        29.8 30.3  39
ff_cold           9 > 10  9.8        6.9   2.9        27.0 27.1  39
ff, 105 C, 1.14   9 > 8   50.9                        33.7 34.3  0
ff, 105 C, 1.14   8 > 9   5.3                         32.6 32.9  0
================= ======= ========== ===== ========== ==== ===== =========

The tail gate follows a code step with a single time constant of 11 to
16 ns (13 ns at tt, fitted to the runs above), which is XCF times XRF and
the diode's 1/gm, and the swing and sense - ref follow it within 1 to
3 ns. The comparator adds 2.4 to 10.0 ns. A read across the flip is
therefore slow when the threshold lies close to the code the step goes
to. At ss_hot it lies 9 to 12% of a step above code 52, so the step from
53 to 52 crosses it only at 41 ns, near the tail's 90% point, and
swing_high falls at 44 ns. At ff, 105 C, 1.14 V code 8 sits on the
threshold itself (sense - ref within 0.03 mV of the offset), so no input
time is given there. Code 8 reads low once the tank has settled, and the
flip in a running tank is 9 there, at 0.2502 V a side (9.0% low), not
the 8 of section 5. The confirming read of vco_code at 50 ns came while
swing_high was still high from the start at the operating point, where
the tail gate starts about half a step to a step above its running
value.

The search at a few step lengths gave the least margins in the table
below, in ns, with the code read across the flip. The codes away from the
flip read right with the whole time to the sample at every point. Each
row is signoff sim benches/vco_tail.toml vco_search -D step_cycles=N
(2026-12-23, branch steptime, working copy of 036f27c). The row of the
crossing came from a scratch configuration that gave the bench the flip
code 9, which FLIP_CODES now holds.

================= ====== ====== ============ ============ ======
Point             Cycles Sample Down: code,  Up: code,    Result
                         (ns)   margin (ns)  margin (ns)
================= ====== ====== ============ ============ ======
tt                6      40     26, 22.3     27, 18.5     pass
tt                8      60     26, 42.4     27, 38.4     pass
ss_hot            7      50     52, 8.6      53, 37.5     fail
ss_hot            8      60     52, 18.4     53, 47.5     pass
ff_cold           6      40     9, 16.6      10, 30.4     pass
ff_cold           8      60     9, 36.4      10, 50.4     pass
ff, 105 C, 1.14   8      60     8, 12.7      9, 55.5      pass
================= ====== ====== ============ ============ ======

Eight cycles (80 ns) is therefore the shortest step at which every read
was right with at least 10 ns to spare at the three corners and at ff,
105 C, 1.14 V, and STEP_CYCLES is 8. Six cycles would serve tt and
ff_cold. At ff, 105 C, 1.14 V, where code 8 sits on the threshold, the
single step from a settled code 9 read code 8 low only at 50.9 ns, which
would leave 9.1 ns at 8 cycles. The search from code 27 then takes up to
2.1 us in the preset bands (26 steps) and 2.6 us at ss_hot in band 4 (32
steps).

The tail filter sets the step. Of the 44 ns of the slowest read, 41 ns
pass before the comparator's input reaches its threshold and 2.4 ns in
the comparator, and the comparator's largest delay, 10.0 ns at tt, is
under a third of the tail's 34 ns there. The table below gives the tail
gate's step from code 26 to 27 and the tail current noise at tt with XRF
and XCF changed, in direct ngspice runs of 2026-12-23 on the netlist of
the vco_step tt run (branch steptime), with the tank held at vdd. The
step comes 100 ns after the operating point, and the noise deck gives
the figures of section 7 for the cell as it is. The cell itself was not
changed.

======================= ==== ============ =============== ========
Tail gate filter        Tau  Within 10%   Noise at 1, 10, rms 1 to
                        (ns) of step (ns) 100 MHz (pA/    100 MHz
                                          sqrt(Hz))       (uA)
======================= ==== ============ =============== ========
XRF 1 kohm, XCF 10 pF   14.5 34           323, 106, 21    0.67
XRF 1 kohm, XCF 5 pF    7.4  18           325, 134, 28    0.82
XRF 0.5 kohm, XCF 10 pF 9.4  23           317, 113, 23    0.71
XRF 0.5 kohm, XCF 5 pF  4.8  12           318, 130, 32    0.84
======================= ==== ============ =============== ========

With the cell's filter this deck settles within 5% of the step in 42 ns
and overshoots by 1%, less than the deck of section 7 gave.

Scaled by the time constant, the slowest read at ss_hot would come at
about 24 ns with XCF at 5 pF and at about 29 ns with XRF at 0.5 kohm, so
either would allow 6 cycles, the second with about 11 ns to spare.
Halving XCF costs 26% more tail noise at 10 MHz and 21% more rms over 1
to 100 MHz, and halving XRF 7% and 5%, with the noise at 1 MHz within
2%. Two cycles a step save 0.5 us over 26 steps, which is not enough to
bring the search within the budget.

The read time across the flip depends on where the comparator's
threshold falls within the step, and under mismatch of the comparator
(section 5) it can fall anywhere. A threshold closer to a code than at
ss_hot gives a later read than 44 ns, and a read taken too early is
wrong by one code. The search then keeps the code next to the flip on
the side it came from, whose swing lies within one step of the set
point.

7 Drift, noise and power
------------------------

With the code held the tail gate is the DAC's diode node behind XRF, so
nothing drifts. The bench runs the block and the VCO with the tank at
vdd for 2 us at the flip code from the operating point and fits the gate
after 0.5 us. The slope was at most 1.5e-8 mV/us in magnitude at the
six points of section 5 (1.5e-8 at ff, 105 C, 1.14 V, 1.0e-8 at ss,
105 C, 1.26 V and under 5e-9 elsewhere), against 0.047 to 0.311 mV/us
for the held tail.

The tail current noise was taken from a .noise of the current into the
core (tank at vdd through the coil, no oscillation, preset band) with
the block at the flip code of section 5, in a deck that reproduces the
first attempt's figures at tt to the digit (direct ngspice runs,
2026-12-23, branch tail2 at 6b925d5). The table below gives the noise in
pA/sqrt(Hz) and the rms over 1 to 100 MHz, beside the first attempt and
the old block held (both from section 8).

======== ==== ================== ================== ================== ==================
Corner   Code 1 MHz              10 MHz             100 MHz            rms (uA)
              new / first / held new / first / held new / first / held new / first / held
======== ==== ================== ================== ================== ==================
tt       27   323 / 692 / 59     106 / 169 / 35     21 / 28 / 33       0.67 / 1.08 / 0.34
ss_hot   53   405 / 786 / 63     99 / 159 / 44      21 / 26 / 42       0.73 / 1.08 / 0.43
ff_cold  10   275 / 607 / 60     110 / 175 / 30     22 / 30 / 28       0.66 / 1.07 / 0.29
======== ==== ================== ================== ================== ==================

The new tail is 1.6 to 2.2 times quieter than the first attempt's below
10 MHz and about a third quieter in rms, but still 4.6 to 6.4 times noisier
than the held tail at 1 MHz and 2.2 to 3.7 times at 10 MHz, which must
go into the jitter estimate by source. Above the filters it is quieter
than the held tail. The shares of the devices were read from the same
deck at 1 and 10 MHz at tt. At 1 MHz the largest come from XMRE (the
loop's output device, whose noise the units copy), the tail diode XMDD,
iref's noise through XMRP, XRF and XRP, and at 10 MHz from XRF, XMDD
and the base units. In the first attempt the largest at 1 MHz came from
XRP (50 kohm) and from iref's own devices in the bias block and XMRI,
which its DAC copied into the tail with a gain of about 130, and at
10 MHz from XRF (5 kohm). The new reference passes iref's noise on only
through XMRA's Vgs.

A code step from 26 to 27 with the block and the VCO at DC (tank at
vdd) moved the tail gate to 79% of its change within 20 ns and 94% within
30 ns, overshot by 9% of the step at 75 ns and came back within 1.3% by
300 ns at tt. At ss_hot and ff_cold it stayed within 5% of the step from
155 and 171 ns on. From a supply ramp of 1 us the tail gate came within
0.1% of its value 1.6 to 2.1 us after the ramp began at the three
corners (direct ngspice runs, 2026-12-23, branch tail2 at 6b925d5).

The block draws 342 uA at tt (code 27), 345 uA at ss_hot (53), 357 uA
at ff_cold (10), 330 uA at ss, -40 C, 1.14 V (52), 320 uA at ff, 105 C,
1.14 V (8) and 387 uA at ss, 105 C, 1.26 V (51), from its own supply with
the tank at vdd (operating points, 2026-12-23, branch tail2 at 6b925d5).
The first attempt drew 332, 347 and 333 uA at the three corners, and the
old block held 363, 293 and 442 uA. The DAC carries about 60% of it.
These figures were not taken again for the set point and comparator of
section 1.3. In one operating-point deck (the block on its own supply,
tank at vdd, code bits from sources, direct ngspice runs, 2026-12-23,
branch setpoint), the block drew 420 uA at tt at code 27 against 383 uA
with the previous set point and comparator, and 406 to 466 uA at the
flip codes of section 5 against 376 to 420 uA at the previous ones. At
the four points where the flip code moved by one code at most, the
bandgap, its sinks and the faster comparator add 30 to 41 uA.

8 First attempt
---------------

The first attempt (commit 5fc71a1) copied iref into a local PMOS diode
of eight units, so one unit carried iref/8, with a base of 40 units of
1 um by 1 um. Its unit gates sat behind 50 kohm and 2 pF and its tail
gate behind 5 kohm and 2 pF. Its comparator and set point were kept
until the change of section 1.3. It was replaced for three reasons:

- iref rises by 41% from ss_hot to ff_cold, and the chain to the tail
  spread further, so the flip code ran from 55 (ss_hot) to 4 (ff_cold).
  The floor code (12) lay above ff_cold's flip, so a search stopping at
  the floor left ff_cold 18% high.
- One step was 1/40 of the base, 2.47% of swing at ff_cold, 2.07% at
  ff, 105 C, 1.14 V and 2.8% a code at low codes.
- The tail noise below 10 MHz was 4 to 13 times the held tail's.

Its figures, all from vco_code runs with the schematic and the extracted
div2q (signoff sim vco_code, 2026-12-22 and 23, working copy of 8795997
and later, and make vco-tail, 2026-12-23, branch h2), are given in the
table below.

================= ==== ===== ======== ========= ======== ========== ============
Point             Band Flip  Step (%) Swing (V) Swing    Offset     Start code
                                                vs 0.275 (mV)       device (V)
================= ==== ===== ======== ========= ======== ========== ============
tt                5    24    1.80     0.2769    +0.7%    -4.60      1.346 (0)
ss_hot            5    55    1.22     0.2730    -0.7%    -4.15      1.235 (8)
ff_cold           4    4     2.47     0.2802    +1.9%    -4.82      1.524 (8)
ss, -40 C, 1.14   5    51    1.30     0.2780    +1.1%    -2.64      1.254 (8)
ff, 105 C, 1.14   4    14    2.07     0.2503    -9.0%    -7.98      1.385 (20)
ss, 105 C, 1.26   5    44    1.30     0.2915    +6.0%    -4.85      1.437 (20)
================= ==== ===== ======== ========= ======== ========== ============

At ss, -40 C, 1.14 V in band 0 its code 4 did not divide and codes 8, 12
and 16 did (vco_floor, 2026-12-23, working copy), so its FLOOR_CODE was
12. At ss_hot in band 0 code 16 did not divide and codes 20 and 24 did,
and from rest at ff_cold in band 7 code 20 gave 1.598 V and code 24
1.616 V (start-up deck by hand), so its START_CODE was 20, 2 mV inside
the limit. Its block held its tail gate drift under 1e-8 mV/us. Its
noise, with the held tail's, is in the table of section 7. Two other
references were tried for it on operating points and dropped: a PMOS Vsg
over rppd and an NMOS Vgs in strong inversion over rppd spread by 1.42
to 1.46 from ss_hot to ff_cold, as iref does. Those two were read as
the reference current alone, not against the tank's need as in section 4.

The comparator's offset under mismatch was taken for the first attempt
from five fixed seeds (11 to 15) of the kit's mismatch models for MOS
and rppd at tt, with the bench's DC deck run by hand (2026-12-23,
working copy). The comparator alone flipped at sense - ref of -4.85,
-4.40, -3.08, -9.06 and -4.02 mV against -4.60 mV without mismatch. With
the followers, the set point current and XRT, the DC tank level at the
flip moved by -8.0, -11.5, +5.0, -12.5 and +7.0 mV from 1.358 V. Near the
flip sense - ref moves by 0.56 mV for 1 mV of swing a side, so these
samples would move the flip by about -22 to +13 mV of swing (-8 to +5%).

9 Failures met
--------------

The failures below were met on 2026-12-22 and 23, in direct ngspice
runs of staircase, operating-point, noise and floor decks and in
vco_code runs that were stopped or failed. The first six belong to the
first attempt, and the last eight to the set point and comparator of
this cell (direct ngspice runs of code, operating-point, DC sweep and
supply ramp decks, 2026-12-23, branch setpoint).

================================ =========================================== ==============================================
Failure                          Cause                                       Fix
================================ =========================================== ==============================================
Tail at code 0 spread 1.72 times DAC units 2 um long copied the bias         Local diode at the units' own 1 um length
from ss_hot to ff_cold, against  block's 0.5 um diode, whose current
1.41 for iref                    tracks the short device
DAC rose 38% instead of about    NMOS switches with their source on the      PMOS switches on with their gate low, which
120% over 60 codes at ss, -40 C, diode node (0.54 V) had 0.6 V of Vgs        work as cascodes of the units
1.14 V                           against a body-raised Vth
swing_high between 0.63 and      One inverter after the OTA left too little  Three kit inverters
1.01 V with 5 mV at the input    gain
Comparator offset -6.3 mV at DC  Output mirrors of 0.5 um at Vds away from   Mirrors of 1 um; -4.2 to -4.8 mV remain at the
                                 their diodes                                corners run, a cause not found, and XRT takes
                                                                             it into the set point
Code 24 at tt read low after     2 um mirrors on 10 uA a side slewed the     20 uA a side into 1 um mirrors; the bench
16 ns with 2 mV of overdrive     output node for tens of ns                  reads the two codes at the flip again at 50 ns
Flip predicted from sense - ref  The comparator's offset                     The bench measures the offset at DC first and
missed the window at tt                                                      predicts the flip from sense - ref against it
Flip code from 55 to 4 over the  The DAC copied iref (vdd/4 over rppd),      DAC reference from an NMOS Vgs over rppd held by
corners, floor above ff_cold's   which falls at ss_hot where the tank needs  a loop, spread 1.49 against the tank's need
flip                             more current
Vgs across the resistor by an    The unit diode's Vsg and the Vgs left no    Two-stage loop whose output device drives the
NMOS follower: 8 to 59 mV of     room for the follower at 1.14 V             resistor directly, 0.56 V of Vsd there
Vds on the follower at ss, -40
C, 1.14 V
Loop reference with 1 um units:  XMRE's noise, copied by the units, and      Units 2 um long, twice the reference current,
tail noise 560 and 346           the thermal noise of XRF (5 kohm) and of    XRF 1 kohm on 10 pF, XRP 2 kohm on 30 pF
pA/sqrt(Hz) at 1 and 10 MHz at   XRP (2 kohm on 0.6 pF), multiplied by the
tt, worse than the first attempt devices' transconductance
at 10 MHz
XRP at 1 kohm on 2 pF: 209       The unit gates' pole moved to about 30 MHz  A 30 pF PMOS capacitor on the unit gates
pA/sqrt(Hz) at 10 MHz at tt      and stopped filtering XMRE's noise
vco_floor counted the chain as   The free-running divider kicked a small     The bench also requires the tank to swing
dividing at 90 uA of ideal tail  copy of its own clock into the tank, and    (0.05 V a side at least), with known-answer
drive at ss, -40 C, 1.14 V in    the chain's count does not check the        tests
band 0, with the tank at 8 mV    clock's swing
peak to peak
Swing at the flip 9.8% low at    The set point, two copies of iref (vdd/4    Set point from a bandgap current over rppd
ff, 105 C, 1.14 V and 5.6% high  over rppd) less a diode's share, rose 8%    into cascoded sinks, and the comparator change
at ss, 105 C, 1.26 V             from 1.14 to 1.26 V at ss, 105 C and fell   below (section 5.1)
                                 10% from ff_cold to ff, 105 C, 1.14 V
Comparator offset -2.6 to -8.0   The first inverter tripped near vdd/2, so   Common-source stage XMCI tripping near XMCG's
mV over the six points           XMCE and XMCH worked away from the Vds of   Vgs; -0.6 to -1.4 mV
                                 their diodes, by an amount that moved with
                                 vdd, temperature and corner
Sink current 4 to 6% higher at   Output conductance of the 4 um / 1 um sink  Cascodes on the sinks and on the diode
1.26 than at 1.14 V with an      under the level of sense, which follows
ideal reference current          vdd
Bandgap set point 1.9% higher at OTA tail on pbias, so the OTA's balance     OTA tail as a unit of the reference
1.26 than at 1.14 V at ss, 105 C and its offset followed iref
Bandgap reference 4 us to start  A state with both emitters off, in which    XMGI, about 0.1 uA into ea
from a 1 us supply ramp          the resistors alone hold ea equal to eb
                                 and the loop has no gain
One-code step answered in about  XMCI of 0.5 um / 1 um on 2.5 uA slewed its  XMCI of 1 um / 0.5 um on 10 uA
9 ns at ss_hot, against about 7  own output
ns with the inverter
With that XMCI, the answer up    XMCI's gate on ota, charged by 20 uA a side OTA tail 55 uA, XMCJ with it: 4.1 to 6.6 ns
to 14% slower than with the                                                  (section 5.2)
inverter, 7.53 ns at ss_hot
Set point 152 to 164 mV over     OTA of 8 um / 1 um and sinks of 4 um / 1 um OTA pair 16 um / 2 um, mirrors 4 um / 2 um,
five mismatch samples at tt      at 2.9 times gain from the taps             sinks 8 um / 4 um
================================ =========================================== ==============================================

10 The logic's search on the cell
---------------------------------

The amp_search bench (benches/amp_search.py) runs the logic's own
search on the cell. Icarus compiles ctrl_sync and ctrl_amplitude from
rtl/ behind a small wrapper (benches/amp_search.sv) with the cell's start
and floor codes, and ngspice runs it through its d_cosim model beside
the cell, the VCO, div2q and the coil in the preset band at vpark. The
logic's clock is an ideal 100 MHz, its code drives amp[5:0] through kit
inverters, and swing_high reaches its synchroniser through a bridge at
mid-rail. The reset is held for 60 ns while the tail and tank settle at
the start code. The deck stops eight clocks after done or failed, and
the bench reads the codes from amp[5:0], drops codes held for less than
0.5 ns (the bits' inverters pass through mixed codes for some 20 ps),
and reads the swing over the last 4 ns.

The runs in the table below used the RTL's STEP_CYCLES of 10. The tt
runs are signoff sim benches/vco_tail.toml amp_search --corner tt, the
first with the previous set point and comparator (2026-12-23, at 036f27c
with the bench added) and the second with those of section 1.3
(2026-12-23, branch setpoint, started on the working copy with the
netlist of 4d6d40d). The ss_hot and ff_cold runs are the same bench
started four codes from the flip with --start, run by hand on the
netlists that signoff sim writes for the configuration's cells, with the
previous set point and comparator (at 036f27c). They were not run again.
Every run simulates the cell, the VCO and the coil from their schematics
and div2q extracted. Each search ended on the flip code of its cell in the vco_code bench.

======== ========= ==== ===== ==== ===== ==================== ========== =========
Corner   Set point Band Start Kept Steps Release to done (us) Swing a    Wall time
                                                              side (V)   (s)
======== ========= ==== ===== ==== ===== ==================== ========== =========
tt       previous  5    27    27   2     0.206                0.2725     949
tt       bandgap   5    27    27   2     0.206                0.2724     792
ss_hot   previous  5    49    53   4     0.506                0.2699     1741
ff_cold  previous  4    14    10   6     0.606                0.2753     2221
======== ========= ==== ===== ==== ===== ==================== ========== =========

At tt, in both runs, the first read at code 27 was high, code 26 read
low and the logic went back to 27. At ss_hot it stepped up until code 53
read high, and at ff_cold it stepped down until code 9 read low and kept
10. The swing at the kept code lies within 1.9% of 0.275 V.

ngspice sets trtol to 1 while XSPICE devices are present, and with five
to eight runs sharing the machine's eight cores these decks took 2.7 to
3.0 s of wall time a ns of tank time. A whole search from code 27 at
ss_hot (26 steps, 2.7 us) would take over two hours, so the vco bench
can afford the co-simulated search only from a preset code of the
checked table, as at tt, where it takes two reads.
