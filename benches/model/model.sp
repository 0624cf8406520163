* ------------------------------------------------------------------
* model.sp   band and noise of the Verilog-A channel, both ranges
* ------------------------------------------------------------------

* fitted .model card and vdd
.include parameters.inc

nchannel  inp inn range vref out petalyn

vref_src  vref 0 {vdd/2}
vrange    range 0 {vdd}

* noiseless electrodes, one differential source
vcm       cm   0  {vdd/2}
vd        ep   em dc 0 ac 1
vem       em   cm 0
relec_p   ep   inp 800k noisy=0
relec_n   em   inn 800k noisy=0

.control
set wr_singlescale
set wr_vecnames

* high range
op
ac dec 20 0.1 1meg
wrdata model_band_high.txt v(out)
ac lin 95 300 5k
wrdata model_gain_high.txt v(out)
noise v(out) vd lin 95 300 5k 1
setplot previous
wrdata model_noise_high.txt onoise_spectrum

* low range
alter vrange dc=0
op
ac dec 20 0.1 1meg
wrdata model_band_low.txt v(out)
ac lin 95 300 5k
wrdata model_gain_low.txt v(out)
noise v(out) vd lin 95 300 5k 1
setplot previous
wrdata model_noise_low.txt onoise_spectrum
.endc
.end
