* hosbiq4 supply current with pd low at a band code, then with pd high, from one transient

.param vdd=1.8 vcm=0.9 code=0

* pd rises at 8 us, when the bias has long settled. Once the bias is off, the stages' floating nodes still draw a
* current that falls about as 1/t, so pd is held for 16 us and the current is read over its last 1 us.
Vsupply vdd 0 PWL(0 0 1u {vdd})
Vref vcm 0 {vcm}
Vdrive drive 0 {vcm}
Rsource drive in 100
Cload out 0 1p
Vband1 band1 0 PWL(0 0 1u {vdd * floor(code / 2)})
Vband0 band0 0 PWL(0 0 1u {vdd * (code - 2 * floor(code / 2))})
Vpd pd 0 PWL(0 0 8u 0 8.001u {vdd})
xdut vdd 0 vcm in out band1 band0 pd hosbiq4

* gear integration: the trapezoidal rule rings in the supply current by about half a microampere, which the
* power-down figure would read
.option method=gear

.control
set num_threads=1
* only the vectors that the figures read are kept
save vdd pd out i(vsupply)
tran 2n 24u 0 20n uic
write supply.raw v(vdd) v(pd) v(out) i(vsupply)
.endc

.end
