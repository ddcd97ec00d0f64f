* hosbiq 4 MHz tone with OTA2's fold and output currents, schematic only

.param vdd=1.8 vcm=0.9

Vsupply vdd 0 PWL(0 0 1u {vdd})
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm} sin({vcm} 0.1 4meg 2u)
Rsource drive in 100
Cload out 0 1p
xdut vdd 0 vcm in out hosbiq

* device currents need the schematic's device names
.save v(out) v(in)
.save @m.xdut.xota2.xmf1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xota2.xmf2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xota2.xmm2.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
tran 0.25n 6u 0 0.25n uic
write fold_current.raw
.endc

.end
