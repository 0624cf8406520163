* ------------------------------------------------------------------
* loading.sp   channel k's band with the monitor connected
* ------------------------------------------------------------------

.include cells/channel.spice
.include cells/monitor.spice
.include benches/channel_rest.inc
.include benches/fixture.inc

xdut      inp10 inn10 range en blank iref vref out vdd 0 channel_rest
xmon      mon_p mon_n en blank_mon iref_mon vref mon_out1 ibias_gain ibias_cmp ibias_mux vdd 0 monitor
xmux      inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15
+         inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15
+         mon_p mon_n sel0 sel1 sel2 sel3 pre conn ibias_mux vdd 0 mux

* ---------------------------------------------------------------- monitor bias
iref_mon  iref_sup iref_mon 1u
xdiode_gain ibias_gain ibias_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_cmp  ibias_cmp  ibias_cmp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- electrodes
* channel 10, 1 V differential
vcm       cm    0     {vdd/2}
vp        ep    cm    dc 0 ac 0.5
vn        em    cm    dc 0 ac -0.5
relec_p10 ep    inp10 800k
relec_n10 em    inn10 800k
relec_p0   cm    inp0     800k
relec_p1   cm    inp1     800k
relec_p2   cm    inp2     800k
relec_p3   cm    inp3     800k
relec_p4   cm    inp4     800k
relec_p5   cm    inp5     800k
relec_p6   cm    inp6     800k
relec_p7   cm    inp7     800k
relec_p8   cm    inp8     800k
relec_p9   cm    inp9     800k
relec_p11  cm    inp11    800k
relec_p12  cm    inp12    800k
relec_p13  cm    inp13    800k
relec_p14  cm    inp14    800k
relec_p15  cm    inp15    800k
relec_n0   cm    inn0     800k
relec_n1   cm    inn1     800k
relec_n2   cm    inn2     800k
relec_n3   cm    inn3     800k
relec_n4   cm    inn4     800k
relec_n5   cm    inn5     800k
relec_n6   cm    inn6     800k
relec_n7   cm    inn7     800k
relec_n8   cm    inn8     800k
relec_n9   cm    inn9     800k
relec_n11  cm    inn11    800k
relec_n12  cm    inn12    800k
relec_n13  cm    inn13    800k
relec_n14  cm    inn14    800k
relec_n15  cm    inn15    800k

* ---------------------------------------------------------------- controls
* sel = 10 and conn high, the monitor's blank low
ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vblank_m  blank_m_drive 0 0
rblank_m  blank_m_drive blank_mon 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0
vsel0     sel0_drive  0 0
rsel0     sel0_drive  sel0 1k
vsel1     sel1_drive  0 {vdd}
rsel1     sel1_drive  sel1 1k
vsel2     sel2_drive  0 0
rsel2     sel2_drive  sel2 1k
vsel3     sel3_drive  0 {vdd}
rsel3     sel3_drive  sel3 1k
vpre      pre_drive   0 0
rpre      pre_drive   pre 1k
vconn     conn_drive  0 {vdd}
rconn     conn_drive  conn 1k

.control
save v(out) v(xdut.settle) v(xmon.settle) v(vdd)

* Both settle timers must be low at the operating point.  A point that
* fell back to its short transient leaves them high, so it is retried
* with other gmin step factors and a miss stops the run.
op
let vdd_now = v(vdd)
set vdd_level = "$&vdd_now"

* loading with conn high, open with conn low for comparison
foreach attach loading open
  foreach range high low
    op
    foreach aid gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
      if v(xdut.settle) > 0.5*v(vdd) or v(xmon.settle) > 0.5*v(vdd)
        echo "note: the operating point fell back to a short transient; retried with $aid"
        option $aid
        op
      end
    end
    if v(xdut.settle) > 0.5*v(vdd) or v(xmon.settle) > 0.5*v(vdd)
      echo "error: a settle timer is high at the operating point, which did not converge"
      quit 1
    end

    ac dec 20 0.1 1meg
    meas ac gain_mid find vdb(out) at=1e3
    let corner_level = gain_mid - 3
    meas ac upper when vdb(out)=$&corner_level fall=last
    let upper_khz = upper/1e3
    echo "{$attach}_gain_{$range}_db = $&gain_mid"
    echo "{$attach}_upper_{$range}_khz = $&upper_khz"
    alter vrange dc=0
  end
  alter vrange dc=$vdd_level
  alter vconn dc=0
end
.endc
.end
