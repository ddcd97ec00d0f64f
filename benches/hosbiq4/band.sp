* hosbiq4 band change: the twelve code changes in one run from power-up

.param vdd=1.8 vcm=0.9

* The supply ramps from zero and the bias settles within 5 us, after which the banks are released. The codes
* 0 1 0 2 0 3 1 2 1 3 2 3 0 follow, the first change at 8 us and each code held 3 us, so every hold ends settled.
* The step of 5 ns is a fifth of the period at 40 MHz and resolves the settling against the 1 us limit.
Vsupply vdd 0 PWL(0 0 1u {vdd})
Vref vcm 0 {vcm}
Vdrive drive 0 {vcm}
Rsource drive in 100
Cload out 0 1p
Vpd pd 0 0

* band pins at vdd levels, 1 ns edges
Vband1 band1 0 PWL(0 0 14u 0 14.001u {vdd} 17u {vdd} 17.001u 0 20u 0 20.001u {vdd}
+ 23u {vdd} 23.001u 0 26u 0 26.001u {vdd} 29u {vdd} 29.001u 0 32u 0 32.001u {vdd}
+ 41u {vdd} 41.001u 0)
Vband0 band0 0 PWL(0 0 8u 0 8.001u {vdd} 11u {vdd} 11.001u 0 20u 0 20.001u {vdd}
+ 26u {vdd} 26.001u 0 29u 0 29.001u {vdd} 35u {vdd} 35.001u 0 38u 0 38.001u {vdd}
+ 41u {vdd} 41.001u 0)

xdut vdd 0 vcm in out band1 band0 pd hosbiq4

.control
set num_threads=1
save out band1 band0 vdd
tran 5n 44u 0 5n uic
write band.raw v(out) v(band1) v(band0) v(vdd)
.endc

.end
