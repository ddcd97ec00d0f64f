* hosbiq 4 MHz tone: THD from the operating point, passband gain after power-up

.param vdd=1.8 vcm=0.9 offset=0
.csparam supply={vdd}
.csparam level={vcm + offset}

* From the operating point the filter settles within two periods of the tone, and THD is read over the last 8
* of 10 periods. From power-up the supply ramps over 1 us and the tone starts at 2 us, before the bias has
* settled (about 3.2 us at tt). The gain is read over the last 2 us, when the bias is within 1%.
Vsupply vdd 0 dc {vdd} PWL(0 {vdd} 1 {vdd})
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm + offset} sin({vcm + offset} 0.1 4meg)
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq

.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
tran 0.5n 2.5u 0 0.5n
write tone.raw v(out) v(in)

alter @vsupply[pwl] = [ 0 0 1e-6 $&supply ]
alter @vdrive[sin] = [ $&level 0.1 4e6 2e-6 ]
tran 1n 6u 0 1n uic
write power_up.raw v(out) v(in)
.endc

.end
