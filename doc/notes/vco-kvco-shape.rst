vco: Kvco peaked at mid-range
=============================

Four varactor segments with gate bias at vdd, 0.9, 0.8 and 0.7 vdd gave
Kvco of 490, 905 and 370 MHz/V at vpark - 0.25, vpark and vpark + 0.25 V
in band 4 at tt. The segment centres sit about 0.48 V below the gate bias,
and the gate bias cannot rise above vdd, so the centres crowded between
0.36 and 0.72 V and their slopes added up in the middle of the range.

The varactor now has two main segments far apart. Segment A has its gates
at vdd and uses l=0.3u, whose halo doping lifts its centre to about
0.78 V. Segment B has its gates at vdd/2 with l=0.18u and is centred near
0.1 V. Once the tail was cut for device stress the smaller swing sharpened
each segment, and a dip to about 200 MHz/V opened near 0.45 V. A small
segment C at 0.8 vdd fills it. Band 4 at tt now gives 455, 461 and
403 MHz/V.

Segment A has since moved to l=0.4u and segment C to a tap at 0.775 vdd,
which holds the spread within 9% at every corner (vco: Kvco held flat
over the corners, section 4).
