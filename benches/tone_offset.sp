* hosbiq 4 MHz tone with the input's DC off vcm, from the operating point: THD

.param vdd=1.8 vcm=0.9 offset=0

* The filter settles within two periods of the tone, and THD is read over the last 8 of the 10 periods.
Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm + offset} sin({vcm + offset} 0.1 4meg)
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq

.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
tran 1n 2.5u 0 1n
write tone.raw v(out) v(in)
.endc

.end
