Pump vctrl clamps, comparator clamp
===================================

This was the first attempt at the clamps. The present clamps are described
in Pump vctrl clamps.

The first clamps were source followers on vctrl, with their gates driven
by a comparator against a resistor ladder (0.25 V and vdd - 0.25 V). They
held vctrl only at 0.15 V and 1.08 V. A comparator output cannot move more
than about one gate voltage beyond vctrl, so the follower had only about
0.5 V of drive and body effect, which is too little for 160 uA.

Each comparator then drove a gain stage with a rail-to-rail output, which
drove a common-source clamp device. Inside the range the clamp gate sat at
its own rail, so it added no leakage to vctrl. A 1 pF compensation cap on
the comparator output made the clamp too slow. While the pump is on, vctrl
moves by its current times R1 (0.7 V) within about 3 ns (R1 times C2), so
vctrl fell to 0.05 V before the clamp acted.

Without compensation the clamp responded in time, but the loop relaxed
against the pump current through R1. At typical, vctrl swung between
0.16 V and 0.50 V at the low clamp and between 0.65 V and 1.06 V at the
high clamp, and the CI run of 5dbadbc gave 0.139 V and 0.134 V below vdd
at ss_hot. vtune behind R3 and C3 stayed within 70 mV of the clamp levels.
