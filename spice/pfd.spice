* ----------------------------------------------------------------------
* pfd.spice  Tri-state phase-frequency detector with delayed reset
* ----------------------------------------------------------------------

.subckt pfd vdd vss ref fb up dn

* state flip-flops
XTIE  one       vdd  vss                       sg13g2_tiehi
XFFU  upq  upqn ref  one  reset_b  vdd vss     sg13g2_dfrbp_1
XFFD  dnq  dnqn fb   one  reset_b  vdd vss     sg13g2_dfrbp_1

* reset path
* Two buffers add about 150 ps after the NAND, so both outputs overlap for
* longer than the pump switches need to turn on at ss_hot and no dead zone
* is left. The flip-flop takes another 270 ps from reset to Q at tt, so
* the overlap at the outputs is about 470 ps.
XAND  both      upq  dnq  vdd vss              sg13g2_nand2_1
XDLY1 both_d1   both      vdd vss              sg13g2_buf_1
XDLY2 reset_b   both_d1   vdd vss              sg13g2_buf_1

* output drivers
XBUFU up        upq       vdd vss              sg13g2_buf_2
XBUFD dn        dnq       vdd vss              sg13g2_buf_2

* wire estimates
CW1   upq       vss  3f
CW2   dnq       vss  3f
CW3   reset_b   vss  4f

.ends pfd
