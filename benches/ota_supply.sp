* OTA transconductance at both ends of the supply range

.param vdd=1.8 vcm=0.9

Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
xbias vdd 0 ib_ota1 ib_ota2 ib_fol1 ib_fol2 bias

* both OTAs under test, outputs held at the common mode
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
Vz z 0 {vcm}
xdut vdd 0 inp inn z ib_ota1 ota
Vz2 z2 0 {vcm}
xdut2 vdd 0 inp inn z2 ib_ota2 ota2

* the followers load the bias as in the filter
xfol1 vdd 0 vcm w1 w1 ib_fol1 follower
xfol2 vdd 0 vcm w2 w2 ib_fol2 output_follower

.control
set num_threads=1
alter vsupply = 1.62
ac lin 1 1meg 1meg
let gm_low = mag(i(vz))
let gm2_low = mag(i(vz2))
alter vsupply = 1.98
ac lin 1 1meg 1meg
let gm_high = mag(i(vz))
let gm2_high = mag(i(vz2))
let gm_low_ms = 1e3 * ac1.gm_low
let gm_high_ms = 1e3 * gm_high
let gm2_low_ms = 1e3 * ac1.gm2_low
let gm2_high_ms = 1e3 * gm2_high
print gm_low_ms gm_high_ms gm2_low_ms gm2_high_ms
* one gm_supply_pct line per OTA: every printed value is judged
let gm_supply_pct = 100 * abs(gm_high / ac1.gm_low - 1)
print gm_supply_pct
let gm_supply_pct = 100 * abs(gm2_high / ac1.gm2_low - 1)
print gm_supply_pct
.endc

.end
