interp: short pulses die in an even inverter chain
==================================================

The first inverter lines were chains of identical long-channel inverters,
each loaded by the next gate, with six or eight stages a tap step and a
separate tap inverter. They were run as a line alone (scratch deck with the
kit buffer input and the bench tap loads, 2026-12-20, not the interp bench).
With eight stages of 0.3 um the step was 655 ps at tt and 913 ps at ss_hot,
and the 0.3 ns pulse was gone by tap 2 at ss_hot. Ten stages of 0.25 um, at
about 88 ps a stage at ss_hot, still brought it down to 167 ps at tap 3.

The cause is the edge rate. In a chain of equal stages every node ramps
about twice as long as the stage delay, so a node carrying a pulse of less
than three stage delays never reaches the rail, and the loss grows from
stage to stage. The tap inverter load on one node a step made that node the
slowest and the first to lose width.

The line now takes its taps from the chain itself through a short-channel
drive stage, which restores a sharp edge once a step, and uses nine slow
stages of 0.255 um around it. The PMOS of the slow stage was trimmed
until a 1.0 ns pulse kept its width at tt. The 0.3 ns pulse now leaves tap 3
at ss_hot 28 ps or less off its input width (signoff sim interp at ss_hot,
wide_ss_hot, schematic).

A step of seven slow stages of 0.3 um and one drive stage, which would
bring the block to 104 transistors, was run the same way. It gave 556 ps
at tt and 770 ps at ss_hot, below the centre of the window, and the 0.3 ns
pulse still fell to 221 ps at tap 3 at ss_hot, so the step stays at ten
stages.
