interp: short pulses shrink along the line
==========================================

A line of plain starved inverters lost about 8 ps of a 0.3 ns pulse at
every stage at tt. Each stage was driven by the slow ramp of the one before,
so its output had not reached the rail when the trailing edge arrived, and
the loss grew from stage to stage. A starved inverter followed by one plain
inverter kept the edges sharp but lost about 25 ps a unit instead, because
every starved stage then saw the same polarity and the rise and fall
delays, which differ with the restoring inverter's threshold, added up. A
line of four 40 uA units a tap step passed the 0.3 ns pulse at tt but
brought it down to 171 ps at the last tap at ss_hot.

The unit is now a 100 uA starved inverter followed by two plain inverters.
It inverts, so neighbouring starved stages see opposite polarities and
their errors cancel in pairs, and each starved stage is driven by a sharp
edge. The worst width error over the three corners is 9 ps (ss_hot).
