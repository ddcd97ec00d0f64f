* OTA transconductance at both ends of the supply range

.param vdd=1.8 vcm=0.9

Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
xbias vdd 0 ib_ota1 ib_ota2 ib_fol1 ib_fol2 bias

* the stage under test, output held at the common mode
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
Vz z 0 {vcm}
xdut vdd 0 inp inn z ib_ota1 ota

* the other stages load the bias as in the filter
xota2 vdd 0 vcm vcm z2 ib_ota2 ota
Vz2 z2 0 {vcm}
xfol1 vdd 0 vcm w1 w1 ib_fol1 follower
xfol2 vdd 0 vcm w2 w2 ib_fol2 output_follower

.control
set num_threads=1
alter vsupply = 1.62
ac lin 1 1meg 1meg
let gm_low = mag(i(vz))
alter vsupply = 1.98
ac lin 1 1meg 1meg
let gm_high = mag(i(vz))
let gm_low_ms = 1e3 * ac1.gm_low
let gm_high_ms = 1e3 * gm_high
print gm_low_ms gm_high_ms
let gm_supply_pct = 100 * abs(gm_high / ac1.gm_low - 1)
print gm_supply_pct
.endc

.end
