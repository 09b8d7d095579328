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
# side -1 is the I latch and +1 the Q latch. Each latch is its clock pair
# (16 fingers of 6 um), with the data pair (8 of 11 um) towards the middle
# and the hold pair (8 of 8 um) outside, and its two loads above.
set yC 0.0
set yD 11.55
set yH 10.05
set yR 24.05

# metal2 from a kit resistor's terminal outwards, and a via up to metal3
# beyond the terminal's own via1
proc terminal {x y dir {reach 0.85} {hi 3}} {
  rect metal2 [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + $dir * ($reach + 0.35)}]
  via 2 $hi $x [expr {$y + $dir * $reach}]
  return [expr {$y + $dir * $reach}]
}

proc latch {side clk_a clk_b tail_d tail_h out_p out_n in_p in_n} {
  global yC yD yH yR
  set s $side
  set xC [expr {11.0 * $s}]
  set xD [expr {7.4 * $s}]
  set xH [expr {15.8 * $s}]
  set tag [expr {$s < 0 ? "i" : "q"}]

  # clock pair: A is the data tail, B the hold tail
  pair ck_$tag $xC $yC 6 0.13 ABBAABBA vss $tail_d $tail_h $clk_a $clk_b \
      [list $tail_d 1.6 vss 0 $tail_h -1.6]
  foreach end {-1 1} {
    set x [tap_stack $xC 16 0.13 $end $yC 3]
    hwire metal2 [expr {$xC + $end * 4.3}] $x $yC
  }

  # data pair: A drives out_n from in_n, B drives out_p from in_p
  pair data_$tag $xD $yD 11 0.2 ABBA $tail_d $out_n $out_p $in_n $in_p \
      [list $out_n 3.7 $tail_d 0 $out_p -3.7]

  # hold pair: A drives out_n from out_p, B drives out_p from out_n
  pair hold_$tag $xH $yH 8 0.2 ABBA $tail_h $out_n $out_p $out_p $out_n \
      [list $out_n 2.2 $tail_h 0 $out_p -2.2]

  # tails up to the data and hold sources
  set x [expr {8.0 * $s}]
  via 2 4 $x [expr {$yC + 1.6}]
  via 2 4 $x $yD
  vwire metal4 $x [expr {$yC + 1.6}] $yD 0.3
  set x [expr {14.2 * $s}]
  via 2 4 $x [expr {$yC - 1.6}]
  via 2 4 $x $yH
  vwire metal4 $x [expr {$yC - 1.6}] $yH 0.3

  # output trunks between the data and hold pairs: out_p outer, out_n inner,
  # 1.4 um apart to keep their coupling down
  set xp [expr {12.0 * $s}]
  set xn [expr {10.6 * $s}]
  vwire metal4 $xp 5.2 31.0 0.3
  vwire metal4 $xn 5.2 31.0 0.3
  # data and hold drains to the trunks; out_p buses share one line
  hwire metal2 [expr {9.7 * $s}] [expr {13.3 * $s}] [expr {$yD - 3.7}]
  via 2 4 $xp [expr {$yD - 3.7}]
  hwire metal2 [expr {9.7 * $s}] [expr {10.8 * $s}] [expr {$yD + 3.7}]
  via 2 4 $xn [expr {$yD + 3.7}]
  hwire metal2 [expr {13.3 * $s}] [expr {10.4 * $s}] [expr {$yH + 2.2}]
  via 2 4 $xn [expr {$yH + 2.2}]
  # hold gates: out_p on the top row, out_n on the bottom row
  set top    [expr {$yH + 4.54}]
  set bottom [expr {$yH - 4.54}]
  hwire metal3 [expr {13.3 * $s}] [expr {11.8 * $s}] $top 0.3
  via 3 4 $xp $top
  hwire metal3 [expr {13.3 * $s}] [expr {10.4 * $s}] $bottom 0.3
  via 3 4 $xn $bottom

  # loads: out_p outer, out_n inner, vdd at the top terminals
  set xRp [expr {16.6 * $s}]
  set xRn [expr {6.2 * $s}]
  device rppd load_p_$tag $xRp $yR w 8 l 7.2 bar 0
  device rppd load_n_$tag $xRn $yR w 8 l 7.2 bar 0
  set yl [expr {$yR - 3.88}]
  set yt [expr {$yR + 3.88}]
  foreach {x trunk reach} [list [expr {13.0 * $s}] $xp 0.85 [expr {9.5 * $s}] $xn 1.5] {
    set y [terminal $x $yl -1 $reach]
    hwire metal3 $x $trunk $y
    via 3 4 $trunk $y
  }
  foreach x [list $xRp $xRn] {
    rect metal2 [expr {$x - 3.9}] $yt [expr {$x + 3.9}] [expr {$yt + 1.2}]
  }
  pin $out_p metal4 $xp 30.8
  pin $out_n metal4 $xn 30.8
}

latch -1 ck_p ck_n sm hm i_p i_n q_p q_n
latch  1 ck_n ck_p ss hs q_p q_n i_n i_p

# cross-coupling on metal5: each data pair's gates from the other latch's
# trunks, top rows at x = 5.0 and bottom rows at x = 5.6 from the middle
set data_top    [expr {$yD + 5.5 + 0.54}]
set data_bottom [expr {$yD - 5.5 - 0.54}]
foreach {trunk y x row} [list  10.6 16.0 -5.0 $data_top  -12.0 14.59 5.0 $data_top \
                               12.0  7.0 -5.6 $data_bottom -10.6 6.2 5.6 $data_bottom] {
  via 4 5 $trunk $y
  hwire metal5 $trunk $x $y
  via 4 5 $x $y
  vwire metal4 $x $y $row 0.4
  via 3 4 $x $row
}

# supply rail over the load tops
hwire metal2 -21.0 21.0 [expr {$yR + 4.9}] 0.6
pin vdd metal2 0 [expr {$yR + 4.9}]

# ----------------------------------------------------------------------
# Clock input: coupling caps, gate bias resistors and the bias mirror
# ----------------------------------------------------------------------
# The tank drives the top plates and the clock gates hang on the bottom
# plates. ck_p rises on the left to the I clock pair's top row and crosses
# to the Q pair's bottom row; ck_n is its mirror image.
device cap_cmim cap_ck_p -8.5 -14.0 w 14 l 14
device cap_cmim cap_ck_n  8.5 -14.0 w 14 l 14
foreach {net x} {tank_p -8.5 tank_n 8.5} {
  rect metal6 [expr {$x - 2.0}] -16.0 [expr {$x + 2.0}] -12.0
  pin $net metal6 $x -14.0
}

foreach {side cross riser} {-1 -4.7 16.6 1 -3.9 -16.6} {
  set x [expr {15.8 * $side}]
  rect metal5 [expr {$x - 0.3}] -6.5 [expr {$x + 0.3}] -5.5
  via 4 5 $x -5.9
  vwire metal4 $x -5.9 3.54 0.3
  hwire metal3 [expr {15.2 * $side}] [expr {16.0 * $side}] 3.54 0.3
  via 3 4 $x 3.54
  # crossing to the other latch's bottom row
  via 4 5 $x $cross
  hwire metal5 $x $riser $cross
  via 4 5 $riser $cross
  vwire metal4 $riser $cross -3.54 0.4
  set end [expr {$riser + ($riser > 0 ? 0.2 : -0.2)}]
  hwire metal3 [expr {$riser > 0 ? 15.2 : -15.2}] $end -3.54 0.3
  via 3 4 $riser -3.54
}

# gate bias resistors from vb to each clock line
foreach side {-1 1} {
  set x [expr {18.2 * $side}]
  device rppd bias_r_[expr {$side < 0 ? "p" : "n"}] $x -12.4 w 0.5 l 19 bar 0
  set y [terminal $x -2.62 1]
  hwire metal3 $x [expr {15.8 * $side}] $y
  via 3 4 [expr {15.8 * $side}] $y
  terminal $x -22.18 -1
}
hwire metal3 -18.2 18.2 -23.03

# vss across the two clock pairs
hwire metal2 -6.7 6.7 0

# bias mirror: nbias sets pd, which the copy turns into vb on the diode
pair bias_n  -12.0 -29.0 2 0.5  A vss pd - nbias - {pd 0.45 vss -0.45}
pair bias_p  -12.0 -36.0 4 0.5  A vdd pd - pd - {pd 0.8 vdd -0.8} sg13_lv_pmos
pair bias_vp  12.0 -36.0 4 0.5  A vdd vb - pd - {vb 0.8 vdd -0.8} sg13_lv_pmos
pair bias_vb  12.0 -29.0 1 0.13 A vss vb - vb - {vb 0.255 vss -0.255} sg13_lv_nmos 0.3
device cap_cmim cap_vb 0.0 -34.0 w 14 l 14

# pd: mirror drain, diode, and the copy's gate
via 2 4 -11.7 -28.55
via 3 4 -11.7 -33.46
via 2 4 -11.7 -35.2
vwire metal4 -11.7 -35.2 -28.55 0.3
hwire metal3 -12.0 12.0 -33.46 0.3

# vb: copy drain, diode drain and gate, cap top plate, resistor line
via 2 4 12.3 -35.2
via 2 4 12.3 -28.745 0.2
rect metal3 12.15 -29.045 12.45 -28.545
foreach y {-27.96 -23.03} { via 3 4 12.3 $y }
vwire metal4 12.3 -35.2 -23.03 0.3
rect metal6 0 -35.0 10.8 -33.0
via 4 6 10.0 -34.0 0.62
hwire metal4 10.0 12.3 -34.0

# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------
# vss runs along the bottom and up the right side to the clock pairs and
# the dummy; vdd comes down the left side from the rail over the loads.
hwire metal3 -22.5 46.0 -42.5
pin vss metal3 0 -42.5
foreach x {-13.56 13.19 21.56 29.065} { via 3 4 $x -42.5 }
rect metal5 -0.4 -42.9 0.4 -41.0
via 3 5 0.0 -42.5
via 3 4 24.2 -42.5
vwire metal4 24.2 -42.5 45.0
hwire metal3 15.76 24.4 0
via 3 4 24.2 0

hwire metal2 -22.5 32.0 -36.8
via 2 4 -22.5 -36.8
vwire metal4 -22.5 -36.8 [expr {$yR + 4.9}]
hwire metal2 -22.8 39.2 [expr {$yR + 4.9}] 0.6
via 2 4 -22.5 [expr {$yR + 4.9}]

# bias taps and sources to the supplies
foreach {strip x y w} {-12.88 -13.56 -29.45 0.4 12.51 13.19 -29.255 0.3 20.88 21.56 -29.255 0.3 {} 29.065 -29.0 0} {
  tap_stack $x 0 0 0 $y 4
  vwire metal4 $x -42.5 $y 0.4
  if {$strip ne ""} { hwire metal2 $strip $x $y $w }
}
foreach {cx side} {-12.0 -1 -12.0 1 12.0 -1 12.0 1 20.0 -1 20.0 1 30.0 -1 30.0 1} {
  tap_stack $cx 2 0.5 $side -36.8 3
}

# nbias to both mirrors
pin nbias metal3 -12.0 -27.46
foreach {x row} {-12.5 -27.46 20.5 -27.96} {
  via 3 4 $x $row
  vwire metal4 $x $row -25.5
  via 4 5 $x -25.5
}
hwire metal5 -12.5 20.5 -25.5

# ----------------------------------------------------------------------
# Dummy divider clock input on Q
# ----------------------------------------------------------------------
# The clock input of the first cml_div2, which I drives outside the block,
# copied onto Q: coupling caps, gate resistors, clock pairs draining into
# replicas of the conducting data devices, and a bias mirror of its own.
pair dummy_bias_n  20.0 -29.0 1 0.5  A vss dpd - nbias - {dpd 0.255 vss -0.255} sg13_lv_nmos 0.3
pair dummy_bias_p  20.0 -36.0 2 0.5  A vdd dpd - dpd - {dpd 0.45 vdd -0.45} sg13_lv_pmos
pair dummy_bias_vp 30.0 -36.0 2 0.5  A vdd dvb - dpd - {dvb 0.45 vdd -0.45} sg13_lv_pmos

# the dummy's vb diode is a single 1 um finger: source to the left tap on
# metal1, drain up to its own gate row on metal3
device sg13_lv_nmos dummy_bias_vb 30.0 -29.0 w 1 l 0.13 nf 1 guard 0 viagate 0 viasrc 0 viadrn 0
taps sg13_lv_nmos 30.0 -29.0 1 0.935
rect metal1 29.065 -29.1 29.745 -28.9
rect via1 30.155 -29.1 30.355 -28.9
rect metal2 30.105 -29.35 30.405 -28.85
rect via2 30.155 -29.1 30.355 -28.9
vwire metal3 30.255 -29.15 -27.96 0.3
foreach dir {1 -1} {
  rect metal1 29.87 [expr {-29.0 + $dir * 0.61}] 30.13 [expr {-29.0 + $dir * 1.05}]
}
gate_via 30.0 -28.5 1
hwire metal3 29.7 30.5 -27.96 0.3
device cap_cmim cap_dvb 38.5 -34.0 w 10 l 10

via 2 4 20.3 -28.745 0.2
rect metal3 20.15 -29.045 20.45 -28.545
via 3 4 20.3 -34.46
via 2 4 20.3 -35.55
vwire metal4 20.3 -35.55 -28.7 0.3
hwire metal3 20.0 30.0 -34.46 0.3
via 2 4 30.3 -35.55
via 3 4 30.3 -27.96
vwire metal4 30.3 -35.55 -27.96 0.3
rect metal6 31.0 -35.0 38.5 -33.0
via 4 6 31.6 -34.0 0.62
hwire metal4 30.3 31.6 -34.0
rect metal5 38.1 -40.3 38.9 -39.0
via 3 5 38.5 -40.0
vwire metal3 38.5 -42.5 -40.0

# dvb up the right side to the gate resistors
via 4 5 30.3 -27.0
vwire metal4 30.3 -27.96 -27.0 0.3
hwire metal5 30.3 46.0 -27.0
vwire metal5 46.0 -27.0 31.37
via 3 5 46.0 31.37

# coupling caps from the Q outputs
device cap_cmim cap_dck_p  5.0 40.0 w 10 l 10
device cap_cmim cap_dck_n 17.0 40.0 w 10 l 10
vwire metal4 12.0 31.0 32.0 0.3
vwire metal4 10.6 31.0 33.0 0.3
foreach {x y cap} {12.0 32.0 5.0 10.6 33.0 17.0} {
  via 4 5 $x $y
  hwire metal5 $x $cap $y
  via 5 6 $cap $y 0.62
  vwire metal6 $cap $y 40.0 2.0
}

# clock pairs and their replicas
pair dummy_ck_a 28.0 36.0 5 0.13 ABBA vss dsm dhm dck_p dck_n {dsm 0.8 vss 0 dhm -0.8}
pair dummy_ck_b 28.0 45.0 5 0.13 ABBA vss dss dhs dck_n dck_p {dss 0.8 vss 0 dhs -0.8}
pair dummy_load_a 36.0 36.0 3 0.13 ABBA vdd dsm dhm vdd vdd {dsm 0.8 vdd 0 dhm -0.8}
pair dummy_load_b 36.0 45.0 3 0.13 ABBA vdd dss dhs vdd vdd {dss 0.8 vdd 0 dhs -0.8}
foreach y {36.0 45.0} {
  hwire metal2 30.3 33.7 [expr {$y + 0.8}]
  hwire metal2 30.3 33.7 [expr {$y - 0.8}]
  tap_stack 28.0 8 0.13 -1 $y 3
  hwire metal2 24.0 25.7 $y
  via 2 4 24.2 $y
  via 3 4 39.0 [expr {$y + 2.04}]
  via 2 4 39.0 $y
  via 3 4 39.0 [expr {$y - 2.04}]
  hwire metal3 38.3 39.2 [expr {$y + 2.04}] 0.3
  hwire metal2 38.3 39.2 $y
  hwire metal3 38.3 39.2 [expr {$y - 2.04}] 0.3
}
vwire metal4 39.0 [expr {$yR + 4.9}] 47.04
via 2 4 39.0 [expr {$yR + 4.9}]

# dck_n from the right edge of its cap, dck_p over the caps' tops
rect metal5 22.6 37.6 23.7 38.4
via 4 5 23.3 38.0
vwire metal4 23.3 32.96 53.38
foreach y {32.96 48.04} {
  hwire metal3 23.1 25.7 $y 0.3
  via 3 4 23.3 $y
}
rect metal5 9.1 45.6 9.9 46.8
via 3 5 9.5 46.4
hwire metal3 9.5 25.2 46.4
via 3 4 25.0 46.4
vwire metal4 25.0 39.04 52.63
foreach y {39.04 41.96} {
  hwire metal3 24.8 25.7 $y 0.3
  via 3 4 25.0 $y
}

# gate resistors from dvb
foreach {x reach net_x} {41.2 0.85 25.0 44.1 1.6 23.3} {
  device rppd dummy_r_[expr {$x < 43 ? "p" : "n"}] $x 42.0 w 0.5 l 19 bar 0
  set y [terminal $x 51.78 1 $reach]
  hwire metal3 $net_x $x $y
  via 3 4 $net_x $y
  terminal $x 32.22 -1
}
hwire metal3 41.2 46.0 31.37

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
