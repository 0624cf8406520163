# ------------------------------------------------------------------
# bias.tcl   bias block layout, mirrors and replica loop
# ------------------------------------------------------------------

set top      bias

# ---------------------------------------------------------------- sizes
# One row per schematic device.  w is the total width as in the
# schematic; nf fingers share it.

#  name     model                 w      l     nf  d               g           s           b
set sizes {
   XIen_n   nfet_01v8             0.42   0.15  1   en_b            en          vss         vss
   XIen_p   pfet_01v8             0.84   0.15  1   en_b            en          vdd         vdd
   XIei_n   nfet_01v8             0.42   0.15  1   en_i            en_b        vss         vss
   XIei_p   pfet_01v8             0.84   0.15  1   en_i            en_b        vdd         vdd
   XIrg_n   nfet_01v8             0.42   0.15  1   range_b         range       vss         vss
   XIrg_p   pfet_01v8             0.84   0.15  1   range_b         range       vdd         vdd
   XNr1     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNr2     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNr3     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNr4     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNr5     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNr6     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNr7     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNr8     nfet_01v8             8      8     1   iref            iref        vss         vss
   XNoff    nfet_01v8             1      0.15  1   iref            en_b        vss         vss
   XNtc     nfet_01v8             2      2     1   ibias_tail      vref        tail_k      vss
   XNt0     nfet_01v8             8      8     1   tail_k          iref        vss         vss
   XNt1     nfet_01v8             8      8     1   t1              iref        vss         vss
   XNt2     nfet_01v8             8      8     1   t2              iref        vss         vss
   XNt3     nfet_01v8             8      8     1   t3              iref        vss         vss
   XSt1     nfet_01v8             1      0.15  1   tail_k          range       t1          vss
   XSt2     nfet_01v8             1      0.15  1   tail_k          range       t2          vss
   XSt3     nfet_01v8             1      0.15  1   tail_k          range       t3          vss
   XNpc     nfet_01v8             2      2     1   vgp             vref        np_k        vss
   XNp      nfet_01v8             8      8     1   np_k            iref        vss         vss
   XPd      pfet_01v8             8      8     1   vgp             vgp         vdd         vdd
   XPoff    pfet_01v8             0.42   0.15  1   vgp             en_i        vdd         vdd
   XPsc     pfet_01v8_lvt         2      2     1   ibias_sink      vgp         sink_k      sink_k
   XPs0     pfet_01v8             8      8     1   sink_k          vgp         vdd         vdd
   XPs1     pfet_01v8             8      8     1   s1              vgp         vdd         vdd
   XPs2     pfet_01v8             8      8     1   s2              vgp         vdd         vdd
   XPs3     pfet_01v8             8      8     1   s3              vgp         vdd         vdd
   XSs1     pfet_01v8             1      0.15  1   sink_k          range_b     s1          vdd
   XSs2     pfet_01v8             1      0.15  1   sink_k          range_b     s2          vdd
   XSs3     pfet_01v8             1      0.15  1   sink_k          range_b     s3          vdd
   XNaa     nfet_01v8             6.4    8     1   ibias_aa        iref        vss         vss
   XNbc     nfet_01v8             2      2     1   ibias_buf       vref        buf_k       vss
   XNbuf    nfet_01v8             6.4    8     1   buf_k           iref        vss         vss
   XPnc     pfet_01v8_lvt         2      2     1   vnd             vgp         n0_k        n0_k
   XPn0     pfet_01v8             8      8     1   n0_k            vgp         vdd         vdd
   XNnd     nfet_01v8             12.5   4     25  vnd             vnd         vss         vss
   XNoff2   nfet_01v8             0.42   0.15  1   vnd             en_b        vss         vss
   XNset    nfet_01v8             1      4     2   ibias_settle    vnd         vss         vss
   XNdet    nfet_01v8             1      4     2   ibias_detector  vnd         vss         vss
   XNrd     nfet_01v8             1      4     2   pr_well         vnd         vss         vss
   XPrd     pfet_01v8             5      4     10  pr_well         pr_well     vdd         vdd
   XProff   pfet_01v8             0.42   0.15  1   pr_well         en_i        vdd         vdd
   XPro     pfet_01v8             0.5    4     1   vnr             pr_well     vdd         vdd
   XNrn     nfet_01v8             5      4     10  vnr             vnr         vss         vss
   XNno     nfet_01v8             0.5    4     1   rep_e           vnr         vss         vss
   XPrep    pfet_01v8             21     0.5   50  rep_e           rep_g       vref        rep_w
   XNfr     nfet_01v8             0.42   4     1   vdd             vref        rep_g       rep_g
   XNsr     nfet_01v8             1      4     1   rep_g           pr_bias     vss         vss
   XWr      pfet_01v8             4      0.5   1   vss             rep_g       rep_w       rep_w
   XIr      pfet_01v8             0.42   8     1   rep_w           pr_well     vdd         vdd
   XPc      pfet_01v8             32     4     64  pr_bias         pr_well     vdd         vdd
   XNsd     nfet_01v8             8      4     8   pr_bias         pr_bias     vss         vss
   XNx      nfet_01v8             2      1     1   pr_bias         rep_fb      vss         vss
   XNeoff   nfet_01v8             0.42   0.15  1   rep_e           en_b        vss         vss
}

# hold capacitor units, four in parallel for XCe
set hold_unit   28

source layout/draw.tcl
read_sizes $sizes


# units of one model abutted on a shared ring, a dummy with every
# terminal on rail at each end; order lists the unit names
proc matched_group {order row x rail} {
    set dummy [list $rail $rail $rail $rail]
    set first [lindex $order 0]
    set x [device $first $row $x 0 left ${first}_dummy_1 0 $dummy]
    foreach name $order {
        set x [device $name $row $x 0 0]
    }
    return [device $first $row $x 0 0 ${first}_dummy_2 0 $dummy]
}

# units first to last of fingers each, abutted on a shared ring
proc unit_group {name row x first last fingers} {
    set body left
    for {set k $first} {$k <= $last} {incr k} {
        set x [device $name $row $x 0 $body ${name}_$k $fingers]
        set body 0
    }
    return $x
}

# ---------------------------------------------------------------- channel tracks
# Two channels, each with a row of devices above and below.  The upper
# channel serves the mirrors, the lower one the divider and the replica
# loop.  Risers of a channel's two rows stay in their own half, except
# on vgp and rep_e, whose single track lies in the middle and is reached
# from both sides.  rep_e carries 100 pA, so its track sits between vss
# tracks with the switched nets at the far edge of the channel.  rep_g
# takes the track nearest its devices, beside rep_w, which follows it.
# A vss track parts pr_bias from vnr, whose mirror feeds rep_e.  The gap
# between the channels holds the lower row of the first and the upper
# row of the second.

set upper_tracks {
    vdd en en_b en_i range range_b vss s1 s2 s3 sink_k ibias_sink n0_k vnd vnr vss
    pr_bias pr_well vdd
    vgp
    vss iref tail_k t1 t2 t3 np_k ibias_tail vref range en_b ibias_aa buf_k ibias_buf vnr vss
}
set lower_tracks {
    rep_g rep_w vref vdd pr_well pr_bias vss
    rep_e
    vss rep_fb vnr vss pr_bias pr_well vnd ibias_settle ibias_detector en_b vdd vss
}
set gap_tracks 27
set track_order $upper_tracks
for {set k 1} {$k <= $gap_tracks} {incr k} { lappend track_order gap_$k }
lappend track_order {*}$lower_tracks
set full_length {vdd vss}
tracks $track_order

set upper_bottom [expr {-0.6 - $pitch * ([llength $upper_tracks] - 1) - 0.6}]
set lower_top    [expr {-0.6 - $pitch * ([llength $upper_tracks] + $gap_tracks) + 0.6}]
set upper_edges  [list 2.2 [expr {$upper_bottom - 2.2}]]
set lower_edges  [list [expr {$lower_top + 2.2}] $edge_b]
proc use_channel {edges} {
    global edge_a edge_b
    lassign $edges edge_a edge_b
}

# ---------------------------------------------------------------- upper channel, row A
# control inverters, the pMOS mirror and its cascodes and range switches,
# then the divider's pMOS diode, its followers and two sink-range units
#
# pMOS units: the four sink units stand symmetric about the centre, with
# the diode and the divider unit either side of it.

use_channel $upper_edges
set x $row_start
foreach name {XIen_n XIen_p XIei_n XIei_p XIrg_n XIrg_p XPoff} {
    set x [device $name A $x]
}
set x [expr {$x + 1.0}]
set x [matched_group {XPs0 XPs1 XPd XPn0 XPs2 XPs3} A $x vdd]
set x [expr {$x + 1.0}]
foreach name {XPsc XSs1 XSs2 XSs3 XPnc XProff XPrd XPro} {
    set x [device $name A $x]
}
set x [expr {$x + 1.0}]
set x [unit_group XPc A $x 1 2 8]
set end_upper_a $x

# ---------------------------------------------------------------- upper channel, row B
# nMOS units: XNp at the centre, the tail units in two symmetric pairs
# with XNt0 beside the centre, the reference diode filling the rest

use_channel $upper_edges
set x $row_start
set x [device XNoff B $x]
set x [expr {$x + 1.0}]
set x [matched_group {XNr1 XNr2 XNt1 XNr3 XNr4 XNt0 XNp XNt2 XNr5 XNr6 XNt3 XNr7 XNr8} B $x vss]
set x [expr {$x + 1.0}]
foreach name {XNtc XSt1 XSt2 XSt3 XNpc} {
    set x [device $name B $x]
}
set x [expr {$x + 1.0}]
set x [device XNaa B $x 0 left]
set x [device XNbuf B $x 0 0]
set x [expr {$x + 1.0}]
set x [device XNbc B $x]
set x [device XNrn B $x]
set end_upper_b $x

# ---------------------------------------------------------------- lower channel, row A
# sink-range source, then the replica: well source, sink, gate follower,
# well follower and the fifty element devices in pairs of fingers

use_channel $lower_edges
set x $row_start
set x [unit_group XPc A $x 3 6 8]
set x [expr {$x + 1.0}]
set x [device XIr A $x]
set x [device XNsr A $x]
set x [follower XNfr A $x rep_w 3.5 6.5]
set x [device XWr A $x]
set x [expr {$x + 1.0}]

# The element gates are joined on a metal 3 bus along the top of the
# group and reach rep_g's track through one riser at its right end.  A
# riser per unit would lie over the unit's drain strip, and the coupling
# from rep_g to rep_e puts a zero into the replica loop.
set local_nets {rep_g}
set x [unit_group XPrep A $x 1 25 2]
set local_nets {}
set gates [lsort -real -index 0 [dict get $local_points rep_g]]
set y_bus [lindex $gates 0 1]
set x_drop [expr {$x + 0.5}]
set y_gate_track [nearest_track rep_g $y_bus]
horizontal metal3 $y_bus [expr {[lindex $gates 0 0] - 0.25}] [expr {$x_drop + 0.25}] 0.5
vertical metal3 $x_drop $y_bus $y_gate_track 0.5
via2 $x_drop $y_gate_track
widen_extent "rep_g $y_gate_track" $x_drop
set x [expr {$x + 1.0}]
set end_lower_a $x

# ---------------------------------------------------------------- lower channel, row B
# rest of the sink-range source, the nanoampere divider, the sink units
# and the devices on rep_e next to the hold capacitor

use_channel $lower_edges
set x $row_start
set x [unit_group XPc B $x 7 8 8]
set x [expr {$x + 1.0}]
foreach name {XNnd XNoff2 XNset XNdet XNrd} {
    set x [device $name B $x]
}
set x [expr {$x + 1.0}]
set x [unit_group XNsd B $x 1 8 1]
set x [expr {$x + 1.0}]
foreach name {XNx XNeoff XNno} {
    set x [device $name B $x]
}
set end_lower_b $x

set x_end [expr {max($end_upper_a, $end_upper_b, $end_lower_a, $end_lower_b) + 1.0}]
set port_x [expr {$x_end + 1.0}]

# ---------------------------------------------------------------- hold capacitor
# XCe is four 28 um units, since the kit's deck allows no capm side over
# 40 um.  Two columns of two stand right of the port labels, bottom plate
# contacts facing each other across a gap that metal 3 fills.  rep_e
# enters the left column's top plate straight from its track, and a
# metal 4 bridge over the array takes it to the right column.

select top cell
lassign [box values] block_x1 block_y1 block_x2 block_y2
set block_bottom [magic::i2u $block_y1]

lassign [make_cell cap_mim_m3_1 [list w $hold_unit l $hold_unit nx 1 ny 2 tconnect 1 bconnect 1]] \
    hold_cell hold_shapes
proc extent_of {rects} {
    set x1 {}; set y1 {}; set x2 {}; set y2 {}
    foreach r $rects {
        lassign $r a b c d
        lappend x1 $a; lappend y1 $b; lappend x2 $c; lappend y2 $d
    }
    return [list [tcl::mathfunc::min {*}$x1] [tcl::mathfunc::min {*}$y1] \
                 [tcl::mathfunc::max {*}$x2] [tcl::mathfunc::max {*}$y2]]
}
lassign [extent_of [dict get $hold_shapes metal3]] m3_x1 m3_y1 m3_x2 m3_y2
set plates [dict get $hold_shapes mimcapcontact]
lassign [extent_of $plates] plate_x1 plate_y1 plate_x2 plate_y2

set hold_gap  1.0
set hold_left [expr {$port_x + 4.0}]
set x_left    [expr {$hold_left - $m3_x1}]
set x_right   [expr {$x_left + 2 * $m3_x2 + $hold_gap}]
set y_hold    [expr {$block_bottom - $m3_y1}]
place $hold_cell XCe_1 $x_left $y_hold
place $hold_cell XCe_2 $x_right $y_hold 1
rect metal3 [expr {$x_left + $m3_x2 - 0.1}] [expr {$y_hold + $m3_y1}] \
    [expr {$x_right - $m3_x2 + 0.1}] [expr {$y_hold + $m3_y2}]

# bottom plates to the vss track just below rep_e
set y_rep [dict get $track_y rep_e]
set y_vss [nearest_track vss [expr {$y_rep - 0.1}]]
set x_gap [expr {($x_left + $x_right) / 2.0}]
via2 $x_gap $y_vss
widen_extent "vss $y_vss" $x_gap

# top plates: rep_e from its track, then the bridge
set inside 0
foreach plate $plates {
    lassign $plate a b c d
    if {$y_rep > $y_hold + $b + 1.0 && $y_rep < $y_hold + $d - 1.0} { set inside 1 }
}
if {!$inside} { error "rep_e's track misses the hold capacitor's top plates" }
set x_land [expr {$hold_left - 2.0}]
land rep_e $x_land [expr {$y_rep + 0.3}] metal4
horizontal metal4 $y_rep [expr {$x_land - 0.3}] [expr {$x_left + $plate_x1 + 2.0}] 0.6

set plate_mid   [expr {($plate_x1 + $plate_x2) / 2.0}]
# the generator's top and bottom stubs end 0.6 um above the array
set y_bridge    [expr {$y_hold + $m3_y2 + 1.8}]
set y_plate_top [expr {$y_hold + $plate_y2 - 1.0}]
foreach xb [list [expr {$x_left + $plate_mid}] [expr {$x_right - $plate_mid}]] {
    vertical metal4 $xb $y_plate_top [expr {$y_bridge + 0.5}] 1.0
}
horizontal metal4 $y_bridge [expr {$x_left + $plate_mid - 0.5}] [expr {$x_right - $plate_mid + 0.5}] 1.0

# ---------------------------------------------------------------- risers and tracks

draw_risers
join_tracks

set ports {iref vref range en ibias_tail ibias_sink ibias_aa ibias_buf ibias_settle ibias_detector
           pr_bias pr_well rep_e rep_fb vdd vss}
port_tracks $ports $port_x
draw_tracks $full_length 0.2 [expr {$port_x + 1.0}]
label_tracks $ports $port_x

write_layout
