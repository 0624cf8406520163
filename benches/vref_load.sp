* ------------------------------------------------------------------
* vref_load.sp   reference current while settle is high
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* electrodes at rest
vcm       cm   0  {vdd/2}
relec_p   cm   inp 800k
relec_n   cm   inn 800k

* en rises at 0, range falls at 1.5 ms and restarts the settle pulse
ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 pulse({vdd} 0 1.5m 20n 20n 1 2)
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear
.tran 1u 2.5m 0 2u

* The pulse after the range edge is the one that an array sharing vref
* would see; the enable pulse also charges the channel from vref.
.control
save v(xdut.settle) i(vref_src) v(vdd)
run
let half       = v(vdd)/2
let settle_mid = v(xdut.settle) - half
meas tran pulse_start when settle_mid=0 rise=1 td=1.5m
meas tran pulse_end   when settle_mid=0 fall=1 td=1.5m
meas tran vref_mean   avg i(vref_src) from=pulse_start to=pulse_end
let vref_settle_na = abs(vref_mean)*1e9
let pulse_ms       = (pulse_end - pulse_start)*1e3
echo "vref_settle_na = $&vref_settle_na"
echo "range_pulse_ms = $&pulse_ms"
.endc
.end
