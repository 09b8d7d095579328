Pump replica servo range
========================

The first replica servo drove the PMOS tail gates (vgp) from a two-pair
amplifier with wide input devices. Up/down match failed at the ends of the
control range: 2.1% at vdd - 0.3 V at ss_hot and 2.8% at 0.3 V at ff_cold.

The amplifier output can only swing between about vctrl - Vgs of the NMOS
pair and vctrl + Vsg of the PMOS pair. Wide pairs in weak inversion have
small gate voltages, so that window was narrower than the spread of vgp
(0.5 to 0.77 V over corners). The amplifier lost its gain near the window
edge and the replica node settled up to 55 mV away from vctrl, where the
tails are steep in the knee.

The pairs are now narrow (w = 2 um and 4 um) and run in strong inversion,
which widens the output window, and the PMOS tails are w = 5 um so vgp
stays inside it. Worst match is now 1.7% at 0.3 V at ff_cold. An NMOS
level shift between the amplifier and a PMOS diode was also tried. It
rested at a fixed gate voltage that could not follow both ends of the
range at every corner, and with 2.4 pF it oscillated. The servo is
compensated by 17 pF from vgp to vdd.
