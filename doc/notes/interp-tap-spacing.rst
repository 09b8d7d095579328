interp: tap spacing too long at ss_hot
======================================

The first line had six 100 uA units a tap step. It gave 631 to 646 ps at
tt, 891 to 911 ps at ss_hot and 453 to 464 ps at ff_cold, so the slow
corner was outside 406 to 844 ps. The bias current falls by only 15% at
ss_hot, but the delay of a unit rises by 41%. Most of a unit's delay sits
in its plain inverters and in the switch threshold, which follow process
and supply rather than the bias current (tt at 1.14 V alone is 12% slower).
More starved current does not help, as the unit delay stays near 100 ps
from 100 to 160 uA.

A tap step is now one lone starved stage and five units, which keeps the
count of starved stages even and puts tt at 586 ps, the geometric centre of
the window for this spread. The last tap node drives a dummy starved stage,
because without that load the last step was 20 ps shorter than the others.
The spacing is now 421 ps at ff_cold and 827 ps at ss_hot, inside the
window by 4% and 2%.
