* ------------------------------------------------------------------
* noise.sp   input-referred noise and NEF, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice

* The first stage has its own supply source so that its current for the
* NEF can be read.
xdut      inp inn range en blank iref vref out vdd 0
+ vdd_fs out1 out1 aa_out aa_out settle settle_b settle settle_b rep_e rep_e trigger_free 0 channel_open

* supplies and references
vsupply   vdd        0    {vdd}
vfs       vdd_fs     0    {vdd}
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

* noiseless electrodes, one differential source
vcm       cm   0  {vdd/2}
vd        ep   em dc 0 ac 1
vem       em   cm 0
relec_p   ep   inp 800k noisy=0
relec_n   em   inn 800k noisy=0

ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

.control
set wr_singlescale
set wr_vecnames

* high range
* Element currents of picoamperes leave ngspice's gmin steps fragile, and
* an operating point that falls back to its 10 us transient leaves settle
* high.  The point is then retried with other factors of the gmin steps
* (the default is 10); a miss after all of them stops the run.
op
foreach aid gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
  if v(settle) > 0.5*v(vdd)
    echo "note: the operating point fell back to a short transient; retried with $aid"
    option $aid
    op
  end
end
if v(settle) > 0.5*v(vdd)
  echo "error: settle is high at the operating point, which did not converge"
  quit 1
end
let i_first_stage_ua = -i(vfs)*1e6
echo "i_first_stage_ua = $&i_first_stage_ua" > first_stage_current.txt
echo "temp_c = $temp" >> first_stage_current.txt
ac lin 95 300 5k
wrdata gain_high.txt v(out)
noise v(out) vd lin 95 300 5k 1
setplot noise1
wrdata noise_high.txt onoise_spectrum
setplot noise2
print all > noise_summary_high.txt

* low range
alter vrange dc=0
op
foreach aid gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
  if v(settle) > 0.5*v(vdd)
    echo "note: the operating point fell back to a short transient; retried with $aid"
    option $aid
    op
  end
end
if v(settle) > 0.5*v(vdd)
  echo "error: settle is high at the operating point, which did not converge"
  quit 1
end
ac lin 95 300 5k
wrdata gain_low.txt v(out)
noise v(out) vd lin 95 300 5k 1
setplot noise3
wrdata noise_low.txt onoise_spectrum
setplot noise4
print all > noise_summary_low.txt
.endc
.end
