* hosbiq 4 MHz tone from power-up: THD and passband gain

.param vdd=1.8 vcm=0.9 offset=0

* The supply ramps from zero and the 200 mVpp tone starts at 2 us, before the bias has settled (about 3.2 us at
* tt). THD and gain are read over the last 2 us, when it is within 1%.
Vsupply vdd 0 PWL(0 0 1u {vdd})
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm + offset} sin({vcm + offset} 0.1 4meg 2u)
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq

.control
set num_threads=1
tran 0.25n 6u 0 0.25n uic
write tone.raw v(out) v(in)
.endc

.end
