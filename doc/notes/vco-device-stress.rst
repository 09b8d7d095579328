vco: device stress at ff_cold
=============================

With a 3 mA tail (150 units from nbias) the pair drain reached 1.709 V
against its bulk at ff_cold in band 7 with vtune at 0.96 V. The tail
current follows vdd over rppd and rises by about a quarter from tt to
ff_cold, and the coil Q rises from 11 to 12, so the swing grows with
both.

A cut to 2.4 mA left the swing at ss_hot in band 0 near 0.15 V and still
growing slowly after the kick, so the pair was widened to 112 um and the
band switches by half again. That wider pair raised the ff_cold swing, and
the worst case came back at 1.653 V. The tail is now 2.24 mA (112 units),
which gives 1.629 V in the ff_cold case while band 0 at ss_hot settles
within 3 ns at 0.28 to 0.33 V differential peak.
