# vco leaf, drawn for magic -dnull -noconsole with the kit's magicrc, run in build/layout

# device groups, sizes as in xschem/vco.sch (w here is one finger's width)
set load_res      {w 2 l 0.9}
set dummy_res     {w 2 l 1.08}
set dummy_tail_res {w 2 l 1.67}
# RCAS (w 0.5u, l 22u with one bend, 45.18u in all) is drawn as two straight halves in
# series, because the kit generator's bent rppd leaves a poly sliver at one head
set cascode_res   {w 0.5 l 22.59}
set reference_res {w 1 l 1.8}
set diode_res     {w 1 l 1}
set vf_res        {w 0.5 l 12}
set tail_nmos     {w 2 l 0.25 nf 20}
set dummy_nmos    {w 2 l 0.5 nf 30}
set vp_varactor   {w 0.7 l 0.5 nf 1}
set vi_varactor   {w 0.15 l 0.15 nf 1}
set cascode_nmos  {w 2 l 0.25 nf 2}
set reference_nmos {w 2 l 0.5 nf 8}
set dump_nmos     {w 0.5 l 0.5 nf 1}
set floor_nmos    {w 2 l 0.5 nf 2}
set diode_nmos    {w 2 l 0.25 nf 4}
set mirror_pmos   {w 1 l 0.25}
set vf_pmos       {w 2 l 0.25 nf 2}

proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
  paint $layer
}

proc hwire {layer y x1 x2 {w 0.4}} {
  rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]
}

proc vwire {layer x y1 y2 {w 0.4}} {
  rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2
}

proc via {level x y {wx 0.4} {wy 0.4}} {
  rect via$level [expr {$x - $wx/2}] [expr {$y - $wy/2}] [expr {$x + $wx/2}] [expr {$y + $wy/2}]
}

proc tag {layer x y name} {
  box $x $y $x $y
  label $name c $layer
  port make
}

proc name {layer x y name} {
  box $x $y $x $y
  label $name c $layer
}

# generated devices: one cell a size, its port labels read back and removed
array set device_cell {}
array set device_pins {}
proc device {kind params} {
  global device_cell device_pins
  set key "$kind $params"
  if {[info exists device_cell($key)]} {return $key}
  set top [cellname list self]
  box 0 0 0 0
  magic::gencell sg13g2::$kind scratch {*}$params
  set cell [instance list celldef scratch]
  select cell scratch
  delete
  load $cell
  save $cell
  set pins {}
  set unit 0.01
  set f [open $cell.mag]
  foreach line [split [read $f] \n] {
    if {[lindex $line 0] eq "magscale"} {set unit [expr {0.01 * [lindex $line 1] / [lindex $line 2]}]}
    if {[lindex $line 0] eq "rlabel"} {
      dict set pins [lindex $line 7] [list [expr {([lindex $line 2] + [lindex $line 4]) * $unit / 2}] \
                                            [expr {([lindex $line 3] + [lindex $line 5]) * $unit / 2}]]
    }
  }
  close $f
  select top cell
  erase labels
  load $top
  set device_cell($key) $cell
  set device_pins($key) $pins
  return $key
}

proc mos_params {kind size} {
  return [concat $size [list m 1 guard 0 topc 0 botc 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0]]
}

# a single finger is labelled D, several D0, S1 and so on
proc first_column {pins} {
  if {[dict exists $pins D0]} {return [dict get $pins D0]}
  return [dict get $pins D]
}

# x of every source and drain column, first to last
proc mos_columns {key size} {
  global device_pins
  set pins $device_pins($key)
  set nf [dict get $size nf]
  set pitch [expr {[dict get $size l] + 0.38}]
  set x0 [lindex [first_column $pins] 0]
  set columns {}
  for {set i 0} {$i <= $nf} {incr i} {lappend columns [expr {$x0 + $i * $pitch}]}
  return $columns
}

# a mos with its even columns strapped at y_even and its odd ones at y_odd (metal2, from the
# columns' centre); returns the strap ends (even left, odd right) and the gate contact
proc mos {kind size x y y_even y_odd} {
  global device_pins
  set key [device $kind [mos_params $kind $size]]
  place $key $x $y
  set pins $device_pins($key)
  set columns [mos_columns $key $size]
  set y_c [expr {$y + [lindex [first_column $pins] 1]}]
  set width [expr {abs($y_odd - $y_even) > 0.6 ? 0.4 : 0.24}]
  set even {}
  set odd {}
  set i 0
  foreach column $columns {
    set strap [expr {$i % 2 ? $y_odd : $y_even}]
    via 1 [expr {$x + $column}] [expr {$y_c + $strap}] 0.26 $width
    if {$i % 2} {lappend odd [expr {$x + $column}]} else {lappend even [expr {$x + $column}]}
    incr i
  }
  set left [expr {[lindex $columns 0] + $x - 0.6}]
  set right [expr {[lindex $columns end] + $x + 0.6}]
  hwire metal2 [expr {$y_c + $y_even}] $left [expr {[lindex $even end] + 0.2}] $width
  hwire metal2 [expr {$y_c + $y_odd}] [expr {[lindex $odd 0] - 0.2}] $right $width
  set gate [dict get $pins G]
  return [list $left [expr {$y_c + $y_even}] $right [expr {$y_c + $y_odd}] \
               [expr {$x + [lindex $gate 0]}] [expr {$y + [lindex $gate 1]}]]
}

proc resistor {size x y} {
  set key [device rppd [concat $size {bar 0 guard 0 vias 0}]]
  place $key $x $y
  global device_pins
  return [list [lindex [dict get $device_pins($key) R1] 1] [lindex [dict get $device_pins($key) R2] 1]]
}

# via on a resistor pad, growing away from the body
proc resistor_pad {x y up} {
  if {$up} {
    rect via1 [expr {$x - 0.5}] [expr {$y - 0.12}] [expr {$x + 0.5}] [expr {$y + 0.3}]
  } else {
    rect via1 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.12}]
  }
}

proc place {key x y {orient 0}} {
  global device_cell
  if {$orient eq "0"} {
    getcell $device_cell($key) child 0 0 parent $x $y
  } else {
    getcell $device_cell($key) $orient child 0 0 parent $x $y
  }
}

# the kit's npn13G2 cell (Nx=1) or its PCell drawn with Nx=2, pads 1.03 to 1.45 um above and
# below the origin, collector on top unless the cell is flipped (orient v)
proc npn {cell x y {orient 0}} {
  if {$orient eq "0"} {
    getcell $cell child 0 0 parent $x $y
  } else {
    getcell $cell $orient child 0 0 parent $x $y
  }
}

# via1 on a pad at side +1 (top) or -1 (bottom) of a cell at y, metal2 on to y_end
proc pad {x y side {y_end {}}} {
  set near [expr {$y + $side * 1.03}]
  set far [expr {$y + $side * 1.45}]
  rect via1 [expr {$x - 0.4}] $near [expr {$x + 0.4}] $far
  if {$y_end ne ""} {rect metal2 [expr {$x - 0.2}] $near [expr {$x + 0.2}] $y_end}
}

# tap strip (ptap or ntap) from x1 to x2 centred on y, metal1 over it and a contact every 1 um
proc tap_strip {kind x1 x2 y half} {
  rect $kind $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
  rect metal1 $x1 [expr {$y - 0.35}] $x2 [expr {$y + 0.35}]
  for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.3} {set x [expr {$x + 1.0}]} {
    rect ${kind}c [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  }
}

proc stack {x y from to} {
  for {set level $from} {$level < $to} {incr level} {via $level $x $y}
}

# varactor: source and drain joined by a metal1 bar 1.1 um beyond the device, away from its gate
proc varactor {size x y side} {
  global device_pins
  set key [device sg13_lv_pmos [concat $size {m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]]
  place $key $x $y [expr {$side > 0 ? "0" : "v"}]
  set columns [mos_columns $key $size]
  set left [expr {$x + [lindex $columns 0]}]
  set right [expr {$x + [lindex $columns end]}]
  set column_y [expr {$y + $side * [lindex [first_column $device_pins($key)] 1]}]
  set bar [expr {$y - $side * 1.1}]
  vwire metal1 $left [expr {$bar - $side * 0.1}] $column_y 0.2
  vwire metal1 $right [expr {$bar - $side * 0.1}] $column_y 0.2
  hwire metal1 $bar [expr {$left - 0.1}] [expr {$right + 0.1}] 0.4
  return [list $bar [expr {$y + $side * [lindex [dict get $device_pins($key) G] 1]}]]
}

# supply and bias loops round the ring, inner first, reached from each stage's outer edges
set loops {vcas nfast nslow vp vi vcc vss nbias}
proc loop_offset {net} {
  global loops
  set i [lsearch $loops $net]
  if {$i < 0} {error "no loop for $net"}
  return [expr {2.0 + 1.6 * $i}]
}
proc loop_width {net} {
  return [expr {$net in {vcc vss} ? 1.0 : 0.6}]
}

proc exit_down {x y net} {
  set y_loop [expr {-[loop_offset $net]}]
  via 2 $x $y
  vwire metal3 $x [expr {$y_loop - 0.2}] [expr {$y + 0.2}] 0.3
  via 3 $x $y_loop
}

proc exit_left {x y net} {
  set x_loop [expr {-[loop_offset $net]}]
  via 2 $x $y
  hwire metal3 $y [expr {$x_loop - 0.2}] [expr {$x + 0.2}] 0.3
  via 3 $x_loop $y
}

# ring stage in its own frame, a W by W square with its top right corner on the ring's centre.
# The input enters through the top edge and the output leaves through the right edge.
set W 36.0
set col_pitch 9.25
set x_left [expr {$W - 1.5 - 5.2 - $col_pitch}]
set x_right [expr {$x_left + $col_pitch}]
set c_left [expr {$x_left + 0.925}]
set c_right [expr {$x_right + 0.925}]
set y_main [expr {$W - 1.5 - 3.33}]
# cells 0.7 um apart, and the flipped main row turns its taller side to the latch
set y_latch [expr {$y_main - 8.26}]
set y_cas [expr {$y_latch - 7.81}]
set y_fast [expr {$y_cas - 5.7}]
set y_slow [expr {$y_fast - 3.6}]

# ring links: outputs at (0, y0 -+ d) and the next stage's inputs at (+-d, y0) from the centre,
# so every link wire, crossed or not, is 2d long
set link_d 2.0
set y_mid [expr {$W - 9.0}]
set y_p [expr {$y_mid - $link_d}]
set y_n [expr {$y_mid + $link_d}]
set x_in $y_mid

# dummy clk_buf pair slot, loads and varactors, mirrored about y_mid
set x_dummy 3.85
set x_tap 4.4
set x_load 8.8
set x_vp 11.9
set x_vi 13.6
set ring_wire 0.3

proc ring_stage {} {
  global W x_left x_right c_left c_right y_main y_latch y_cas y_fast y_slow y_mid y_p y_n x_in link_d
  global x_tap x_load x_vp x_vi ring_wire load_res tail_nmos vp_varactor vi_varactor
  set npn2 npn13G2_x2

  # main pair flipped, so its bases face the input edge and its collectors the latch
  npn $npn2 $x_left $y_main v
  npn $npn2 $x_right $y_main v
  npn $npn2 $x_left $y_latch
  npn $npn2 $x_right $y_latch
  npn $npn2 $x_left $y_cas
  npn $npn2 $x_right $y_cas

  # outputs: n on the left column (QMA, QLA collectors), p on the right (QMB, QLB)
  foreach c [list $c_left $c_right] y_line [list $y_n $y_p] {
    vwire metal1 $c [expr {$y_latch + 1.03}] [expr {$y_main - 1.03}] 0.4
    stack $c $y_line 1 4
  }
  hwire metal4 $y_n $x_tap $W $ring_wire
  hwire metal4 $y_p $x_tap $W $ring_wire
  via 4 $W $y_n
  via 4 $W $y_p

  # latch bases crossed on metal3: n to QLB, p to QLA
  foreach x [list [expr {$c_right + 1.2}] [expr {$c_left - 1.2}]] y_line [list $y_n $y_p] {
    set y_turn [expr {$y_latch - 1.9}]
    pad $x $y_latch -1 [expr {$y_turn - 0.2}]
    via 2 $x $y_turn
    vwire metal3 $x [expr {$y_turn - 0.2}] [expr {$y_line + 0.2}] $ring_wire
    via 3 $x $y_line
  }

  # inputs: a to QMA's base, b to QMB's
  set x_a [expr {$c_left + 0.4}]
  set y_a [expr {$W - $link_d}]
  pad $x_a $y_main 1 [expr {$y_a + 0.2}]
  via 2 $x_a $y_a
  hwire metal3 $y_a [expr {$x_a - 0.2}] [expr {$x_in + 0.2}] $ring_wire
  stack $x_in $y_a 3 5
  set x_b [expr {$c_right - 1.4}]
  set y_b [expr {$W + $link_d}]
  pad $x_b $y_main 1 [expr {$y_a + 0.2}]
  via 2 $x_b $y_a
  vwire metal3 $x_b [expr {$y_a - 0.2}] [expr {$y_b + 0.15}] $ring_wire
  hwire metal3 $y_b [expr {$x_in - 0.2}] [expr {$x_b + 0.15}] $ring_wire
  stack $x_in $y_b 3 5

  # emitters: bars across each row, down to the cascode collectors
  hwire metal2 $y_main [expr {$c_left - 1.0}] [expr {$c_right + 1.0}] 0.6
  hwire metal2 $y_latch [expr {$c_left - 1.0}] [expr {$c_right + 1.0}] 0.6
  foreach x [list [expr {$c_left + 1.4}] [expr {$c_right - 1.4}]] y_row [list $y_main $y_latch] {
    via 2 $x $y_row
    pad $x $y_cas 1
    via 2 $x [expr {$y_cas + 1.24}]
    vwire metal3 $x [expr {$y_cas + 1.04}] [expr {$y_row + 0.2}]
  }

  # cascode bases on vcas
  set y_vcas [expr {$y_cas - 2.6}]
  foreach x [list [expr {$c_left + 1.2}] [expr {$c_right + 1.2}]] {pad $x $y_cas -1 [expr {$y_vcas - 0.2}]}
  hwire metal2 $y_vcas [expr {$c_left + 0.8}] [expr {$c_right + 1.6}]
  exit_down [expr {$c_right + 1.2}] $y_vcas vcas

  # tails: sources on even columns, drains on odd, main above latch
  set fast [mos sg13_lv_nmos $tail_nmos $c_left $y_fast -0.5 0.5]
  set slow [mos sg13_lv_nmos $tail_nmos [expr {$W - 7.6}] $y_slow -0.5 0.5]
  foreach tail [list $fast $slow] x_cascode [list [expr {$c_left - 1.0}] [expr {$c_right - 0.6}]] \
      x_gate [list [expr {$c_left - 6.0}] [expr {$W - 1.6}]] x_source [list [expr {$c_left - 4.8}] [expr {$W - 14.0}]] \
      net {nfast nslow} {
    lassign $tail - y_source - y_drain - y_gate
    via 2 $x_cascode $y_cas
    via 2 $x_cascode $y_drain
    vwire metal3 $x_cascode [expr {$y_drain - 0.2}] [expr {$y_cas + 0.2}]
    set y_stack [expr {$y_gate - 0.9}]
    vwire metal1 $x_gate $y_stack $y_gate 0.3
    via 1 $x_gate $y_stack
    exit_down $x_gate $y_stack $net
    exit_down $x_source $y_source vss
  }

  # loads: n above its line, p below, vcc at the far end
  foreach side {1 -1} y_line [list $y_n $y_p] {
    set y_res [expr {$y_mid + $side * 3.2}]
    lassign [resistor $load_res $x_load $y_res] r1 r2
    set y_near [expr {$y_res + ($side > 0 ? $r2 : $r1)}]
    set y_far [expr {$y_res + ($side > 0 ? $r1 : $r2)}]
    resistor_pad $x_load $y_near [expr {$side < 0}]
    vwire metal2 $x_load $y_line $y_near
    stack $x_load $y_line 2 4
    set y_vcc [expr {$y_mid + $side * 5.5}]
    resistor_pad $x_load $y_far [expr {$side > 0}]
    vwire metal2 $x_load $y_far $y_vcc
    exit_left $x_load $y_vcc vcc

    # varactors in one nwell a side, tap on the far side of the bar
    set y_var [expr {$y_mid + $side * 2.9}]
    foreach x [list $x_vp $x_vi] size [list $vp_varactor $vi_varactor] net {vp vi} step {6.5 7.5} {
      lassign [varactor $size $x $y_var $side] y_bar y_gate
      set y_exit [expr {$y_mid + $side * $step}]
      vwire metal1 $x $y_gate $y_exit 0.3
      stack $x $y_exit 1 2
      exit_left $x $y_exit $net
    }
    hwire metal1 $y_bar [expr {$x_vp - 0.5}] [expr {$x_vi + 0.4}] 0.4
    stack [expr {($x_vp + $x_vi) / 2}] $y_bar 1 4
    set y_tap [expr {$y_var - $side * 2.2}]
    rect nwell [expr {$x_vp - 1.6}] [expr {$y_var - $side * 3.0}] [expr {$x_vi + 1.3}] [expr {$y_var + $side * 1.6}]
    rect ntap [expr {$x_vp - 1.0}] [expr {$y_tap - 0.5}] [expr {$x_vi + 0.7}] [expr {$y_tap + 0.5}]
    rect metal1 [expr {$x_vp - 1.0}] [expr {$y_tap - 0.35}] [expr {$x_vi + 0.7}] [expr {$y_tap + 0.35}]
    for {set x [expr {$x_vp - 0.6}]} {$x < $x_vi + 0.5} {set x [expr {$x + 1.0}]} {
      rect ntapc [expr {$x - 0.15}] [expr {$y_tap - 0.15}] [expr {$x + 0.15}] [expr {$y_tap + 0.15}]
    }
    set x_well [expr {$x_vp - 0.7}]
    stack $x_well $y_tap 1 3
    vwire metal3 $x_well $y_tap $y_vcc 0.3
    hwire metal3 $y_vcc $x_load [expr {$x_well + 0.15}] 0.3

    # dummy pair slot: base taps on the output lines
    set y_slot [expr {$y_mid + $side * 3.9}]
    pad $x_tap $y_slot [expr {-$side}] $y_line
    stack $x_tap $y_line 2 4
  }
}

# copy of the clk_buf input pair on stages 1 and 3, in the stage's frame: the pair in the slot,
# its loads and tail outside the loops
proc dummy {} {
  global y_mid x_dummy dummy_res dummy_tail_res dummy_nmos
  set x_rest -17.0
  set y_up [expr {$y_mid + 3.9}]
  set y_down [expr {$y_mid - 3.9}]

  # QD A on p (lower, flipped) collects dn, QD B on n (upper) collects dp
  npn npn13G2 $x_dummy $y_up
  npn npn13G2 $x_dummy $y_down v
  set y_dp [expr {$y_up + 1.9}]
  set y_dn [expr {$y_down - 1.9}]
  pad $x_dummy $y_up 1 [expr {$y_dp + 0.2}]
  pad $x_dummy $y_down -1 [expr {$y_dn - 0.2}]

  # emitters joined on metal3, out at y_mid
  set x_e [expr {$x_dummy - 0.75}]
  via 2 $x_e $y_up
  via 2 $x_e $y_down
  vwire metal3 $x_e [expr {$y_down - 0.2}] [expr {$y_up + 0.2}]

  # loads and tail resistor in a column beyond the loops
  foreach y_wire [list $y_dp $y_dn] side {1 -1} {
    hwire metal2 $y_wire [expr {$x_rest - 0.2}] [expr {$x_dummy + 0.4}]
    set y_res [expr {$y_wire + $side * 1.6}]
    lassign [resistor $dummy_res $x_rest $y_res] r1 r2
    set y_near [expr {$y_res + ($side > 0 ? $r2 : $r1)}]
    set y_far [expr {$y_res + ($side > 0 ? $r1 : $r2)}]
    resistor_pad $x_rest $y_near [expr {$side < 0}]
    vwire metal2 $x_rest $y_wire $y_near
    resistor_pad $x_rest $y_far [expr {$side > 0}]
    set y_vcc [expr {$y_far + $side * 1.0}]
    vwire metal2 $x_rest $y_far $y_vcc
    via 2 $x_rest $y_vcc
    hwire metal3 $y_vcc $x_rest [expr {-[loop_offset vcc] + 0.2}] 0.3
    via 3 [expr {-[loop_offset vcc]}] $y_vcc
  }
  set x_tail [expr {$x_rest - 4.0}]
  hwire metal3 $y_mid [expr {$x_tail - 0.2}] [expr {$x_e + 0.15}] 0.3
  lassign [resistor $dummy_tail_res $x_tail [expr {$y_mid - 1.6}]] r1 r2
  set y_top [expr {$y_mid - 1.6 + $r1}]
  set y_bottom [expr {$y_mid - 1.6 + $r2}]
  resistor_pad $x_tail $y_top 1
  via 2 $x_tail $y_mid
  vwire metal2 $x_tail $y_top $y_mid
  resistor_pad $x_tail $y_bottom 0

  # tail mos as two halves below, drains on odd columns up to the tail resistor
  set x_mos [expr {$x_tail - 4.0}]
  set half [dict replace $dummy_nmos nf 15]
  set x_source [expr {$x_mos - 5.0}]
  set x_gate [expr {$x_mos + 3.0}]
  foreach y [list [expr {$y_mid - 11.0}] [expr {$y_mid - 15.0}]] {
    lassign [mos sg13_lv_nmos $half $x_mos $y -0.5 0.5] - y_source - y_drain - y_gate
    via 2 $x_tail $y_drain
    via 2 $x_source $y_source
    set y_stack [expr {$y_gate - 0.9}]
    vwire metal1 $x_gate $y_stack $y_gate 0.3
    stack $x_gate $y_stack 1 3
    lappend drains $y_drain
    lappend sources $y_source
    lappend gates $y_stack
  }
  via 2 $x_tail $y_bottom
  vwire metal3 $x_tail [expr {[lindex $drains end] - 0.2}] [expr {$y_bottom + 0.2}]

  # substrate tie under the lower half, on vss: the halves sit beyond the loops, over 20 um from
  # the npn cells' ties (latch-up rule LU.b), and the strip reaches every part of both within 9 um
  set y_tie [expr {$y_mid - 18.6}]
  tap_strip ptap [expr {$x_mos - 6.75}] [expr {$x_mos + 6.75}] $y_tie 0.4
  stack $x_source $y_tie 1 3
  vwire metal3 $x_source [expr {$y_tie - 0.2}] [expr {[lindex $sources 0] + 0.2}]
  vwire metal3 $x_gate [expr {[lindex $gates end] - 0.2}] [expr {[lindex $gates 0] + 0.2}]

  # tail supply and bias to their loops on metal2
  foreach net {vss nbias} x [list $x_source $x_gate] y [list [lindex $sources 0] [lindex $gates end]] {
    set x_loop [expr {-[loop_offset $net]}]
    hwire metal2 $y $x $x_loop
    stack $x_loop $y 2 4
  }
}

# bias row: every pin rises on metal3 to its own metal2 track in the channel above
set bias_nets {vcc vss vcas nfast nslow nbias pt sl yf iband vf vctl fdump fdn sfa sfb a0 c0 vce yfe sle afl a2}
set y_channel 19.0
set channel_pitch 0.8

proc track_y {net} {
  global bias_nets y_channel channel_pitch
  set i [lsearch $bias_nets $net]
  if {$i < 0} {error "no track for $net"}
  return [expr {$y_channel + $i * $channel_pitch}]
}

proc stub {x y net} {
  set y_net [track_y $net]
  via 2 $x $y
  vwire metal3 $x [expr {$y - 0.2}] [expr {$y_net + 0.2}]
  via 2 $x $y_net
}

proc bias_npn {x y collector base emitter} {
  npn npn13G2 $x $y
  pad $x $y 1 [expr {$y + 2.1}]
  stub $x [expr {$y + 1.9}] $collector
  hwire metal2 $y [expr {$x - 1.8}] $x 0.6
  stub [expr {$x - 1.6}] $y $emitter
  pad $x $y -1 [expr {$y - 2.1}]
  hwire metal2 [expr {$y - 1.9}] [expr {$x - 0.4}] [expr {$x + 1.8}]
  stub [expr {$x + 1.6}] [expr {$y - 1.9}] $base
}

proc bias_mos {kind size x y drain gate source} {
  set strap [expr {[dict get $size w] >= 2 ? 0.5 : ([dict get $size w] >= 1 ? 0.25 : 0.0)}]
  lassign [mos $kind $size $x $y [expr {-$strap}] $strap] x_source y_source x_drain y_drain x_gate y_gate
  rect metal2 [expr {$x_source - 0.2}] [expr {$y_source - 0.2}] [expr {$x_source + 0.2}] [expr {$y_source + 0.2}]
  rect metal2 [expr {$x_drain - 0.2}] [expr {$y_drain - 0.2}] [expr {$x_drain + 0.2}] [expr {$y_drain + 0.2}]
  stub $x_source $y_source $source
  stub $x_drain $y_drain $drain
  rect via1 [expr {$x_gate - 0.2}] [expr {$y_gate - 0.45}] [expr {$x_gate + 0.2}] [expr {$y_gate + 0.05}]
  stub $x_gate [expr {$y_gate - 0.25}] $gate
}

proc bias_res {size x y top bottom} {
  lassign [resistor $size $x $y] r1 r2
  set y_top [expr {$y + $r1}]
  set y_bottom [expr {$y + $r2}]
  resistor_pad $x $y_top 1
  stub $x [expr {$y_top + 0.1}] $top
  resistor_pad $x $y_bottom 0
  set x_side [expr {$x + [dict get $size w] / 2 + 0.8}]
  hwire metal2 [expr {$y_bottom - 0.1}] $x $x_side
  stub $x_side [expr {$y_bottom - 0.1}] $bottom
}

proc bias_res_pair {size x y outer_left outer_right} {
  set x_right [expr {$x + 1.6}]
  foreach xr [list $x $x_right] {lassign [resistor $size $xr $y] r1 r2}
  set y_top [expr {$y + $r1}]
  set y_bottom [expr {$y + $r2}]
  resistor_pad $x $y_top 1
  resistor_pad $x_right $y_top 1
  hwire metal2 [expr {$y_top + 0.1}] $x $x_right
  resistor_pad $x $y_bottom 0
  resistor_pad $x_right $y_bottom 0
  hwire metal2 [expr {$y_bottom - 0.1}] [expr {$x - 1.0}] $x
  hwire metal2 [expr {$y_bottom - 0.1}] $x_right [expr {$x_right + 1.0}]
  stub [expr {$x - 1.0}] [expr {$y_bottom - 0.1}] $outer_left
  stub [expr {$x_right + 1.0}] [expr {$y_bottom - 0.1}] $outer_right
}


# half width of a mos with its strap ends
proc mos_half {size} {
  return [expr {[dict get $size nf] * ([dict get $size l] + 0.38) / 2 + 1.0}]
}


# layout
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
gds read npn13G2_x2.gds
load ring_stage
ring_stage
save ring_stage
load dummy_pair
dummy
save dummy_pair
load vco

# stage k is stage 0 turned by k quarter turns anticlockwise about the ring's centre
proc turn {k x y} {
  for {set i 0} {$i < $k} {incr i} {lassign [list [expr {-$y}] $x] x y}
  return [list $x $y]
}
set orients {0 270 180 90}
for {set k 0} {$k < 4} {incr k} {
  lassign [turn $k [expr {-$W}] [expr {-$W}]] x y
  box 0 0 0 0
  getcell ring_stage [lindex $orients $k] child 0 0 parent $x $y
  if {$k % 2} {getcell dummy_pair [lindex $orients $k] child 0 0 parent $x $y}
}

# links on metal5, the 3 to 0 link crossing p and n by taking the other corner
proc segment {k x1 y1 x2 y2} {
  lassign [turn $k $x1 $y1] xa ya
  lassign [turn $k $x2 $y2] xb yb
  rect metal5 [expr {min($xa,$xb) - 0.2}] [expr {min($ya,$yb) - 0.2}] [expr {max($xa,$xb) + 0.2}] [expr {max($ya,$yb) + 0.2}]
}
set y0 [expr {$y_mid - $W}]
set d $link_d
for {set k 0} {$k < 4} {incr k} {
  set turn_p [expr {$k == 3 ? -$d : $d}]
  foreach net [list p${k}p p${k}n] y_out [list [expr {$y0 - $d}] [expr {$y0 + $d}]] x_in [list $turn_p [expr {-$turn_p}]] {
    segment $k 0 $y_out $x_in $y_out
    segment $k $x_in $y_out $x_in $y0
    lassign [turn $k $x_in $y_out] x y
    tag metal5 $x $y $net
  }
}

# loops
foreach net $loops {
  set r [expr {$W + [loop_offset $net]}]
  set w [expr {[loop_width $net] / 2}]
  rect metal4 [expr {-$r - $w}] [expr {-$r - $w}] [expr {$r + $w}] [expr {-$r + $w}]
  rect metal4 [expr {-$r - $w}] [expr {$r - $w}] [expr {$r + $w}] [expr {$r + $w}]
  rect metal4 [expr {-$r - $w}] [expr {-$r - $w}] [expr {-$r + $w}] [expr {$r + $w}]
  rect metal4 [expr {$r - $w}] [expr {-$r - $w}] [expr {$r + $w}] [expr {$r + $w}]
}
foreach net {vp vi vcc vss nbias} {
  tag metal4 [expr {-$W - [loop_offset $net]}] 0 $net
}

# bias row right of the loops
set x [expr {$W + 16.0}]
set y_row 5.0
set bias_left $x
foreach {kind size nets} [list \
    pair $cascode_res {vcc vcas} \
    npn {} {vcas vcas vce} \
    nmos $cascode_nmos {vce vce vss} \
    nmos $reference_nmos {a0 nbias vss} \
    npn {} {c0 vcas a0} \
    res $reference_res {pt c0} \
    npn {} {fdump fdump fdn} \
    nmos $dump_nmos {fdn fdn vss} \
    npn {} {iband pt afl} \
    nmos $floor_nmos {afl nbias vss} \
    npn {} {yf yf yfe} \
    res $diode_res {yfe nfast} \
    nmos $diode_nmos {nfast nfast vss} \
    npn {} {sl vcas a2} \
    nmos $diode_nmos {a2 nfast vss} \
    npn {} {sl sl sle} \
    res $diode_res {sle nslow} \
    nmos $diode_nmos {nslow nslow vss} \
    res $vf_res {sfa sfb} \
    pmos [concat $mirror_pmos {nf 32}] {pt pt vcc} \
    pmos [concat $mirror_pmos {nf 32}] {sl pt vcc} \
    pmos [concat $mirror_pmos {nf 10}] {yf pt vcc} \
    pmos [concat $mirror_pmos {nf 11}] {iband iband vcc} \
    pmos [concat $mirror_pmos {nf 4}] {yf iband vcc} \
    pmos [concat $mirror_pmos {nf 3}] {sfa pt vcc} \
    pmos [concat $mirror_pmos {nf 3}] {sfb pt vcc} \
    pmos $vf_pmos {fdump vf sfa} \
    pmos $vf_pmos {yf vctl sfb}] {
  switch $kind {
    res {
      set half [expr {[dict get $size w] / 2 + 1.2}]
      set x [expr {$x + $half}]
      bias_res $size $x $y_row {*}$nets
    }
    pair {
      set x [expr {$x + 2.2}]
      bias_res_pair $size $x $y_row {*}$nets
      set half 3.6
      set x [expr {$x + 1.4}]
    }
    npn {
      set half 3.7
      set x [expr {$x + $half}]
      bias_npn $x $y_row {*}$nets
    }
    default {
      set half [mos_half $size]
      set x [expr {$x + $half}]
      if {$kind eq "pmos" && ![info exists pmos_left]} {set pmos_left [expr {$x - $half}]}
      bias_mos sg13_lv_$kind $size $x $y_row {*}$nets
    }
  }
  set x [expr {$x + $half + 1.0}]
}
set bias_right $x

# pmos well with its tap, substrate tap under the rest
rect nwell [expr {$pmos_left - 1.0}] [expr {$y_row - 4.0}] [expr {$bias_right + 0.5}] [expr {$y_row + 1.8}]
tap_strip ntap $pmos_left [expr {$bias_right - 0.5}] [expr {$y_row - 2.9}] 0.5
set ptap_left [expr {$bias_left + 6.0}]
tap_strip ptap $ptap_left [expr {$pmos_left - 4.0}] [expr {$y_row - 5.0}] 0.4
via 1 [expr {$pmos_left - 0.0}] [expr {$y_row - 2.9}]
hwire metal2 [expr {$y_row - 2.9}] [expr {$pmos_left - 0.6}] [expr {$pmos_left + 0.2}]
stub [expr {$pmos_left - 0.6}] [expr {$y_row - 2.9}] vcc
via 1 [expr {$ptap_left + 0.3}] [expr {$y_row - 5.0}]
stub [expr {$ptap_left + 0.3}] [expr {$y_row - 5.0}] vss

# channel tracks: loop nets run left to their loop
foreach net {vf vctl iband} {
  tag metal2 [expr {$bias_right - 0.3}] [track_y $net] $net
}
foreach net $bias_nets {
  if {$net in $loops} {
    set start [expr {$W + [loop_offset $net]}]
    stack $start [track_y $net] 2 4
  } else {
    set start [expr {$bias_left - 1.0}]
  }
  hwire metal2 [track_y $net] [expr {$start - 0.2}] $bias_right
}

save vco
gds write vco.gds
quit -noprompt
