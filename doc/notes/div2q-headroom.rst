div2q and cml_div2: clock pair headroom
=======================================

The first cut stacked a tail mirror (w=2u l=0.5u units from nbias), the
clock pair and the data pair under rppd loads. At tt the tail sat at
0.1 to 0.2 V against a Vdsat of 0.19 V, the clock pair reached triode at
every clock peak, and the latches gave 20 to 70 mV of output swing.
Neither divider divided at 6.4 GHz.

The cause is the lv threshold with body effect. The data device needs
about 0.7 V of Vgs at a usable current density, which leaves the clock
pair and the tail about 0.3 V between them at 1.2 V and less at 1.14 V.
Lowering the AC-coupled clock bias, as first planned, only moves the
triode region from the clock pair to the tail.

The separate tail was removed. The clock devices are now the latch tails,
AC coupled from the tank (or the previous divider) and biased through
10 kohm from a replica diode. The replica carries an nbias unit current
through a local PMOS mirror at the clock devices' own current density
(20 uA/um), so the quiescent latch current is still a mirror of nbias.
Note that the current under a large clock rises above the quiescent value
because the clock devices conduct in class AB, so the output swing grows
with the clock amplitude.
