* hosbiq4 output noise at a band code, 1 kHz to 200 MHz

.param vdd=1.8 vcm=0.9 code=0
* KLU gives wrong noise, so the sparse solver is asked for by name
.options sparse

Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm} ac 1
Rsource drive in 100
Cload out 0 1p
Vband1 band1 0 {vdd * floor(code / 2)}
Vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
Vpd pd 0 0
xdut vdd 0 vcm in out band1 band0 pd hosbiq4

.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
ac dec 20 1k 200meg
write noise.raw v(out) v(drive)
set appendwrite
noise v(out) vdrive dec 50 1k 1g
setplot noise1
write noise.raw onoise_spectrum
.endc

.end
