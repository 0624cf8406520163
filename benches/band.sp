* ------------------------------------------------------------------
* band.sp   monitor path gain, corners and noise to the comparator
* ------------------------------------------------------------------

.include cells/monitor.spice
.include cells/gain.spice
.include cells/comparator.spice

* ---------------------------------------------------------------- devices
* Each block has its own supply, so that the gain stage's current reads
* alone.  The comparator tracks between strobes, so its hold capacitors
* load the gain stage's output as they do in use, and the mux's bias
* diode loads ibias_mux.
xmon      inp inn en blank iref vref out1 ibias_gain ibias_cmp ibias_mux vdd_mon 0 monitor
xmux_load ibias_mux ibias_mux vdd_mon vdd_mon sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
xgain     out1 out vref blank ibias_gain vdd_gain 0 gain
xcmp      out vref vref strobe swap tneg dec ibias_cmp vdd_cmp 0 comparator
cdec      dec 0 10f

* ---------------------------------------------------------------- supplies and references
vmon      vdd_mon    0          {vdd}
vgain     vdd_gain   0          {vdd}
vcmp      vdd_cmp    0          {vdd}
vref_src  vref_drive 0          {vdd/2}
rvref     vref_drive vref       10k
viref_sup iref_sup   0          {vdd}
iref      iref_sup   iref       1u

* ---------------------------------------------------------------- electrodes
* Noiseless, one differential source, as the channel's noise bench.
vcm       cm   0  {vdd/2}
vd        ep   em dc 0 ac 1
vem       em   cm 0
relec_p   ep   inp 800k noisy=0
relec_n   em   inn 800k noisy=0

* ---------------------------------------------------------------- controls
ven       en_drive     0 {vdd}
ren       en_drive     en 1k
vblank    blank_drive  0 0
rblank    blank_drive  blank 1k
vstrobe   strobe_drive 0 0
rstrobe   strobe_drive strobe 1k
vswap     swap_drive   0 0
rswap     swap_drive   swap 1k
vtneg     tneg_drive   0 0
rtneg     tneg_drive   tneg 1k

.control
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- rest point
* Element currents of picoamperes leave ngspice's gmin steps fragile, and
* an operating point that falls back to its 10 us transient leaves settle
* high.  The point is then retried with other factors of the gmin steps
* (the default is 10); a miss after all of them stops the run.
op
foreach aid gminfactor=4 gminfactor=3 gminfactor=5 gminfactor=2 gminfactor=7 gminfactor=1.5 gminfactor=9
  if v(xmon.settle) gt 0.5*v(vdd_mon)
    echo "note: the operating point fell back to a short transient; retried with $aid"
    option $aid
    op
  end
end
if v(xmon.settle) gt 0.5*v(vdd_mon)
  echo "error: settle is high at the operating point, which did not converge"
  quit 1
end
let band_supply_ua = -i(vgain)*1e6
let band_offset_mv = (v(out) - v(vref))*1e3
echo "band_supply_ua = $&band_supply_ua"
echo "band_offset_mv = $&band_offset_mv"

* ---------------------------------------------------------------- transfer and noise
ac dec 20 1 1meg
wrdata ac_band.txt v(out)
ac lin 95 300 5k
wrdata gain_band.txt v(out)
noise v(out) vd lin 95 300 5k 1
setplot previous
wrdata noise_band.txt onoise_spectrum
noise v(out) vd dec 20 1 1meg 1
setplot previous
wrdata noise_out.txt onoise_spectrum
.endc
.end
