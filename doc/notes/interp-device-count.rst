interp: device count in the loop deck
=====================================

The interpolator holds 306 devices, which makes it the largest block in the
settling deck of the loop. Each delay line spends 152 of them on 19 starved
stages, 30 restoring inverters and four tap buffers. A line of bare starved
inverters was tried in its place, at 150 devices for the whole block. Each
stage was one 20 uA unit from nbias and pbias, five stages made a tap step,
and every tap stage ran three units because its node also carries a tap
driver. It passed 0.5 and 1.0 ns pulses, but every 0.3 ns pulse was lost
before the last tap, even at tt. At ss_hot the 0.47 ns pulse pair was lost as
well.

The loss comes from the slow ramp between bare starved stages. Both
switches of a stage carry the full unit current over most of its input ramp,
so the output only moves once the input is near the far rail, and a pulse
that spans only a few stage delays loses width at every stage. The loss
stayed small at tt only with minimum switches (0.3 and 0.15 um wide), where a
stage is about 70 ps, and even that line lost the 0.3 ns pulse at ss_hot. A
625 ps tap step then needs about nine stages, which brings the block back to
about 250 devices. The committed line is kept. A lighter line will need sharp
edges into every starved stage at a lower cost than two inverters a stage.

The testbench now loads every tap with a kit NAND2 input and 20 fF, and ends
with a 0.47 ns pulse on UP and DN together. It also reports the worst UP less
DN width change at a tap for that pair and the slowest delay between
neighbouring nodes of the UP line. That delay is one unit (a starved stage and
two inverters) in the committed line, and the starved stage alone is about
60 ps at ss_hot.

The figures below are in ps. Runs are kept under build/signoff.

============  ========  ============  ==========  ===========  ==========  =======================
Line          Corner    Width error   Tap step    UP-DN skew   Slowest     Run
============  ========  ============  ==========  ===========  ==========  =======================
committed     tt        3.8           585 to 587  0            116         h2b_tt.sim.interp
committed     ss_hot    8.8           825 to 827  0            163         h2b_ss_hot.sim.interp
committed     ff_cold   1.3           421 to 422  0            84          h2b_ff_cold.sim.interp
committed     tt, 3 MC  13.6 to 27.6  579 to 599  5.4 to 28.0  119 to 122  h2b_mc.sim.interp
bare starved  tt        312           512 to 547  0            123         h2b_light_tt.sim.interp
bare starved  ss_hot    477           671 to 709  0            159         h2b_light.sim.interp
============  ========  ============  ==========  ===========  ==========  =======================
