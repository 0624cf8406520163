* ------------------------------------------------------------------
* cmrr.sp   common-mode rejection at 1 kHz, both ranges
* ------------------------------------------------------------------

.include cells/channel.spice
.include benches/fixture.inc

* electrodes, differential drive first
vcm       cm   0  {vdd/2}
vp        ep   cm dc 0 ac 0.5 0
vn        em   cm dc 0 ac 0.5 180
relec_p   ep   inp 800k
relec_n   em   inn 800k

ven       en_drive    0 {vdd}
ren       en_drive    en 1k
vrange    range_drive 0 {vdd}
rrange    range_drive range 1k
vclk      clk   0 {vdd}
vclk_b    clk_b 0 0

.control
save v(out)

* high range
ac lin 1 1k 1k
let adm = mag(v(out))
set dm = "$&adm"
alter vn acphase=0
ac lin 1 1k 1k
let acm = mag(v(out))
set cm = "$&acm"
let cmrr_high_db = 20*log10($dm/$cm)
echo "cmrr_high_db = $&cmrr_high_db"

* low range
alter vrange dc=0
alter vn acphase=180
ac lin 1 1k 1k
let adm = mag(v(out))
set dm = "$&adm"
alter vn acphase=0
ac lin 1 1k 1k
let acm = mag(v(out))
set cm = "$&acm"
let cmrr_low_db = 20*log10($dm/$cm)
echo "cmrr_low_db = $&cmrr_low_db"
.endc
.end
