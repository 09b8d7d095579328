Pump vctrl clamps
=================

The clamps steer the current of the pump units themselves. Every unit
carries an NMOS (XKL) from vdd to its sink tail node and a PMOS (XKH) from
its source tail node to vss. Their gates (glo and ghi) are fixed biases, one
replica diode above a resistor drop, shared by the four units and the
replica unit. Inside the control range both devices are off. When DN drives
vctrl down to the low clamp level, XKL supplies the whole 40 uA of the sink
tail and the switch to vctrl carries nothing, so vctrl stops. Below that
level XKL sources current into vctrl through the switch. The high clamp is
the mirror image. There is no loop and no delay between vctrl and the
steering devices, so the clamp adds a single pole at vctrl and cannot ring
against the pump current through R1. An idle unit connects both tail nodes
to dump, so the steering devices draw nothing from vctrl in lock.

The replica unit carries its own XKL and XKH. Near the low clamp the servo
then lowers UP together with DN, which keeps pump_match, and near the high
clamp it raises the source tails to make up for XKH. UP stays near 88 uA
at the low hold (DC sweep at ss_hot), so the loop can still leave the
clamp.

1. Results
----------

The clamp bench gives these figures (signoff sim clamp at each corner,
2026-12-21, schematic).

=========  ==========  ==============  ==============  =========
corner     low_v (V)   high margin     vtune low (V)   park (mV)
=========  ==========  ==============  ==============  =========
tt         0.128       0.142           0.129           0.59
ss_hot     0.134       0.152           0.134           1.52
ff_cold    0.125       0.131           0.125           0.16
=========  ==========  ==============  ==============  =========

In a copy of the ss_hot run that writes vctrl, it falls from 0.35 V to
0.140 V within 13 ns of the first DN edge, without overshoot, and then
drifts to 0.134 V at 300 ns as C1 discharges through R1. The bench stops
DN after 300 ns and UP after 800 ns, so its figures lie above the steady
hold. A DC sweep of the pump alone with DN or UP held on (plain ngspice,
2026-12-21, schematic) gives the level where the current into vctrl
reaches zero.

=========  ================  ======================
corner     low hold (V)      high hold below vdd (V)
=========  ================  ======================
tt         0.117             0.122
ss_hot     0.122             0.127
ff_cold    0.115             0.118
=========  ================  ======================

The pump bench gives these figures (signoff sim pump at each corner,
2026-12-21, schematic). Before the change they were 146.9 uA, 146.1 uA
and 0.53% at tt, 144.0 uA, 144.0 uA and 0.53% at ss_hot, and 150.5 uA,
147.9 uA and 1.72% at ff_cold.

=========  ============  ============  ==============
corner     pump_up (uA)  pump_dn (uA)  pump_match (%)
=========  ============  ============  ==============
tt         147.4         146.3         0.80
ss_hot     144.4         143.9         1.42
ff_cold    151.2         148.3         1.91
=========  ============  ============  ==============

With the pump idle and vctrl held anywhere from 0.35 V to vdd - 0.35 V
(DC sweep of the pump alone, plain ngspice, 2026-12-21, schematic), the
current between the pump and vctrl is at most 0.47 nA at ss_hot, 0.07 nA
at ff_cold and 0.04 nA at tt. The comparator clamps gave 0.83 nA at ss_hot
and 0.17 nA at tt.

The pump now holds 186 transistors, two resistors and twelve capacitors
(wire estimates included), against 198 transistors, three resistors and
twelve capacitors with the comparator clamps. Each kit device counts once,
whatever its m.

2. Hold level against current bend
----------------------------------

The clamp rows are not met. A steering device with a fixed gate takes a
current that falls exponentially as its source rises. At 105 C the share
of the tail that XKL takes falls only about threefold for every 50 mV that
vctrl rises, because sn also trails vctrl by the drop across the switch.
pump_match at 0.3 V leaves little room for that share: at ff_cold the
units were already 1.72% apart there before the change. DC sweeps of the
pump with DN held on (plain ngspice, 2026-12-21, schematic, before the
switch change below) give this trade, with the bend taken against the same pump without
steering devices.

===========  =============  =========================================
XSL length   low hold (V)   DN bend at 0.3 V, tt / ss_hot / ff_cold
===========  =============  =========================================
15.5 um      0.204 (tt)     10.8% / 19.0% / 5.7%
9 um         0.141 (tt)     1.40% / 3.13% / 0.53%
6.5 um       0.117 (tt)     0.61% / 1.46% / 0.21%
===========  =============  =========================================

Holding 0.25 V with a bend under 1% at 0.3 V needs the steered current to
change by about two decades in 50 mV, about four times steeper than one
device can give at 105 C. That takes gain between vctrl and the steering
gates, and the amplifier must then be fast against the roughly 1 GHz at
which the steering transconductance crosses C2, or the clamp becomes the
relay of the first attempt again.

vtune now settles with vctrl at the hold. On the clamp bench at tt it
reaches 0.129 V, against 0.220 V with the comparator clamp, whose swing
R3 and C3 averaged, so a varactor sees about 0.09 V more on loss of
reference.

3. Switch charge
----------------

The junctions of XKL and XKH load the tail nodes, and with the sink
switches left at 2 um the net current of the spur bench at tt moved from
-0.015 uA to +0.75 uA (signoff sim spur at tt with no mismatch samples,
2026-12-21, schematic). The sink switches, their dump twins, the dummy
gates on the source drivers and the replica sink switch were widened to
3.4 um (3.3 um gave +0.052 uA). The same run then gives -0.004 uA and a
spur of -115.3 dBc. With its eight mismatch samples the worst spur is
-90.3 dBc (signoff sim spur at tt, 2026-12-21, schematic, after the bench
change in Spur bench impedance run), against -93 dBc in the CI run of
5dbadbc. The balance does not hold over corners. The net
current moved from +0.40 uA to +0.55 uA at ss_hot and from -0.40 uA to
-0.43 uA at ff_cold (signoff sim spur with no mismatch samples,
2026-12-21, schematic), and the settle bench was not rerun.

4. Earlier attempts
-------------------

The comparator clamp of the first attempt and the linear follower of the
second are described in Pump vctrl clamps, comparator clamp and Pump vctrl
clamps, linear follower.
