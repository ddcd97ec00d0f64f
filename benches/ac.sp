* hosbiq ac response: f0, Q, peaking and rejection at 200 MHz

.param vdd=1.8 vcm=0.9

Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm} ac 1
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq

.control
set num_threads=1
ac dec 50 100k 1g
write ac.raw v(out) v(drive)
.endc

.end
