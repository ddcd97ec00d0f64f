* hosbiq4 wake: a 20 MHz tone at code 00 before and after pd high for 2 us (dip=0) or a 1 us supply dip to 0 V (dip=1)

.param vdd=1.8 vcm=0.9 dip=0
.param event_at=1.5u
.param returns={event_at + (1 - dip) * 2.001u + dip * 1.02u}
* the tone's steady-state gain is read before the event, its gain after it from 5 us after the event's end
.csparam steady_start=0.7u
.csparam event_end={returns}
.csparam stop_time={returns + 6u}

Vsupply vdd 0 dc {vdd} PWL(0 {vdd} {event_at} {vdd} {event_at + 10n} {vdd * (1 - dip)} {event_at + 1.01u}
+ {vdd * (1 - dip)} {event_at + 1.02u} {vdd})
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm} sin({vcm} 0.1 20meg)
Rsource drive in 100
Cload out 0 1p
Vband1 band1 0 0
Vband0 band0 0 0
Vpd pd 0 dc 0 PWL(0 0 {event_at} 0 {event_at + 1n} {vdd * (1 - dip)} {event_at + 2u} {vdd * (1 - dip)}
+ {event_at + 2.001u} 0)
xdut vdd 0 vcm in out band1 band0 pd hosbiq4

.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
save out in xdut.ready
tran 2n $&stop_time 0 2n
let steady = time * 0 + $&steady_start
let event = time * 0 + $&event_end
write wake.raw v(out) v(in) v(xdut.ready) steady event
.endc

.end
