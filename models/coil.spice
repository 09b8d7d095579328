* ----------------------------------------------------------------------
* coil.spice  Centre-tapped tank coil, pi model
* ----------------------------------------------------------------------
* The kit has no inductor model, so the coil is plain R, L and C. The
* corner sets coil_q, and the series resistance gives that Q at 6.4 GHz.

.subckt coil tank_p tank_n ct vss
.param lhalf  = 0.5n
.param rhalf  = {2*3.14159265*6.4e9*lhalf/coil_q}

* windings
l_p     tank_p  mid_p   {lhalf}
r_p     mid_p   ct      {rhalf}
l_n     tank_n  mid_n   {lhalf}
r_n     mid_n   ct      {rhalf}

* interwinding
c_pn    tank_p  tank_n  8f

* substrate at each end
c_sub_p tank_p  sub_p   40f
r_sub_p sub_p   vss     10
c_sub_n tank_n  sub_n   40f
r_sub_n sub_n   vss     10
.ends coil
