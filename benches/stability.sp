* ------------------------------------------------------------------
* stability.sp   first-stage, antialias and replica loop gains
* ------------------------------------------------------------------

.include cells/channel.spice

* Each loop is opened by a series source (voltage injection) and a shunt
* source (current injection).  The settle timer's own outputs float.
xdut      inp inn range en blank iref vref out vdd 0
+ vdd fs_a fs_b aa_out aa_fb settle_free settle_b_free settle settle_b rep_a rep_b trigger_free 0 channel_open

* loop openings
vfs       fs_b  fs_a   dc 0 ac 0
ifs       0     fs_b   dc 0 ac 0
vaa       aa_fb aa_out dc 0 ac 0
iaa       0     aa_fb  dc 0 ac 0
vrep      rep_b rep_a  dc 0 ac 0
irep      0     rep_b  dc 0 ac 0

* supplies and references
vsupply   vdd        0    {vdd}
vref_src  vref_drive 0    {vdd/2}
rvref     vref_drive vref 10k
viref_sup iref_sup   0    {vdd}
iref      iref_sup   iref 1u

* ADC load in track
xadc_n    out clk   adc 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_p    out clk_b adc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_c    adc 0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

* electrodes at rest
vcm       cm   0  {vdd/2}
relec_p   cm   inp 800k
relec_n   cm   inn 800k

* controls; settle is driven here so that both of its states can be held
ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vsettle   settle      0 0
vsettle_b settle_b    0 {vdd}

.control
set wr_singlescale
set wr_vecnames
* Element currents of picoamperes leave ngspice's gmin steps fragile, and
* an operating point that falls back to its 10 us transient leaves settle
* high.  The point is then retried with other factors of the gmin steps
* (the default is 10); a miss after all of them stops the run.
op
foreach aid gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
  if v(settle_free) > 0.5*v(vdd)
    echo "note: the operating point fell back to a short transient; retried with $aid"
    option $aid
    op
  end
end
if v(settle_free) > 0.5*v(vdd)
  echo "error: settle is high at the operating point, which did not converge"
  quit 1
end
let vdd_now = v(vdd)
set vdd_level = "$&vdd_now"
let rep_e_v = v(rep_a)
echo "rep_e_v = $&rep_e_v"

* first stage, high range
alter vfs acmag=1
alter ifs acmag=0
ac dec 20 1 100meg
set vplot = $curplot
alter vfs acmag=0
alter ifs acmag=1
ac dec 20 1 100meg
let va_v   = {$vplot}.v(fs_a)
let vb_v   = {$vplot}.v(fs_b)
let iab_i  = -i(vfs)
let iinj_i = 0*i(vfs) + 1
wrdata loop_high.txt va_v vb_v iab_i iinj_i
alter ifs acmag=0

alter vrange dc=0
* first stage, low range
alter vfs acmag=1
alter ifs acmag=0
ac dec 20 1 100meg
set vplot = $curplot
alter vfs acmag=0
alter ifs acmag=1
ac dec 20 1 100meg
let va_v   = {$vplot}.v(fs_a)
let vb_v   = {$vplot}.v(fs_b)
let iab_i  = -i(vfs)
let iinj_i = 0*i(vfs) + 1
wrdata loop_low.txt va_v vb_v iab_i iinj_i
alter ifs acmag=0

alter vsettle dc=$vdd_level
alter vsettle_b dc=0
* settle high, low range
alter vfs acmag=1
alter ifs acmag=0
ac dec 20 1 100meg
set vplot = $curplot
alter vfs acmag=0
alter ifs acmag=1
ac dec 20 1 100meg
let va_v   = {$vplot}.v(fs_a)
let vb_v   = {$vplot}.v(fs_b)
let iab_i  = -i(vfs)
let iinj_i = 0*i(vfs) + 1
wrdata loop_settle_low.txt va_v vb_v iab_i iinj_i
alter ifs acmag=0

alter vrange dc=$vdd_level
* settle high, high range
alter vfs acmag=1
alter ifs acmag=0
ac dec 20 1 100meg
set vplot = $curplot
alter vfs acmag=0
alter ifs acmag=1
ac dec 20 1 100meg
let va_v   = {$vplot}.v(fs_a)
let vb_v   = {$vplot}.v(fs_b)
let iab_i  = -i(vfs)
let iinj_i = 0*i(vfs) + 1
wrdata loop_settle_high.txt va_v vb_v iab_i iinj_i
alter ifs acmag=0

alter vsettle dc=0
alter vsettle_b dc=$vdd_level
* antialias follower
alter vaa acmag=1
alter iaa acmag=0
ac dec 20 1 100meg
set vplot = $curplot
alter vaa acmag=0
alter iaa acmag=1
ac dec 20 1 100meg
let va_v   = {$vplot}.v(aa_out)
let vb_v   = {$vplot}.v(aa_fb)
let iab_i  = -i(vaa)
let iinj_i = 0*i(vaa) + 1
wrdata loop_antialias.txt va_v vb_v iab_i iinj_i
alter iaa acmag=0

* pseudo-resistor replica loop, opened at the gate of its steal device
* Its dominant pole sits on rep_e, far below 1 Hz, so the sweep starts
* at 1 mHz.
alter vrep acmag=1
alter irep acmag=0
ac dec 20 1m 10meg
set vplot = $curplot
alter vrep acmag=0
alter irep acmag=1
ac dec 20 1m 10meg
let va_v   = {$vplot}.v(rep_a)
let vb_v   = {$vplot}.v(rep_b)
let iab_i  = -i(vrep)
let iinj_i = 0*i(vrep) + 1
wrdata loop_replica.txt va_v vb_v iab_i iinj_i
alter irep acmag=0
.endc
.end
