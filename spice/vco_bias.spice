* ----------------------------------------------------------------------
* vco_bias.spice  Filtered tail bias of the VCO
* ----------------------------------------------------------------------
* The tail gate draws no current, so the filter passes nbias at DC and
* takes its noise out above about 160 kHz, well inside the loop bandwidth.
.subckt vco_bias vss nbias nbias_vco

XRF   nbias  nbias_vco vss  rppd w=0.5u l=195u b=0      $ 100 kohm
XCF   nbias_vco vss   cap_cmim w=81.6u l=81.6u          $ 10 pF, corner at 160 kHz
.ends vco_bias
