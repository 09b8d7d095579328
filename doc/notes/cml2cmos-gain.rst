cml2cmos gain at ss_hot
=======================

The first converter had a preamplifier of 240 uA into 1.2 kohm loads ahead
of the self-biased inverters. At ss_hot a self-biased lv inverter loaded by
an equal inverter has a gain of about 1 at 3.2 GHz, so the 0.29 V preamp
swing never reached the rails and the output stopped toggling.

The preamplifier tail was raised to 20 units (400 uA) with 1.25 kohm loads,
which gives about 0.5 V at the coupling capacitors, and a second gain
inverter was added before the cross-coupled pair. The output now toggles at
every corner with a duty cycle of 50.9% at tt, 52.3% at ss_hot and 51.5%
at ff_cold behind a kit sg13g2_buf_8 and 50 fF.
