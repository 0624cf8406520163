* ------------------------------------------------------------------
* supply.sp   vdd current after settling, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* electrodes at rest
vcm       cm   0  {vdd/2}
relec_p   cm   inp 800k
relec_n   cm   inn 800k

* en rises at 0.1 ms, range falls at 2 ms; ADC in track
ven       en_drive    0 pulse(0 {vdd} 0.1m 20n 20n 10m 20m)
ren       en_drive    en 1k
vrange    range_drive 0 pulse({vdd} 0 2m 20n 20n 10m 20m)
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.options method=gear
.tran 1u 4m 0 5u

.control
save i(vsupply)
run
meas tran idd_high avg i(vsupply) from=1.5m to=2m
meas tran idd_low  avg i(vsupply) from=3.5m to=4m
let idd_high_ua = -idd_high*1e6
let idd_low_ua  = -idd_low*1e6
echo "idd_high_ua = $&idd_high_ua"
echo "idd_low_ua = $&idd_low_ua"
.endc
.end
