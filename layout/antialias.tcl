# ------------------------------------------------------------------
# antialias.tcl   antialias follower-integrator layout
# ------------------------------------------------------------------

set top antialias
source layout/draw.tcl

# ---------------------------------------------------------------- sizes

#  name     model                 w     l     nf  d           g           s           b
read_sizes {
   XPb      pfet_01v8_lvt         16    8     1   ibias       ibias       vdd         vdd
   XPt      pfet_01v8_lvt         16    8     1   tail        ibias       vdd         vdd
   XM1      pfet_01v8_lvt         128   8     4   mirror      in          tail        tail
   XM2      pfet_01v8_lvt         128   8     4   out         fb          tail        tail
   XN1      nfet_01v8             0.5   20    1   mirror      mirror      vss         vss
   XN2      nfet_01v8             0.5   20    1   out         mirror      vss         vss
}

# load capacitor units
set load_unit  21
set load_count 4

# ---------------------------------------------------------------- channel tracks
# in and fb sit side by side, with the same neighbours' distance from out

tracks {
    vdd ibias tail in fb mirror out
    mirror out vss
}

# ---------------------------------------------------------------- row A
# bias pair between dummies, then the input pair interdigitated in units of
# two fingers, A B B A, a dummy at each end, all in the tail's well

set x [expr {$row_start + 1.0}]
set vdd_dummy [list vdd vdd vdd vdd]
set x [device XPb A $x 0 left XPbd_1 0 $vdd_dummy]
set x [device XPb A $x 0 0]
set x [device XPt A $x 0 0]
set x [device XPb A $x 0 0 XPbd_2 0 $vdd_dummy]
set x [expr {$x + 3.0}]

set tail_dummy [list tail tail tail tail]
set x [device XM1 A $x 0 left XMd_1 2 $tail_dummy]
set units [dict create XM1 0 XM2 0]
foreach name {XM1 XM2 XM2 XM1} {
    dict incr units $name
    set x [device $name A $x 0 0 ${name}_[dict get $units $name] 2]
}
set x [device XM1 A $x 0 0 XMd_2 2 $tail_dummy]
set end_a $x

# ---------------------------------------------------------------- row B
# mirror pair side by side, then the load units

set x [expr {$row_start + 1.0}]
set x [device XN1 B $x]
set x [device XN2 B $x]

# Units stand in a line under the channel, top plates (metal 4) landed
# on out's track from their upper edge and bottom strips joined below.
lassign [make_cell cap_mim_m3_1 [list w $load_unit l $load_unit]] load_cell load_shapes
set plate_lo 0
set plate_hi 0
foreach r [dict get $load_shapes metal3] {
    set plate_lo [expr {min($plate_lo, [lindex $r 0])}]
    set plate_hi [expr {max($plate_hi, [lindex $r 2])}]
}
set strip [lindex [lsort -real -index 0 [dict get $load_shapes metal4]] end]
set strip_x [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
set half_h [lindex [dict get $load_shapes bbox] 3]

# bottom plates stand 1.6 um apart on metal 3
set load_pitch [expr {$plate_hi - $plate_lo + 1.6}]
set load_y [expr {$edge_b - 2.5 - $half_h}]
set bus_y [expr {$load_y - $half_h - 1.5}]
set x [expr {$x + 3.0 - $plate_lo}]
for {set k 1} {$k <= $load_count} {incr k} {
    place $load_cell XCL$k $x $load_y
    land out [expr {$x - 2.0}] [expr {$load_y + 2.0}] metal4
    vertical metal4 [expr {$x + $strip_x}] [expr {$load_y - $half_h + 0.5}] [expr {$bus_y - 0.3}] 0.46
    set last_x $x
    set x [expr {$x + $load_pitch}]
}
set first_x [expr {$last_x - ($load_count - 1) * $load_pitch}]
set vss_x [expr {$last_x + $plate_hi + 1.5}]
horizontal metal4 $bus_y [expr {$first_x + $strip_x - 0.3}] [expr {$vss_x + 0.3}] 0.6
land vss $vss_x $bus_y metal4
set end_b [expr {$vss_x + 1.0}]

# ---------------------------------------------------------------- risers and tracks

draw_risers
join_tracks

set port_x [expr {max($end_a, $end_b) + 1.0}]
set ports {in fb out ibias vdd vss}
port_tracks $ports $port_x
draw_tracks {vdd vss} 0 [expr {$port_x + 1.0}]
label_tracks $ports $port_x

write_layout
