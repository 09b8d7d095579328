.. ----------------------------------------------------------------------
.. vco-amplitude-code.rst  VCO amplitude set by a code
.. ----------------------------------------------------------------------

vco_tail: the VCO amplitude set by a code
=========================================

1 Design
--------

The cell vco_tail sets the VCO tail gate by a static current DAC, and a
comparator tells the logic whether the swing a side is above its set
point. No capacitor holds the amplitude: the logic keeps a 6-bit code,
and the gate follows the DAC with the code held (see the note on the
droop of the held VCO tail for the analog hold it would replace). The
cell's ports are given in the table below.

============== ========= ==================================================
Port           Direction Function
============== ========= ==================================================
vdd, vss       supply
nbias          input     iref gate line (NMOS) from bias
pbias          input     iref gate line (PMOS) from bias, for the set point
tank_p, tank_n input     tank nodes, read by the peak detector
amp0 .. amp5   input     amplitude code, CMOS levels, static between steps
swing_high     output    high when the swing a side is above the set point
nbias_vco      output    VCO tail gate
============== ========= ==================================================

1.1 Current DAC
~~~~~~~~~~~~~~~

An NMOS copy of nbias feeds a local PMOS diode of eight units, so one
unit carries iref/8 (2.5 uA at tt). A base of 40 units is always on, and
the six code bits switch binary groups of 1 to 32 units. The units
source straight into a diode of the tail (9 of its 112 devices), so the
tail carries 12.4 times the DAC current:

   I_tail = 12.4 x (40 + code) x iref / 8

A higher code therefore gives more tail current, and one step is 1/40 of
the base. Each unit's PMOS switch is on with its gate low, behind a kit
inverter on each bit, and works as a cascode of the unit. The unit gates
sit behind 50 kohm and 2 pF, and the tail gate behind 5 kohm and 2 pF
(8 MHz), which still settles within 100 ns of a code step.

1.2 Set point and comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two source followers (XMDP, XMDN) charge det to one follower drop below
the upper tank peak, and a replica follower with its gate at vdd gives
ref. The set point current flows through XRT, so sense = det - I_set x
R_T, and the comparator flips where sense crosses ref.

The set point current is the Vgs of an NMOS diode over an rppd, taken
as the difference of two copies of iref: iref splits between the diode
and XRS across it, and a copy of the diode's share taken from a second
iref leaves the XRS current. The Vgs moves by about 1% for 5% of supply,
so the set point does not follow vdd. It rises at slow and cold devices,
where the follower reads the swing low, and falls at fast and hot ones.

The comparator is a symmetric OTA (20 uA a side) followed by three kit
inverters, and swing_high is high when sense is above ref. XRT
(13.3 kohm) was sized for a flip half a step below 0.275 V a side at tt,
so that the lowest code reading high is the code nearer the target. At
tt in band 5 the flip fell between 0.2724 V (code 23, low) and 0.2769 V (code 24,
high), and code 24 is the nearer one.

2 Status
--------

The cell is kept in the project beside vco_bias, outside the IP and
outside CI. The top level and every sign-off bench still use vco_bias
with its parked calibration and its park port, and the sign-off
configuration does not hold vco_tail. Its own configuration
(benches/vco_tail.toml) lies outside signoff/, so CI's sign-off does not
read it, and make vco-tail runs its vco_code bench at tt. The vco_floor
bench in the same configuration is run with signoff sim by name. From
this configuration only vco_code at tt has been run. The other figures
below come from runs made while the cell was still vco_bias in the
sign-off configuration. The two testbenches are listed in the table
below.

========= ================================ ===========================================
Bench     Cells                            Figures
========= ================================ ===========================================
vco_code  bias, vco_tail, vco, div2q       preset band at vpark: swing a side at each
                                           static code around the comparator's flip,
                                           flip code, largest step, swing at the flip
                                           against 0.275 V, comparator offset at DC,
                                           tail gate drift with the code held, device
                                           voltage from rest at the start code
vco_floor bias, vco_tail, vco, div2q,      the chain from div2q to fb driven by the
          cml_div2, cml_load, cml2cmos,    VCO in band 0 at the floor code
          tspc_div2
========= ================================ ===========================================

The cell is not ready for the IP, for these reasons:

- At ff_cold the floor code (12) lies above the flip code (4), so a
  search that stops at the floor leaves the swing 18% above its target
  (section 6).
- The step between adjacent codes exceeds 2% at ff_cold (2.47%), at ff,
  105 C, 1.14 V (2.07%) and at low codes, 2.8% a code from code 0 to 12
  at tt (section 4).
- Below 10 MHz the tail current noise is 4 to 13 times that of the held
  tail (section 7).

3 Sizes
-------

The sizes follow from the table below. Every size has its reason beside
the device in the netlist as well.

============================= =================================================
Devices                       Reason
============================= =================================================
DAC units, 1 um / 1 um        1 um2 each, so the MSB group against the 31 units
                              below it has a DNL of about 0.3 unit (1 sigma)
Local diode XMPS, 8 units     the units' own length; a unit longer than the
                              bias block's diode spread 22% more over corners
Base XMB, 40 units            one step is 2.5% of the base current, and the
                              range (40 to 103 units, 2.6 times) spans the
                              corners' need (section 6)
Switches, PMOS, gate low = on the switch works as a cascode of its unit, so it
                              conducts at ss, -40 C, 1.14 V
Tail diode XMDD, 9 units      12.4 times the DAC current into the tail, so the
                              DAC draws under 0.35 mA at the top code
XRF 5 kohm, XCF 2 pF          8 MHz on the tail gate, settles in 100 ns
XRP 50 kohm, XCS 2 pF         1.6 MHz on the unit gates, which never move
Followers 8 um / 0.13 um      kept from the calibration loop: near weak
                              inversion at the peak
Set point diode, XRS          the nbias diode's density, half of iref in each
XRT 13.3 kohm                 flip between 0.272 and 0.277 V a side at tt
OTA 20 uA a side, 1 um loads  answers one code step within about 20 ns
============================= =================================================

4 Flip code, step and swing
---------------------------

The vco_code bench takes the corner's preset band (field band) from the
tuning table, the band that the logic's search keeps, through the
table's checked reader (see the note on the checked VCO presets of the
loop benches). At a crossing it takes the record of the same process.
The table's fingerprint is not checked, because the presets follow
vco_bias, which this cell replaces, and only their band is used. Each
code runs 20 ns from its operating point with a charge kick, and the
swing a side, the comparator's output and sense - ref are read over the
last 4 ns. Six codes across the range locate the flip, six codes around
it are read, and the two codes either side of the flip are read again
after 50 ns, because the comparator answers the overdrive of one step
slowly. The flip code is the lowest code that reads high, the step is
the largest change of swing between adjacent codes read, in percent, and
the comparator offset is sense - ref where it flips with the tank held
at DC. The table below gives each run, all with the schematic and the
extracted div2q. The runs named vco_code (signoff sim vco_code,
2026-12-22 and 23, working copy of commit 8795997 and later) were made
while the cell was still vco_bias in the sign-off configuration, and
took the band nearest 6.4 GHz at vpark. That is also the preset band of
the present table at the three corners. The runs named make vco-tail
read the preset band. The first of them was made before the presets were
regenerated, when the preset band at tt was 4, and the second repeats
the figures of run vco_code tt in band 5.

================= ==== ===== ======== ========= ======== ========== =================
Corner            Band Flip  Step (%) Swing (V) Swing    Offset     Run
                                                vs 0.275 (mV)
================= ==== ===== ======== ========= ======== ========== =================
tt                5    24    1.80     0.2769    +0.7%    -4.60      vco_code tt
tt                4    26    1.73     0.2776    +1.0%    -4.60      make vco-tail, 2026-12-23, branch h2 at 6a7c9f1
tt                5    24    1.80     0.2769    +0.7%    -4.60      make vco-tail, 2026-12-23, branch h2 at 6319040
ss_hot            5    55    1.22     0.2730    -0.7%    -4.15      vco_code ss_hot
ff_cold           4    4     2.47     0.2802    +1.9%    -4.82      vco_code ff_cold
ss, -40 C, 1.14   5    51    1.30     0.2780    +1.1%    -2.64      vco_code ss_hot at temp=-40
ff, 105 C, 1.14   4    14    2.07     0.2503    -9.0%    -7.98      vco_code ff_cold at temp=105, vdd=1.14
ss, 105 C, 1.26   5    44    1.30     0.2915    +6.0%    -4.85      vco_code ss_hot at vdd=1.26
================= ==== ===== ======== ========= ======== ========== =================

The flip lies between codes 4 and 55, so the range holds it with two
codes to spare on each side at these corners and crossings (but see
section 5 for the floor). The step around the flip is under 2% except at
ff_cold and at ff, 105 C, 1.14 V, where the flip falls at a low code and
one step is 2.1 to 2.5% of the swing. The swing at the flip code stays
within 2% of 0.275 V at the three corners and at ss, -40 C, 1.14 V. It
is 9% low at ff, 105 C, 1.14 V, where the set point's Vgs is 14% below
its tt value and the comparator's offset is largest, and 6% high at ss,
105 C, 1.26 V. In band 4 at tt the flip fell between 0.2733 V (code 25,
low) and 0.2776 V (code 26, high), so there the lowest code that reads
high is not the code nearer 0.275 V. Only one band was read at each
corner, so the other bands are not covered by these runs.

The swing grows faster than the tail current below about 0.25 V a side,
where the pair does not switch fully: at tt from code 0 to 12 the tail
rose by 27% and the swing by 36% (coarse codes of run vco_code tt). The
step therefore exceeds 2% at low codes, 2.8% a code between codes 0
and 12 at tt (2.7% in band 4 and 2.6% in band 5, coarse codes of the two
runs make vco-tail). At ss_hot code 0 does not oscillate within 20 ns.

5 Floor and start codes
-----------------------

The vco_floor bench drives the chain from div2q through both cml_div2,
the cml2cmos and tspc_div2 to fb with the VCO in band 0 at vpark,
started by small kicks, and reads every stage over 10 ns after 12 ns.
At ss, -40 C, 1.14 V (signoff sim vco_floor --corner ss_hot --at
temp=-40, 2026-12-23, working copy) code 4 gave 0.059 V a side and
div2q's Q did not divide, while codes 8, 12 and 16 gave 0.101, 0.114 and
0.127 V a side and divided to fb. FLOOR_CODE is 12, four codes (8% of
the tail current) above the lowest code seen to divide there.

The same bench at ss_hot in band 0 (signoff sim vco_floor --corner
ss_hot, 2026-12-23, working copy) found no oscillation at code 12 and
0.088 V a side at code 16, where div2q's I did not divide. Codes 20 and
24 gave 0.114 and 0.130 V a side and divided to fb. The floor therefore
keeps fb running in band 0 at ss, -40 C, 1.14 V only. At ss_hot the
search does not come near it (the flip is at code 55), but a floor that
also covers ss_hot in band 0 would be 24.

START_CODE is 20, the lowest code that divided at ss_hot in band 0, with
no margin. From rest with small kicks, code 24 at ff_cold gave 1.616 V on
xvco.xm1 in band 7 and 1.595 V in band 4 (0.392 and 0.376 V a side after
40 ns; the bench's start-up deck run by hand, 2026-12-23, working copy),
so 24 is over the 1.60 V limit in band 7. Code 20 is the only code near
both ends, and section 6 gives the cause. At ff_cold in band 7 it gives
1.598 V, 2 mV inside the limit.

The vco_code bench starts the tank from rest at the start code in the
band it reads, because the DAC's gate line settles over about 0.5 us
from power-up, before the tank can start. Its runs above took the start
code of their day, as the table below gives.

================= ===== ==================== ====================== =================
Corner            Code  Device voltage (V)   Swing a side at 40 ns  Run
================= ===== ==================== ====================== =================
tt                0     1.346                0.161                  vco_code tt
ss_hot            8     1.235                0.103                  vco_code ss_hot
ff_cold           8     1.524                0.301                  vco_code ff_cold
ss, -40 C, 1.14   8     1.254                0.129                  vco_code ss_hot at temp=-40
ff, 105 C, 1.14   20    1.385                0.275                  vco_code ff_cold at temp=105, vdd=1.14
ss, 105 C, 1.26   20    1.437                0.200                  vco_code ss_hot at vdd=1.26
ff_cold, band 7   20    1.598                0.375                  start-up deck by hand
ff_cold, band 7   24    1.616                0.392                  start-up deck by hand
ff_cold, band 4   24    1.595                0.376                  start-up deck by hand
tt, band 4        20    1.415                0.249                  make vco-tail, 2026-12-23, branch h2 at 6a7c9f1
tt, band 5        20    1.423                0.256                  make vco-tail, 2026-12-23, branch h2 at 6319040
================= ===== ==================== ====================== =================

6 Range against the corners
---------------------------

The DAC follows iref, which rises by 41% from ss_hot to ff_cold (vdd/4
over rppd, with the resistor at wcs and 105 C against bcs and -40 C),
while the tank needs less current at ff_cold (coil Q 12 against 10). At
code 0 the tail carried 1.33 mA at ss_hot and 2.33 mA at ff_cold, and
the flip moved from code 55 to code 4. The two flips lie 2.2 times apart
in DAC current ((40 + 55) / (40 + 4)). A base of 40 units spans 2.6
times from code 0 to code 63 and holds both, but one step is then 2.3%
of the current at ff_cold's flip.

The floor and the start code meet the same spread from the other side.
The floor must run the divider at ss, -40 C, 1.14 V in band 0, and at
ff_cold code 12 already gives 0.326 V a side (+18%, coarse codes of run
vco_code ff_cold), so a search that stops at the floor leaves ff_cold
outside the +/-15% window of vco_swing, and the flip at ff_cold (code 4)
lies below the floor. This is not met. A DAC current that tracks the
tank's need rather than iref would close it, and three references were
tried on the working copy (operating points and staircase runs,
2026-12-22, not benches): a PMOS Vsg over rppd and an NMOS Vgs in strong
inversion over rppd both spread by 1.42 to 1.46 from ss_hot to ff_cold,
as iref does, because the rppd alone moves by 1.32 between those
corners. None was kept, and the DAC takes iref, which also keeps its
noise lowest.

7 Drift, noise and power
------------------------

With the code held the tail gate is the DAC's diode node behind XRF, so
leakage into it only shifts it by microvolts and nothing drifts. The
bench runs the block and the VCO with the tank at vdd for 2 us at the
flip code from the operating point and fits the gate after 0.5 us: the
slope is under 1e-8 mV/us at every corner run, against 0.047 to
0.311 mV/us for the held tail.

The tail current noise was taken from a .noise of the current into the
core (tank at vdd through the coil, no oscillation), with the new block
at the bench's flip code and with the old block held by park low at the
tuning table's hold value (direct ngspice runs, 2026-12-23, working
copy). The table below gives the noise in pA/sqrt(Hz) and the rms over
1 to 100 MHz.

======== ================== ================== ================== ==========
Corner   1 MHz new / old    10 MHz new / old   100 MHz new / old  rms (uA)
                                                                  new / old
======== ================== ================== ================== ==========
tt       692 / 59           169 / 35           28 / 33            1.08 / 0.34
ss_hot   786 / 63           159 / 44           26 / 42            1.08 / 0.43
ff_cold  607 / 60           175 / 30           30 / 28            1.07 / 0.29
======== ================== ================== ================== ==========

The held tail carried only its own devices' noise. The DAC adds the
noise of iref, of the local diode and of its units, multiplied by about
100 from iref to the tail, and the thermal noise of XRF and XRP below
their poles. Below 10 MHz the new tail is 4 to 13 times noisier, which
must go into the jitter estimate by source; the loop suppresses the
VCO's own noise there. Moving the filters' resistors out raised the
noise at 10 MHz to 282 pA/sqrt(Hz) at tt, so they were kept.

The comparator's offset under mismatch was taken from five fixed seeds
(11 to 15) of the kit's mismatch models for MOS and rppd at tt, with the
bench's DC deck run by hand (2026-12-23, working copy). The comparator
alone flips at sense - ref of -4.85, -4.40, -3.08, -9.06 and -4.02 mV
against -4.60 mV without mismatch. With the followers, the set point
current and XRT, the DC tank level at the flip moved by -8.0, -11.5,
+5.0, -12.5 and +7.0 mV from 1.358 V. Near the flip sense - ref moves by
0.56 mV for 1 mV of swing a side, so these samples would move the flip
by about -22 to +13 mV of swing (-8 to +5%). The signoff mismatch
samples were not used, because they run only for rows that hold
samples, and the vco_code bench has no row.

The block draws 332 uA at tt (code 24), 347 uA at ss_hot (code 55) and
333 uA at ff_cold (code 4), against 363, 293 and 442 uA for the old
block held, from the same runs. The DAC carries about half of it.

8 Failures met
--------------

The design failures below were met on the working copy on 2026-12-22
and 23, in direct ngspice runs of staircase and operating-point decks
and in vco_code runs that were stopped or failed.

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
================================ =========================================== ==============================================
