# shared drawing procedures, every coordinate in um

set generated [dict create]

proc rect {layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  paint $layer
}

# square contact centred on x y, with metal pads that meet every enclosure rule
proc contact {layer x y} {
  set sizes {viali {0.17 locali 0.23 metal1 0.29} via1 {0.26 metal1 0.32 metal2 0.32} \
    via2 {0.28 metal2 0.37 metal3 0.37} via3 {0.32 metal3 0.4 metal4 0.4}}
  set spec [dict get $sizes $layer]
  foreach {metal size} [lrange $spec 1 end] {
    set half [expr {$size / 2.0}]
    rect $metal [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
  }
  set half [expr {[lindex $spec 0] / 2.0}]
  rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# stack of contacts from metal1 (1) up to metal n at x y
proc stack {x y top} {
  set layers {via1 via2 via3}
  for {set i 1} {$i < $top} {incr i} { contact [lindex $layers [expr {$i - 1}]] $x $y }
}

# a generated kit device with its origin at x y, mirrored left to right with orient "h"
proc place {type params x y {orient ""}} {
  global generated
  set key "$type $params"
  if {![dict exists $generated $key]} {
    box values 0 0 0 0
    magic::gencell sky130::$type scratch_use {*}[dict merge [sky130::${type}_defaults] $params]
    dict set generated $key [instance list celldef scratch_use]
    select cell scratch_use
    delete
  }
  box values 0 0 0 0
  getcell [dict get $generated $key] {*}$orient child 0 0 parent ${x}um ${y}um
  select clear
}

# a MOS device, fingers vertical, with its gate pads joined on metal1.
# Returns a dict: sd (x of each source/drain strip, left to right, metal1
# 0.23 wide from y - w/2 to y + w/2), top and bottom (y0 y1 of the gate bars),
# gx (x0 x1 of the gate bars).
proc fet {type w l nf x y {params {}}} {
  set alternate [expr {$nf > 1 && $l < 0.26}]
  set botc [expr {[dict exists $params botc] ? [dict get $params botc] : 1}]
  set topc [expr {[dict exists $params topc] ? [dict get $params topc] : 1}]

  # with one row of gate contacts the generator centres the cell, not the diffusion, which then sits half the
  # missing row off towards it: the cell is placed back by that much
  set shift 0
  if {!$alternate && $topc != $botc} {
    set shift [expr {([string match p* $type] ? 0.18 : 0.155) * ($topc ? 1 : -1)}]
  }
  place sky130_fd_pr__$type [dict merge [list w $w l $l nf $nf guard 0] $params] $x [expr {$y + $shift}]
  set pitch [expr {$l + 0.29 + ($alternate ? 0.04 : 0)}]
  set sd {}
  for {set k 0} {$k <= $nf} {incr k} { lappend sd [expr {$x + ($k - $nf / 2.0) * $pitch}] }
  set pad [expr {[string match p* $type] ? 0.205 : 0.16}]
  set half [expr {$w / 2.0}]
  set reach [expr {$l < 0.33 ? 0.19 : $l / 2.0 - 0.02}]
  set x0 [expr {$x - ($nf / 2.0 - 0.5) * $pitch - $reach}]
  set x1 [expr {$x + ($nf / 2.0 - 0.5) * $pitch + $reach}]
  set top [list [expr {$y + $half + $pad}] [expr {$y + $half + $pad + 0.23}]]
  set bottom [list [expr {$y - $half - $pad - 0.23}] [expr {$y - $half - $pad}]]
  if {$topc} { rect metal1 $x0 [lindex $top 0] $x1 [lindex $top 1] }
  if {$botc} { rect metal1 $x0 [lindex $bottom 0] $x1 [lindex $bottom 1] }
  if {$alternate} {
    # odd fingers have their contact on top, even ones below: join the bars on the right
    set xr [expr {[lindex $sd end] + 0.3}]
    rect metal1 $x1 [lindex $bottom 0] [expr {$xr + 0.23}] [lindex $bottom 1]
    rect metal1 $x1 [lindex $top 0] [expr {$xr + 0.23}] [lindex $top 1]
    rect metal1 $xr [lindex $bottom 0] [expr {$xr + 0.23}] [lindex $top 1]
    set x1 [expr {$xr + 0.23}]
  }
  return [dict create sd $sd top $top bottom $bottom gx [list $x0 $x1] w $w]
}

# a high-resistance poly resistor, body vertical; returns the metal1 heads
# as dicts {x0 y0 x1 y1} named top and bottom
proc poly_res {l x y {params {}}} {
  place sky130_fd_pr__res_high_po_1p41 [dict merge [list l $l guard 0] $params] $x $y
  set inner [expr {$l / 2.0 - 0.055}]
  set outer [expr {$l / 2.0 + 2.05}]
  return [dict create top [list [expr {$x - 0.655}] [expr {$y + $inner}] [expr {$x + 0.655}] [expr {$y + $outer}]] \
    bottom [list [expr {$x - 0.655}] [expr {$y - $outer}] [expr {$x + 0.655}] [expr {$y - $inner}]]]
}

# wires of a width, centred on a horizontal or vertical run between two points
proc wire_h {layer y x0 x1 {width 0.32}} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}

proc wire_v {layer x y0 y1 {width 0.32}} {
  set half [expr {$width / 2.0}]
  rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# a label on metal in the current cell, made a port
proc pin {name layer x0 y0 x1 y1} {
  box values ${x0}um ${y0}um ${x1}um ${y1}um
  label $name c $layer
  port make
}
# two 9 x 9 um MIM couplers, p below n. The pad reaches the bottom plate on metal3, and the couplers are mirrored so
# that the generator's metal4 strip on the bottom plate faces the pad while the top plate leaves on metal4.
proc draw_couple {} {
  load couple -force
  set pins [dict create]
  foreach {side y} {p 4.7 n 16.1} {
    place sky130_fd_pr__cap_mim_m3_1 {w 9 l 9} 5.43 $y h
    pin pad_$side metal3 0 [expr {$y - 4.7}] 1 [expr {$y + 4.7}]
    pin in_$side metal4 9.4 [expr {$y - 4.305}] 10.465 [expr {$y + 4.305}]
    dict set pins pad_$side [list [list metal3 0 [expr {$y - 4.7}] 10.86 [expr {$y + 4.7}]]]
    dict set pins in_$side [list [list metal4 1.855 [expr {$y - 4.305}] 10.465 [expr {$y + 4.305}]]]
  }
  return $pins
}
# tap strip of kind p or n, contacts down its middle
proc latch_tap {kind x0 y0 x1 y1} {
  rect ${kind}sd $x0 $y0 $x1 $y1
  rect li [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
  rect ${kind}sc [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}]
  rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
  rect viali [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}]
}

# contact stack on a gate bar, kept 0.14 clear of the strips
proc latch_gate {f side x top} {
  if {$side eq "top"} {
    set y [expr {[lindex [dict get $f top] 0] + 0.14}]
  } else {
    set y [expr {[lindex [dict get $f bottom] 1] - 0.14}]
  }
  stack $x $y $top
  return $y
}

# via1 on strip k at height y
proc latch_strip {f k y} {
  set x [lindex [dict get $f sd] $k]
  contact via1 $x $y
  return $x
}

# gate contact on a poly bar across both fingers of a unit, drawn as the
# generator draws its own. it sits over the end of the drain strip, so its li
# is kept to the height of the cut to clear the strip's li.
proc latch_gate_contact {x y} {
  rect poly [expr {$x - 0.295}] [expr {$y - 0.165}] [expr {$x + 0.295}] [expr {$y + 0.165}]
  rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
  rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# two-finger units on one diffusion, the drain strip of each in its middle and
# its source strips shared with the neighbours. the generator draws the
# fingers without gate contacts, so that it keeps the pitch at l + 0.29 and
# every strip as narrow as in the schematic's junction figures. returns the
# strips and, per unit, its kind and gate contact {x y}.
proc latch_row {type kinds sides x y} {
  set nf [expr {2 * [llength $kinds]}]
  place sky130_fd_pr__$type [list w 4 l 0.15 nf $nf guard 0 topc 0 botc 0 min_allc 0 min_effl 0 \
    viadrn 20 viasrc 60] $x $y
  set sd {}
  for {set k 0} {$k <= $nf} {incr k} { lappend sd [expr {$x + ($k - $nf / 2.0) * 0.44}] }
  set gates {}
  set k 1
  foreach kind $kinds {
    set xdrain [lindex $sd $k]
    set ygate [expr {$y + ([dict get $sides $kind] eq "top" ? 2.275 : -2.275)}]
    latch_gate_contact $xdrain $ygate
    lappend gates [list $kind $xdrain $ygate]
    incr k 2
  }
  return [dict create sd $sd gates $gates]
}

# dummy with gate, source and drain tied on metal1 and run out to a tap at x
proc latch_dummy {f y x} {
  set sd [dict get $f sd]
  set x0 [expr {min([lindex $sd 0] - 0.115, [lindex [dict get $f gx] 0])}]
  set x1 [expr {max([lindex $sd end] + 0.115, [lindex [dict get $f gx] 1])}]
  rect metal1 $x0 [lindex [dict get $f bottom] 0] $x1 [lindex [dict get $f top] 1]
  rect metal1 [expr {min($x, $x0)}] [expr {$y - 0.3}] [expr {max($x, $x1)}] [expr {$y + 0.3}]
}

proc draw_latch {} {
  load pulse_rx -force
  set pins [dict create]

  # rows
  set xc 22.9
  set ytail 3.6
  set yin 10.3
  set yhold [expr {$yin + 5.2}]
  set yholdtail [expr {$yhold + 5.2}]
  set ring_y1 [expr {$yholdtail + 3.2}]
  set ybleed [expr {$ring_y1 + 1.7}]
  set ytap [expr {$ybleed + 1.8}]
  set yref [expr {$ytap + 1.8}]
  set ybottom [expr {$ytap + 5.45}]
  set ytop [expr {$ybottom + 0.95}]
  set width 35.5
  set height [expr {$ybottom + 5.65}]

  # metal3 columns
  set xtrim_p [expr {$xc - 5.95}]
  set xtrim_n [expr {$xc + 5.95}]
  set xstub_p [expr {$xc - 1.4}]
  set xstub_n [expr {$xc + 1.4}]
  set xdegenerate 5.4
  set xnbias 6.2
  set xreference 6.92
  set xpgate 8.3
  set xtailbias 9.6

  # guard ring, with a tap column between the reference and the core
  set ring_x0 4.0
  set ring_x1 [expr {$xc + 12.3}]
  set xinner [expr {$xc - 12.3}]
  latch_tap p $ring_x0 0.3 $ring_x1 0.9
  latch_tap p $ring_x0 [expr {$ring_y1 - 0.6}] $ring_x1 $ring_y1
  latch_tap p $ring_x0 0.3 [expr {$ring_x0 + 0.6}] $ring_y1
  latch_tap p [expr {$ring_x1 - 0.6}] 0.3 $ring_x1 $ring_y1
  latch_tap p $xinner 0.3 [expr {$xinner + 0.6}] 5.5
  latch_tap p $xinner 6.25 [expr {$xinner + 0.6}] $ring_y1

  # tail
  set ytaildrain [expr {$ytail + 1.0}]
  set tail [fet nfet_01v8 4 0.5 28 $xc $ytail {botc 0}]
  set sd [dict get $tail sd]
  for {set k 0} {$k <= 28} {incr k 2} { wire_v metal1 [lindex $sd $k] 0.6 [expr {$ytail - 1.8}] 0.23 }
  for {set k 1} {$k < 28} {incr k 2} { latch_strip $tail $k $ytaildrain }
  wire_h metal2 $ytaildrain [lindex $sd 1] [lindex $sd 27]

  # input pair, units b a a b b a (a is xin_p), gates below
  set ygate_p 6.6
  set ygate_n 7.6
  set input [latch_row nfet_01v8 {b a a b b a} {a bottom b bottom} $xc $yin]
  set sd [dict get $input sd]
  for {set k 0} {$k <= 12} {incr k 2} { contact via1 [lindex $sd $k] $yin }
  set drains {a {} b {}}
  foreach gate [dict get $input gates] k {1 3 5 7 9 11} {
    lassign $gate kind x y
    set xdrain [lindex $sd $k]
    dict lappend drains $kind $xdrain
    if {$kind eq "a"} {
      contact via1 $xdrain [expr {$yin + 0.8}]
      set ygate $ygate_p
    } else {
      contact via1 $xdrain [expr {$yin - 0.8}]
      set ygate $ygate_n
    }
    wire_v metal1 $x $ygate $y
    contact via1 $x $ygate
  }
  foreach side {-1 1} {
    set f [fet nfet_01v8 4 0.15 1 [expr {$xc + $side * 3.42}] $yin]
    latch_dummy $f $yin [expr {$side > 0 ? $ring_x1 - 0.1 : $xinner + 0.1}]
  }
  wire_h metal2 $yin [expr {$xc - 8}] [expr {$xc + 8}]
  wire_h metal2 [expr {$yin + 0.8}] [tcl::mathfunc::min {*}[dict get $drains a]] $xtrim_n
  wire_h metal2 [expr {$yin - 0.8}] $xtrim_p [tcl::mathfunc::max {*}[dict get $drains b]]
  contact via2 $xtrim_n [expr {$yin + 0.8}]
  contact via2 $xtrim_p [expr {$yin - 0.8}]
  foreach x [list [expr {$xc - 8}] [expr {$xc + 8}]] {
    contact via2 $x $yin
    contact via2 $x $ytaildrain
    wire_v metal3 $x $ytaildrain $yin 0.4
  }

  # hold pair, units a b b a (a is xhold_p), each half's gate on the other half's drain bus
  set hold [latch_row nfet_01v8_lvt {a b b a} {a top b bottom} $xc $yhold]
  set sd [dict get $hold sd]
  for {set k 0} {$k <= 8} {incr k 2} { contact via1 [lindex $sd $k] $yhold }
  set reach {trim_p {} trim_n {}}
  foreach gate [dict get $hold gates] k {1 3 5 7} {
    lassign $gate kind x y
    set xdrain [lindex $sd $k]
    if {$kind eq "a"} {
      set dir 1
      dict lappend reach trim_p $x
      dict lappend reach trim_n $xdrain
    } else {
      set dir -1
      dict lappend reach trim_n $x
      dict lappend reach trim_p $xdrain
    }
    contact via1 $xdrain [expr {$yhold - $dir * 0.8}]
    contact via1 $x $y
    wire_v metal2 $x $y [expr {$yhold + $dir * 0.8}]
  }
  foreach side {-1 1} {
    set f [fet nfet_01v8_lvt 4 0.15 1 [expr {$xc + $side * 2.54}] $yhold]
    latch_dummy $f $yhold [expr {$side > 0 ? $ring_x1 - 0.1 : $xinner + 0.1}]
  }
  wire_h metal2 $yhold [expr {$xc - 3.5}] [expr {$xc + 3.5}]
  wire_h metal2 [expr {$yhold + 0.8}] $xtrim_p [tcl::mathfunc::max {*}[dict get $reach trim_p]]
  wire_h metal2 [expr {$yhold - 0.8}] [tcl::mathfunc::min {*}[dict get $reach trim_n]] $xtrim_n
  contact via2 $xtrim_p [expr {$yhold + 0.8}]
  contact via2 $xtrim_n [expr {$yhold - 0.8}]

  # hold tail in two parts around the clamp, sources up to the ring
  set yholddrain [expr {$yholdtail - 1.5}]
  set parts {}
  foreach nf {4 5} x [list [expr {$xc - 3.465}] [expr {$xc + 3.86}]] xjumper [list [expr {$xc - 3.0}] [expr {$xc + 3.0}]] {
    set f [fet nfet_01v8 4 0.5 $nf $x $yholdtail {topc 0}]
    lappend parts $f
    set sd [dict get $f sd]
    for {set k 0} {$k <= $nf} {incr k 2} {
      wire_v metal1 [lindex $sd $k] [expr {$yholdtail + 1.8}] [expr {$ring_y1 - 0.3}] 0.23
    }
    for {set k 1} {$k <= $nf} {incr k 2} { latch_strip $f $k $yholddrain }
    wire_h metal2 $yholddrain [lindex $sd 1] [lindex $sd [expr {$nf % 2 ? $nf : $nf - 1}]]
    contact via2 $xjumper $yhold
    contact via2 $xjumper $yholddrain
    wire_v metal3 $xjumper $yhold $yholddrain 0.4
  }
  lassign $parts left right
  rect metal1 [lindex [dict get $left gx] 1] [lindex [dict get $left bottom] 0] \
    [lindex [dict get $right gx] 0] [lindex [dict get $left bottom] 1]
  set ytailbias [latch_gate $left bottom [expr {$xc - 3.0}] 2]
  wire_h metal2 $ytailbias [expr {$xc - 3.0}] $xtailbias

  # clamp, trim_p on the middle strip, trim_n's outer strips joined below
  set clamp [fet nfet_01v8_lvt 2 0.5 2 $xc $yholdtail {botc 0 viadrn +40 viasrc -40}]
  set sd [dict get $clamp sd]
  set ylead [expr {$yholdtail + 0.5}]
  set youter [expr {$yholdtail - 0.5}]
  set yjoin [expr {$yholdtail - 1.3}]
  foreach k {0 2} { wire_v metal1 [lindex $sd $k] $yjoin $youter 0.23 }
  wire_h metal1 $yjoin [lindex $sd 0] [lindex $sd 2] 0.23
  latch_strip $clamp 1 $ylead
  latch_strip $clamp 2 $youter
  wire_v metal2 [lindex $sd 2] $youter $ylead
  wire_h metal2 $ylead $xstub_p [lindex $sd 1]
  wire_h metal2 $ylead [lindex $sd 2] $xstub_n
  foreach xstub [list $xstub_p $xstub_n] { contact via2 $xstub $ylead }
  set yvdd [latch_gate $clamp top $xc 3]
  wire_v metal3 $xc $yvdd $ytap 0.4
  stack $xc $ytap 3

  # copy diode beside the tail, its gate bar carried into the tail's
  set copy_diode [fet nfet_01v8 4 0.5 2 [expr {$xc - 13.8}] $ytail {botc 0}]
  set sd [dict get $copy_diode sd]
  foreach k {0 2} { wire_v metal1 [lindex $sd $k] 0.6 [expr {$ytail - 1.8}] 0.23 }
  wire_v metal1 [lindex $sd 1] [expr {$ytail + 1.8}] [expr {$ytail + 2.2}] 0.23
  rect metal1 [lindex [dict get $copy_diode gx] 1] [lindex [dict get $copy_diode top] 0] \
    [lindex [dict get $tail gx] 0] [lindex [dict get $copy_diode top] 1]
  set ycopy_gate [latch_gate $copy_diode top $xtailbias 3]

  # reference diode
  set diode [fet nfet_01v8 4 0.15 4 6.2 $ytail]
  set sd [dict get $diode sd]
  foreach k {0 2 4} { latch_strip $diode $k [expr {$ytail - 1.0}] }
  foreach k {1 3} { wire_v metal1 [lindex $sd $k] [expr {$ytail + 1.8}] [expr {$ytail + 2.2}] 0.23 }
  wire_h metal2 [expr {$ytail - 1.0}] [expr {$ring_x0 + 0.3}] [lindex $sd 4]
  contact via1 [expr {$ring_x0 + 0.3}] [expr {$ytail - 1.0}]
  set yreference [latch_gate $diode top $xreference 3]

  # start-up device
  set ystart 8.2
  set start [fet nfet_01v8 0.42 4 1 7.6 $ystart]
  set sd [dict get $start sd]
  latch_strip $start 0 $ystart
  wire_h metal2 $ystart [expr {$ring_x0 + 0.3}] [lindex $sd 0]
  contact via1 [expr {$ring_x0 + 0.3}] $ystart
  latch_strip $start 1 $ystart
  wire_h metal2 $ystart $xpgate [lindex $sd 1]
  contact via2 $xpgate $ystart
  set ynbias [latch_gate $start top $xnbias 3]

  # wide reference device in two halves
  set halves {}
  foreach y {11.5 16.9} ysource {10.5 15.6} ydrain {12.5 16.7} {
    set f [fet nfet_01v8 4 0.15 8 7.3 $y]
    lappend halves $f
    set sd [dict get $f sd]
    for {set k 0} {$k <= 8} {incr k} { latch_strip $f $k [expr {$k % 2 ? $ydrain : $ysource}] }
    wire_h metal2 $ysource $xdegenerate [lindex $sd 8]
    wire_h metal2 $ydrain [lindex $sd 1] [lindex $sd 7]
    contact via2 $xdegenerate $ysource
    contact via2 $xpgate $ydrain
  }
  lassign $halves lower upper
  rect metal1 5.6 [lindex [dict get $lower top] 0] 9.0 [lindex [dict get $upper bottom] 1]
  latch_gate $lower bottom $xreference 3

  # left column, input bias resistors below the reference resistors
  set xa 1.0
  set xb 2.81
  set xmid [expr {($xa + $xb) / 2.0}]
  set ybias_res 4.4
  set ylow 14.4
  set yhigh [expr {$ylow + 12.61}]
  foreach x [list $xa $xb] {
    poly_res 2.8 $x $ybias_res
    poly_res 8 $x $ylow
    poly_res 8 $x $yhigh
  }
  set xl [expr {$xa - 0.655}]
  set xr [expr {$xb + 0.655}]
  rect metal1 $xl [expr {$ylow + 3.945}] $xr [expr {$yhigh - 3.945}]
  rect metal1 $xr [expr {$ylow + 4.8}] [expr {$ring_x0 + 0.5}] [expr {$yhigh - 4.8}]
  set ydegenerate [expr {$ylow - 5.0}]
  rect metal1 $xl [expr {$ylow - 6.05}] $xr [expr {$ylow - 3.945}]
  rect metal1 $xl [expr {$yhigh + 3.945}] $xr [expr {$yhigh + 6.05}]
  contact via1 $xmid $ydegenerate
  contact via1 $xmid [expr {$yhigh + 5.0}]
  wire_v metal2 $xmid $ydegenerate [expr {$yhigh + 5.0}]
  wire_h metal2 $ydegenerate $xmid $xdegenerate
  contact via2 $xdegenerate $ydegenerate

  # inputs, buses and jogs of equal length
  set xend [expr {$xc + 2.5}]
  wire_h metal2 $ygate_p $xa $xend
  wire_h metal2 $ygate_n $xa $xend
  contact via1 $xa $ygate_p
  contact via1 $xb $ygate_n
  set yin_p [expr {$ygate_p - 1.1}]
  set yin_n [expr {$ygate_n + 1.1}]
  wire_v metal2 $xa $ygate_p $yin_p
  wire_v metal2 $xb $ygate_n $yin_n
  contact via2 $xa $yin_p
  contact via2 $xb $yin_n
  dict set pins in_p [list [list metal3 0 [expr {$yin_p - 0.5}] 3.0 [expr {$yin_p + 0.5}]]]
  dict set pins in_n [list [list metal3 0 [expr {$yin_n - 0.5}] 3.0 [expr {$yin_n + 0.5}]]]
  stack $xa 2.0 3
  stack $xb 2.6 3
  rect metal3 [expr {$xb - 0.185}] 2.415 [expr {$xb + 0.185}] 3.1
  dict set pins vb_in_p [list {metal3 0 1.5 1.6 2.5}]
  dict set pins vb_in_n [list {metal3 0 3.1 3.0 4.1}]

  # metal3 columns of the reference
  wire_v metal3 $xdegenerate $ydegenerate 15.6 0.4
  wire_v metal3 $xnbias 0.5 $ynbias 0.4
  wire_v metal3 $xreference $yreference $yref 0.4
  wire_v metal3 $xpgate $ystart [expr {$yref + 1.35}] 0.4
  wire_v metal3 $xtailbias $ycopy_gate $yref 0.4
  contact via2 $xtailbias $ytailbias

  # pfets, bleed pair below the n-tap and reference mirror above
  rect nwell [expr {$xc - 11.8}] [expr {$ring_y1 + 0.15}] [expr {$xc + 11.8}] [expr {$ytap + 0.6}]
  rect nwell 5.0 [expr {$ytap - 0.7}] 15.6 [expr {$yref + 1.6}]
  latch_tap n 5.2 [expr {$ytap - 0.3}] [expr {$xc + 11.6}] [expr {$ytap + 0.3}]
  set bleeds {}
  foreach side {-1 1} xtrim [list $xtrim_p $xtrim_n] xstub [list $xstub_p $xstub_n] {
    # sources on li alone, drains on metal1 only away from the gate bar
    set f [fet pfet_01v8 2 0.5 14 [expr {$xc + $side * 5.9}] $ybleed {topc 0 viadrn 0 viasrc -60}]
    lappend bleeds $f
    set sd [dict get $f sd]
    for {set k 0} {$k <= 14} {incr k 2} { wire_v li [lindex $sd $k] [expr {$ybleed + 0.9}] $ytap 0.17 }
    for {set k 1} {$k < 14} {incr k 2} { latch_strip $f $k $ybleed }
    wire_h metal2 $ybleed [lindex $sd 1] [lindex $sd 13]
    contact via2 $xtrim $ybleed
    contact via2 $xstub $ybleed
  }
  lassign $bleeds bleed_p bleed_n
  rect metal1 $xpgate [lindex [dict get $bleed_p bottom] 0] [lindex [dict get $bleed_n gx] 0] [lindex [dict get $bleed_p bottom] 1]
  latch_gate $bleed_p bottom $xpgate 3
  set mirror [fet pfet_01v8 2 0.5 4 7.2 $yref {botc 0}]
  set copy [fet pfet_01v8 2 0.5 2 10.31 $yref {botc 0}]
  set pdiode [fet pfet_01v8 2 0.5 4 13.42 $yref {botc 0}]
  foreach f [list $mirror $copy $pdiode] {
    set sd [dict get $f sd]
    for {set k 0} {$k < [llength $sd]} {incr k 2} { wire_v metal1 [lindex $sd $k] $ytap [expr {$yref - 0.9}] 0.23 }
  }
  rect metal1 [lindex [dict get $mirror gx] 0] [lindex [dict get $mirror top] 0] \
    [lindex [dict get $pdiode gx] 1] [lindex [dict get $mirror top] 1]
  latch_gate $mirror top $xpgate 3
  set sd [dict get $mirror sd]
  foreach k {1 3} { latch_strip $mirror $k $yref }
  wire_h metal2 $yref [lindex $sd 1] [lindex $sd 3]
  contact via2 $xreference $yref
  latch_strip $copy 1 $yref
  wire_h metal2 $yref $xtailbias [lindex [dict get $copy sd] 1]
  contact via2 $xtailbias $yref
  set sd [dict get $pdiode sd]
  foreach k {1 3} { wire_v metal1 [lindex $sd $k] [expr {$yref + 0.9}] [expr {$yref + 1.3}] 0.23 }

  # loads, upper heads joined at the output tap
  # core node columns from the pins up to the bleed pair, stubs from the clamp to the loads
  foreach side {-1 1} xtrim [list $xtrim_p $xtrim_n] xstub [list $xstub_p $xstub_n] {
    wire_v metal3 $xtrim 0.5 $ybleed 0.3
    wire_v metal3 $xstub $ylead [expr {$ybottom - 3.25}] 0.3
    set xtop [expr {$xc + $side * 4.1}]
    poly_res 2.6 $xtop $ytop
    poly_res 4.5 $xstub $ybottom
    wire_v metal1 $xtop $ytap [expr {$ytop - 3.0}] 0.6
    rect metal1 [expr {min($xtop, $xstub) - 0.655}] [expr {$ybottom + 2.195}] \
      [expr {max($xtop, $xstub) + 0.655}] [expr {$ybottom + 4.3}]
    stack $xstub [expr {$ybottom - 3.25}] 3
  }

  # outputs drop below the heads, out_n 2.8 um further to match the length of out_p
  set yhead [expr {$ybottom + 4.1}]
  set yout_p [expr {$yhead - 2.8}]
  set yout_n [expr {$yhead - 5.6}]
  foreach x [list $xstub_p $xstub_n] y [list $yout_p $yout_n] {
    contact via1 $x $yhead
    wire_v metal2 $x $y $yhead
    contact via2 $x $y
    wire_h metal3 $y $x [expr {$width - 0.5}] 0.3
  }
  dict set pins out_p [list [list metal3 [expr {$width - 1.0}] [expr {$yout_p - 0.5}] $width [expr {$yout_p + 0.5}]]]
  dict set pins out_n [list [list metal3 [expr {$width - 1.0}] [expr {$yout_n - 0.5}] $width [expr {$yout_n + 0.5}]]]

  # core nodes and bias to the offset DAC below
  foreach net {trim_p trim_n nbias} x [list $xtrim_p $xtrim_n $xnbias] {
    dict set pins $net [list [list metal3 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 1.0]]
  }

  # rails, with wide gaps beside the core nodes' pins
  set rails {}
  foreach {x0 x1} [list 0 [expr {$xnbias - 0.8}] [expr {$xnbias + 0.8}] [expr {$xtrim_p - 1.5}] \
      [expr {$xtrim_p + 1.5}] [expr {$xtrim_n - 1.5}] [expr {$xtrim_n + 1.5}] $width] {
    lappend rails [list metal3 $x0 0 $x1 1.2]
  }
  dict set pins vss $rails
  foreach x [list 4.3 7.5 10.9 13.5 19.5 22.9 26.3 32.3 34.9] { stack $x 0.6 3 }
  dict set pins vdd [list [list metal3 0 [expr {$height - 1.2}] $width $height]]
  foreach x [list 5.6 [expr {$xc - 6.5}]] {
    stack $x $ytap 3
    wire_v metal3 $x $ytap [expr {$height - 0.6}] 0.4
  }
  # metal2 on the right, under the outputs
  foreach x [list [expr {$xc + 7.0}] [expr {$xc + 10.0}]] {
    contact via1 $x $ytap
    wire_v metal2 $x $ytap [expr {$height - 0.6}]
    contact via2 $x [expr {$height - 0.6}]
  }

  # labels, coordinates rounded to the grid
  set ports [dict create]
  dict for {net rects} $pins {
    foreach r $rects {
      set r [lmap v $r {expr {[string is double $v] ? round($v * 200) / 200.0 : $v}}]
      rect {*}$r
      pin $net {*}$r
      dict lappend ports $net $r
    }
  }
  return $ports
}
# tap strip on metal1 centred on y, p (substrate) or n (well)
proc dac_tap {type x0 x1 y} {
  set diff [expr {$type eq "p" ? "psubdiff" : "nsubdiff"}]
  rect $diff $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
  rect ${diff}cont [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
  rect locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
  rect viali [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
  rect metal1 $x0 [expr {$y - 0.145}] $x1 [expr {$y + 0.145}]
}

# one row of source islands (w=1 l=3.2 fingers) with its tap at distance reach from the
# diffusion, gates on the other side. nets: for each island the drain strips as {offset net},
# the other strips are vss. tracks: net -> track; xtail: net -> x of each of its metal3 lines.
# Returns the gate pads' y0 y1 and the y of each net's track.
proc dac_row {xc base up reach nets tracks xtail} {
  set side [expr {$up ? -1 : 1}]
  set edge [expr {$up ? $base : $base + 1}]
  set params [list w 1 l 3.2 guard 0 [expr {$up ? "botc" : "topc"}] 0]
  set origin [expr {$base + ($up ? 0.655 : 0.345)}]
  lassign [lsort -real [list $edge [expr {$edge + $side * $reach}]]] sy0 sy1
  lassign [lsort -real [list $edge [expr {$edge + $side * 0.91}]]] dy0 dy1
  set vias [dict create]
  dict for {net track} $tracks {
    dict set vias $net [expr {$edge - $side * [lindex {0.75 0.25 -0.25 -0.75} $track]}]
  }

  # end dummies
  foreach x [list [expr {[lindex $xc 0] - 5.795}] [expr {[lindex $xc end] + 5.795}]] {
    place sky130_fd_pr__nfet_01v8 [concat $params nf 1] $x $origin
    foreach strip {-1.745 1.745} { rect metal1 [expr {$x + $strip - 0.115}] $sy0 [expr {$x + $strip + 0.115}] $sy1 }
  }

  # islands
  set spans [dict create]
  foreach x $xc island $nets {
    place sky130_fd_pr__nfet_01v8 [concat $params nf 2] $x $origin
    set drains [dict create {*}[concat {*}$island]]
    foreach strip {-3.49 0 3.49} {
      set sx [expr {$x + $strip}]
      if {[dict exists $drains $strip]} {
        set net [dict get $drains $strip]
        rect metal1 [expr {$sx - 0.115}] $dy0 [expr {$sx + 0.115}] $dy1
        contact via1 $sx [dict get $vias $net]
        dict lappend spans $net $sx
      } else {
        rect metal1 [expr {$sx - 0.115}] $sy0 [expr {$sx + 0.115}] $sy1
      }
    }
  }

  # drain tracks to the tail lines
  dict for {net xs} $spans {
    set y [dict get $vias $net]
    set xs [concat $xs [dict get $xtail $net]]
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.07}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.07}]
    foreach xt [dict get $xtail $net] { contact via2 $xt $y }
  }

  set pad [expr {$up ? $base + 1.16 : $base - 0.39}]
  return [dict create gate [list $pad [expr {$pad + 0.23}]] vias $vias]
}

# One switch at x y. The drain strip carries no metal1 beside the source: it rises on li to a
# contact above the diffusion and on to the bus at yb. The source drops straight to its tail
# line, the gate bar runs right to a via at x + 0.9.
proc dac_switch {x y yb} {
  place sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 viadrn 0} $x [expr {$y - 0.155}]
  rect locali [expr {$x - 0.305}] $y [expr {$x - 0.135}] [expr {$y + 0.615}]
  contact viali [expr {$x - 0.22}] [expr {$y + 0.5}]
  rect metal1 [expr {$x - 0.365}] [expr {$y + 0.355}] [expr {$x - 0.075}] [expr {$yb + 0.1}]
  contact via1 [expr {$x + 0.22}] [expr {$y - 0.05}]
  contact via2 [expr {$x + 0.22}] [expr {$y - 0.05}]
  rect metal1 [expr {$x - 0.19}] [expr {$y - 0.6}] [expr {$x + 1.06}] [expr {$y - 0.37}]
  contact via1 [expr {$x + 0.9}] [expr {$y - 0.485}]
}

# inverter below the switch at x y with its gates facing each other, driven from the code line
# at x - 0.65 and driving the switch's gate via at x + 0.9 on metal2
proc dac_inverter {x y} {
  set ntop [expr {$y - 3.14}]
  set pbot [expr {$ntop + 0.955}]
  place sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 botc 0} $x [expr {$ntop - 0.055}]
  place sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 1 guard 0 topc 0} $x [expr {$pbot + 0.24}]
  rect poly [expr {$x - 0.165}] [expr {$ntop + 0.4}] [expr {$x + 0.165}] [expr {$ntop + 0.51}]
  rect metal1 [expr {$x - 0.145}] [expr {$ntop + 0.39}] [expr {$x + 0.145}] [expr {$ntop + 0.52}]
  rect metal1 [expr {$x - 0.81}] [expr {$ntop + 0.16}] [expr {$x + 0.145}] [expr {$ntop + 0.39}]
  contact via1 [expr {$x - 0.65}] [expr {$ntop + 0.275}]
  contact via2 [expr {$x - 0.65}] [expr {$ntop + 0.275}]

  # supplies from the tap strips below and above
  rect metal1 [expr {$x - 0.335}] [expr {$ntop - 0.9}] [expr {$x - 0.105}] [expr {$ntop - 0.42}]
  rect metal1 [expr {$x - 0.335}] [expr {$pbot + 0.84}] [expr {$x - 0.105}] [expr {$y - 1.075}]

  # output
  contact via1 [expr {$x + 0.22}] [expr {$ntop - 0.21}]
  contact via1 [expr {$x + 0.22}] [expr {$pbot + 0.42}]
  rect metal2 [expr {$x + 0.15}] [expr {$ntop - 0.21}] [expr {$x + 0.29}] [expr {$y - 0.485}]
  rect metal2 [expr {$x + 0.15}] [expr {$y - 0.555}] [expr {$x + 0.9}] [expr {$y - 0.415}]
}

# first code slot of the out_n group right of x, free below the channel
proc dac_free {xn x} {
  foreach b $xn {
    if {$b + 0.9 > $x} { return [expr {$b + 0.9}] }
  }
  error "no free slot right of $x"
}

proc draw_dac {} {
  load offset_dac -force
  box values 0 0 0 0

  # array columns; switch columns, the out_p group on the left and the out_n group on the right
  set pitch 7.54
  set xc {}
  for {set c 0} {$c < 8} {incr c} { lappend xc [expr {9.6 + $c * $pitch}] }
  set width [expr {[lindex $xc end] + 9.6}]
  set codes {}
  for {set k 0} {$k < 15} {incr k} { lappend codes unit$k }
  lappend codes lsb0 lsb1 lsb2
  set xp {}
  for {set i 0} {$i < 19} {incr i} { lappend xp [expr {3.2 + $i * 1.55}] }
  set xpin_p [expr {[lindex $xp end] - 0.22}]
  set xpin_n [expr {$xpin_p + 2.8}]
  set xn {}
  for {set i 0} {$i < 18} {incr i} { lappend xn [expr {$xpin_n + 0.22 + $i * 1.55}] }

  # Each tail rises twice, to its switch in either group, joined by its own tracks in the array.
  # lsb0 and fixed share a track with unit2 in row 4, so they rise once, beside the out_n group,
  # and cross over in the channel.
  set xtail [dict create]
  foreach code $codes a [lrange $xp 0 17] b $xn { dict set xtail ${code}_tail [list [expr {$a + 0.22}] [expr {$b + 0.22}]] }
  set xlsb0 [dac_free $xn [expr {max([lindex [dict get $xtail unit2_tail] end], [lindex $xc 4]) + 0.6}]]
  set xfixed [dac_free $xn [expr {[lindex $xc 7] - 3.49 + 0.6}]]
  dict set xtail lsb0_tail [list $xlsb0]
  dict set xtail fixed_tail [list $xfixed]

  # Each thermometer unit takes the four islands {a b} {a 7-b} {7-a b} {7-a 7-b}, so its
  # centroid is the array's centre. The order keeps the running sum of the units' squared
  # distances from the centre small.
  set orbits {{3 2} {2 0} {3 3} {1 2} {1 0} {2 3} {2 2} {0 0} {1 3} {0 2} {3 1} {0 1} {2 1} {1 1} {0 3}}
  set islands [dict create]
  set tracks [dict create]
  foreach orbit $orbits k [lsearch -all $codes unit*] {
    lassign $orbit a b
    foreach r [list $a [expr {7 - $a}]] {
      foreach c [list $b [expr {7 - $b}]] { dict set islands $r $c [list [list 0 unit${k}_tail]] }
      dict set tracks $r unit${k}_tail $b
    }
  }

  # binary and fixed cells in orbit {3 0}; the single fingers share one island's source
  dict set islands 3 0 {{0 lsb2_tail}}
  dict set islands 3 7 {{0 lsb2_tail}}
  dict set islands 4 0 {{0 lsb1_tail}}
  dict set islands 4 7 {{-3.49 lsb0_tail} {3.49 fixed_tail}}
  dict set tracks 3 lsb2_tail 0
  dict set tracks 4 lsb1_tail 0
  dict set tracks 4 lsb0_tail 3
  dict set tracks 4 fixed_tail 3

  # bottom dummy row
  set empty [lrepeat 8 {}]
  set bars {}
  lappend bars [dict get [dac_row $xc 1.0 0 0.415 $empty {} {}] gate]
  set buses [list 2.415]

  # source rows in pairs sharing one nbias bar
  set nbias {}
  set low [dict create]
  for {set p 0} {$p < 4} {incr p} {
    set base [expr {[lindex $buses end] + 1.195}]
    foreach r [list [expr {2 * $p}] [expr {2 * $p + 1}]] up {1 0} y [list $base [expr {$base + 2.09}]] {
      set nets {}
      for {set c 0} {$c < 8} {incr c} { lappend nets [dict get $islands $r $c] }
      dict for {net y} [dict get [dac_row $xc $y $up 1.195 $nets [dict get $tracks $r] $xtail] vias] {
        if {![dict exists $low $net] || $y < [dict get $low $net]} { dict set low $net $y }
      }
    }
    lappend nbias [list [expr {$base + 1.16}] [expr {$base + 1.93}]]
    lappend buses [expr {$base + 3.09 + 1.195}]
  }

  # top dummy row
  set base [expr {[lindex $buses end] + 0.415}]
  lappend bars [dict get [dac_row $xc $base 1 0.415 $empty {} {}] gate]
  set top [lindex $bars end 1]

  # channel tracks (lsb0, fixed, then the codes), inverters, switches and buses above them
  set ytrack {}
  for {set t 0} {$t < 20} {incr t} { lappend ytrack [expr {$top + 0.6 + $t * 0.42}] }
  set ntop [expr {[lindex $ytrack end] + 0.7}]
  set ys [expr {$ntop + 3.14}]
  set yb [expr {$ys + 0.75}]
  set height [expr {$yb + 2.3}]

  # substrate taps, dummy gates and vss edges
  foreach y $buses {
    dac_tap p 0.3 [expr {$width - 0.3}] $y
  }
  foreach bar $bars {
    rect metal1 0.3 [lindex $bar 0] [expr {$width - 0.3}] [lindex $bar 1]
  }
  set left [expr {[lindex $xc 0] - 5.795 + 1.58}]
  set right [expr {[lindex $xc end] + 5.795 - 1.58}]
  foreach bar $nbias {
    rect metal1 0.3 [lindex $bar 0] $left [lindex $bar 1]
    rect metal1 $right [lindex $bar 0] [expr {$width - 0.3}] [lindex $bar 1]
  }
  set bottom [lindex $bars 0 0]
  set yinv [expr {$ntop - 0.9}]
  set ytop [expr {$yb + 1.4}]
  rect metal1 0.3 $bottom 0.9 [expr {$ytop + 0.145}]
  rect metal1 [expr {$width - 0.9}] $bottom [expr {$width - 0.3}] $top
  foreach y [concat $buses [expr {[lindex $bars 0 0] + 0.115}] [expr {[lindex $bars 1 0] + 0.115}] $yinv $ytop] {
    stack 0.6 $y 3
  }

  # nbias bars up the left side
  set x0 [expr {[lindex $xc 0] - 3.325}]
  set x1 [expr {[lindex $xc end] + 3.325}]
  foreach bar $nbias {
    lassign $bar y0 y1
    set y [expr {($y0 + $y1) / 2}]
    rect metal1 $x0 $y0 $x1 $y1
    contact via1 [expr {$x0 + 0.2}] $y
    rect metal2 1.65 [expr {$y - 0.16}] [expr {$x0 + 0.2}] [expr {$y + 0.16}]
  }
  rect metal2 1.65 [expr {[lindex $nbias 0 0]}] 1.95 [expr {$height - 0.3}]
  contact via2 1.8 [expr {$height - 0.5}]

  # tail lines from the lowest track they serve
  foreach code $codes {
    if {$code eq "lsb0"} continue
    foreach x [dict get $xtail ${code}_tail] {
      rect metal3 [expr {$x - 0.15}] [dict get $low ${code}_tail] [expr {$x + 0.15}] [expr {$ys - 0.05}]
    }
  }

  # lsb0 and fixed over the channel
  foreach net {lsb0 fixed} x [list $xlsb0 $xfixed] y [lrange $ytrack 0 1] \
      ends [list [list [expr {[lindex $xp 15] + 0.22}] [expr {[lindex $xn 15] + 0.22}]] [list [expr {[lindex $xp 18] + 0.22}]]] {
    rect metal3 [expr {$x - 0.15}] [dict get $low ${net}_tail] [expr {$x + 0.15}] $y
    set xs [concat $x $ends]
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.07}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.07}]
    foreach xe $xs { contact via2 $xe $y }
    foreach xe $ends { rect metal3 [expr {$xe - 0.15}] $y [expr {$xe + 0.15}] [expr {$ys - 0.05}] }
  }

  # codes: line from the pin to the inverter, track across to the out_n switch's gate
  set ports [dict create]
  foreach code $codes a [lrange $xp 0 17] b $xn y [lrange $ytrack 2 end] {
    set xa [expr {$a - 0.65}]
    set xb [expr {$b + 0.9}]
    # The code climbs on metal4 in both groups: on metal3 it ran between two tail lines and put a few fF on each,
    # which kicked the latch every time the code stepped.
    contact via3 $xa 0.5
    rect metal4 [expr {$xa - 0.15}] 0.3 [expr {$xa + 0.15}] [expr {$ntop + 0.475}]
    foreach yv [list $y [expr {$ntop + 0.275}]] {
      rect metal3 [expr {$xa - 0.2}] [expr {$yv - 0.3}] [expr {$xa + 0.2}] [expr {$yv + 0.3}]
      contact via3 $xa $yv
    }
    rect metal2 $xa [expr {$y - 0.07}] $xb [expr {$y + 0.07}]
    contact via2 $xa $y
    contact via2 $xb $y
    rect metal4 [expr {$xb - 0.15}] [expr {$y - 0.2}] [expr {$xb + 0.15}] [expr {$ys - 0.285}]
    rect metal3 [expr {$xb - 0.2}] [expr {$y - 0.3}] [expr {$xb + 0.2}] [expr {$y + 0.3}]
    contact via3 $xb $y

    # the top via3 sits right of the gate via, clear of the tail's via2 on the left
    rect metal3 [expr {$xb - 0.185}] [expr {$ys - 0.785}] [expr {$xb + 0.25}] [expr {$ys - 0.185}]
    contact via3 [expr {$xb + 0.05}] [expr {$ys - 0.485}]
    contact via2 $xb [expr {$ys - 0.485}]
    dict set ports offset_$code [list metal3 [expr {$xa - 0.5}] 0 [expr {$xa + 0.5}] 1]
  }

  # switches and inverters
  foreach a [lrange $xp 0 17] { dac_inverter $a $ys }
  foreach x [concat $xp $xn] { dac_switch $x $ys $yb }

  # fixed cell, gate on vdd
  set a [lindex $xp 18]
  rect metal1 [expr {$a + 0.74}] [expr {$ys - 0.93}] [expr {$a + 1.06}] [expr {$ys - 0.485}]

  # inverter well and taps
  set xw0 [expr {[lindex $xp 0] - 0.8}]
  set xw1 [expr {[lindex $xp 17] + 0.8}]
  rect nwell $xw0 [expr {$ntop + 0.455}] $xw1 [expr {$ys - 0.6}]
  dac_tap n [expr {$xw0 + 0.2}] [expr {$xw1 - 0.2}] [expr {$ys - 0.93}]
  rect metal1 [expr {$xw1 - 0.2}] [expr {$ys - 1.075}] [expr {$width - 0.3}] [expr {$ys - 0.785}]
  stack [expr {$width - 0.6}] [expr {$ys - 0.93}] 3
  dac_tap p 0.3 [expr {$xw1 + 0.5}] $yinv

  # The well cuts the switches off from the array's taps, so they get a tap strip of their own. It
  # sits 1.3 um above the buses, because at the minimum spacing it adds about 1 fF to each.
  dac_tap p 0.3 [expr {$width - 0.3}] $ytop

  # Buses, out_p on the left and out_n on the right, each straight up to its pin. The out_n bus
  # runs on by one column, in place of the fixed cell's switch, to match the two buses' wiring.
  rect metal1 [expr {[lindex $xp 0] - 0.365}] [expr {$yb - 0.1}] [expr {$xpin_p + 0.16}] [expr {$yb + 0.1}]
  rect metal1 [expr {$xpin_n - 0.16}] [expr {$yb - 0.1}] [expr {[lindex $xn end] + 1.55 - 0.075}] [expr {$yb + 0.1}]
  foreach x [list $xpin_p $xpin_n] {
    contact via1 $x $yb
    contact via2 $x $yb
    rect metal3 [expr {$x - 0.2}] $yb [expr {$x + 0.2}] $height
  }

  # pins
  dict set ports out_p [list metal3 [expr {$xpin_p - 0.5}] [expr {$height - 1}] [expr {$xpin_p + 0.5}] $height]
  dict set ports out_n [list metal3 [expr {$xpin_n - 0.5}] [expr {$height - 1}] [expr {$xpin_n + 0.5}] $height]
  dict set ports nbias [list metal3 1.3 [expr {$height - 1}] 2.3 $height]
  dict set ports vss [list metal3 0 0 1 $height]
  dict set ports vdd [list metal3 [expr {$width - 1}] 0 $width $height]
  set result [dict create]
  dict for {name shape} $ports {
    rect {*}$shape
    pin $name {*}$shape
    dict set result $name [list $shape]
  }
  return $result
}
# substrate tap with a contact row down its middle, metal1 on top
proc stage_tap {x0 y0 x1 y1} {
  rect psd $x0 $y0 $x1 $y1
  rect li [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
  rect psc [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}]
  rect metal1 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
  rect viali [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}]
}

# Input pair as one ten-finger device, fingers a b b a a b b a a b, so the
# drain strips are 0 4 8 (a) and 2 6 10 (b) and the odd strips are the shared
# source. Gate contacts alternate (even fingers below, odd above): a is joined
# on metal2 above and metal1 below, b the other way round. The drain strips
# are left on li (viadrn 0, the generator's even strips) with one contact
# each, which keeps metal1 off the output nodes.
proc stage_pair {x y} {
  place sky130_fd_pr__nfet_01v8_lvt {w 4 l 0.15 nf 10 guard 0 viadrn 0} $x $y
  set pattern {a b b a a b b a a b}
  set sd {}
  for {set k 0} {$k <= 10} {incr k} { lappend sd [expr {$x + ($k - 5) * 0.48}] }

  # gates
  set via(top) [expr {$y + 2.31}]
  set via(bottom) [expr {$y - 2.31}]
  set bar(top) [list [expr {$y + 2.62}] [expr {$y + 2.85}]]
  set bar(bottom) [list [expr {$y - 2.85}] [expr {$y - 2.62}]]
  set pad(top) [list [expr {$y + 2.16}] [expr {$y + 2.39}]]
  set pad(bottom) [list [expr {$y - 2.39}] [expr {$y - 2.16}]]
  set span [dict create]
  for {set k 0} {$k < 10} {incr k} {
    set fx [expr {$x + ($k - 4.5) * 0.48}]
    set side [expr {$k % 2 ? "top" : "bottom"}]
    set kind [lindex $pattern $k]
    if {($kind eq "a") == ($side eq "top")} {
      contact via1 $fx $via($side)
    } else {
      rect metal1 [expr {$fx - 0.145}] [tcl::mathfunc::min {*}$bar($side) {*}$pad($side)] \
        [expr {$fx + 0.145}] [tcl::mathfunc::max {*}$bar($side) {*}$pad($side)]
    }
    dict lappend span $kind$side $fx
  }
  foreach {key side} {atop top bbottom bottom} {
    set xs [dict get $span $key]
    wire_h metal2 $via($side) [lindex $xs 0] [lindex $xs end]
  }
  foreach {key side} {btop top abottom bottom} {
    set xs [dict get $span $key]
    rect metal1 [expr {[lindex $xs 0] - 0.145}] [lindex $bar($side) 0] [expr {[lindex $xs end] + 0.145}] [lindex $bar($side) 1]
  }

  # sources and drains
  set tracks [dict create da [expr {$y + 1.2}] s $y db [expr {$y - 1.2}]]
  foreach {net strips} {da {0 4 8} s {1 3 5 7 9} db {2 6 10}} {
    set yt [dict get $tracks $net]
    foreach k $strips {
      if {$k % 2 == 0} { contact viali [lindex $sd $k] $yt }
      contact via1 [lindex $sd $k] $yt
    }
    wire_h metal2 $yt [lindex $sd [lindex $strips 0]] [lindex $sd [lindex $strips end]]
  }
  return [dict merge $tracks [dict create sd $sd atop $via(top) bbottom $via(bottom) btop $bar(top) abottom $bar(bottom)]]
}

proc stage_pin {pinsvar net box} {
  upvar $pinsvar pins
  rect metal3 {*}$box
  pin $net metal3 {*}$box
  dict lappend pins $net [concat metal3 $box]
}

proc draw_stage {} {
  load limiter_stage -force
  box values 0 0 0 0
  set pins [dict create]

  set xc 11.7
  set width [expr {2 * $xc}]

  # rows, bottom to top
  set ytaplow 0.2
  set y6 3.1
  set y5 [expr {$y6 + 2.44 + 0.21 + 1.925 + 0.44}]
  set y9 [expr {$y5 - 1.925 + 1.5}]
  set ytapmid [expr {$y5 + 1.925 + 0.27}]
  set y1 [expr {$ytapmid + 0.5 + 2.99}]
  set y2 [expr {$y1 + 5.84}]
  set ycap [expr {$y2 + 2.6}]
  set height [expr {$ycap + 1.0 + 1.34 + 1.0}]

  # columns from the centre line
  set xjoin 3.0
  set xmid 3.5
  set xcross 4.5
  set xjog 5.15
  set xriser 5.4
  set xr {6.15 8.05 9.95}
  set xspine 9.0
  set xbias 9.505
  set xtap 10.6

  # substrate ties: a row under the tails, a row over them, columns at the ends
  stage_tap [expr {$xc - $xtap - 0.3}] $ytaplow [expr {$xc + $xtap + 0.3}] [expr {$ytaplow + 0.6}]
  stage_tap [expr {$xc - $xtap - 0.3}] $ytapmid [expr {$xc + $xtap + 0.3}] [expr {$ytapmid + 0.6}]
  foreach side {-1 1} {
    set x [expr {$xc + $side * $xtap}]
    stage_tap [expr {$x - 0.3}] $ytaplow [expr {$x + 0.3}] [expr {$ytapmid + 0.6}]
  }
  for {set x 3.0} {$x < $width - 1.0} {set x [expr {$x + 2.0}]} { stack $x 0.5 3 }
  stage_pin pins vss [list 2.3 0 $width 1.0]

  # tails: xm6 sources down, xm5 and xm9/xm10 sources up, gates on one band between
  set m6 [fet nfet_01v8 4 0.5 25 $xc $y6 {botc 0}]
  set sd [dict get $m6 sd]
  for {set k 0} {$k <= 25} {incr k 2} { rect metal1 [expr {[lindex $sd $k] - 0.115}] [expr {$ytaplow + 0.3}] [expr {[lindex $sd $k] + 0.115}] $y6 }
  for {set k 1} {$k <= 25} {incr k 2} { contact via1 [lindex $sd $k] $y6 }
  wire_h metal2 $y6 [lindex $sd 1] [lindex $sd 25]
  set m5 [fet nfet_01v8 3.85 0.5 13 $xc $y5 {topc 0}]
  set sd [dict get $m5 sd]
  for {set k 0} {$k <= 13} {incr k 2} { rect metal1 [expr {[lindex $sd $k] - 0.115}] $y5 [expr {[lindex $sd $k] + 0.115}] [expr {$ytapmid + 0.3}] }
  for {set k 1} {$k <= 13} {incr k 2} { contact via1 [lindex $sd $k] $y5 }
  wire_h metal2 $y5 [lindex $sd 1] [lindex $sd 13]
  foreach side {-1 1} {
    set x [expr {$xc + $side * 7.505}]
    set sd [dict get [fet nfet_01v8 3 0.5 2 $x $y9 {topc 0}] sd]
    foreach k {0 2} { rect metal1 [expr {[lindex $sd $k] - 0.115}] $y9 [expr {[lindex $sd $k] + 0.115}] [expr {$ytapmid + 0.3}] }
  }
  set yband0 [lindex [dict get $m6 top] 0]
  set yband1 [lindex [dict get $m5 bottom] 1]
  set yband [expr {($yband0 + $yband1) / 2.0}]
  rect metal1 [expr {$xc - $xbias - 0.2}] $yband0 [expr {$xc + $xbias + 0.2}] $yband1

  # nbias pin in the bottom left corner
  stack [expr {$xc - $xbias}] $yband 3
  wire_h metal3 $yband 1.5 [expr {$xc - $xbias}] 0.4
  wire_v metal3 1.5 0.2 $yband 0.4
  stage_pin pins nbias {1.0 0 2.0 1.0}

  # transconductor pair: in_n on a, in_p on b, mid_p on the a drains
  set p1 [stage_pair $xc $y1]
  set ymid [dict get $p1 da]
  set ymid_n [dict get $p1 db]
  foreach side {-1 1} {
    set x [expr {$xc + $side * 0.96}]
    contact via2 $x $y5
    contact via2 $x $y1
    wire_v metal3 $x $y5 $y1 0.4
  }
  set ya [dict get $p1 atop]
  set yb [dict get $p1 bbottom]
  set yin_n [expr {$y1 - 0.9}]
  lassign [dict get $p1 abottom] y0 ybar
  rect metal1 [expr {$xc - $xjoin - 0.115}] $y0 [expr {$xc - 2.0}] $ybar
  rect metal1 [expr {$xc - $xjoin - 0.115}] $y0 [expr {$xc - $xjoin + 0.115}] $ya
  contact via1 [expr {$xc - $xjoin}] $ya
  contact via1 [expr {$xc - $xjoin}] $yin_n
  wire_h metal2 $ya [expr {$xc - $xjoin}] [expr {$xc - 0.72}]
  lassign [dict get $p1 btop] ybar y0
  rect metal1 [expr {$xc + 2.0}] $ybar [expr {$xc + $xjoin + 0.115}] $y0
  rect metal1 [expr {$xc + $xjoin - 0.115}] $yb [expr {$xc + $xjoin + 0.115}] $y0
  contact via1 [expr {$xc + $xjoin}] $yb
  wire_h metal2 $yin_n 0.5 [expr {$xc - $xjoin}]
  wire_h metal2 $yb 0.5 [expr {$xc + $xjoin}]
  foreach {net y} [list in_n $yin_n in_p $yb] {
    contact via2 0.5 $y
    stage_pin pins $net [list 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]]
  }

  # transimpedance pair: mid_p on a, out_n on the a drains
  set p2 [stage_pair $xc $y2]
  contact via2 $xc $y6
  contact via2 $xc $y2
  wire_v metal3 $xc $y6 $y2 0.3

  # mid_p and mid_n columns
  set ytop [dict get $p2 atop]
  wire_h metal2 $ymid [expr {$xc - [lindex $xr 2]}] [expr {$xc - 2.4}]
  contact via1 [expr {$xc - $xmid}] $ymid
  wire_v metal1 [expr {$xc - $xmid}] $ymid $ytop 0.23
  contact via1 [expr {$xc - $xmid}] $ytop
  wire_h metal2 $ytop [expr {$xc - $xmid}] [expr {$xc - 0.72}]
  lassign [dict get $p2 abottom] y0 ybar
  rect metal1 [expr {$xc - $xmid - 0.115}] $y0 [expr {$xc - 2.0}] $ybar
  wire_h metal2 $ymid_n [expr {$xc - 1.44}] [expr {$xc + $xmid}]
  contact via1 [expr {$xc + $xmid}] $ymid_n
  lassign [dict get $p2 btop] y0 ybar
  rect metal1 [expr {$xc + 2.0}] $y0 [expr {$xc + $xmid + 0.115}] $ybar
  wire_v metal1 [expr {$xc + $xmid}] $ymid_n [expr {$ybar - 0.115}] 0.23
  set yb2 [dict get $p2 bbottom]
  wire_h metal2 $yb2 [expr {$xc - 1.2}] [expr {$xc + $xmid}]
  contact via1 [expr {$xc + $xmid}] $yb2
  contact via1 [expr {$xc + $xmid}] $ymid
  wire_h metal2 $ymid [expr {$xc + $xmid}] [expr {$xc + [lindex $xr 2]}]

  # cross-coupled pair at the ends of the second row: inner strips drain,
  # outer strips source; the inner strips are left on li like the pairs' drains
  set yda [dict get $p2 da]
  set ydb [dict get $p2 db]
  set yswap [expr {($ya + $yb2) / 2.0}]
  set ygate [expr {$y2 - 2.08}]
  foreach side {-1 1} {
    set x [expr {$xc + $side * $xcross}]
    set sd [dict get [fet nfet_01v8_lvt 3 0.15 1 $x $y2 [list topc 0 [expr {$side < 0 ? "viasrc" : "viadrn"}] 0]] sd]
    set outer [lindex $sd [expr {$side < 0 ? 0 : 1}]]
    set inner [lindex $sd [expr {$side < 0 ? 1 : 0}]]
    wire_v metal1 $outer [expr {$y2 + 1.3}] $ycap 0.23
    stack $outer $ycap [expr {$side < 0 ? 3 : 2}]
    contact viali $inner [expr {$side < 0 ? $yda : $ydb}]
    contact via1 $inner [expr {$side < 0 ? $yda : $ydb}]
  }
  wire_h metal2 $yda [expr {$xc - [lindex $xr 0]}] [expr {$xc + 1.44}]
  wire_h metal2 $ydb [expr {$xc - 1.44}] [expr {$width - 0.5}]
  wire_h metal2 $yswap [expr {$xc - $xcross}] [expr {$xc + $xjog}] 0.2
  contact via1 [expr {$xc - $xcross}] $yswap
  wire_v metal1 [expr {$xc - $xcross}] $yswap [expr {$y2 - 1.775}] 0.23
  contact via1 [expr {$xc + $xjog}] $yswap
  contact via1 [expr {$xc + $xjog}] $ydb
  wire_v metal1 [expr {$xc + $xjog}] $yswap $ydb 0.23
  rect metal1 [expr {$xc + $xcross - 0.16}] [expr {$ygate - 0.16}] [expr {$xc + $xcross + 0.16}] [expr {$y2 - 1.66}]
  stack [expr {$xc + $xcross}] $ygate 3

  # drains of xm9/xm10 up to the cross nodes
  foreach side {-1 1} {
    set x [expr {$xc + $side * 7.505}]
    set xup [expr {$xc + $side * $xriser}]
    contact via1 $x [expr {$y9 - 0.6}]
    wire_h metal2 [expr {$y9 - 0.6}] $x $xup
    contact via2 $xup [expr {$y9 - 0.6}]
    wire_v metal3 $xup [expr {$y9 - 0.6}] $ycap 0.4
  }

  # Capacitor above the second row. cross_n joins the bottom plate on metal3;
  # cross_p reaches the top plate by a metal4 strap over the plate's own via3
  # column, landing at least 1.34 from the capm edge (capm.11).
  place sky130_fd_pr__cap_mim_m3_1 {w 2 l 2} $xc $ycap
  wire_h metal3 $ycap [expr {$xc - $xriser}] [expr {$xc - 1.8}] 0.4
  set xisland [expr {$xc + 2.5}]
  contact via2 $xisland $ycap
  contact via3 $xisland $ycap
  rect metal3 [expr {$xisland - 0.2}] [expr {$ycap - 0.45}] [expr {$xisland + 0.2}] [expr {$ycap + 0.25}]
  set ystrap [expr {$ycap + 1.14 + 0.3 + 0.2}]
  rect metal4 [expr {$xc - 0.8}] $ycap [expr {$xc - 0.4}] [expr {$ystrap + 0.2}]
  wire_h metal4 $ystrap [expr {$xc - 0.6}] $xisland 0.4
  wire_v metal4 $xisland $ycap $ystrap 0.4
  wire_h metal2 $ycap $xisland [expr {$xc + $xriser}]
  contact via2 [expr {$xc + $xriser}] $ycap

  # loads and feedback resistors, mirrored, with heads lined up at the mid,
  # vdd and output levels
  set yvdd_head [expr {$ymid + 5.1}]
  set yout_head [expr {$ymid + 8.4}]
  set yout [expr {$yout_head + 0.55}]
  foreach side {-1 1} {
    lassign [lmap offset $xr {expr {$xc + $side * $offset}}] x0 x1 x2
    poly_res 8 $x0 [expr {$ymid + 4.15}]
    poly_res 2 $x1 [expr {$ymid + 7.15}]
    poly_res 4 $x2 [expr {$ymid + 2.15}]
    contact via1 $x0 $ymid
    contact via1 $x2 $ymid
    rect metal1 [expr {min($x0, $x1) + 0.6}] [expr {$yout_head - 0.2}] [expr {max($x0, $x1) - 0.6}] [expr {$yout_head + 0.8}]
    rect metal1 [expr {min($x1, $x2) + 0.6}] [expr {$yvdd_head - 0.5}] [expr {max($x1, $x2) - 0.6}] [expr {$yvdd_head + 0.5}]
    set xs [expr {$xc + $side * $xspine}]
    stack $xs $yvdd_head 3
    wire_v metal3 $xs $yvdd_head [expr {$height - 1.0}] 0.4
    stack $x0 $yout_head 3
    wire_v metal3 $x0 [expr {$side < 0 ? $yda : $ydb}] [expr {$side < 0 ? $yout : $yout_head}] 0.4
  }
  contact via2 [expr {$xc - [lindex $xr 0]}] $yda
  contact via2 [expr {$xc + [lindex $xr 0]}] $ydb

  # out_n crosses above the capacitor to the gate of xm7, then under the loads to its pin
  contact via2 [expr {$xc - [lindex $xr 0]}] $yout
  wire_h metal2 $yout [expr {$xc - [lindex $xr 0]}] [expr {$xc + $xcross}]
  wire_v metal3 [expr {$xc + $xcross}] $ygate $yout 0.4
  contact via2 [expr {$xc + $xcross}] $yout
  set yout_n [expr {$ycap - 0.64}]
  contact via2 [expr {$xc + $xcross}] $yout_n
  wire_h metal2 $yout_n [expr {$xc + $xcross}] [expr {$width - 0.5}]
  foreach {net y} [list out_n $yout_n out_p $ydb] {
    contact via2 [expr {$width - 0.5}] $y
    stage_pin pins $net [list [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]]
  }

  stage_pin pins vdd [list 0 [expr {$height - 1.0}] $width $height]
  return $pins
}
proc frontend_rect {layer x0 y0 x1 y1} {
  rect $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

# a block's pin rectangle moved to the block's place: layer x0 y0 x1 y1
proc frontend_pin {pins net x y {index 0}} {
  lassign [lindex [dict get $pins $net] $index] layer x0 y0 x1 y1
  return [list $layer [expr {$x0 + $x}] [expr {$y0 + $y}] [expr {$x1 + $x}] [expr {$y1 + $y}]]
}

proc frontend_mid {a b} { expr {($a + $b) / 2.0} }

# the top cell's own copy of a pin, labelled as a port of the front end
proc frontend_port {net layer x0 y0 x1 y1} {
  rect $layer $x0 $y0 $x1 $y1
  pin $net $layer $x0 $y0 $x1 $y1
}

proc draw_frontend {} {
  set couple [draw_couple]
  set latch [draw_latch]
  set dac [draw_dac]
  set stage [draw_stage]
  load pulse_frontend -force

  # placement: the dac at the origin, the latch above it with its core nodes over the dac's outputs, the
  # couplers to the latch's left, the first limiter stage to its right
  set dac_height [lindex [frontend_pin $dac vdd 0 0] 4]
  set dac_width [lindex [frontend_pin $dac vdd 0 0] 3]
  set channel [expr {$dac_height + 6.5}]
  set trim_p [frontend_pin $latch trim_p 0 0]
  set out_p [frontend_pin $dac out_p 0 0]
  set xlatch [expr {[frontend_mid [lindex $out_p 1] [lindex $out_p 3]] - [frontend_mid [lindex $trim_p 1] [lindex $trim_p 3]]}]
  set ylatch $channel
  lassign [lrange [frontend_pin $latch vdd 0 0] 3 4] latch_width latch_height
  set ycouple [expr {$ylatch + 4.4}]
  set xstage [expr {$xlatch + $latch_width + 4.0}]
  set ystage $ylatch
  lassign [lrange [frontend_pin $stage vdd 0 0] 3 4] stage_width stage_height
  getcell offset_dac child 0 0 parent 0um 0um
  getcell pulse_rx child 0 0 parent ${xlatch}um ${ylatch}um
  getcell couple child 0 0 parent 0um ${ycouple}um
  getcell limiter_stage child 0 0 parent ${xstage}um ${ystage}um
  select clear

  # channel buses on metal4 between the dac and the latch
  set yvss [expr {$dac_height + 1.0}]
  set yvdd [expr {$dac_height + 2.6}]
  set ynbias [expr {$dac_height + 4.2}]
  set right [expr {$xstage + $stage_width}]
  frontend_rect metal4 0 [expr {$yvss - 0.4}] $right [expr {$yvss + 0.4}]
  frontend_rect metal4 [expr {$xlatch + $latch_width + 1.5}] [expr {$yvdd - 0.4}] $dac_width [expr {$yvdd + 0.4}]

  # core nodes, dac outputs up into the latch's trim pins
  foreach {dac_net latch_net} {out_p trim_p out_n trim_n} {
    lassign [frontend_pin $dac $dac_net 0 0] layer x0 y0 x1 y1
    lassign [frontend_pin $latch $latch_net $xlatch $ylatch] layer u0 v0 u1 v1
    set xd [frontend_mid $x0 $x1]
    set xl [frontend_mid $u0 $u1]
    # the jog runs on metal4 over the vss stubs that cross the channel
    set yjog [expr {$dac_height + 5.3}]
    frontend_rect metal3 [expr {$xd - 0.3}] $y1 [expr {$xd + 0.3}] [expr {$yjog + 0.3}]
    if {abs($xd - $xl) > 0.01} {
      contact via3 $xd $yjog
      frontend_rect metal4 $xd [expr {$yjog - 0.2}] $xl [expr {$yjog + 0.2}]
      contact via3 $xl $yjog
    }
    frontend_rect metal3 [expr {$xl - 0.3}] [expr {$yjog - 0.3}] [expr {$xl + 0.3}] $v0
  }

  # nbias bus, stubs from the dac, the latch and the stage
  set nbias_pins [list [frontend_pin $dac nbias 0 0] [frontend_pin $latch nbias $xlatch $ylatch] \
    [frontend_pin $stage nbias $xstage $ystage]]
  set xend 0
  foreach p $nbias_pins {
    lassign $p layer x0 y0 x1 y1
    set x [frontend_mid $x0 $x1]
    set y [expr {$y0 < $ynbias ? $y1 : $y0}]
    frontend_rect metal3 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$ynbias - 0.5}]
    frontend_rect metal3 [expr {$x - 0.5}] [expr {$ynbias - 0.5}] [expr {$x + 0.5}] [expr {$ynbias + 0.5}]
    contact via3 $x $ynbias
    set xend [expr {max($xend, $x + 0.5)}]
  }
  frontend_rect metal4 0 [expr {$ynbias - 0.3}] $xend [expr {$ynbias + 0.3}]
  frontend_port nbias metal4 0 [expr {$ynbias - 0.3}] 1.0 [expr {$ynbias + 0.3}]

  # vss: the dac's left rail, the latch's and the stage's bottom rails, down to the bus
  lassign [frontend_pin $dac vss 0 0] layer x0 y0 x1 y1
  frontend_rect metal3 $x0 $y1 $x1 [expr {$yvss + 0.4}]
  contact via3 [frontend_mid $x0 $x1] $yvss
  set taken [list [frontend_mid [lindex [frontend_pin $dac vdd 0 0] 1] [lindex [frontend_pin $dac vdd 0 0] 3]]]
  foreach net {trim_p trim_n nbias} {
    lassign [frontend_pin $latch $net $xlatch $ylatch] layer x0 y0 x1 y1
    lappend taken [frontend_mid $x0 $x1]
  }
  foreach {block x y} [list $latch $xlatch $ylatch $stage $xstage $ystage] {
    foreach rail [dict get $block vss] {
      lassign $rail layer x0 y0 x1 y1
      if {$x1 - $x0 < 3.0} continue
      set xs [expr {$x + [frontend_mid $x0 $x1]}]
      # keep clear of the other stubs that cross the channel
      foreach other $taken {
        if {abs($xs - $other) < 2.5} { set xs [expr {$xs < $other ? $other - 2.5 : $other + 2.5}] }
      }
      if {$xs - 0.75 < $x + $x0 || $xs + 0.75 > $x + $x1} { error "no room for a vss stub under $rail" }
      frontend_rect metal3 [expr {$xs - 0.75}] [expr {$yvss - 0.4}] [expr {$xs + 0.75}] [expr {$y + $y0 + 0.5}]
      contact via3 [expr {$xs - 0.3}] $yvss
      contact via3 [expr {$xs + 0.3}] $yvss
    }
  }
  frontend_port vss metal4 0 [expr {$yvss - 0.4}] 1.0 [expr {$yvss + 0.4}]

  # vdd: the dac's right rail up to the channel bus, the latch's and the stage's top rails on a bus above
  # them, joined in the gap between the latch and the stage
  lassign [frontend_pin $dac vdd 0 0] layer x0 y0 x1 y1
  frontend_rect metal3 $x0 $y1 $x1 [expr {$yvdd + 0.4}]
  contact via3 [frontend_mid $x0 $x1] $yvdd
  set ytop [expr {$ylatch + max($latch_height, $stage_height)}]
  frontend_rect metal4 $xlatch [expr {$ytop - 1.0}] $right $ytop
  foreach {block x y} [list $latch $xlatch $ylatch $stage $xstage $ystage] {
    lassign [frontend_pin $block vdd $x $y] layer x0 y0 x1 y1
    for {set xv [expr {$x0 + 1.0}]} {$xv < $x1 - 0.5} {set xv [expr {$xv + 3.0}]} {
      frontend_rect metal3 [expr {$xv - 0.5}] $y0 [expr {$xv + 0.5}] $ytop
      contact via3 $xv [expr {$ytop - 0.5}]
    }
  }
  set xgap [expr {$xlatch + $latch_width + 2.0}]
  frontend_rect metal4 [expr {$xgap - 0.4}] [expr {$ynbias + 1.0}] [expr {$xgap + 0.4}] $ytop
  frontend_rect metal3 [expr {$xgap - 0.4}] [expr {$yvdd - 0.4}] [expr {$xgap + 0.4}] [expr {$ynbias + 1.4}]
  contact via3 $xgap [expr {$ynbias + 1.0}]
  contact via3 $xgap $yvdd
  frontend_port vdd metal4 $xlatch [expr {$ytop - 1.0}] [expr {$xlatch + 1.0}] $ytop

  # couplers into the latch: in_p straight across, in_n down from the upper plate
  lassign [frontend_pin $latch in_p $xlatch $ylatch] layer x0 y0 x1 y1
  set y [frontend_mid $y0 $y1]
  frontend_rect metal4 10.0 [expr {$y - 0.25}] [expr {$x1 - 0.4}] [expr {$y + 0.25}]
  contact via3 [expr {$x1 - 0.7}] $y
  lassign [frontend_pin $latch in_n $xlatch $ylatch] layer x0 y0 x1 y1
  lassign [frontend_pin $couple in_n 0 $ycouple] layer u0 v0 u1 v1
  set y [frontend_mid $y0 $y1]
  set yplate [expr {$v0 + 0.6}]
  frontend_rect metal4 10.0 [expr {$yplate - 0.25}] 11.9 [expr {$yplate + 0.25}]
  frontend_rect metal4 11.4 [expr {$y - 0.25}] 11.9 [expr {$yplate + 0.25}]
  frontend_rect metal4 11.4 [expr {$y - 0.25}] [expr {$x1 - 0.4}] [expr {$y + 0.25}]
  contact via3 [expr {$x1 - 0.7}] $y

  # input bias ends out to the left edge, under the couplers
  foreach net {vb_in_p vb_in_n} {
    lassign [frontend_pin $latch $net $xlatch $ylatch] layer x0 y0 x1 y1
    set y [frontend_mid $y0 $y1]
    frontend_rect metal4 0 [expr {$y - 0.2}] [expr {$x1 - 0.2}] [expr {$y + 0.2}]
    contact via3 [expr {$x1 - 0.5}] $y
    frontend_port $net metal4 0 [expr {$y - 0.2}] 1.0 [expr {$y + 0.2}]
  }

  # latch outputs into the stage; out_p sits above out_n at the latch and in_p below in_n at the stage, so
  # out_n crosses under out_p's jog on metal2
  set gap [expr {$xlatch + $latch_width}]
  lassign [frontend_pin $latch out_p $xlatch $ylatch] layer x0 y0 x1 y1
  lassign [frontend_pin $stage in_p $xstage $ystage] layer u0 v0 u1 v1
  set ya [frontend_mid $y0 $y1]
  set yb [frontend_mid $v0 $v1]
  set xj [expr {$gap + 2.5}]
  frontend_rect metal3 $x0 [expr {$ya - 0.25}] [expr {$xj + 0.25}] [expr {$ya + 0.25}]
  frontend_rect metal3 [expr {$xj - 0.25}] [expr {$yb - 0.25}] [expr {$xj + 0.25}] [expr {$ya + 0.25}]
  frontend_rect metal3 [expr {$xj - 0.25}] [expr {$yb - 0.25}] $u1 [expr {$yb + 0.25}]
  set yp $yb
  lassign [frontend_pin $latch out_n $xlatch $ylatch] layer x0 y0 x1 y1
  lassign [frontend_pin $stage in_n $xstage $ystage] layer u0 v0 u1 v1
  set ya [frontend_mid $y0 $y1]
  set yb [frontend_mid $v0 $v1]
  if {$ya >= [lindex [frontend_pin $latch out_p $xlatch $ylatch] 2] || $yb <= $yp} { error "latch and stage pins moved" }
  set xj [expr {$gap + 0.8}]
  set xc [expr {$gap + 3.5}]
  frontend_rect metal3 $x0 [expr {$ya - 0.25}] [expr {$xj + 0.25}] [expr {$ya + 0.25}]
  frontend_rect metal3 [expr {$xj - 0.25}] [expr {$yb - 0.25}] [expr {$xj + 0.25}] [expr {$ya + 0.25}]
  contact via2 $xj $yb
  frontend_rect metal2 $xj [expr {$yb - 0.16}] $xc [expr {$yb + 0.16}]
  contact via2 $xc $yb
  frontend_rect metal3 [expr {$xc - 0.185}] [expr {$yb - 0.25}] $u1 [expr {$yb + 0.25}]

  # ports on the blocks' own pins at the edges
  foreach net {pad_p pad_n} { frontend_port $net {*}[frontend_pin $couple $net 0 $ycouple] }
  foreach net {out_p out_n} { frontend_port $net {*}[frontend_pin $stage $net $xstage $ystage] }
  foreach net [concat [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} {string cat offset_unit $k}] {offset_lsb0 offset_lsb1 offset_lsb2}] {
    frontend_port $net {*}[frontend_pin $dac $net 0 0]
  }
  select top cell
  return [list [expr {$right}] $ytop]
}

draw_frontend
gds write pulse_frontend.gds
quit -noprompt
