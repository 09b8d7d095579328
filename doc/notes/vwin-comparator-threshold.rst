Window comparator thresholds
============================

In the first cut the high comparator tripped at 1.0 V instead of 0.85 V at
tt, with 68 mV of hysteresis. Its PMOS mirror loads (2/1 um) needed 0.7 V of
gate drive at 10 uA, which left the NMOS input pair in triode. The loads were
widened to 8/1 um and the NMOS loads of the low comparator to 4/1 um.

Both comparators then tripped 7 to 13 mV early, because the following
inverter switched away from the balance voltage of the first stage. A second
stage was added to each comparator, a common-source device at the current
density of the mirror load with a 20 uA source, so the comparator trips at
balance. The thresholds at tt are then within 5 mV of 0.35 V and
vdd - 0.35 V.
