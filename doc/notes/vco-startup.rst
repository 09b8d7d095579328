vco: no start-up at typical
===========================

The first cut did not oscillate at tt. Its tank with the pair switched off
showed a differential parallel resistance of 251 ohm at 6.2 GHz, a loaded Q
of 6.4 against 11 for the coil alone. The band switches were the main loss
(bit 1 had a 12 um switch behind 182 fF, a branch Q near 7), and the
16 um pair gave about 7 mS because its source sits near 0.55 V and body
effect holds the overdrive down.

The band switches were widened for a branch Q near 30 and the pair to
64 um, which gave a loaded tank of about 290 ohm and a start-up margin of
about 2 at 3 mA. The tail cut that device stress required later led to a
further widening of both (see the note on device stress).
