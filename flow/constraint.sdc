# ----------------------------------------------------------------------
# constraint.sdc  Clocks, crossings and ports of kaiden_ctrl
# ----------------------------------------------------------------------
current_design kaiden_ctrl

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
create_clock -name clk     -period 10.0 [get_ports clk]
create_clock -name ref_clk -period 2.5  [get_ports ref_clk]
create_clock -name pclk    -period 10.0 [get_ports pclk]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Before the tree is built the clocks stay ideal, and the flow's hook sets
# clock_tree_built before it reads this file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# The APB domain meets the other two only through two-flop synchronisers
# and word synchronisers that pass a word after two equal samples.
set_clock_groups -asynchronous -name apb_crossings -group {pclk} -group {clk ref_clk}

# The watchdog's fail, a pclk flop, asserts the clk domain's reset through
# its synchroniser. The release comes from rst_n alone, so the pclk to clk
# reset path needs no recovery check, and the group above removes it.

# The Gray count crosses from ref_clk into clk. Its bits must arrive within
# one reference period of each other, so the crossing keeps a bound of one
# period with the clock latency left out, and has no hold check.
set_max_delay 2.5 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set clk_outputs [get_ports {band[*] pump_en park sel0 lor lock}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# APB, against pclk
set_input_delay  -clock pclk -max 3.0 $apb_inputs
set_input_delay  -clock pclk -min 0.5 $apb_inputs
set_output_delay -clock pclk -max 3.0 $apb_outputs
set_output_delay -clock pclk -min 0.0 $apb_outputs

# Analog controls, against the clock that launches them. fail, trim and
# amp each come from clk flops and pclk flops.
set_output_delay -clock clk  -max 2.0 $clk_outputs
set_output_delay -clock clk  -min 0.0 $clk_outputs
set_output_delay -clock pclk -max 2.0 [get_ports sel1]
set_output_delay -clock pclk -min 0.0 [get_ports sel1]
foreach clock {clk pclk} {
  set_output_delay -clock $clock -max 2.0 -add_delay [get_ports {fail trim[*] amp[*]}]
  set_output_delay -clock $clock -min 0.0 -add_delay [get_ports {fail trim[*] amp[*]}]
}

# rst_n reaches only the reset synchronisers, the window flags, swing_high
# and dll_locked only the first flops of their synchronisers (dll_locked
# one in clk and one in pclk). All five are asynchronous, so the zero input
# delays only start the paths, which keep a 2 ns bound from the pin and
# no hold check.
set_input_delay -clock clk 0.0 [get_ports {vwin_low vwin_high swing_high}]
foreach clock {clk pclk} {
  set_input_delay -clock $clock 0.0 -add_delay [get_ports dll_locked]
}
foreach clock {clk ref_clk pclk} {
  set_input_delay -clock $clock 0.0 -add_delay [get_ports rst_n]
}
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {rst_n vwin_low vwin_high swing_high dll_locked}]
set_false_path -hold -from [get_ports {rst_n vwin_low vwin_high swing_high dll_locked}]
