* ----------------------------------------------------------------------
* refbuf.spice  Reference squaring buffer, two inverters
* ----------------------------------------------------------------------

.subckt refbuf vdd vss ref ref_buf

* input stage, small to keep the edge at ref fast
XMN1  mid     ref  vss  vss  sg13_lv_nmos w=3u l=0.13u ng=2   ; about 15 fF on ref, small beside the 100 fF source
XMP1  mid     ref  vdd  vdd  sg13_lv_pmos w=7u l=0.13u ng=4   ; 2.3 x NMOS for equal edges

* output stage, fanout about 4 into 90 fF of clocks and wire
XMN2  ref_buf mid  vss  vss  sg13_lv_nmos w=12u l=0.13u ng=6
XMP2  ref_buf mid  vdd  vdd  sg13_lv_pmos w=27u l=0.13u ng=12

* wire estimate
CW1   mid     vss  2f

.ends refbuf
