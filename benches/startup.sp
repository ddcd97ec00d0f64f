* hosbiq bias start-up from a supply ramp and from supply dips, and idle current

.param vdd=1.8 vcm=0.9 ramp=10n
.csparam stop_time={ramp + 10u}
* a slow ramp takes longer steps: the bias follows it, and settles within the first microsecond after it
.csparam max_step={max(10n, ramp / 1000)}
.csparam supply={vdd}

* The dips run only in the 10 ns instance, to keep the slow ramps short. Each starts from the operating point,
* drops vdd for 1 us with 10 ns edges and runs 8 us past the return.
.csparam dips={ramp < 50n}
.csparam dip_stop=9.52u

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
tran 1n $&stop_time 0 $&max_step uic
write startup.raw v(vdd) v(xdut.xbias.rb) i(vsupply)

* dips to 0 V and to 1.0 V, vcm and the input held
if dips
  alter @vsupply[pwl] = [ 0 $&supply 5e-7 $&supply 5.1e-7 0 1.51e-6 0 1.52e-6 $&supply ]
  tran 1n $&dip_stop 0 10n
  write dip_zero.raw v(vdd) v(xdut.xbias.rb)
  alter @vsupply[pwl] = [ 0 $&supply 5e-7 $&supply 5.1e-7 1.0 1.51e-6 1.0 1.52e-6 $&supply ]
  tran 1n $&dip_stop 0 10n
  write dip_low.raw v(vdd) v(xdut.xbias.rb)
end
.endc

.end
