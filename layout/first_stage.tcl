# ------------------------------------------------------------------
# first_stage.tcl   first stage layout, input network and OTA
# ------------------------------------------------------------------

set top      first_stage

# ---------------------------------------------------------------- sizes
# One row per schematic device.  w is the total width as in the
# schematic; nf fingers share it.

#  name     model                 w     l     nf  d           g           s           b
set sizes {
   XPtd     pfet_01v8_lvt         16    8     1   td_k        ibias_tail  vdd         vdd
   XPtdc    pfet_01v8_lvt         8     0.5   1   ibias_tail  ibias_tail  td_k        td_k
   XPt      pfet_01v8_lvt         16    8     1   tail_k      ibias_tail  vdd         vdd
   XPtc     pfet_01v8_lvt         64    0.5   4   tail        ibias_tail  tail_k      tail_k
   XM1      pfet_01v8_lvt         400   1     20  fold_p      in_p        tail        tail
   XM2      pfet_01v8_lvt         400   1     20  fold_n      in_n        tail        tail
   XNsd     nfet_01v8             8     4     1   ibias_sink  ibias_sink  sdd         vss
   XNs1     nfet_01v8             8     4     1   fold_p      ibias_sink  sp          vss
   XNs2     nfet_01v8             8     4     1   fold_n      ibias_sink  sn          vss
   XNc1     nfet_01v8_lvt         8     0.5   1   mid_p       ibias_sink  fold_p      vss
   XNc3     nfet_01v8_lvt         96    0.5   6   mir         ibias_sink  mid_p       vss
   XNc2     nfet_01v8_lvt         8     0.5   1   out1        ibias_sink  fold_n      vss
   XPm1     pfet_01v8_lvt         1     10    1   pm1         mir         vdd         vdd
   XPm2     pfet_01v8_lvt         1     10    1   pm2         mir         vdd         vdd
   XPc1     pfet_01v8_lvt         8     0.5   1   mir         mir         pm1         pm1
   XPc2     pfet_01v8_lvt         8     0.5   1   out1        mir         pm2         pm2
   XGn1     nfet_01v8             0.42  0.15  1   seg_b       range       vss         vss
   XGn2     nfet_01v8             0.42  0.15  1   seg_b       settle      vss         vss
   XGp1     pfet_01v8             0.84  0.15  1   gx          range       vdd         vdd
   XGp2     pfet_01v8             0.84  0.15  1   seg_b       settle      gx          vdd
   XGn3     nfet_01v8             0.42  0.15  1   seg         seg_b       vss         vss
   XGp3     pfet_01v8             0.84  0.15  1   seg         seg_b       vdd         vdd
   XSn1     nfet_01v8             0.42  1     1   out1        seg         seg1        vss
   XSp1     pfet_01v8             0.42  1     1   out1        seg_b       seg1        vdd
   XSn2     nfet_01v8             0.42  1     1   out1        seg         seg2        vss
   XSp2     pfet_01v8             0.42  1     1   out1        seg_b       seg2        vdd
   XSn3     nfet_01v8             0.42  1     1   out1        seg         seg3        vss
   XSp3     pfet_01v8             0.42  1     1   out1        seg_b       seg3        vdd
   XKn1     nfet_01v8             0.42  0.15  1   vref        seg_b       seg1        vss
   XKp1     pfet_01v8             0.42  0.15  1   vref        seg         seg1        vdd
   XKn2     nfet_01v8             0.42  0.15  1   vref        seg_b       seg2        vss
   XKp2     pfet_01v8             0.42  0.15  1   vref        seg         seg2        vdd
   XKn3     nfet_01v8             0.42  0.15  1   vref        seg_b       seg3        vss
   XKp3     pfet_01v8             0.42  0.15  1   vref        seg         seg3        vdd
   XSpn     nfet_01v8             1     0.15  1   vref        settle      in_p        vss
   XSpp     pfet_01v8             1     0.15  1   vref        settle_b    in_p        vdd
   XSnn     nfet_01v8             1     0.15  1   fb          settle      in_n        vss
   XSnp     pfet_01v8             1     0.15  1   fb          settle_b    in_n        vdd
   XRp1     pfet_01v8             0.42  0.5   1   vref        gp1         mp1         wp1
   XRp2     pfet_01v8             0.42  0.5   1   jp          gp1         mp1         wp1
   XRp3     pfet_01v8             0.42  0.5   1   jp          gp2         mp2         wp2
   XRp4     pfet_01v8             0.42  0.5   1   in_p        gp2         mp2         wp2
   XFp1     nfet_01v8             0.42  4     1   vdd         mp1         gp1         gp1
   XFp2     nfet_01v8             0.42  4     1   vdd         mp2         gp2         gp2
   XBp1     nfet_01v8             1     4     1   gp1         pr_bias     vss         vss
   XBp2     nfet_01v8             1     4     1   gp2         pr_bias     vss         vss
   XWp1     pfet_01v8             4     0.5   1   vss         gp1         wp1         wp1
   XWp2     pfet_01v8             4     0.5   1   vss         gp2         wp2         wp2
   XIp1     pfet_01v8             0.42  8     1   wp1         pr_well     vdd         vdd
   XIp2     pfet_01v8             0.42  8     1   wp2         pr_well     vdd         vdd
   XRn1     pfet_01v8             0.42  0.5   1   fb          gn1         mn1         wn1
   XRn2     pfet_01v8             0.42  0.5   1   jn          gn1         mn1         wn1
   XRn3     pfet_01v8             0.42  0.5   1   jn          gn2         mn2         wn2
   XRn4     pfet_01v8             0.42  0.5   1   in_n        gn2         mn2         wn2
   XFn1     nfet_01v8             0.42  4     1   vdd         mn1         gn1         gn1
   XFn2     nfet_01v8             0.42  4     1   vdd         mn2         gn2         gn2
   XBn1     nfet_01v8             1     4     1   gn1         pr_bias     vss         vss
   XBn2     nfet_01v8             1     4     1   gn2         pr_bias     vss         vss
   XWn1     pfet_01v8             4     0.5   1   vss         gn1         wn1         wn1
   XWn2     pfet_01v8             4     0.5   1   vss         gn2         wn2         wn2
   XIn1     pfet_01v8             0.42  8     1   wn1         pr_well     vdd         vdd
   XIn2     pfet_01v8             0.42  8     1   wn2         pr_well     vdd         vdd
}

#  name     model                 w     l     a           b           body
set resistors {
   XRsd1    res_high_po_0p35      0.35  100   sdd         sd1         vss
   XRsd2    res_high_po_0p35      0.35  100   sd1         sd2         vss
   XRsd3    res_high_po_0p35      0.35  100   sd2         sd3         vss
   XRsd4    res_high_po_0p35      0.35  100   sd3         sd4         vss
   XRsd5    res_high_po_0p35      0.35  100   sd4         sd5         vss
   XRsd6    res_high_po_0p35      0.35  100   sd5         vss         vss
   XRs1     res_high_po_0p35      0.35  117   sp          vss         vss
   XRs2     res_high_po_0p35      0.35  117   sn          vss         vss
}

# capacitor units: input 106 a side, feedback one a side, load segments
set cin_units   106
set cap_unit    6.92
set load_unit   22
source layout/draw.tcl
read_sizes $sizes
read_resistors $resistors

# ---------------------------------------------------------------- midpoints and followers

# Element midpoints never enter the channel.  Each is joined to its
# follower's gate on metal 4, across the element's well and the
# follower's deep n-well, which both follow the midpoint, so that the
# midpoint carries almost no capacitance to a fixed node.
# Each follower's deep n-well is tied to its element's well node, which
# rides above the midpoint, so that the gate wiring over it sees a node
# that follows the midpoint rather than vdd.
set local_nets   {mp1 mp2 mn1 mn2}

proc local_links {} {
    global local_points
    foreach net [dict keys $local_points] {
        lassign [dict get $local_points $net] first second
        lassign $first x1 y1
        lassign $second x2 y2
        via3 $x1 $y1
        via3 $x2 $y2
        horizontal metal4 $y1 [expr {min($x1, $x2) - 0.25}] [expr {max($x1, $x2) + 0.25}] 0.5
        vertical metal4 $x2 [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}] 0.5
    }
}

# ---------------------------------------------------------------- channel tracks
# Top to bottom.  Row A uses the upper tracks and row B the lower ones,
# so risers of the two rows never meet.  Nets of both rows have a track
# in each half, joined at the left end.  in_p and in_n sit between
# shields, with fb and out1 well away from them.

set track_order {
    vdd vss in_p vss in_n vss gn1 wn1 gn2 wn2 gp1 wp1 gp2 wp2 jp jn pr_bias pr_well
    vref settle settle_b fb range seg seg_b gx tail fold_p fold_n out1
    tail fold_p fold_n out1 seg seg_b seg1 seg2 seg3 vref mid_p mir pm1 pm2
    ibias_tail td_k tail_k ibias_sink sdd sd1 sd2 sd3 sd4 sd5 sp sn vss vdd
}
set full_length {vdd vss}
tracks $track_order

# ---------------------------------------------------------------- row A
# input network mirrored about the pair, then the segment logic.  The well
# followers stand outboard, so that the elements on in_p and in_n stay as
# near the pair as before.
# Each pseudo-resistor element is a series pair whose shared strip is
# its midpoint and whose well is on its well follower.

set x $row_start
set x [device XIp2 A $x]
set x [device XWp2 A $x]
set x [device XIp1 A $x]
set x [device XWp1 A $x]
set x [device XBp1 A $x]
set x [follower XFp1 A $x wp1 3.5 6.5]
set x [series_pair XRp1 XRp2 A $x]
set x [series_pair XRp3 XRp4 A $x]
set x [follower XFp2 A $x wp2 6.5 3.5]
set x [device XBp2 A $x]
set x [device XSpp A $x]
set x [device XSpn A $x]

# pair, interdigitated in units of two fingers, a dummy at each end
set pair_order {A B B A A B B A A B B A A B B A A B B A}
set x [expr {$x + 1.0}]
set dummy [list tail tail tail tail]
set x [device XM1 A $x 0 left XMd_1 2 $dummy]
set units [dict create A 0 B 0]
foreach side $pair_order {
    dict incr units $side
    set name [expr {$side eq "A" ? "XM1" : "XM2"}]
    set x [device $name A $x 0 0 ${name}_[dict get $units $side] 2]
}
set x [device XM1 A $x 0 0 XMd_2 2 $dummy]
set x [expr {$x + 1.0}]

set x [device XSnn A $x]
set x [device XSnp A $x]
set x [device XBn2 A $x]
set x [follower XFn2 A $x wn2 3.5 6.5]
set x [series_pair XRn4 XRn3 A $x]
set x [series_pair XRn2 XRn1 A $x]
set x [follower XFn1 A $x wn1 6.5 3.5]
set x [device XBn1 A $x]
set x [device XWn1 A $x]
set x [device XIn1 A $x]
set x [device XWn2 A $x]
set x [device XIn2 A $x]

foreach name {XGn1 XGn2 XGn3 XGp1 XGp2 XGp3} {
    set x [device $name A $x]
}
set end_a $x

local_links

# ---------------------------------------------------------------- row B
# tail units about their diode and the tail cascodes, sinks of both
# sides about theirs, the cascodes and mirror next to the sinks, then the
# resistors and the segment and park switches

set x $row_start
set x [expr {$x + 1.0}]
set tail_order {XPt XPt XPt XPt XPtd XPt XPt XPt XPt}
set count 0
set first left
foreach name $tail_order {
    if {$name eq "XPt"} {
        incr count
        set inst XPt$count
    } else {
        set inst $name
    }
    set x [device $name B $x 0 $first $inst]
    set first 0
}

# tail cascodes, each in a well of its own on its source
set x [expr {$x + 1.0}]
set x [device XPtdc B $x]
set x [device XPtc B $x]
set x [expr {$x + 2.0}]

set sink_order {1 2 2 1 1 d 2 2 1 2 1}
set units [dict create 1 0 2 0]
set first left
foreach side $sink_order {
    if {$side eq "d"} {
        set x [device XNsd B $x 0 $first]
    } else {
        dict incr units $side
        set letter [string index "abcdef" [expr {[dict get $units $side] - 1}]]
        set x [device XNs$side B $x 0 $first XNs$side$letter]
    }
    set first 0
}
set x [expr {$x + 1.0}]

# mir and mid_p set the mirror's pole, so their devices stand together
foreach name {XNc2 XNc1 XNc3 XPc1 XPc2} {
    set x [device $name B $x]
}

# mirror pair in one well between dummies
# Each mirror device stays one unit.  Halves for a common centroid would
# fall into the kit's narrower model bin (w under 0.55 um), which is not
# the device that the schematic simulates.
set x [expr {$x + 1.0}]
set vdd_dummy [list vdd vdd vdd vdd]
set x [device XPm1 B $x 0 left XPmd_1 0 $vdd_dummy]
set x [device XPm1 B $x 0 0]
set x [device XPm2 B $x 0 0]
set x [device XPm2 B $x 0 0 XPmd_2 0 $vdd_dummy]
set x [expr {$x + 1.0}]

foreach name {XRsd1 XRsd2 XRsd3 XRs1 XRs2 XRsd4 XRsd5 XRsd6} {
    set x [resistor $name B $x]
}

foreach name {XSn1 XKn1 XSn2 XKn2 XSn3 XKn3 XSp1 XKp1 XSp2 XKp2 XSp3 XKp3} {
    set x [device $name B $x]
}
set end_b $x

set x_end [expr {max($end_a, $end_b) + 1.0}]

# ---------------------------------------------------------------- input capacitor array
# Columns of 15 units on a 9.98 by 8.52 um pitch, ordered so that both
# sides share a centroid.  The centre column holds both feedback units,
# one more input unit a side and dummies, with wider gaps either side for
# its wiring.  A ring of dummy units surrounds the array.
#
# A unit has its top plate on one side and its bottom plate contact on
# the other, so columns right of the centre are mirrored.  The array then
# maps onto itself, in_p onto in_n, when turned by 180 degrees, and the
# two sides see the same coupling.

set px        9.98
set py        8.52
set rows      15
set widen     2.0
set a_columns {-7 -4 -3 1 2 5 6}
set b_columns {-6 -5 -2 -1 3 4 7}
if {[llength $a_columns] * $rows + 1 != $cin_units} {
    error "the array holds [expr {[llength $a_columns] * $rows + 1}] input units a side, not $cin_units"
}

# The array is centred between the in_p and in_n tracks, so that both
# inputs reach the channel on equal lengths of metal 5.
set channel_mid [expr {$channel_bottom / 2.0}]
set ay        [expr {([dict get $track_y in_p] + [dict get $track_y in_n]) / 2.0}]
set ax        [expr {-26.0 - 16 * $px - 2 * $widen - 4.39}]

proc col_x {c} {
    global ax px widen
    set x [expr {$ax + $c * $px}]
    if {$c >= 8} { set x [expr {$x + $widen}] }
    if {$c >= 9} { set x [expr {$x + $widen}] }
    return $x
}
proc row_y {r} {
    global ay py
    return [expr {$ay + ($r - 8) * $py}]
}
proc col_sign {c} { return [expr {$c >= 9 ? -1 : 1}] }

lassign [make_cell cap_mim_m3_1 [list w $cap_unit l $cap_unit]] unit_cell
lassign [make_cell cap_mim_m3_1 [list w $cap_unit l $cap_unit nx 1 ny $rows tconnect 1 bconnect 1]] column_cell

set edge_top [expr {$ay + $rows * $py / 2.0}]
set edge_bot [expr {$ay - $rows * $py / 2.0}]
set y_ring_top [row_y 16]
set y_ring_bot [row_y 0]

# levels of the buses above and below the array
set y_strap   5.3
set y_bottoms 75.0
set y_tops    78.5
set y_turn    81.5

# input columns, tops and bottoms lifted to metal 5 between array and ring
set bottom_x {}
foreach columns [list $a_columns $b_columns] name {XCinp XCinn} dir {1 -1} {
    set edge [expr {$dir > 0 ? $edge_top : $edge_bot}]
    foreach offset $columns {
        set c [expr {8 + $offset}]
        set sx [col_sign $c]
        set x [col_x $c]
        set xt [expr {$x - $sx * 0.73}]
        set xb [expr {$x + $sx * 4.13}]
        place $column_cell ${name}_c$c $x $ay [expr {$sx < 0}]
        via4 $xt $edge
        via4 $xb [expr {$edge - $dir * 0.3}]
        vertical metal5 $xt $edge [expr {$ay + $dir * ($y_tops + 0.8)}] 1.6
        vertical metal5 $xb [expr {$edge - $dir * 0.3}] [expr {$ay + $dir * $y_bottoms}] 1.6
        via4 $xb [expr {$ay + $dir * $y_bottoms}]
        via3 $xb [expr {$ay + $dir * $y_bottoms}]
        lappend bottom_x $xb
    }
}

# centre column
set xc [col_x 8]
set centre {6 XCfn 7 XCinn_c8 9 XCinp_c8 10 XCfp}
for {set r 1} {$r <= $rows} {incr r} {
    if {$r == 8} continue
    if {[dict exists $centre $r]} {
        place $unit_cell [dict get $centre $r] $xc [row_y $r]
    } else {
        place $unit_cell XCdum_8_$r $xc [row_y $r]
    }
}

# centre column wiring: tops to the left gap, bottoms to the right gap
set x_left  [expr {$xc - 5.795}]
set x_near  [expr {$xc + 5.09}]
set x_far   [expr {$xc + 6.59}]
foreach {upper lower dir} {10 9 1 6 7 -1} {
    set y_up [row_y $upper]
    set y_lo [row_y $lower]
    vertical metal4 [expr {$xc - 0.73}] [expr {min($y_up, $y_lo) + 3.0}] [expr {max($y_up, $y_lo) - 3.0}] 0.52
    horizontal metal4 $y_up [expr {$x_left - 0.5}] [expr {$xc - 3.8}] 1.0
    vertical metal4 $x_left [expr {$y_up - $dir * 0.5}] [expr {$ay + $dir * ($y_tops + 0.6)}] 1.0
    horizontal metal4 $y_up [expr {$xc + 3.87}] [expr {$x_near + 0.3}] 0.6
    vertical metal4 $x_near [expr {$y_up - $dir * 0.3}] [expr {$ay + $dir * ($y_turn + 0.3)}] 0.6
    horizontal metal4 $y_lo [expr {$xc + 3.87}] [expr {$x_far + 0.3}] 0.6
    vertical metal4 $x_far [expr {$y_lo - $dir * 0.3}] [expr {$ay + $dir * ($y_bottoms + 0.25)}] 0.6
    via4 $x_left [expr {$ay + $dir * $y_tops}]
    via3 $x_far [expr {$ay + $dir * $y_bottoms}]
}

# dummy ring: side columns shorted at their ends into the corner units,
# and every unit of the rows above and below dropped onto a metal 3
# strap.  Plates are joined on metal 4 only, since metal 3 of this cell
# near a plate counts as unrelated to it.
foreach c {0 16} {
    set x [col_x $c]
    set sx [col_sign $c]
    place $column_cell XCdum_c$c $x $ay [expr {$sx < 0}]
    foreach edge [list $edge_top $edge_bot] s {1 -1} {
        rect metal4 [expr {$x - $sx * 0.99}] [expr {$edge - $s * 0.45}] [expr {$x + $sx * 4.39}] [expr {$edge + $s * 0.15}]
        rect metal4 [expr {$x + $sx * 3.87}] $edge [expr {$x + $sx * 4.39}] [expr {$edge + $s * 0.8}]
    }
}
for {set c 0} {$c <= 16} {incr c} {
    set x [col_x $c]
    set sx [col_sign $c]
    foreach r {0 16} s {-1 1} {
        set y [row_y $r]
        place $unit_cell XCdum_${c}_$r $x $y [expr {$sx < 0}]
        foreach jx [list [expr {$x - $sx * 0.73}] [expr {$x + $sx * 4.13}]] {
            vertical metal4 $jx [expr {$y + $s * 3.0}] [expr {$y + $s * ($y_strap + 0.25)}] 0.52
            via3 $jx [expr {$y + $s * $y_strap}]
        }
    }
}
foreach y [list [expr {$y_ring_top + $y_strap}] [expr {$y_ring_bot - $y_strap}]] {
    horizontal metal3 $y [expr {[col_x 0] - 1.23}] [expr {[col_x 16] + 1.23}] 0.5
}

# centre dummies chained into the ring
foreach {from to} {0 5 11 16} {
    for {set r $from} {$r < $to} {incr r} {
        set y [expr {[row_y $r] + $py / 2.0}]
        foreach jx [list [expr {$xc - 0.73}] [expr {$xc + 4.13}]] {
            vertical metal4 $jx [expr {$y - 1.3}] [expr {$y + 1.3}] 0.52
        }
    }
}

# buses: bottoms on metal 3, tops on metal 5
set bus_left [expr {[col_x 1] - 2.0}]
set bus_right [expr {max([tcl::mathfunc::max {*}$bottom_x], $x_far) + 0.8}]
horizontal metal3 [expr {$ay + $y_bottoms}] $bus_left $bus_right 1.0
horizontal metal3 [expr {$ay - $y_bottoms}] $bus_left $bus_right 1.0
port_label inp metal3 $bus_left [expr {$ay + $y_bottoms - 0.5}] [expr {$bus_left + 1.0}] [expr {$ay + $y_bottoms + 0.5}]
port_label inn metal3 $bus_left [expr {$ay - $y_bottoms - 0.5}] [expr {$bus_left + 1.0}] [expr {$ay - $y_bottoms + 0.5}]

set x_p  -9.0
set x_n  -12.5
set x_v  -5.5
set x_f  -3.5
horizontal metal5 [expr {$ay + $y_tops}] $bus_left [expr {$x_p + 0.8}] 1.6
horizontal metal5 [expr {$ay - $y_tops}] $bus_left [expr {$x_n + 0.8}] 1.6
horizontal metal4 [expr {$ay + $y_turn}] [expr {$x_near - 0.3}] [expr {$x_v + 0.3}] 0.6
horizontal metal4 [expr {$ay - $y_turn}] [expr {$x_near - 0.3}] [expr {$x_f + 0.3}] 0.6

# down to the channel
land in_p $x_p [expr {$ay + $y_tops}] metal5
land in_n $x_n [expr {$ay - $y_tops}] metal5
land vref $x_v [expr {$ay + $y_turn}] metal4
land fb   $x_f [expr {$ay - $y_turn}] metal4

# ring to the first shield
set vss_y [lindex [dict get $track_y vss] 0]
horizontal metal3 $vss_y [expr {[col_x 16] + 4.0}] -14.5 0.5
via2 -14.5 $vss_y
lappend landings [list vss -14.5 $vss_y]

# ---------------------------------------------------------------- load segments
# Four units in a column right of the channel, two above it and two
# below.  Each top runs to the channel on its own metal 4 line, nearer
# units on lines nearer the column; the bottoms share one line to vss.

set load_x [expr {$x_end + 24.0}]
set load_pitch 23.6
lassign [make_cell cap_mim_m3_1 [list w $load_unit l $load_unit]] load_cell
set line 0
foreach {k net side step} {0 out1 1 0 1 seg1 -1 0 2 seg2 1 1 3 seg3 -1 1} {
    set y [expr {$channel_mid + $side * ($load_pitch / 2.0 + 6.0 + $step * $load_pitch)}]
    place $load_cell XCL$k $load_x $y
    set lx [expr {$load_x - 14.0 - 1.2 * $line}]
    horizontal metal4 $y [expr {$lx - 0.3}] [expr {$load_x - 11.3}] 1.0
    land $net $lx [expr {$y + $side * 0.5}] metal4
    horizontal metal4 $y [expr {$load_x + 11.43}] [expr {$load_x + 14.3}] 1.0
    incr line
}
set vss_y [lindex [dict get $track_y vss] end]
set bx [expr {$load_x + 14.0}]
vertical metal4 $bx [expr {$channel_mid - $load_pitch * 1.5 - 6.5}] [expr {$channel_mid + $load_pitch * 1.5 + 6.5}] 0.6
via3 $bx $vss_y
via2 $bx $vss_y
lappend landings [list vss $bx $vss_y]

# ---------------------------------------------------------------- risers and tracks

draw_risers

# in_n's track lies two pitches below in_p's, so every in_p riser runs on
# to that depth, and both inputs carry the same length of riser beside
# their pair's drains and over the shield between them.
foreach r $risers {
    lassign $r net x y
    if {$net eq "in_p"} {
        vertical metal3 $x [nearest_track in_p $y] [dict get $track_y in_n] 0.5
    }
}

# The fold nodes carry the OTA's second pole, so their two tracks are
# joined under the pair instead and end at their devices.
set local_joins {fold_p fold_n}
join_tracks $local_joins

# a local join stands where no riser reaches within 0.9 um of its vias,
# at the right end of the stretch that both tracks already cover
set spans {}
foreach r $risers {
    lassign $r net x y
    set best [nearest_track $net $y]
    lappend spans [list $x [expr {min($y, $best)}] [expr {max($y, $best)}]]
}
set taken {}
foreach net $local_joins {
    lassign [dict get $track_y $net] y_upper y_lower
    lassign [dict get $extent "$net $y_upper"] lo_upper hi_upper
    lassign [dict get $extent "$net $y_lower"] lo_lower hi_lower
    set lo [expr {max($lo_upper, $lo_lower)}]
    set jx ""
    for {set x [expr {min($hi_upper, $hi_lower)}]} {$x >= $lo} {set x [expr {$x - 0.05}]} {
        set clear 1
        foreach span $spans {
            lassign $span sx sy1 sy2
            if {abs($sx - $x) >= 0.9} continue
            foreach ty [list $y_upper $y_lower] {
                if {$ty > $sy1 - 0.6 && $ty < $sy2 + 0.6} { set clear 0 }
            }
        }
        foreach t $taken {
            if {abs($t - $x) < 1.0} { set clear 0 }
        }
        if {$clear} { set jx [on_grid $x]; break }
    }
    if {$jx eq ""} { error "no room to join $net between its tracks" }
    lappend taken $jx
    foreach ty [list $y_upper $y_lower] {
        via2 $jx $ty
        via3 $jx $ty
    }
    vertical metal4 $jx $y_lower $y_upper 0.5
}

set ports {vref out1 fb range settle settle_b pr_bias pr_well ibias_tail ibias_sink vdd vss}
set port_x [expr {$x_end + 1.0}]
port_tracks $ports $port_x

# The two input tracks run the same length, so that both inputs carry
# the same capacitance to the shields.
set key_p "in_p [dict get $track_y in_p]"
set key_n "in_n [dict get $track_y in_n]"
lassign [dict get $extent $key_p] lo_p hi_p
lassign [dict get $extent $key_n] lo_n hi_n
dict set extent $key_p [list [expr {min($lo_p, $lo_n)}] [expr {max($hi_p, $hi_n)}]]
dict set extent $key_n [list [expr {min($lo_p, $lo_n)}] [expr {max($hi_p, $hi_n)}]]

draw_tracks $full_length -16.0 [expr {$port_x + 1.0}]
label_tracks $ports $port_x

write_layout
