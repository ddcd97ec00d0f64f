* hosbiq4 bias start-up after a supply ramp, after supply dips and after pd falls

.param vdd=1.8 vcm=0.9 ramp=10n
* dips and the pd pulse sit past the end of the run until the control block moves them in
.param dip_at=1 dip_level=0 pd_at=1
.csparam ramp_end={ramp}
.csparam ramp_stop={ramp + 8u}

Vsupply vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd} {dip_at} {vdd} {dip_at + 10n} {dip_level} {dip_at + 1.01u} {dip_level}
+ {dip_at + 1.02u} {vdd})
Vref vcm 0 dc {vcm}
Vdrive drive 0 dc {vcm}
Rsource drive in 100
Cload out 0 1p
Vband1 band1 0 0
Vband0 band0 0 0
Vpd pd 0 dc 0 PWL(0 0 {pd_at} 0 {pd_at + 1n} {vdd} {pd_at + 2u} {vdd} {pd_at + 2.001u} 0)
xdut vdd 0 vcm in out band1 band0 pd hosbiq4

* the reference operating point is pulled towards the working state, away from the zero-current one
.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
* only the vectors that the figures read are kept
save xdut.xbias.rb
op
write op.raw v(xdut.xbias.rb)

* supply ramp from zero
tran 1n $&ramp_stop 0 10n uic
let event = time * 0 + $&ramp_end
write startup.raw v(xdut.xbias.rb) event

* The dips and pd run once, in the 10 ns ramp's instance of this deck, because they do not depend on the ramp.
if ramp_end < 100n
  * 1 us dips to 0 V and to 1.0 V from 6 us, settle measured from the supply's return
  alterparam dip_at=6u
  alterparam dip_level=0
  reset
  tran 1n 15.02u 0 10n uic
  let event = time * 0 + 7.02u
  write startup_dip0v0.raw v(xdut.xbias.rb) event
  alterparam dip_level=1.0
  reset
  tran 1n 15.02u 0 10n uic
  let event = time * 0 + 7.02u
  write startup_dip1v0.raw v(xdut.xbias.rb) event

  * pd high for 2 us from 6 us, settle measured from its fall
  alterparam dip_at=1
  alterparam pd_at=6u
  reset
  tran 1n 16.01u 0 10n uic
  let event = time * 0 + 8.001u
  write startup_pd.raw v(xdut.xbias.rb) event
end
.endc

.end
