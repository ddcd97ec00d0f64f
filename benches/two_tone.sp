* hosbiq two-tone test from power-up: 3.75 and 4.25 MHz, 100 mVpp each, for IM3

.param vdd=1.8 vcm=0.9

* the supply ramps from zero, then both tones start at 2 us as in the tone bench
Vsupply vdd 0 PWL(0 0 1u {vdd})
Vref vcm 0 {vcm}
Vdrive drive upper dc {vcm} sin({vcm} 0.05 3.75meg 2u)
Vupper upper 0 dc 0 sin(0 0.05 4.25meg 2u)
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq

* The FFT takes 6 to 10 us, where both tones fall on bins of 250 kHz. At tt the bias is within 1 % only at
* 3.2 us, and its tail of 1e-3 at 4 us puts sidebands near -70 dBc beside each tone, as large as IM3.
.control
set num_threads=1
tran 0.25n 10u 0 0.25n uic
write two_tone.raw v(out) v(in) v(drive)
.endc

.end
