# ------------------------------------------------------------------
# detector.tcl   window detector layout with hold timer
# ------------------------------------------------------------------

set top      detector

# ---------------------------------------------------------------- sizes
# One row per schematic device.  w is the total width as in the
# schematic; nf fingers share it.

#  name        model            w     l     nf  d           g           s           b
set sizes {
   xenp        pfet_01v8        0.42  0.35  1   en_b        en          vdd         vdd
   xenn        nfet_01v8        0.42  0.15  1   en_b        en          vss         vss
   xdiode      pfet_01v8        1     4     2   ibias       ibias       vdd         vdd
   xoff        pfet_01v8        0.42  0.15  1   ibias       en          vdd         vdd
   xfeed       pfet_01v8        0.5   4     1   nbias       ibias       vdd         vdd
   xndiode     nfet_01v8        0.5   4     1   nbias       nbias       vss         vss
   xstack_en   pfet_01v8        0.42  0.15  1   stack_top   en_b        vdd         vdd
   xstack1     pfet_01v8_lvt    0.42  8     1   tap_hi      tap_hi      stack_top   stack_top
   xstack2     pfet_01v8_lvt    0.42  8     1   tap_mid     tap_mid     tap_hi      tap_hi
   xstack3     pfet_01v8_lvt    0.42  8     1   tap_lo      tap_lo      tap_mid     tap_mid
   xstack4     pfet_01v8_lvt    0.42  8     1   vss         vss         tap_lo      tap_lo
   xtail_hi    nfet_01v8        0.5   4     1   tail_hi     nbias       vss         vss
   xupper_in   nfet_01v8        2     2     1   upper_a     out1        tail_hi     vss
   xupper_ref  nfet_01v8        2     2     1   upper_b     tap_hi      tail_hi     vss
   xupper_da   pfet_01v8        0.5   2     1   upper_a     upper_a     vdd         vdd
   xupper_db   pfet_01v8        0.5   2     1   upper_b     upper_b     vdd         vdd
   xupper_mb   pfet_01v8        0.5   2     1   above_b     upper_b     vdd         vdd
   xupper_ma   pfet_01v8        0.5   2     1   upper_n     upper_a     vdd         vdd
   xupper_dn   nfet_01v8        0.5   2     1   upper_n     upper_n     vss         vss
   xupper_mn   nfet_01v8        0.5   2     1   above_b     upper_n     vss         vss
   xupper_en   pfet_01v8        0.42  0.15  1   above_b     en          vdd         vdd
   xtail_lo    pfet_01v8        0.5   4     1   tail_lo     ibias       vdd         vdd
   xlower_in   pfet_01v8        2     2     1   lower_a     out1        tail_lo     tail_lo
   xlower_ref  pfet_01v8        2     2     1   lower_b     tap_lo      tail_lo     tail_lo
   xlower_da   nfet_01v8        0.5   2     1   lower_a     lower_a     vss         vss
   xlower_db   nfet_01v8        0.5   2     1   lower_b     lower_b     vss         vss
   xlower_mb   nfet_01v8        0.5   2     1   below       lower_b     vss         vss
   xlower_ma   nfet_01v8        0.5   2     1   lower_p     lower_a     vss         vss
   xlower_dp   pfet_01v8        0.5   2     1   lower_p     lower_p     vdd         vdd
   xlower_mp   pfet_01v8        0.5   2     1   below       lower_p     vdd         vdd
   xlower_en   nfet_01v8        0.42  0.15  1   below       en_b        vss         vss
   xbelow_p    pfet_01v8        0.42  2     1   below_b     below       vdd         vdd
   xbelow_n    nfet_01v8        0.42  2     1   below_b     below       vss         vss
   xcharge     pfet_01v8        0.5   4     1   charge_top  ibias       vdd         vdd
   xcharge_a   pfet_01v8        0.42  0.35  1   hold        above_b     charge_top  vdd
   xcharge_b   pfet_01v8        0.42  0.35  1   hold        below_b     charge_top  vdd
   xclear_a    nfet_01v8        0.42  0.5   1   hold        above_b     clear_mid   vss
   xclear_b    nfet_01v8        0.42  0.5   1   clear_mid   below_b     vss         vss
   xholdp1     pfet_01v8        0.42  4     1   hold_upper  hold        vdd         vdd
   xholdp2     pfet_01v8        0.42  4     1   tripped_b   hold        hold_upper  vdd
   xholdn2     nfet_01v8        0.42  4     1   tripped_b   hold        hold_lower  vss
   xholdn1     nfet_01v8        0.42  4     1   hold_lower  hold        vss         vss
   xstretch_p  pfet_01v8        0.42  0.35  1   stretch     tripped_b   vdd         vdd
   xstretch_e  nfet_01v8        0.42  0.15  1   stretch     en_b        vss         vss
   xleak       nfet_01v8        0.42  16    1   stretch     nbias       vss         vss
   xrelp1      pfet_01v8        0.42  4     1   rel_upper   stretch     vdd         vdd
   xrelp2      pfet_01v8        0.42  4     1   trigger_b   stretch     rel_upper   vdd
   xreln2      nfet_01v8        0.42  4     1   trigger_b   stretch     rel_lower   vss
   xreln1      nfet_01v8        0.42  4     1   rel_lower   stretch     vss         vss
   xtrigp      pfet_01v8        0.84  0.35  1   trigger     trigger_b   vdd         vdd
   xtrign      nfet_01v8        0.42  0.15  1   trigger     trigger_b   vss         vss
}

#  name        w      l
set capacitors {
   xstretch_c  16     16
   xhold       18.5   18.5
}

source layout/draw.tcl
read_sizes $sizes

# middles of the stacked inverters touch nothing else
set local_nets {hold_upper hold_lower rel_upper rel_lower}

# a group abutted in one ring, the first unit with the ring's slot
proc group {names row x {first_inst ""} {first_nets ""} {last_inst ""} {last_nets ""}} {
    set x [expr {$x + 1.0}]
    set body left
    if {$first_inst ne ""} {
        set x [device [lindex $names 0] $row $x 0 $body $first_inst 0 $first_nets]
        set body 0
    }
    foreach name $names {
        set x [device $name $row $x 0 $body]
        set body 0
    }
    if {$last_inst ne ""} {
        set x [device [lindex $names end] $row $x 0 0 $last_inst 0 $last_nets]
    }
    return [expr {$x + 1.0}]
}

# width that mos gives a device standing alone, before it is placed
proc device_width {name row {series 0}} {
    global device pitch
    lassign [dict get $device $name] model w l nf
    if {$series} {
        set nf 2
    } else {
        set w [expr {$w / double($nf)}]
    }
    lassign [row_edge $row] edge s
    if {$s > 0} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    lassign [make_cell $model [list w $w l $l nf $nf guard 1 {*}$contacts \
                 viagl 100 viagr 0 viagt 0 viagb 0]] cell shapes
    set half_w [lindex [dict get $shapes bbox] 2]
    return [expr {max(2 * $half_w + 2.0, (4 + $series) * $pitch + 0.4)}]
}

# ---------------------------------------------------------------- channel tracks
# Top to bottom.  Row A holds the tap stack, the bias, the hold switches
# and the upper comparator, row B the release delay, the inverters and
# the lower comparator.  hold, below_b and out1 have one track each
# between the halves, which risers of both rows reach, so they need no
# join.  The comparators' own nets lie nearest their rows, since every
# femtofarad on above_b and below moves a window edge outward on a slow
# ramp.  hold and stretch have an empty slot either side, then vss, which
# keeps their wire capacitance and hold time down.  The gap names carry
# no risers, so no metal is drawn for them.

set track_order {
    vdd vss above_b upper_n upper_a upper_b tail_hi charge_top clear_mid en en_b
    nbias ibias stack_top tap_mid vss tap_hi vss tap_lo vss
    gap_1 hold gap_2 vss below_b vss out1
    vss tap_lo tail_lo en_b ibias nbias trigger trigger_b tripped_b
    vss gap_3 stretch gap_4 vss lower_b lower_a lower_p below vss vdd
}
set full_length {vdd vss}
tracks $track_order

# ---------------------------------------------------------------- left parts
# The left parts of both rows end at the same x, so that both comparators
# and their input pairs stand side by side at the right end.

set left_a {xstack_en xstack1 xstack2 xstack3 xstack4 xenp xenn xoff xdiode xfeed xndiode
            xcharge xcharge_b xclear_b xclear_a xcharge_a}
set left_b {xstretch_p xstretch_e xleak {xrelp1 xrelp2} {xreln1 xreln2} xtrigp xtrign
            {xholdp1 xholdp2} {xholdn1 xholdn2} xbelow_p xbelow_n}

proc part_width {names row} {
    set width 0
    foreach name $names {
        if {[llength $name] > 1} {
            set width [expr {$width + [device_width [lindex $name 0] $row 1]}]
        } else {
            set width [expr {$width + [device_width $name $row]}]
        }
    }
    return $width
}
proc place_part {names row x} {
    foreach name $names {
        if {[llength $name] > 1} {
            set x [series_pair {*}$name $row $x]
        } else {
            set x [device $name $row $x]
        }
    }
    return $x
}

set width_a [part_width $left_a A]
set width_b [part_width $left_b B]
set x_right [expr {$row_start + max($width_a, $width_b)}]

# Row A has the four stack diodes in order, each in its own well on its
# own source, and the hold switches last, next to the upper comparator.
# Row B has the release delay nearest its capacitor.
place_part $left_a A [expr {$x_right - $width_a}]
place_part $left_b B [expr {$x_right - $width_b}]

# ---------------------------------------------------------------- comparators
# Mirror units stand in one ring for each polarity, each output device
# beside its reference.  The input pairs have a dummy at each end,
# shorted onto their tail.

set x $x_right
set x [device xupper_en A $x]
set x [group {xupper_mn xupper_dn} A $x]
set x [group {xupper_mb xupper_db xupper_da xupper_ma} A $x]
set x [device xtail_hi A $x]
set x [group {xupper_in xupper_ref} A $x \
           xupper_dummy1 {tail_hi tail_hi tail_hi vss} xupper_dummy2 {tail_hi tail_hi tail_hi vss}]
set end_a $x

set x $x_right
set x [device xlower_en B $x]
set x [group {xlower_mp xlower_dp} B $x]
set x [group {xlower_mb xlower_db xlower_da xlower_ma} B $x]
set x [device xtail_lo B $x]
set x [group {xlower_in xlower_ref} B $x \
           xlower_dummy1 {tail_lo tail_lo tail_lo tail_lo} xlower_dummy2 {tail_lo tail_lo tail_lo tail_lo}]
set end_b $x
set x_end [expr {max($end_a, $end_b) + 1.0}]

# A riser of row A that runs down to the lower middle track must not
# meet one of row B that runs up to the upper one.
foreach first $risers {
    lassign $first net_a x_a y_a
    if {$y_a < 0} continue
    set track_a [nearest_track $net_a $y_a]
    foreach second $risers {
        lassign $second net_b x_b y_b
        if {$y_b > 0 || abs($x_a - $x_b) >= 0.85} continue
        if {$track_a < [nearest_track $net_b $y_b]} {
            error "risers of $net_a and $net_b meet at x $x_a"
        }
    }
}

# ---------------------------------------------------------------- capacitors
# One column left of the track joins, stretch at the bottom and hold
# above it, so that each track meets its plate on one straight metal 4
# line.  Both are mirrored, so the top plates leave on the right and the
# bottom plates reach down to the vss tracks under their outer edge.

select top cell
lassign [box values] block_x1 block_y1 block_x2 block_y2
set block_bottom [magic::i2u $block_y1]

proc extent {shapes layer} {
    set xs {}
    set ys {}
    foreach r [dict get $shapes $layer] {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

set column_right -3.3
set land_x       -1.6
set column_left  0
set column_top   $block_bottom
foreach {name w l} $capacitors {
    set net [expr {$name eq "xhold" ? "hold" : "stretch"}]
    lassign [make_cell cap_mim_m3_1 [list w $w l $l]] cell shapes
    lassign [extent $shapes metal3] mx1 my1 mx2 my2
    lassign [extent $shapes mimcapcontact] cx1 cy1 cx2 cy2

    # mirrored, so a child x becomes xc - x
    set xc [expr {$column_right + $mx1}]
    set yc [expr {$column_top - $my1}]
    set column_top [expr {$yc + $my2 + 1.3}]
    place $cell $name $xc $yc 1
    set column_left [expr {min($column_left, $xc - $mx2)}]

    # top plate out to its land line
    set ty [lindex [dict get $track_y $net] 0]
    if {$ty < $yc + $cy1 + 0.5 || $ty > $yc + $cy2 - 0.5} {
        error "the $net track at $ty misses its plate"
    }
    horizontal metal4 $ty [expr {$xc - $cx2 + 1.0}] [expr {$land_x + 0.3}] 1.0
    land $net $land_x $ty metal4

    # bottom plate onto every vss track beneath its outer edge
    set bx [expr {$xc - $mx2 + 0.5}]
    foreach vy [dict get $track_y vss] {
        if {$vy > $yc + $my1 + 0.5 && $vy < $yc + $my2 - 0.5} {
            via2 $bx $vy
            lappend landings [list vss $bx $vy]
        }
    }
}

# ---------------------------------------------------------------- risers and tracks

draw_risers
join_tracks

set ports {out1 en ibias trigger vdd vss}
set port_x [expr {$x_end + 1.0}]
port_tracks $ports $port_x
draw_tracks $full_length $column_left [expr {$port_x + 1.0}]
label_tracks $ports $port_x

write_layout
