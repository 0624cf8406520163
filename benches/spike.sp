* ------------------------------------------------------------------
* spike.sp   whole channel on spikes, both ranges, ADC samples
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

xdut      inp inn range en blank iref vref out vdd 0 channel

* electrodes driven from the spike file, half on each side
vcm       cm   0  {vdd/2}
aspike_p  %vd([ep cm]) spike_p
aspike_n  %vd([em cm]) spike_n
.model spike_p filesource (file="$ROOT/tests/cases/spike.pwl" amploffset=[0] amplscale=[0.5])
.model spike_n filesource (file="$ROOT/tests/cases/spike.pwl" amploffset=[0] amplscale=[-0.5])
relec_p   ep   inp 800k
relec_n   em   inn 800k

* en rises at 0, range falls at 24 ms
ven       en_drive    0 pulse(0 {vdd} 0 20n 20n 1 2)
ren       en_drive    en 1k
vrange    range_drive 0 pulse({vdd} 0 24m 20n 20n 1 2)
rrange    range_drive range 1k
vblank    blank_drive 0 0
rblank    blank_drive blank 1k

* ADC at 20 kS/s: track 20 us, hold 30 us, discharge from 35 to 45 us
vclk      clk_drive   0 pulse(0 {vdd} 0 20n 20n 20u 50u)
rclk      clk_drive   clk 1k
vclk_b    clk_b_drive 0 pulse({vdd} 0 0 20n 20n 20u 50u)
rclk_b    clk_b_drive clk_b 1k
vrst      rst_drive   0 pulse(0 {vdd} 35u 20n 20n 10u 50u)
rrst      rst_drive   rst 1k
xrst      adc rst 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The file source sets no breakpoints, so the step is held at 5 us.  KLU
* runs this deck in four fifths of the time with the same figures to four
* digits at tt; it slowed the linearity deck severalfold, so it is set
* here alone.
.options method=gear klu
.tran 1u 55m 0 5u

.control
save v(adc) v(clk) v(xdut.settle)
run
* Fifteen digits, because steps near a breakpoint can be shorter than the
* last digit of the default ten and would print as repeated times.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata adc.txt v(adc) v(clk) v(xdut.settle)
.endc
.end
