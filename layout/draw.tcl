# ------------------------------------------------------------------
# draw.tcl   drawing procedures shared by every block's layout script
# ------------------------------------------------------------------
# A block script sets top, then sources this file.  It holds rectangles,
# vias, labels, kit devices placed with their terminals taken to risers,
# and the channel of metal 2 tracks that the risers end on.  Which
# device stands where, and which net has which track, stays in the
# block's own script.

set build_dir   build/layout
set cell_dir    $build_dir/cells/$top
file mkdir $cell_dir

# ---------------------------------------------------------------- drawing primitives

proc on_grid {v} { return [expr {round($v / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# horizontal and vertical wires, centred on the given line
proc horizontal {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
proc vertical {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} { square metal1 $x $y 0.32; square metal2 $x $y 0.32; square via1 $x $y 0.26 }
proc via2 {x y} { square metal2 $x $y 0.38; square metal3 $x $y 0.5;  square via2 $x $y 0.28 }
proc via3 {x y} { square metal3 $x $y 0.5;  square metal4 $x $y 0.5;  square via3 $x $y 0.32 }
proc via4 {x y} { square metal4 $x $y 1.18; square metal5 $x $y 1.6;  square via4 $x $y 1.18 }

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- sizes
# A block lists one row per schematic device: name, model, total w, l,
# fingers and the nets d g s b; resistors give name, model, w, l, their
# two heads and their body.

proc read_sizes {table} {
    global device
    foreach {name model w l nf d g s b} $table {
        dict set device $name [list $model $w $l $nf $d $g $s $b]
    }
}
proc read_resistors {table} {
    global device
    foreach {name model w l a b body} $table {
        dict set device $name [list $model $w $l 1 $a $body $b $body]
    }
}

# ---------------------------------------------------------------- kit cells
# Each generated cell is written once and read back, so that the
# placement below works from the generator's own geometry.

set made [dict create]

proc make_cell {gen params} {
    global made cell_dir top
    set key "$gen $params"
    if {[dict exists $made $key]} { return [dict get $made $key] }
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$gen {*}$params]
    load $cell
    writeall force $cell
    file rename -force $cell.mag $cell_dir/$cell.mag
    load $top
    set shapes [read_shapes $cell_dir/$cell.mag]
    dict set made $key [list $cell $shapes]
    return [list $cell $shapes]
}

proc read_shapes {path} {
    set scale 0.01
    set layer ""
    set shapes [dict create]
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a * $scale}] [expr {$b * $scale}] \
                                             [expr {$c * $scale}] [expr {$d * $scale}]]
        } elseif {[regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            dict set shapes bbox [list [expr {$a * $scale}] [expr {$b * $scale}] \
                                       [expr {$c * $scale}] [expr {$d * $scale}]]
        }
    }
    close $handle
    return $shapes
}

proc place {cell name x y {flip 0}} {
    global top
    load $top
    if {$flip} {
        getcell $cell h child 0 0 parent [on_grid $x]um [on_grid $y]um
    } else {
        getcell $cell child 0 0 parent [on_grid $x]um [on_grid $y]um
    }
    identify $name
}

# ---------------------------------------------------------------- routing model
# Devices stand in two rows either side of one channel.  Each terminal is
# taken on metal 2 to its own vertical metal 3 riser, and every riser ends
# on its net's metal 2 track in the channel.  A net named in local_nets
# never enters the channel: its points are kept for the block's own wiring.

set pitch        0.8
set risers       {}
set landings     {}
set local_nets   {}
set local_points [dict create]
set extent       [dict create]

proc riser {net x y} {
    global risers local_nets local_points
    if {$net in $local_nets} {
        dict lappend local_points $net [list [on_grid $x] [on_grid $y]]
        return
    }
    lappend risers [list $net [on_grid $x] [on_grid $y]]
}

# row A sits above the channel with gates up, row B below with gates down
proc row_edge {row} {
    global edge_a edge_b
    if {$row eq "A"} { return [list $edge_a 1] }
    return [list $edge_b -1]
}

# bars, nearer the channel for the first terminal
proc bar_y {row index} {
    lassign [row_edge $row] edge s
    if {$index == 1} { return [expr {$edge - $s * 1.6}] }
    return [expr {$edge - $s * 0.8}]
}

proc strips_of {shapes} {
    set strips {}
    foreach layer {ndiffc pdiffc xpolycontact} {
        if {[dict exists $shapes $layer]} {
            foreach r [dict get $shapes $layer] { lappend strips $r }
        }
    }
    return $strips
}

# A MOS device or a unit of one, left edge at x.  Risers stand at
# evenly spaced slots for body, source, gate and drain.  body is 1 for
# a slot of its own, left for one in the margin before an abutted
# group, 0 for a unit whose ring is shared.  A series pair is two
# fingers whose shared middle strip takes a fifth net, on a slot of its
# own between gate and drain.
proc mos {name row x nets params {gap 2.0} {body 1} {series 0}} {
    global pitch last_centre
    lassign [row_edge $row] edge s
    lassign $nets d g src b mid
    lassign $params gen w l nf
    if {$s > 0} { set contacts {topc 1 botc 0} } else { set contacts {topc 0 botc 1} }
    lassign [make_cell $gen [list w $w l $l nf $nf guard 1 {*}$contacts \
                 viagl 100 viagr 0 viagt 0 viagb 0]] cell shapes
    lassign [dict get $shapes bbox] bx1 by1 bx2 by2
    set half_w $bx2
    set half_h $by2
    set slots [expr {($body eq "1" ? 4 : 3) + ($series ? 1 : 0)}]
    set width [expr {max(2 * $half_w + $gap, $slots * $pitch + 0.4)}]
    set xc [expr {$x + $width / 2.0}]
    set yc [expr {$edge + $s * $half_h}]
    place $cell $name $xc $yc
    set last_centre [list $xc $yc $half_w $half_h]

    set slot_x {}
    for {set k 0} {$k < $slots} {incr k} {
        lappend slot_x [expr {$x + 0.6 + ($width - 1.2) * $k / ($slots - 1.0)}]
    }
    if {$series} {
        lassign $slot_x xb x1 xg xm x2
    } elseif {$body eq "1"} {
        lassign $slot_x xb x1 xg x2
    } else {
        lassign $slot_x x1 xg x2
        set xb [expr {$x - 0.5}]
    }

    # source and drain strips down to their bars
    set strips [lsort -real -index 0 [strips_of $shapes]]
    lassign [lindex $strips 0] sx1 sy1 sx2 sy2
    set body_y [expr {$yc + ($sy1 + $sy2) / 2.0}]
    set index 0
    set span1 [list $x1 $x1]
    set span2 [list $x2 $x2]
    foreach r $strips {
        lassign $r sx1 sy1 sx2 sy2
        set sx [expr {$xc + ($sx1 + $sx2) / 2.0}]
        if {$series && $index == 1} {
            via1 $sx $body_y
            set body_x $sx
            incr index
            continue
        }
        if {$index % 2 == 0} { set t 1 } else { set t 2 }
        if {$series && $index == 2} { set t 2 }
        set by [bar_y $row $t]
        if {$s > 0} { set from [expr {$yc + $sy1}] } else { set from [expr {$yc + $sy2}] }
        vertical metal1 $sx $from $by 0.23
        via1 $sx $by
        if {$t == 1} {
            set span1 [list [expr {min([lindex $span1 0], $sx)}] [expr {max([lindex $span1 1], $sx)}]]
        } else {
            set span2 [list [expr {min([lindex $span2 0], $sx)}] [expr {max([lindex $span2 1], $sx)}]]
        }
        incr index
    }
    foreach t {1 2} span [list $span1 $span2] xr [list $x1 $x2] net [list $src $d] {
        set by [bar_y $row $t]
        horizontal metal2 $by [expr {[lindex $span 0] - 0.16}] [expr {[lindex $span 1] + 0.16}] 0.32
        via2 $xr $by
        riser $net $xr $by
    }

    # gate contacts joined on metal 1, then over to the gate slot
    set pads [lsort -real -index 0 [dict get $shapes polycont]]
    lassign [lindex $pads 0] px1 py1 px2 py2
    lassign [lindex $pads end] qx1 qy1 qx2 qy2
    set gy [expr {$yc + ($py1 + $py2) / 2.0}]
    rect metal1 [expr {$xc + $px1 - 0.06}] [expr {$gy - 0.115}] [expr {$xc + $qx2 + 0.06}] [expr {$gy + 0.115}]
    set gx [expr {$xc + ($px1 + $px2) / 2.0}]
    set vy [expr {$gy + $s * 0.07}]
    via1 $gx $vy
    horizontal metal2 $vy [expr {min($gx, $xg) - 0.16}] [expr {max($gx, $xg) + 0.16}] 0.32
    via2 $xg $vy
    riser $g $xg $vy

    # guard ring, left side
    if {$body ne "0"} {
        set rx [expr {$xc - $half_w}]
        via1 $rx $body_y
        horizontal metal2 $body_y [expr {min($rx, $xb) - 0.16}] [expr {max($rx, $xb) + 0.16}] 0.32
        via2 $xb $body_y
        riser $b $xb $body_y
    }

    # shared middle strip of a series pair
    if {$series} {
        horizontal metal2 $body_y [expr {min($body_x, $xm) - 0.16}] [expr {max($body_x, $xm) + 0.16}] 0.32
        via2 $xm $body_y
        riser $mid $xm $body_y
    }
    return [expr {$x + $width}]
}

# one schematic device, or one unit of it with its own instance name
proc device {name row x {gap 2.0} {body 1} {inst ""} {fingers 0} {nets ""}} {
    global device
    lassign [dict get $device $name] model w l nf d g s b
    set w [expr {$w / double($nf)}]
    if {$fingers > 0} { set nf $fingers }
    if {$inst eq ""} { set inst $name }
    if {$nets eq ""} { set nets [list $d $g $s $b] }
    return [mos $inst $row $x $nets [list $model $w $l $nf] $gap $body]
}

# two devices in series on one gate, drawn as two fingers whose shared
# strip is their middle node, so that node needs no wire of its own
proc series_pair {first second row x} {
    global device
    lassign [dict get $device $first] model w l nf d1 g s1 b
    lassign [dict get $device $second] model w l nf d2 g s2 b
    if {$d1 eq $s2 || $d1 eq $d2} { set mid $d1; set left $s1 } else { set mid $s1; set left $d1 }
    if {$d2 eq $mid} { set right $s2 } else { set right $d2 }
    return [mos $first$second $row $x [list $right $g $left $b $mid] [list $model $w $l 2] 2.0 1 1]
}

# high-po resistor folded into two halves in series, their far heads
# joined on metal 2 and their guard rings shared
proc resistor {name row x {gap 1.4}} {
    global device
    lassign [row_edge $row] edge s
    lassign [dict get $device $name] model w l nf a body b
    lassign [make_cell $model [list w $w l [expr {$l / 2.0}] guard 1 viagl 100 viagr 0 viagt 0 viagb 0]] cell shapes
    lassign [dict get $shapes bbox] bx1 by1 bx2 by2
    set width [expr {4 * $bx2 + $gap}]
    set x1 [expr {$x + $gap / 2.0 + $bx2}]
    set x2 [expr {$x1 + 2 * $bx2}]
    set yc [expr {$edge + $s * $by2}]
    place $cell ${name}_a $x1 $yc
    place $cell ${name}_b $x2 $yc
    set slot_x {}
    for {set k 0} {$k < 3} {incr k} {
        lappend slot_x [expr {$x + 0.6 + ($width - 1.2) * $k / 2.0}]
    }
    lassign $slot_x xb xa xz

    set heads [lsort -real -index 1 [dict get $shapes xpolycontact]]
    if {$s > 0} {
        set near [lindex $heads 0]
        set far  [lindex $heads end]
    } else {
        set near [lindex $heads end]
        set far  [lindex $heads 0]
    }

    # near heads on their bars
    lassign $near hx1 hy1 hx2 hy2
    if {$s > 0} { set from [expr {$yc + $hy1 + 0.2}] } else { set from [expr {$yc + $hy2 - 0.2}] }
    foreach hx [list $x1 $x2] t {1 2} net [list $a $b] xr [list $xa $xz] {
        set by [bar_y $row $t]
        vertical metal1 $hx $from $by 0.25
        via1 $hx $by
        horizontal metal2 $by [expr {min($hx, $xr) - 0.16}] [expr {max($hx, $xr) + 0.16}] 0.32
        via2 $xr $by
        riser $net $xr $by
    }

    # far heads joined
    lassign $far hx1 hy1 hx2 hy2
    set fy [expr {$yc + ($hy1 + $hy2) / 2.0}]
    via1 $x1 $fy
    via1 $x2 $fy
    horizontal metal2 $fy [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] 0.32

    # shared guard ring
    set rx [expr {$x1 - $bx2}]
    via1 $rx $yc
    horizontal metal2 $yc [expr {min($rx, $xb) - 0.16}] [expr {max($rx, $xb) + 0.16}] 0.32
    via2 $xb $yc
    riser $body $xb $yc
    return [expr {$x + $width}]
}

# follower with its body on its source, alone in a deep n-well
# left and right are the margins from the device to its neighbours: 6.5 um
# keeps the deep n-well 4.5 um from a neighbour's n-well, and an nMOS
# neighbour needs less.
# The deep n-well is tied to ring, a node that the block chooses.
set dnwell_margin 2.0
proc follower {name row x ring left right} {
    global last_centre dnwell_margin
    set gap [expr {2 * min($left, $right)}]
    set x_start [expr {$x + max(0, $left - $right)}]
    set x_end [device $name $row $x_start $gap]
    lassign $last_centre xc yc half_w half_h
    set m $dnwell_margin
    box values [on_grid [expr {$xc - $half_w - $m}]]um [on_grid [expr {$yc - $half_h - $m}]]um \
        [on_grid [expr {$xc + $half_w + $m}]]um [on_grid [expr {$yc + $half_h + $m}]]um
    sky130::deep_nwell_draw

    # ring tap on the side with the wider margin, clear of the device's slots
    set side [expr {$left > $right ? -1 : 1}]
    set tx [on_grid [expr {$xc + $side * ($half_w + $m + 0.03)}]]
    set x_tap [expr {$side > 0 ? $x_end + 1.0 : $x_start - 1.0}]
    set ty [expr {$yc + 1.0}]
    square viali $tx $ty 0.17
    square metal1 $tx $ty 0.32
    via1 $tx $ty
    horizontal metal2 $ty [expr {min($x_tap, $tx) - 0.16}] [expr {max($x_tap, $tx) + 0.16}] 0.32
    via2 $x_tap $ty
    riser $ring $x_tap $ty
    return [expr {$x_end + max(0, $right - $left)}]
}

# ---------------------------------------------------------------- channel tracks
# Tracks run top to bottom in the given order, one pitch apart.  A net
# listed twice has a track in each half of the channel, and the halves
# are joined at the left end, so rows begin right of the joins.  The top
# cell is created here.

proc tracks {order} {
    global track_y channel_bottom row_start edge_a edge_b pitch top
    set track_y {}
    set index 0
    foreach net $order {
        dict lappend track_y $net [expr {-0.6 - $pitch * $index}]
        incr index
    }
    set channel_bottom [expr {-(0.6 + $pitch * ($index - 1)) - 0.6}]
    set joins 0
    foreach net [dict keys $track_y] {
        if {[llength [dict get $track_y $net]] > 1} { incr joins }
    }
    set row_start [expr {0.6 + $pitch * $joins + 1.4}]
    set edge_a 2.2
    set edge_b [expr {$channel_bottom - 2.2}]
    cellname create $top
    load $top
}

# a wire from outside the rows down onto its net's first track
proc land {net x from layer} {
    global track_y landings
    set ty [lindex [dict get $track_y $net] 0]
    if {$layer eq "metal5"} {
        vertical metal5 $x $from $ty 1.6
        via4 $x $ty
    } else {
        vertical metal4 $x $from $ty 0.6
    }
    via3 $x $ty
    via2 $x $ty
    lappend landings [list $net $x $ty]
}

proc widen_extent {key x} {
    global extent
    if {[dict exists $extent $key]} {
        lassign [dict get $extent $key] lo hi
        dict set extent $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set extent $key [list $x $x]
    }
}

# the track of a net nearest to a point
proc nearest_track {net y} {
    global track_y
    set best ""
    foreach ty [dict get $track_y $net] {
        if {$best eq "" || abs($ty - $y) < abs($best - $y)} { set best $ty }
    }
    return $best
}

# every riser down or up to its nearest track
proc draw_risers {} {
    global risers landings
    foreach r $risers {
        lassign $r net x y
        set best [nearest_track $net $y]
        vertical metal3 $x $y $best 0.5
        via2 $x $best
        widen_extent "$net $best" $x
    }
    foreach l $landings {
        lassign $l net x ty
        widen_extent "$net $ty" $x
    }
}

# the tracks of each net with more than one, joined on metal 4 before
# the rows start; nets in skip keep their place but are joined by the
# block's own script
proc join_tracks {{skip {}}} {
    global track_y pitch
    set join_x 0.6
    foreach net [dict keys $track_y] {
        set ys [dict get $track_y $net]
        if {[llength $ys] < 2} continue
        if {$net in $skip} {
            set join_x [expr {$join_x + $pitch}]
            continue
        }
        foreach ty $ys {
            via2 $join_x $ty
            via3 $join_x $ty
            widen_extent "$net $ty" $join_x
        }
        vertical metal4 $join_x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.5
        set join_x [expr {$join_x + $pitch}]
    }
}

# every track over the stretch that its risers cover; nets in full run
# the whole channel from left to right
proc draw_tracks {full left right} {
    global extent
    foreach key [dict keys $extent] {
        lassign $key net ty
        lassign [dict get $extent $key] lo hi
        if {$net in $full} {
            set lo [expr {min($lo, $left)}]
            set hi [expr {max($hi, $right)}]
        }
        horizontal metal2 $ty [expr {$lo - 0.4}] [expr {$hi + 0.4}] 0.4
    }
}

# port labels on the first track of each net, at the right end
proc port_tracks {ports port_x} {
    global track_y
    foreach net $ports {
        widen_extent "$net [lindex [dict get $track_y $net] 0]" [expr {$port_x + 1.0}]
    }
}
proc label_tracks {ports port_x} {
    global track_y
    foreach net $ports {
        set ty [lindex [dict get $track_y $net] 0]
        port_label $net metal2 $port_x [expr {$ty - 0.2}] [expr {$port_x + 1.0}] [expr {$ty + 0.2}]
    }
}

# ---------------------------------------------------------------- output

proc write_layout {} {
    global top build_dir
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "%s %.2f x %.2f um" $top [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
    gds write $build_dir/$top.gds
    quit -noprompt
}
