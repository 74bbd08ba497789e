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

# floorplan
set stage_pitch 32.0
set npn_pitch 7.4
set y_tail 3.0
set y_cas 11.5
set y_latch 19.3
set y_main 27.1
set y_load 34.5
set y_var 40.0
set y_track 46.0
set track_pitch 2.0
set y_dummy 64.0

# ring outputs on narrow metal, because their capacitance sets the ring's speed
set ring_wire 0.3

# phase tracks, bottom up
set tracks {p0p p0n p1p p1n p2p p2n p3p p3n}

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

# the kit's npn13G2 cell, pads as (dx dy) from its origin
proc npn {x y} {
  getcell npn13G2 child 0 0 parent $x $y
}

# collector and base pads to metal2 stubs ending at dy from the cell origin
proc npn_collector {x y dy} {
  rect via1 [expr {$x - 0.4}] [expr {$y + 1.03}] [expr {$x + 0.4}] [expr {$y + 1.45}]
  rect metal2 [expr {$x - 0.4}] [expr {$y + 1.03}] [expr {$x + 0.4}] [expr {$y + $dy + 0.2}]
}

proc npn_base {x y dy} {
  rect via1 [expr {$x - 0.4}] [expr {$y - 1.45}] [expr {$x + 0.4}] [expr {$y - 1.03}]
  rect metal2 [expr {$x - 0.4}] [expr {$y - 1.03}] [expr {$x + 0.4}] [expr {$y - $dy - 0.2}]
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

proc place {key x y} {
  global device_cell
  getcell $device_cell($key) child 0 0 parent $x $y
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

# varactor: source and drain joined by a metal1 bar under the device
proc varactor {size x y} {
  set key [device sg13_lv_pmos [concat $size {m 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]]
  place $key $x $y
  global device_pins
  set columns [mos_columns $key $size]
  set left [expr {$x + [lindex $columns 0]}]
  set right [expr {$x + [lindex $columns end]}]
  set column_y [expr {$y + [lindex [first_column $device_pins($key)] 1]}]
  vwire metal1 $left [expr {$y - 1.2}] $column_y 0.2
  vwire metal1 $right [expr {$y - 1.2}] $column_y 0.2
  hwire metal1 [expr {$y - 1.1}] [expr {$left - 0.1}] [expr {$right + 0.1}] 0.4
  return [expr {$y + [lindex [dict get $device_pins($key) G] 1]}]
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

# copy of the clk_buf input pair on stages 1 and 3, where stages 0 and 2 drive the real one
proc dummy {x0 x_pkn x_pkp} {
  global y_dummy dummy_res dummy_tail_res dummy_nmos
  set center [expr {$x0 + 15.1}]
  set xa [expr {$x0 + 11.4}]
  set xb [expr {$x0 + 18.8}]
  set y $y_dummy

  # pair: A on base pkp collects dn, B on base pkn collects dp
  npn $xa $y
  npn $xb $y
  npn_base $xa $y 1.9
  npn_base $xb $y 2.9
  hwire metal2 [expr {$y - 1.9}] [expr {$xa - 0.4}] [expr {$x_pkp + 0.3}]
  hwire metal2 [expr {$y - 2.9}] [expr {$x_pkn - 0.3}] [expr {$xb + 0.4}]
  via 2 $x_pkp [expr {$y - 1.9}]
  via 2 $x_pkn [expr {$y - 2.9}]
  hwire metal2 $y [expr {$xa - 0.9}] [expr {$xb + 0.9}] 0.6

  # loads above the collectors, tail resistor between them
  set y_res [expr {$y + 6.0}]
  set y_vcc [expr {$y + 9.0}]
  foreach x [list $xa $xb] {
    set pads [resistor $dummy_res $x $y_res]
    set y_top [expr {$y_res + [lindex $pads 0]}]
    set y_bottom [expr {$y_res + [lindex $pads 1]}]
    npn_collector $x $y [expr {$y_bottom - $y - 0.3}]
    resistor_pad $x $y_bottom 0
    resistor_pad $x $y_top 1
    vwire metal2 $x [expr {$y_top - 0.12}] $y_vcc 0.6
  }
  set pads [resistor $dummy_tail_res $center $y_res]
  set y_top [expr {$y_res + [lindex $pads 0]}]
  set y_bottom [expr {$y_res + [lindex $pads 1]}]
  resistor_pad $center $y_bottom 0
  vwire metal2 $center $y [expr {$y_bottom + 0.1}]
  resistor_pad $center $y_top 1
  via 2 $center [expr {$y_top + 0.1}]

  # tail mos, gate on nbias, drain up from the tail resistor
  set y_mos [expr {$y + 13.5}]
  set tail [mos sg13_lv_nmos $dummy_nmos $center $y_mos -0.5 0.5]
  lassign $tail x_left y_source x_right y_drain x_gate y_gate
  via 2 $center $y_drain
  vwire metal3 $center [expr {$y_top - 0.1}] [expr {$y_drain + 0.2}]
  foreach x [list [expr {$x0 + 4.0}] [expr {$x0 + 26.2}]] {
    via 2 $x $y_source
    vwire metal3 $x [expr {$y_source - 0.2}] [expr {$y + 17.5}]
  }
  foreach x [list [expr {$center - 6.0}] [expr {$center + 6.0}]] {
    vwire metal1 $x $y_gate [expr {$y + 11.2}]
    via 1 $x [expr {$y + 11.2}]
  }
}

# one ring stage at x0, outputs pk(p/n), inputs in_a (main pair A base) and in_b
proc stage {k x0 in_a in_b dummy} {
  global npn_pitch y_tail y_cas y_latch y_main y_load y_var y_track track_pitch y_dummy stage_pitch tracks ring_wire
  global load_res tail_nmos vp_varactor vi_varactor
  set center [expr {$x0 + 15.1}]
  for {set j 0} {$j < 4} {incr j} {set cx($j) [expr {$x0 + 4.0 + $j * $npn_pitch}]}
  set x_pkn [expr {$center - 0.8}]
  set x_pkp [expr {$center + 0.8}]

  # tails: sources on even columns, drains on odd
  set main [mos sg13_lv_nmos $tail_nmos [expr {$x0 + 7.7}] $y_tail -0.5 0.5]
  mos sg13_lv_nmos $tail_nmos [expr {$x0 + 22.5}] $y_tail -0.5 0.5
  lassign $main - y_source - y_drain - y_gate
  vwire metal1 [expr {$x0 + 7.7}] [expr {$y_tail - 3.4}] $y_gate
  vwire metal1 [expr {$x0 + 22.5}] [expr {$y_tail - 2.9}] $y_gate
  via 1 [expr {$x0 + 22.5}] [expr {$y_tail - 2.7}]
  vwire metal2 [expr {$x0 + 22.5}] [expr {$y_tail - 4.6}] [expr {$y_tail - 2.5}]
  foreach x [list [expr {$x0 + 7.7}] [expr {$x0 + 22.5}]] {
    via 2 $x $y_source
    vwire metal3 $x [expr {$y_tail - 6.0}] [expr {$y_source + 0.2}]
  }

  # cascodes: collectors to emk / elk, bases on vcas, emitters to amk / alk
  for {set j 0} {$j < 4} {incr j} {
    npn $cx($j) $y_cas
    npn_collector $cx($j) $y_cas 1.9
    npn_base $cx($j) $y_cas 1.9
  }
  hwire metal2 [expr {$y_cas + 1.9}] [expr {$x0 + 2.1}] [expr {$cx(1) + 0.4}]
  hwire metal2 [expr {$y_cas + 1.9}] [expr {$cx(2) - 0.4}] [expr {$x0 + 28.1}]
  hwire metal2 [expr {$y_cas - 1.9}] $x0 [expr {$x0 + $stage_pitch}]
  hwire metal2 $y_cas [expr {$cx(0) - 0.9}] [expr {$x0 + 13.3}] 0.6
  hwire metal2 $y_cas [expr {$x0 + 16.9}] [expr {$cx(3) + 0.9}] 0.6
  foreach x [list [expr {$x0 + 13.0}] [expr {$x0 + 17.2}]] {
    via 2 $x $y_drain
    via 2 $x $y_cas
    vwire metal3 $x [expr {$y_drain - 0.2}] [expr {$y_cas + 0.2}]
  }

  # latch pair: A cells (left) collect pkn on base pkp, B cells the reverse
  for {set j 0} {$j < 4} {incr j} {
    npn $cx($j) $y_latch
    npn_collector $cx($j) $y_latch 1.9
    npn_base $cx($j) $y_latch [expr {$j < 2 ? 1.9 : 2.9}]
  }
  hwire metal2 [expr {$y_latch + 1.9}] [expr {$cx(0) - 0.4}] [expr {$center - 0.45}] $ring_wire
  hwire metal2 [expr {$y_latch + 1.9}] [expr {$center + 0.45}] [expr {$cx(3) + 0.4}] $ring_wire
  hwire metal2 [expr {$y_latch - 1.9}] [expr {$cx(0) - 0.4}] [expr {$center + 1.1}] $ring_wire
  hwire metal2 [expr {$y_latch - 2.9}] [expr {$center - 1.1}] [expr {$cx(3) + 0.4}] $ring_wire
  hwire metal2 $y_latch [expr {$cx(0) - 0.9}] [expr {$x0 + 28.1}] 0.6

  # main pair
  for {set j 0} {$j < 4} {incr j} {
    npn $cx($j) $y_main
    npn_collector $cx($j) $y_main 1.9
    npn_base $cx($j) $y_main 1.9
  }
  hwire metal2 [expr {$y_main + 1.9}] [expr {$cx(0) - 0.4}] [expr {$center - 0.45}] $ring_wire
  hwire metal2 [expr {$y_main + 1.9}] [expr {$center + 0.45}] [expr {$cx(3) + 0.4}] $ring_wire
  hwire metal2 [expr {$y_main - 1.9}] [expr {$cx(0) - 0.4}] [expr {$x0 + 12.9}] $ring_wire
  hwire metal2 [expr {$y_main - 1.9}] [expr {$x0 + 17.3}] [expr {$cx(3) + 0.4}] $ring_wire
  hwire metal2 $y_main [expr {$x0 + 2.1}] [expr {$cx(3) + 0.9}] 0.6

  # tail emitter nodes up the sides
  set x_emk [expr {$x0 + 2.4}]
  set x_elk [expr {$x0 + 27.8}]
  via 2 $x_emk [expr {$y_cas + 1.9}]
  via 2 $x_emk $y_main
  vwire metal3 $x_emk [expr {$y_cas + 1.7}] [expr {$y_main + 0.2}]
  via 2 $x_elk [expr {$y_cas + 1.9}]
  via 2 $x_elk $y_latch
  vwire metal3 $x_elk [expr {$y_cas + 1.7}] [expr {$y_latch + 0.2}]

  # loads
  resistor $load_res [expr {$center - 5.1}] $y_load
  set pads [resistor $load_res [expr {$center + 5.1}] $y_load]
  set y_vcc [expr {$y_var - 2.2}]
  foreach x [list [expr {$center - 5.1}] [expr {$center + 5.1}]] x_out [list $x_pkn $x_pkp] {
    set y_top [expr {$y_load + [lindex $pads 0]}]
    set y_bottom [expr {$y_load + [lindex $pads 1]}]
    resistor_pad $x $y_top 1
    vwire metal2 $x [expr {$y_top - 0.12}] $y_vcc 0.6
    resistor_pad $x $y_bottom 0
    hwire metal2 [expr {$y_bottom - 0.1}] $x $x_out 0.4
    via 2 $x_out [expr {$y_bottom - 0.1}]
  }

  # varactors in one well, source and drain on the stage output
  set y_bar [expr {$y_var - 1.1}]
  set xs [list [expr {$center - 6.1}] [expr {$center - 3.1}] [expr {$center + 3.1}] [expr {$center + 6.1}]]
  foreach x $xs size [list $vp_varactor $vi_varactor $vi_varactor $vp_varactor] port {vp vi vi vp} {
    set y_g [varactor $size $x $y_var]
    via 1 $x $y_bar
    if {$port eq "vp"} {
      via 1 $x [expr {$y_g + 0.1}]
      vwire metal2 $x [expr {$y_g - 0.1}] [expr {$y_var + 2.2}]
    } else {
      vwire metal1 $x $y_g [expr {$y_var + 3.2}] 0.3
    }
  }
  hwire metal2 $y_bar [lindex $xs 0] $x_pkn
  hwire metal2 $y_bar $x_pkp [lindex $xs 3]
  via 2 $x_pkn $y_bar
  via 2 $x_pkp $y_bar
  rect nwell [expr {$center - 7.6}] [expr {$y_var - 3.0}] [expr {$center + 7.6}] [expr {$y_var + 1.6}]
  rect ntap [expr {$center - 7.0}] [expr {$y_vcc - 0.5}] [expr {$center + 7.0}] [expr {$y_vcc + 0.5}]
  for {set x [expr {$center - 6.5}]} {$x < $center + 6.6} {set x [expr {$x + 1.0}]} {
    via 1 $x $y_vcc 0.3 0.3
    rect ntapc [expr {$x - 0.15}] [expr {$y_vcc - 0.15}] [expr {$x + 0.15}] [expr {$y_vcc + 0.15}]
  }

  # outputs and inputs up to the phase tracks and on to the dummy row
  foreach x [list $x_pkn $x_pkp] net [list p${k}n p${k}p] y_from [list [expr {$y_latch - 3.1}] [expr {$y_latch - 2.1}]] {
    vwire metal3 $x $y_from [expr {$y_dummy - 1.7}] $ring_wire
    via 2 $x [expr {$y_latch + 1.9}]
    via 2 $x [expr {$y_main + 1.9}]
    set t [lsearch $tracks $net]
    via 3 $x [expr {$y_track + $t * $track_pitch}]
  }
  via 2 $x_pkn [expr {$y_latch - 2.9}]
  via 2 $x_pkp [expr {$y_latch - 1.9}]
  if {$dummy} {dummy $x0 $x_pkn $x_pkp}

  foreach x [list [expr {$x0 + 12.6}] [expr {$x0 + 17.6}]] net [list $in_a $in_b] {
    via 2 $x [expr {$y_main - 1.9}]
    set t [lsearch $tracks $net]
    vwire metal3 $x [expr {$y_main - 2.1}] [expr {$y_track + 7 * $track_pitch + 0.2}] $ring_wire
    via 3 $x [expr {$y_track + $t * $track_pitch}]
  }
}

# bias row: every pin rises on metal3 to its own metal2 track in the channel above
set bias_nets {vcc vss vcas nfast nslow nbias pt sl yf iband vf vctl fdump fdn sfa sfb a0 c0 vce yfe sle afl a2}
set y_channel 28.0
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
  npn $x $y
  npn_collector $x $y 1.9
  stub $x [expr {$y + 1.9}] $collector
  hwire metal2 $y [expr {$x - 1.8}] $x 0.6
  stub [expr {$x - 1.6}] $y $emitter
  npn_base $x $y 1.9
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
load vco
# stages placed 0 1 3 2, so that no phase crosses more than two stage pitches
set rings {{p3n p3p} {p0p p0n} {p1p p1n} {p2p p2n}}
set positions {0 1 3 2}
for {set k 0} {$k < 4} {incr k} {
  set x0 [expr {[lindex $positions $k] * $stage_pitch}]
  stage $k $x0 {*}[lindex $rings $k] [expr {$k % 2}]
}
set ring_right [expr {4 * $stage_pitch}]

# bias row right of the ring
set x [expr {$ring_right + 8.0}]
set y_row 14.0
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
rect ntap [expr {$pmos_left}] [expr {$y_row - 3.4}] [expr {$bias_right - 0.5}] [expr {$y_row - 2.4}]
set ptap_left [expr {$bias_left + 6.0}]
rect ptap $ptap_left [expr {$y_row - 5.4}] [expr {$pmos_left - 4.0}] [expr {$y_row - 4.6}]
rect metal1 $pmos_left [expr {$y_row - 3.25}] [expr {$bias_right - 0.5}] [expr {$y_row - 2.55}]
rect metal1 $ptap_left [expr {$y_row - 5.35}] [expr {$pmos_left - 4.0}] [expr {$y_row - 4.65}]
for {set x [expr {$pmos_left + 0.5}]} {$x < $bias_right - 0.8} {set x [expr {$x + 1.0}]} {
  rect ntapc [expr {$x - 0.15}] [expr {$y_row - 3.05}] [expr {$x + 0.15}] [expr {$y_row - 2.75}]
}
for {set x [expr {$ptap_left + 0.5}]} {$x < $pmos_left - 4.3} {set x [expr {$x + 1.0}]} {
  rect ptapc [expr {$x - 0.15}] [expr {$y_row - 5.15}] [expr {$x + 0.15}] [expr {$y_row - 4.85}]
}
via 1 [expr {$pmos_left - 0.0}] [expr {$y_row - 2.9}]
hwire metal2 [expr {$y_row - 2.9}] [expr {$pmos_left - 0.6}] [expr {$pmos_left + 0.2}]
stub [expr {$pmos_left - 0.6}] [expr {$y_row - 2.9}] vcc
via 1 [expr {$ptap_left + 0.3}] [expr {$y_row - 5.0}]
stub [expr {$ptap_left + 0.3}] [expr {$y_row - 5.0}] vss

# spine from the ring's lines down to the channel; vcc first, because its ring line
# crosses the channel's height
set spine [expr {$ring_right + 1.0}]
foreach {net layer y} [list \
    vcc 2 [expr {$y_var - 2.2}] \
    vcc 2 [expr {$y_dummy + 9.0}] \
    nfast 1 [expr {$y_tail - 3.6}] \
    nslow 2 [expr {$y_tail - 4.6}] \
    vss 3 [expr {$y_tail - 6.0}] \
    vcas 2 [expr {$y_cas - 1.9}] \
    nbias 2 [expr {$y_dummy + 11.2}] \
    vss 3 [expr {$y_dummy + 17.5}]] {
  if {![info exists spine_x($net)]} {
    set spine_x($net) $spine
    set spine [expr {$spine + 0.9}]
  }
  set xs $spine_x($net)
  set width [expr {$layer == 3 ? 1.0 : 0.4}]
  hwire metal$layer $y [expr {$ring_right - 0.2}] [expr {$xs + 0.2}] $width
  for {set level $layer} {$level < 4} {incr level} {via $level $xs $y}
  set y_net [track_y $net]
  vwire metal4 $xs [expr {min($y, $y_net) - 0.2}] [expr {max($y, $y_net) + 0.2}]
  via 3 $xs $y_net
  via 2 $xs $y_net
}
foreach net {vf vctl iband} {
  tag metal2 [expr {$bias_right - 0.3}] [track_y $net] $net
}
foreach net $bias_nets {
  set start [expr {[info exists spine_x($net)] ? $spine_x($net) : $spine} - 0.3]
  hwire metal2 [track_y $net] $start $bias_right
}

# global lines along the ring
hwire metal1 [expr {$y_tail - 3.6}] 0 $ring_right
hwire metal2 [expr {$y_tail - 4.6}] 0 $ring_right
hwire metal3 [expr {$y_tail - 6.0}] 0 $ring_right 1.0
hwire metal2 [expr {$y_var - 2.2}] 0 $ring_right 1.0
hwire metal2 [expr {$y_var + 2.2}] 0 $ring_right
hwire metal1 [expr {$y_var + 3.2}] 0 $ring_right
hwire metal2 [expr {$y_dummy + 9.0}] 0 $ring_right 0.6
hwire metal2 [expr {$y_dummy + 11.2}] 0 $ring_right
hwire metal3 [expr {$y_dummy + 17.5}] 0 $ring_right 1.0

# every phase track has the same length, two stage pitches, over its driver and its load
set t 0
foreach net $tracks {
  set driver [string index $net 1]
  set load [expr {($driver + 1) % 4}]
  set length [expr {2 * $stage_pitch + 7.0}]
  set left [expr {min([lindex $positions $driver], [lindex $positions $load]) * $stage_pitch + 11.0}]
  set right [expr {max([lindex $positions $driver], [lindex $positions $load]) * $stage_pitch + 18.0}]
  if {$left + $length < $ring_right} {set right [expr {$left + $length}]} else {set left [expr {$right - $length}]}
  set y [expr {$y_track + $t * $track_pitch}]
  hwire metal4 $y $left $right $ring_wire
  tag metal4 [expr {$left + 0.5}] $y $net
  incr t
}

# substrate ties under the vss line
rect ptap 0 [expr {$y_tail - 6.4}] $ring_right [expr {$y_tail - 5.6}]
for {set x 1.0} {$x < $ring_right} {set x [expr {$x + 4.0}]} {
  rect ptapc [expr {$x - 0.15}] [expr {$y_tail - 6.15}] [expr {$x + 0.15}] [expr {$y_tail - 5.85}]
  via 1 $x [expr {$y_tail - 6.0}]
  via 2 $x [expr {$y_tail - 6.0}]
}
rect metal1 0 [expr {$y_tail - 6.35}] $ring_right [expr {$y_tail - 5.65}]

name metal1 0.5 [expr {$y_tail - 3.6}] nfast
name metal2 0.5 [expr {$y_tail - 4.6}] nslow
tag metal3 0.5 [expr {$y_tail - 6.0}] vss
tag metal2 0.5 [expr {$y_var - 2.2}] vcc
tag metal2 0.5 [expr {$y_var + 2.2}] vp
tag metal1 0.5 [expr {$y_var + 3.2}] vi
name metal2 0.5 [expr {$y_cas - 1.9}] vcas
tag metal2 0.5 [expr {$y_dummy + 11.2}] nbias

save vco
gds write vco.gds
quit -noprompt
