* ------------------------------------------------------------------
* fixture.inc   supplies, reference and ADC load of the channel
* ------------------------------------------------------------------

* supplies and references
vsupply   vdd        0    {vdd}
vref_src  vref_drive 0    {vdd/2}
rvref     vref_drive vref 10k
* The reference current has its own supply, so vsupply reads the channel alone.
viref_sup iref_sup   0    {vdd}
iref      iref_sup   iref 1u

* ADC sampling switch and capacitor
xadc_n    out clk   adc 0   sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_p    out clk_b adc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_c    adc 0     sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
