* ------------------------------------------------------------------
* swing.sp   channel overdriven at 1 kHz, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice

* The detector's trigger is held low, because the overdrive that this run
* needs would otherwise restart the settle pulse within each period.
xdut      inp inn range en blank iref vref out vdd 0
+ vdd out1 out1 aa_out aa_out settle settle_b settle settle_b rep_e rep_e trigger_free 0 channel_open

* supplies and references
vsupply   vdd        0    {vdd}
vref_src  vref_drive 0    {vdd/2}
rvref     vref_drive vref 10k
viref_sup iref_sup   0    {vdd}
iref      iref_sup   iref 1u

* ADC sampling switch and capacitor
xadc_n    out clk   adc 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_p    out clk_b adc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_c    adc 0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* electrodes, 10 mV peak differential from 2 ms, about twice the swing
vcm       cm   0  {vdd/2}
vp        ep   cm sin(0 5m 1000 2m)
vn        em   cm sin(0 -5m 1000 2m)
relec_p   ep   inp 800k
relec_n   em   inn 800k

ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear

.control
save v(out)
set numdgt=15
set wr_singlescale
set wr_vecnames

tran 2u 14m 0 2u
wrdata swing_high.txt v(out)

alter vrange dc=0
tran 2u 14m 0 2u
wrdata swing_low.txt v(out)
.endc
.end
