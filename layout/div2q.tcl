# ----------------------------------------------------------------------
# div2q.tcl  Layout of the quadrature CML divide-by-2
# ----------------------------------------------------------------------
# LAYOUT_OUT=build/layout magic -dnull -noconsole -rcfile <kit magicrc> layout/div2q.tcl

set out $env(LAYOUT_OUT)
file mkdir $out
cd $out
load div2q -silent
snap internal

# ----------------------------------------------------------------------
# Drawing helpers, in um
# ----------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
  paint $layer
}

proc hwire {layer x1 x2 y {w 0.4}} {
  rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
  rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2
}

# stacked vias from metal level lo up to hi, centred on x y
proc via {lo hi x y {s 0.3}} {
  for {set k $lo} {$k < $hi} {incr k} {
    set size [expr {$k == 5 ? max($s, 0.62) : $s}]
    set h [expr {$size / 2}]
    foreach m [list $k [expr {$k + 1}]] {
      set e [expr {$m == 6 ? max($h + 0.1, 0.82) : $h + 0.05}]
      rect metal$m [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
    rect via$k [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  }
}

proc pin {name layer x y} {
  box $x $y $x $y
  label $name c $layer
  port make
}

# a kit device, its bounding box centred on cx cy
proc device {generator name cx cy args} {
  box 0 0 0 0
  magic::gencell sg13g2::$generator $name {*}$args
  select cell $name
  lassign [box values] x1 y1 x2 y2
  move to [expr {$cx - ($x2 - $x1) / 2}] [expr {$cy - ($y2 - $y1) / 2}]
  select clear
}

# via1 on a source or drain strip of a kit device, under a metal2 bus
proc strip_via {x y {h 0.15}} {
  rect via1 [expr {$x - 0.1}] [expr {$y - $h}] [expr {$x + 0.1}] [expr {$y + $h}]
}

# gate contact up to a metal3 row: the kit device is drawn without gate
# vias, and its small gate pads are grown here so that each meets the
# metal1 and metal2 area rules
proc gate_via {x edge dir} {
  set y1 [expr {$edge + $dir * 0.18}]
  set y2 [expr {$edge + $dir * 0.74}]
  rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
  set y [expr {$edge + $dir * 0.35}]
  rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  set y [expr {$edge + $dir * 0.54}]
  rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# substrate or well taps on both sides of a device, offset from its centre
proc taps {type cx cy w offset} {
  lassign [expr {$type eq "sg13_lv_nmos" ? {psd psc} : {nsd nsc}}] diffusion contact
  set y1 [expr {$cy - $w / 2.0}]
  set y2 [expr {$cy + $w / 2.0}]
  if {$type ne "sg13_lv_nmos"} {
    rect nwell [expr {$cx - $offset - 1.0}] [expr {$y1 - 1.2}] [expr {$cx + $offset + 1.0}] [expr {$y2 + 1.2}]
  }
  foreach side {-1 1} {
    set x [expr {$cx + $side * $offset}]
    rect $diffusion [expr {$x - 0.22}] [expr {$y1 - 0.07}] [expr {$x + 0.22}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
    rect $contact [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
  }
}

# ----------------------------------------------------------------------
# Interdigitated pair with a common source
# ----------------------------------------------------------------------
# Even strips are the shared source and each group of two fingers drains
# into the odd strip between them. Pattern letters give each group's
# device, so "ABBA" is common-centroid. A gates join along the top row of
# gate contacts and B gates along the bottom row. The strips carry metal1
# only, because full-height metal2 on them doubles the drain to source
# coupling. The buses that join them run across on metal2, one for each
# {net y-offset} entry of the list.
proc pair {name cx cy w l pattern source drain_a drain_b gate_a gate_b buses {type sg13_lv_nmos} {bus 0.4}} {
  set groups [string length $pattern]
  set nf     [expr {2 * $groups}]
  set pitch  [expr {$l + 0.38}]
  device $type $name $cx $cy w $w l $l nf $nf guard 0 viagate 0 viasrc 0 viadrn 0
  set left  [expr {$cx - $nf / 2.0 * $pitch - 0.3}]
  set right [expr {$cx + $nf / 2.0 * $pitch + 0.3}]

  taps $type $cx $cy $w [expr {$nf / 2.0 * $pitch + 0.68}]

  # buses across the strips
  set at [dict create]
  foreach {net dy} $buses {
    hwire metal2 $left $right [expr {$cy + $dy}] $bus
    dict set at $net [expr {$cy + $dy}]
  }

  # source strips
  for {set k 0} {$k <= $nf} {incr k 2} {
    strip_via [expr {$cx + ($k - $nf / 2.0) * $pitch}] [dict get $at $source] [expr {$bus / 2 - 0.05}]
  }

  # drains by group, gate contacts of the group's two fingers
  set h [expr {$w / 2.0}]
  for {set g 0} {$g < $groups} {incr g} {
    set x [expr {$cx + (2 * $g + 1 - $nf / 2.0) * $pitch}]
    set device [string index $pattern $g]
    strip_via $x [dict get $at [expr {$device eq "A" ? $drain_a : $drain_b}]] [expr {$bus / 2 - 0.05}]
    foreach f [list [expr {2 * $g}] [expr {2 * $g + 1}]] {
      set xg [expr {$cx + ($f + 0.5 - $nf / 2.0) * $pitch}]
      foreach dir {1 -1} {
        rect metal1 [expr {$xg - 0.13}] [expr {$cy + $dir * ($h + 0.11)}] \
                    [expr {$xg + 0.13}] [expr {$cy + $dir * ($h + 0.55)}]
      }
      gate_via $xg [expr {$device eq "A" ? $cy + $h : $cy - $h}] [expr {$device eq "A" ? 1 : -1}]
    }
  }

  # gate rows
  set top    [expr {$cy + $h + 0.54}]
  set bottom [expr {$cy - $h - 0.54}]
  hwire metal3 $left $right $top 0.3
  if {[string first B $pattern] >= 0} {
    hwire metal3 $left $right $bottom 0.3
  }
  return [list $left $right $top $bottom]
}

# a via stack from a tap strip beside a device (metal1) up to level hi
proc tap_stack {cx nf l side y hi} {
  set x [expr {$cx + $side * ($nf / 2.0 * (($l) + 0.38) + 0.68)}]
  rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
  via 1 $hi $x $y
  return $x
}

# ----------------------------------------------------------------------
# Latches, I on the left and Q mirrored on the right
# ----------------------------------------------------------------------
# side -1 is the I latch and +1 the Q latch. Each latch stands on its tail
# (20 fingers of 12.5 um), with the clock pair (16 of 10 um) above it,
# the data pair (8 of 11 um) towards the middle and the hold pair (8 of
# 7.5 um) outside, and its two loads on top.
set yT -14.0
set yC  0.0
set yD 13.55
set yH 12.05
set yR 25.55

# metal2 from a kit resistor's terminal outwards, and a via up to metal3
# beyond the terminal's own via1
proc terminal {x y dir {reach 0.85} {hi 3}} {
  rect metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $dir * ($reach + 0.35)}]
  via 2 $hi $x [expr {$y + $dir * $reach}]
  return [expr {$y + $dir * $reach}]
}

proc latch {side clk_a clk_b tail tail_d tail_h out_p out_n in_p in_n} {
  global yT yC yD yH yR
  set s $side
  set xC [expr {11.0 * $s}]
  set xD [expr {7.4 * $s}]
  set xH [expr {15.8 * $s}]
  set tag [expr {$s < 0 ? "i" : "q"}]

  # tail, its taps on the vss bus. The schematic's 16 fingers of 15.625 um
  # are drawn as 20 of 12.5 um, because the generator rounds 15.625 um to
  # 15.63 um and the gate pads grown here would then sit 5 nm off its own.
  pair tail_$tag $xC $yT 12.5 0.13 AAAAAAAAAA vss $tail - vbn - \
      [list $tail 4.0 vss -4.0]
  foreach end {-1 1} {
    tap_stack $xC 20 0.13 $end [expr {$yT - 4.0}] 2
  }
  hwire metal2 [expr {16.78 * $s}] [expr {5.22 * $s}] [expr {$yT - 4.0}]
  hwire metal2 [expr {16.78 * $s}] [expr {22.4 * $s}] [expr {$yT - 4.0}]

  # clock pair: A is the data tail, B the hold tail
  pair ck_$tag $xC $yC 10 0.15 ABBAABBA $tail $tail_d $tail_h $clk_a $clk_b \
      [list $tail_d 3.0 $tail 0 $tail_h -3.0]

  # tail drain up to the clock pair's sources, beside the centre strip
  set x [expr {$xC + 0.26 * $s}]
  via 2 4 $x [expr {$yT + 4.0}]
  via 2 4 $x $yC
  vwire metal4 $x [expr {$yT + 4.0}] $yC 0.6

  # data pair: A drives out_n from in_n, B drives out_p from in_p
  pair data_$tag $xD $yD 11 0.15 ABBA $tail_d $out_n $out_p $in_n $in_p \
      [list $out_n 3.7 $tail_d 0 $out_p -3.7]

  # hold pair: A drives out_n from out_p, B drives out_p from out_n
  pair hold_$tag $xH $yH 7.5 0.15 ABBA $tail_h $out_n $out_p $out_p $out_n \
      [list $out_n 2.2 $tail_h 0 $out_p -2.2]

  # clock pair drains up to the data and hold sources
  set x [expr {8.0 * $s}]
  via 2 4 $x [expr {$yC + 3.0}]
  via 2 4 $x $yD
  vwire metal4 $x [expr {$yC + 3.0}] $yD 0.3
  set x [expr {14.2 * $s}]
  via 2 4 $x [expr {$yC - 3.0}]
  via 2 4 $x $yH
  vwire metal4 $x [expr {$yC - 3.0}] $yH 0.3

  # output trunks between the data and hold pairs: out_p outer, out_n inner,
  # 1.4 um apart to keep their coupling down
  set xp [expr {12.0 * $s}]
  set xn [expr {10.6 * $s}]
  set ytop [expr {$yR + 7.0}]
  vwire metal4 $xp [expr {$yC + 7.2}] $ytop 0.3
  vwire metal4 $xn [expr {$yC + 7.2}] $ytop 0.3

  # data and hold drains to the trunks; out_p buses share one line
  hwire metal2 [expr {9.7 * $s}] [expr {13.6 * $s}] [expr {$yD - 3.7}]
  via 2 4 $xp [expr {$yD - 3.7}]
  hwire metal2 [expr {9.7 * $s}] [expr {10.8 * $s}] [expr {$yD + 3.7}]
  via 2 4 $xn [expr {$yD + 3.7}]
  hwire metal2 [expr {13.6 * $s}] [expr {10.4 * $s}] [expr {$yH + 2.2}]
  via 2 4 $xn [expr {$yH + 2.2}]

  # hold gates: out_p on the top row, out_n on the bottom row
  set top    [expr {$yH + 3.75 + 0.54}]
  set bottom [expr {$yH - 3.75 - 0.54}]
  hwire metal3 [expr {13.6 * $s}] [expr {11.8 * $s}] $top 0.3
  via 3 4 $xp $top
  hwire metal3 [expr {13.6 * $s}] [expr {10.4 * $s}] $bottom 0.3
  via 3 4 $xn $bottom

  # loads: out_p outer, out_n inner, vdd at the top terminals
  set xRp [expr {16.6 * $s}]
  set xRn [expr {6.2 * $s}]
  device rppd load_p_$tag $xRp $yR w 8 l 6.2 bar 0
  device rppd load_n_$tag $xRn $yR w 8 l 6.2 bar 0
  set yl [expr {$yR - 3.38}]
  set yt [expr {$yR + 3.38}]
  foreach {x trunk reach} [list [expr {13.0 * $s}] $xp 0.85 [expr {9.5 * $s}] $xn 1.5] {
    set y [terminal $x $yl -1 $reach]
    hwire metal3 $x $trunk $y
    via 3 4 $trunk $y
  }
  foreach x [list $xRp $xRn] {
    rect metal2 [expr {$x - 3.9}] $yt [expr {$x + 3.9}] [expr {$yt + 1.2}]
  }
  pin $out_p metal4 $xp [expr {$ytop - 0.2}]
  pin $out_n metal4 $xn [expr {$ytop - 0.2}]
}

latch -1 ck_p ck_n tm sm hm i_p i_n q_p q_n
latch  1 ck_n ck_p ts ss hs q_p q_n i_n i_p

# Cross-coupling on metal5: each data pair's gates from the other latch's
# trunks. The metal5 heights are picked so that every link, metal5 run plus
# metal4 drop, is 19.6 um long, which loads the four outputs alike.
set data_top    [expr {$yD + 5.5 + 0.54}]
set data_bottom [expr {$yD - 5.5 - 0.54}]
foreach {trunk x row} [list  10.6 -5.0 $data_top  -12.0 5.0 $data_top \
                             12.0 -5.6 $data_bottom -10.6 5.6 $data_bottom] {
  set run [expr {abs($trunk - $x)}]
  set y [expr {$row == $data_top ? $row - (19.6 - $run) : $row + (19.6 - $run)}]
  via 4 5 $trunk $y
  hwire metal5 $trunk $x $y
  via 4 5 $x $y
  vwire metal4 $x $y $row 0.4
  via 3 4 $x $row
}

# supply rail over the load tops
set yvdd [expr {$yR + 4.4}]
hwire metal2 -23.8 23.8 $yvdd 0.6
pin vdd metal2 0 $yvdd

# tail gates and sources joined across the middle
set tail_row [expr {$yT + 6.25 + 0.54}]
hwire metal3 -5.7 5.7 $tail_row 0.3
hwire metal2 -5.3 5.3 [expr {$yT - 4.0}]

# ----------------------------------------------------------------------
# Clock input: coupling caps and gate bias resistors
# ----------------------------------------------------------------------
# The tank drives the top plates and the clock gates hang on the bottom
# plates. ck_p rises on the left to the I clock pair's top row and crosses
# to the Q pair's bottom row; ck_n is its mirror image. The two crossings
# sit 0.84 um above and below the bottom rows, so both drops are alike.
set yK -37.0
device cap_cmim cap_ck_p -11.0 $yK w 20 l 20
device cap_cmim cap_ck_n  11.0 $yK w 20 l 20
foreach {net x} {tank_p -11.0 tank_n 11.0} {
  rect metal6 [expr {$x - 2.0}] [expr {$yK - 2.0}] [expr {$x + 2.0}] [expr {$yK + 2.0}]
  pin $net metal6 $x $yK
}

set ck_top    [expr {$yC + 5.0 + 0.54}]
set ck_bottom [expr {$yC - 5.0 - 0.54}]
set yplate    [expr {$yK + 11.1}]
foreach {side cross riser} [list -1 [expr {$ck_bottom + 0.84}] 16.6 1 [expr {$ck_bottom - 0.84}] -16.6] {
  set x [expr {15.8 * $side}]
  rect metal5 [expr {$x - 0.3}] [expr {$yplate - 1.6}] [expr {$x + 0.3}] [expr {$yplate + 0.4}]
  via 4 5 $x $yplate
  vwire metal4 $x $yplate $ck_top 0.3
  hwire metal3 [expr {15.2 * $side}] [expr {16.0 * $side}] $ck_top 0.3
  via 3 4 $x $ck_top

  # crossing to the other latch's bottom row
  via 4 5 $x $cross
  hwire metal5 $x $riser $cross
  via 4 5 $riser $cross
  vwire metal4 $riser $cross $ck_bottom 0.4
  set end [expr {$riser + ($riser > 0 ? 0.2 : -0.2)}]
  hwire metal3 [expr {$riser > 0 ? 15.2 : -15.2}] $end $ck_bottom 0.3
  via 3 4 $riser $ck_bottom
}

# gate bias resistors from vb to each clock line
set yB -17.0
foreach side {-1 1} {
  set x [expr {18.7 * $side}]
  device rppd bias_r_[expr {$side < 0 ? "p" : "n"}] $x $yB w 0.5 l 19 bar 0
  set y [terminal $x [expr {$yB + 9.78}] 1]
  hwire metal3 $x [expr {15.8 * $side}] $y
  via 3 4 [expr {15.8 * $side}] $y
  set yvb [terminal $x [expr {$yB - 9.78}] -1]
}
hwire metal3 -18.7 23.7 $yvb

# ----------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------
# nbias sets pd, which the copies turn into vbn on the tail reference and
# into vb on the clock replica above vr.
set yN -51.5
set yP -59.0
set yS -67.0
pair bias_n   -12.0 $yN 2   0.5  A vss pd  - nbias - {pd 0.45 vss -0.5}
pair bias_tn   -4.0 $yN 2.06 0.13 A vss vbn - vbn   - {vbn 0.5 vss -0.5}
pair bias_ck    4.0 $yN 3   0.15 A vr  vb  - vb    - {vb 0.6 vr -0.6}
pair bias_pd   -8.0 $yP 4   0.5  A vdd pd  - pd    - {pd 0.8 vdd -0.8} sg13_lv_pmos
pair bias_pn    0.0 $yP 4   0.5  A vdd vbn - pd    - {vbn 0.8 vdd -0.8} sg13_lv_pmos
pair bias_pb    8.0 $yP 4   0.5  A vdd vb  - pd    - {vb 0.8 vdd -0.8} sg13_lv_pmos

# vr: one 1 um finger, source to its tap on metal1, drain to the vr bus,
# gate to vdd
set xR 12.0
device sg13_lv_nmos bias_r $xR $yN w 1 l 1 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0
taps sg13_lv_nmos $xR $yN 1 1.37
rect metal1 [expr {$xR - 1.37}] [expr {$yN - 0.1}] [expr {$xR - 0.69}] [expr {$yN + 0.1}]
rect via1 [expr {$xR + 0.59}] [expr {$yN - 0.1}] [expr {$xR + 0.79}] [expr {$yN + 0.1}]
rect metal2 [expr {$xR + 0.54}] [expr {$yN - 0.8}] [expr {$xR + 0.84}] [expr {$yN + 0.15}]
hwire metal2 4.6 [expr {$xR + 0.84}] [expr {$yN - 0.6}]
foreach dir {1 -1} {
  rect metal1 [expr {$xR - 0.13}] [expr {$yN + $dir * 0.61}] [expr {$xR + 0.13}] [expr {$yN + $dir * 1.05}]
}
gate_via $xR [expr {$yN + 0.5}] 1
hwire metal3 [expr {$xR - 0.3}] [expr {$xR + 0.3}] [expr {$yN + 1.04}] 0.3
via 3 4 [expr {$xR + 0.3}] [expr {$yN + 1.04}]

# diodes: each drain bus up to its own gate row
foreach {x bus row} [list -3.8 [expr {$yN + 0.5}] [expr {$yN + 1.54}] \
                           4.2 [expr {$yN + 0.6}] [expr {$yN + 2.04}] \
                          -7.7 [expr {$yP + 0.8}] [expr {$yP + 2.54}]] {
  via 2 3 $x $bus
  vwire metal3 $x $bus $row 0.3
}

# pd: mirror drain down to the pmos gate row
set pd_row [expr {$yP + 2.54}]
hwire metal3 -11.9 9.0 $pd_row 0.3
via 2 4 -11.7 [expr {$yN + 0.45}]
via 3 4 -11.7 $pd_row
vwire metal4 -11.7 [expr {$yN + 0.45}] $pd_row 0.3

# vbn: tails, reference diode, pmos copy and its cap
device cap_cmim cap_vbn -20.0 -60.0 w 10 l 10
rect metal6 -20.0 -61.0 -12.5 -59.0
via 4 6 -12.5 -60.0 0.62
hwire metal4 -12.5 0.0 -60.0
vwire metal4 0.0 $tail_row -60.0
via 3 4 0.0 $tail_row
hwire metal3 -3.8 0.2 [expr {$yN + 1.54}] 0.3
via 3 4 0.0 [expr {$yN + 1.54}]
via 2 4 0.3 [expr {$yP + 0.8}]

# vb: resistor line, clock replica, pmos copy and its cap
device cap_cmim cap_vb 20.0 -60.0 w 10 l 10
rect metal6 12.5 -61.0 20.0 -59.0
via 4 6 13.3 -60.0 0.62
vwire metal4 13.3 -60.0 [expr {$yP + 0.8}] 0.3
via 3 4 13.3 [expr {$yP + 0.8}]
via 2 3 8.3 [expr {$yP + 0.8}]
hwire metal3 8.3 23.7 [expr {$yP + 0.8}]
hwire metal3 4.2 23.7 [expr {$yN + 2.04}]
vwire metal4 23.5 $yvb [expr {$yP + 0.8}]
foreach y [list $yvb [expr {$yN + 2.04}] [expr {$yP + 0.8}]] { via 3 4 23.5 $y }

# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------
# vss runs along the bottom and up both sides to the tails; vdd comes down
# the left side from the rail over the loads to the pmos row.
hwire metal3 -24.0 24.0 $yS
pin vss metal3 0 $yS
foreach x {-22.4 22.4} {
  via 2 4 $x [expr {$yT - 4.0}]
  vwire metal4 $x [expr {$yT - 4.0}] $yS
  via 3 4 $x $yS
}
foreach x {-20.0 20.0} {
  rect metal5 [expr {$x - 0.4}] [expr {$yS - 0.4}] [expr {$x + 0.4}] -64.5
  via 3 5 $x $yS
}

# bias nmos sources and taps
hwire metal2 -13.56 -4.0 [expr {$yN - 0.5}]
set x [tap_stack -12.0 2 0.5 -1 [expr {$yN - 0.5}] 4]
vwire metal4 $x [expr {$yN - 0.5}] $yS
via 3 4 $x $yS
set x [tap_stack $xR 1 1.0 -1 [expr {$yN + 0.2}] 4]
vwire metal4 $x [expr {$yN + 0.2}] $yS
via 3 4 $x $yS

# vdd: pmos sources and well taps, the vr gate
hwire metal2 -23.8 12.5 [expr {$yP - 0.8}]
foreach cx {-8.0 0.0 8.0} {
  foreach side {-1 1} { tap_stack $cx 2 0.5 $side [expr {$yP - 0.8}] 2 }
}
via 2 4 -23.5 [expr {$yP - 0.8}]
via 2 4 -23.5 $yvdd
vwire metal4 -23.5 [expr {$yP - 0.8}] $yvdd
via 2 4 12.3 [expr {$yP - 0.8}]
vwire metal4 12.3 [expr {$yP - 0.8}] [expr {$yN + 1.04}] 0.3

# nbias
pin nbias metal3 -12.0 [expr {$yN + 1.54}]

# ----------------------------------------------------------------------
# Check and write
# ----------------------------------------------------------------------
select top cell
drc catchup
drc check
puts "div2q: [drc list count total] Magic DRC errors, for information; the kit's deck signs off"
writeall force
gds write div2q.gds
quit -noprompt
