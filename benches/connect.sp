* ------------------------------------------------------------------
* connect.sp   channel k through a monitor connect sequence
* ------------------------------------------------------------------

.include cells/channel.spice
.include cells/monitor.spice
.include benches/channel_rest.inc
.include benches/fixture.inc

* Channel 10 is visited after channel 5, so every select bit changes.
* Every block starts at its enabled operating point, so that channel 10
* is at rest and no settling after enable adds to the artefact.  The
* detector loop is open, since the artefact stays far inside its window.
xdut      inp10 inn10 range en blank iref vref out vdd 0 channel_rest
xmon      mon_p mon_n en blank_mon iref_mon vref mon_out1 ibias_gain ibias_cmp ibias_mux vdd 0 monitor
xmux      inp0 inp1 inp2 inp3 inp4 inp5 inp6 inp7 inp8 inp9 inp10 inp11 inp12 inp13 inp14 inp15
+         inn0 inn1 inn2 inn3 inn4 inn5 inn6 inn7 inn8 inn9 inn10 inn11 inn12 inn13 inn14 inn15
+         mon_p mon_n sel0 sel1 sel2 sel3 pre conn ibias_mux vdd 0 mux

* ---------------------------------------------------------------- monitor bias
iref_mon  iref_sup iref_mon 1u

* next stages of the monitor's bias outputs
xdiode_gain ibias_gain ibias_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdiode_cmp ibias_cmp ibias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- electrodes
* Channel 5 held the monitor before this visit.
.param prev_p = 50m
.param prev_n = 50m
.param next_p = -50m
.param next_n = -50m
vcm       cm    0   {vdd/2}
vprev_p   e5p   cm  {prev_p}
vprev_n   e5n   cm  {prev_n}
vnext_p   e10p  cm  {next_p}
vnext_n   e10n  cm  {next_n}
relec_p5  e5p   inp5  800k
relec_n5  e5n   inn5  800k
relec_p10 e10p  inp10 800k
relec_n10 e10n  inn10 800k
relec_p0   cm inp0   800k
relec_p1   cm inp1   800k
relec_p2   cm inp2   800k
relec_p3   cm inp3   800k
relec_p4   cm inp4   800k
relec_p6   cm inp6   800k
relec_p7   cm inp7   800k
relec_p8   cm inp8   800k
relec_p9   cm inp9   800k
relec_p11  cm inp11  800k
relec_p12  cm inp12  800k
relec_p13  cm inp13  800k
relec_p14  cm inp14  800k
relec_p15  cm inp15  800k
relec_n0   cm inn0   800k
relec_n1   cm inn1   800k
relec_n2   cm inn2   800k
relec_n3   cm inn3   800k
relec_n4   cm inn4   800k
relec_n6   cm inn6   800k
relec_n7   cm inn7   800k
relec_n8   cm inn8   800k
relec_n9   cm inn9   800k
relec_n11  cm inn11  800k
relec_n12  cm inn12  800k
relec_n13  cm inn13  800k
relec_n14  cm inn14  800k
relec_n15  cm inn15  800k

* ---------------------------------------------------------------- sequence
* One clock is 30.52 us.  Channel 5 is connected until 0.5 ms; one clock
* later sel moves to 10 with blank and pre high, pre lasts 32 clocks, then
* conn, and blank falls 33 clocks after conn rises.  The runs stop 3 ms
* after blank falls.
.param clock      = 30.5176u
.param edge       = 20n
.param visit      = {0.5m + clock}
.param conn_on    = {visit + 32*clock}
.param blank_off  = {conn_on + 33*clock}
.param range_on   = 1

ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {range_on*vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

vsel0     sel0_drive  0 pwl(0 {vdd} {visit} {vdd} {visit+edge} 0)
rsel0     sel0_drive  sel0 1k
vsel1     sel1_drive  0 pwl(0 0 {visit} 0 {visit+edge} {vdd})
rsel1     sel1_drive  sel1 1k
vsel2     sel2_drive  0 pwl(0 {vdd} {visit} {vdd} {visit+edge} 0)
rsel2     sel2_drive  sel2 1k
vsel3     sel3_drive  0 pwl(0 0 {visit} 0 {visit+edge} {vdd})
rsel3     sel3_drive  sel3 1k
vpre      pre_drive   0 pwl(0 0 {visit} 0 {visit+edge} {vdd} {conn_on} {vdd} {conn_on+edge} 0)
rpre      pre_drive   pre 1k
vconn     conn_drive  0 pwl(0 {vdd} 0.5m {vdd} {0.5m+edge} 0 {conn_on} 0 {conn_on+edge} {vdd})
rconn     conn_drive  conn 1k
vblank_m  blank_m_drive 0 pwl(0 0 {visit} 0 {visit+edge} {vdd} {blank_off} {vdd} {blank_off+edge} 0)
rblank_m  blank_m_drive blank_mon 1k

.options method=gear reltol=1e-5

.control
save v(out) v(inp10) v(inn10) v(mon_p) v(mon_n) v(pre) v(conn) v(vdd) v(xdut.settle) v(xmon.settle)
set numdgt=15
set wr_singlescale
set wr_vecnames

* Element currents of picoamperes leave ngspice's gmin steps fragile, and
* a transient whose operating point falls back to a short transient
* starts with a settle timer high.  A 2 us run with each factor of the
* gmin steps in turn finds a factor that reaches the rest point, and
* the full run then uses it.  The post script checks both timers again.
* In the low range no factor reached the rest point at ss_cold, so the
* runs are in the high range.
foreach range high
  * both pins 50 mV below vdd/2, after both 50 mV above
  alterparam prev_n = 50m
  alterparam next_n = -50m
  reset
  set started = 0
  foreach aid gminfactor=10 gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
    if $started = 0
      option $aid
      tran 1u 2u
      if v(xdut.settle)[0] < 0.5*v(vdd)[0] and v(xmon.settle)[0] < 0.5*v(vdd)[0]
        set started = 1
      else
        echo "note: the operating point fell back to a short transient with $aid"
      end
    end
  end
  if $started = 0
    echo "error: a settle timer is high at every operating point tried"
    quit 1
  end
  tran 1u 5.52m 0 2u
  wrdata connect_common_{$range}.txt v(out) v(inp10) v(inn10) v(mon_p) v(mon_n) v(pre) v(conn) v(vdd) v(xdut.settle) v(xmon.settle)

  * (-50, +50) mV after (+50, -50) mV
  alterparam prev_n = -50m
  alterparam next_n = 50m
  reset
  set started = 0
  foreach aid gminfactor=10 gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
    if $started = 0
      option $aid
      tran 1u 2u
      if v(xdut.settle)[0] < 0.5*v(vdd)[0] and v(xmon.settle)[0] < 0.5*v(vdd)[0]
        set started = 1
      else
        echo "note: the operating point fell back to a short transient with $aid"
      end
    end
  end
  if $started = 0
    echo "error: a settle timer is high at every operating point tried"
    quit 1
  end
  tran 1u 5.52m 0 2u
  wrdata connect_differential_{$range}.txt v(out) v(inp10) v(inn10) v(mon_p) v(mon_n) v(pre) v(conn) v(vdd) v(xdut.settle) v(xmon.settle)
end
.endc
.end
