* hosbiq bias start-up from a supply ramp, and idle current

.param vdd=1.8 vcm=0.9 ramp=10n
.csparam stop_time={ramp + 10u}

* every source starts from zero with the supply
Vsupply vdd 0 dc {vdd} PWL(0 0 {ramp} {vdd})
Vref vcm 0 dc {vcm} PWL(0 0 {ramp} {vcm})
Vdrive drive 0 dc {vcm} PWL(0 0 {ramp} {vcm})
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq

* the reference operating point is pulled towards the working state, away from the zero-current one
.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
op
write op.raw v(xdut.xbias.rb)
tran 1n $&stop_time 0 10n uic
write startup.raw v(vdd) v(xdut.xbias.rb) i(vsupply)
.endc

.end
