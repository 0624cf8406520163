# ------------------------------------------------------------------
# settle.tcl   settle timer layout
# ------------------------------------------------------------------

set top      settle

# ---------------------------------------------------------------- sizes
# One row per schematic device.  w is the total width as in the
# schematic; nf fingers share it.

#  name       model        w     l     nf  d            g          s             b
set sizes {
   xdiode     pfet_01v8    2     4     1   ibias        ibias      vdd           vdd
   xcopy      pfet_01v8    2     4     1   nbias        ibias      vdd           vdd
   xndiode    nfet_01v8    1     4     1   nbias        nbias      vss           vss
   xenp       pfet_01v8    0.42  0.35  1   en_b         en         vdd           vdd
   xenn       nfet_01v8    0.42  0.15  1   en_b         en         vss           vss
   xcharge    pfet_01v8    2     4     1   ramp         ibias      vdd           vdd
   xclear     nfet_01v8    1     0.5   1   ramp         reset      vss           vss
   xblank     nfet_01v8    1     0.5   1   ramp         blank      vss           vss
   xtrigger   nfet_01v8    1     0.5   1   ramp         trigger    vss           vss
   xrampp1    pfet_01v8    0.42  16    1   ramp_upper   ramp       vdd           vdd
   xrampp2    pfet_01v8    0.42  16    1   running      ramp       ramp_upper    vdd
   xrampn2    nfet_01v8    0.42  16    1   running      ramp       ramp_lower    vss
   xrampn1    nfet_01v8    0.42  16    1   ramp_lower   ramp       vss           vss
   xsetbp     pfet_01v8    1     0.35  1   settle_b     running    vdd           vdd
   xsetbn     nfet_01v8    0.42  0.15  1   settle_b     running    vss           vss
   xsetp      pfet_01v8    1     0.35  1   settle       settle_b   vdd           vdd
   xsetn      nfet_01v8    0.42  0.15  1   settle       settle_b   settle_foot   vss
   xsetst     nfet_01v8    0.42  16    1   settle_foot  nbias      vss           vss
   xstarvep   pfet_01v8    2     4     1   delay_top    ibias      vdd           vdd
   xbypassp   pfet_01v8    0.42  0.35  1   delay_top    en         vdd           vdd
   xdelayp    pfet_01v8    0.42  0.35  1   delayed      range      delay_top     vdd
   xdelayn    nfet_01v8    0.42  0.15  1   delayed      range      delay_bottom  vss
   xbypassn   nfet_01v8    0.42  0.15  1   delay_bottom en_b       vss           vss
   xstarven   nfet_01v8    1     4     1   delay_bottom nbias      vss           vss
   xlagp1     pfet_01v8    0.42  2     1   lag_upper    delayed    vdd           vdd
   xlagp2     pfet_01v8    0.42  2     1   lagged       delayed    lag_upper     vdd
   xlagn2     nfet_01v8    0.42  2     1   lagged       delayed    lag_lower     vss
   xlagn1     nfet_01v8    0.42  2     1   lag_lower    delayed    vss           vss
   xrangebp   pfet_01v8    0.42  0.35  1   range_b      range      vdd           vdd
   xrangebn   nfet_01v8    0.42  0.15  1   range_b      range      vss           vss
   xlagbp     pfet_01v8    0.42  0.35  1   lagged_b     lagged     vdd           vdd
   xlagbn     nfet_01v8    0.42  0.15  1   lagged_b     lagged     vss           vss
   xresetp0   pfet_01v8    0.42  0.35  1   reset        en         vdd           vdd
   xresetp1   pfet_01v8    0.42  0.35  1   reset_head   range      vdd           vdd
   xresetp2   pfet_01v8    0.42  0.35  1   reset_head   lagged     vdd           vdd
   xresetp3   pfet_01v8    0.42  0.35  1   reset        range_b    reset_head    vdd
   xresetp4   pfet_01v8    0.42  0.35  1   reset        lagged_b   reset_head    vdd
   xresetn0   nfet_01v8    0.42  0.15  1   reset        en         reset_foot    vss
   xresetn1   nfet_01v8    0.42  0.15  1   reset_foot   range      match_high    vss
   xresetn2   nfet_01v8    0.42  0.15  1   match_high   lagged     vss           vss
   xresetn3   nfet_01v8    0.42  0.15  1   reset_foot   range_b    match_low     vss
   xresetn4   nfet_01v8    0.42  0.15  1   match_low    lagged_b   vss           vss
}

# capacitors: the timer in four equal units, the delay in one
set timer_units  4
set timer_unit   30
set delay_unit   3
source layout/draw.tcl
read_sizes $sizes

# ---------------------------------------------------------------- channel tracks
# Row A holds the ramp's own devices, the mirror and the ramp inverter
# with the first driver, so that running stays short.  Row B holds the
# logic and the settle drivers.  ramp never enters the channel: it is
# wired on metal 4 from the capacitor above row A.

set local_nets {ramp ramp_upper ramp_lower lag_upper lag_lower}

set track_order {
    vss ibias vdd nbias vss blank trigger reset running settle_b delay_top
    settle_b reset en en_b range range_b delay_top delay_bottom delayed
    lagged lagged_b reset_head reset_foot match_high match_low vss nbias vdd settle_foot settle vss
}
set full_length {vdd vss}
tracks $track_order

# ---------------------------------------------------------------- row A
# clear devices first, under the capacitor's near end, then the diode,
# its copy and the charge source in one well between dummies, the diode
# in the middle

set x $row_start
foreach name {xtrigger xblank xclear} {
    set x [device $name A $x]
}

set x [expr {$x + 1.0}]
set vdd_dummy [list vdd vdd vdd vdd]
set x [device xdiode A $x 0 left xdummy_1 0 $vdd_dummy]
set x [device xcopy A $x 0 0]
set x [device xdiode A $x 0 0]
set x [device xcharge A $x 0 0]
set x [device xdiode A $x 0 0 xdummy_2 0 $vdd_dummy]
set x [expr {$x + 1.0}]
set x [device xstarvep A $x]

set x [series_pair xrampp1 xrampp2 A $x]
set x [device xsetbp A $x]
set x [device xsetbn A $x]
set x [series_pair xrampn2 xrampn1 A $x]
set end_a $x

# ---------------------------------------------------------------- row B
# settle drivers next to the ports, the reset gate under the clear
# devices, the delay chain last, under the delay capacitor

set x $row_start
foreach name {
    xsetst xsetn xsetp
    xresetp0 xresetp1 xresetp2 xresetp3 xresetp4
    xresetn0 xresetn1 xresetn2 xresetn3 xresetn4
    xrangebp xrangebn xlagbp xlagbn xenp xenn
} {
    set x [device $name B $x]
}
set x [series_pair xlagn1 xlagn2 B $x]
set x [series_pair xlagp2 xlagp1 B $x]
foreach name {xbypassp xdelayp xdelayn xbypassn xstarven xndiode} {
    set x [device $name B $x]
}
set end_b $x

# ---------------------------------------------------------------- capacitors
# The timer's units stand in one line above row A, its top plates joined
# on a ramp line below them and its bottom plates on a vss line above.
# Bottom plates stand 1.4 um apart, above the 1.2 um that separate
# plates need.  Magic extracts the top plates' metal 4 over the bottom
# plates as about 360 fF more from ramp to vss, although the MIM layer
# lies between them, so the extracted pulse reads near 4.5% long.

lassign [make_cell cap_mim_m3_1 [list w $timer_unit l $timer_unit]] timer_cell timer_shapes
lassign [make_cell cap_mim_m3_1 [list w $delay_unit l $delay_unit]] delay_cell delay_shapes

# top plate centre, bottom strip centre, and the bottom plate's extent
proc plate_edges {shapes} {
    lassign [lindex [dict get $shapes mimcapcontact] 0] tx1 ty1 tx2 ty2
    lassign [lindex [dict get $shapes via3] 0] bx1 by1 bx2 by2
    set m3 [dict get $shapes metal3]
    set left  [tcl::mathfunc::min {*}[lmap r $m3 {lindex $r 0}]]
    set right [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 2}]]
    set high  [tcl::mathfunc::max {*}[lmap r $m3 {lindex $r 3}]]
    return [list [expr {($tx1 + $tx2) / 2.0}] [expr {($bx1 + $bx2) / 2.0}] $left $right $high]
}
lassign [plate_edges $timer_shapes] timer_top timer_bottom timer_left timer_right timer_high
lassign [plate_edges $delay_shapes] delay_top delay_bottom delay_left delay_right delay_high

# row A's tallest device is the 2 by 4 um pfet, 3.31 um high
set plate_gap   1.4
set row_a_top   [expr {$edge_a + 3.31}]
set ramp_y      [expr {$row_a_top + 1.5}]
set cap_y       [expr {$ramp_y + 1.0 + $timer_high}]
set vss_bus_y   [expr {$cap_y + $timer_high + 1.0}]

set unit_x [expr {-$timer_left}]
set tops {}
for {set k 1} {$k <= $timer_units} {incr k} {
    place $timer_cell xtimer_$k $unit_x $cap_y
    set tx [expr {$unit_x + $timer_top}]
    lappend tops $tx
    vertical metal4 $tx [expr {$cap_y - $timer_high + 1.0}] [expr {$ramp_y + 0.5}] 1.0
    set strip_x [expr {$unit_x + $timer_bottom}]
    vertical metal4 $strip_x $cap_y [expr {$vss_bus_y + 0.5}] 0.48
    set unit_x [expr {$unit_x + $timer_right + $plate_gap - $timer_left}]
}

# ramp points straight up to the ramp line
set ramp_xs $tops
foreach point [dict get $local_points ramp] {
    lassign $point px py
    via3 $px $py
    vertical metal4 $px $py $ramp_y 0.5
    lappend ramp_xs $px
}
horizontal metal4 $ramp_y [expr {[tcl::mathfunc::min {*}$ramp_xs] - 0.5}] \
    [expr {[tcl::mathfunc::max {*}$ramp_xs] + 0.5}] 1.0

# vss line down to the top vss track, past the end of row A
set vss_x [expr {max($strip_x, $end_a + 1.0)}]
land vss $vss_x [expr {$vss_bus_y + 0.5}] metal4

# delay unit beyond both rows, its top plate down to the delayed track
set lead_x  [expr {max($vss_x + 1.5, $end_b + 1.0)}]
set delay_x [expr {$lead_x - $delay_top}]
place $delay_cell xdelaycap $delay_x $cap_y
vertical metal4 $lead_x [expr {$cap_y + 0.5}] [expr {$cap_y - 1.0}] 0.5
land delayed $lead_x [expr {$cap_y - 1.0}] metal4
set delay_strip [expr {$delay_x + $delay_bottom}]
vertical metal4 $delay_strip $cap_y [expr {$vss_bus_y + 0.5}] 0.48
horizontal metal4 $vss_bus_y [expr {$timer_bottom - $timer_left - 0.24}] [expr {$delay_strip + 0.24}] 1.0

# ---------------------------------------------------------------- risers and tracks
# Ports are labelled at the left end, beside the drivers and the clear
# devices.

draw_risers
join_tracks

set ports {en range blank trigger ibias settle settle_b vdd vss}
set port_x -2.0
foreach net $ports {
    widen_extent "$net [lindex [dict get $track_y $net] 0]" $port_x
}
draw_tracks $full_length $port_x [expr {$delay_strip + 1.0}]
label_tracks $ports $port_x

write_layout
