# ------------------------------------------------------------------
# buffer.tcl   ADC buffer source follower layout
# ------------------------------------------------------------------

set top buffer
source layout/draw.tcl

# ---------------------------------------------------------------- sizes

#  name     model                 w     l     nf  d           g           s           b
read_sizes {
   XPb      pfet_01v8_lvt         16    8     1   ibias       ibias       vdd         vdd
   XPs1     pfet_01v8_lvt         16    8     1   out         ibias       vdd         vdd
   XPs2     pfet_01v8_lvt         16    8     1   out         ibias       vdd         vdd
   XPs3     pfet_01v8_lvt         16    8     1   out         ibias       vdd         vdd
   XPs4     pfet_01v8_lvt         16    8     1   out         ibias       vdd         vdd
   XPs5     pfet_01v8_lvt         16    8     1   out         ibias       vdd         vdd
   XPf      pfet_01v8_lvt         40    0.8   4   vss         in          out         out
}

# ---------------------------------------------------------------- channel tracks

tracks {vdd ibias out in vss}

# ---------------------------------------------------------------- row A
# the diode among its five copies in one well, a dummy at each end, then
# the follower in a well of its own on out

set x [expr {$row_start + 1.0}]
set vdd_dummy [list vdd vdd vdd vdd]
set x [device XPb A $x 0 left XPbd_1 0 $vdd_dummy]
foreach name {XPs1 XPs2 XPb XPs3 XPs4 XPs5} {
    set x [device $name A $x 0 0]
}
set x [device XPb A $x 0 0 XPbd_2 0 $vdd_dummy]
set x [expr {$x + 2.0}]
set x [device XPf A $x]

# ---------------------------------------------------------------- risers and tracks

draw_risers
join_tracks

set port_x [expr {$x + 1.0}]
set ports {in out ibias vdd vss}
port_tracks $ports $port_x
draw_tracks {vdd vss} 0 [expr {$port_x + 1.0}]
label_tracks $ports $port_x

write_layout
