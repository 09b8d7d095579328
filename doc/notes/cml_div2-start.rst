cml_div2: metastable start in simulation
========================================

In the first divider bench the feedback cml_div2 gave equal outputs
(about 0.92 V on both sides) and no division, although its clock arrived
with full swing. The latch pair is exactly symmetric, so the operating
point is its metastable point and a noiseless transient never leaves it.

Every bench that instantiates a CML divider starts it from a small
offset with .ic on the slave outputs (1.1 V and 0.8 V). Silicon leaves
this point on device noise and offset.
