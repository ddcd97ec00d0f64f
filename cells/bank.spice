* bank: one coarse MIM unit switched at its bottom plate; its bank's driver (bank_driver) drives gate
.subckt bank top gate vss

* unit: the biquad's 20.45 um square, 0.85 pF, top plate on Z
XC top plate sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1

* switch: 32/0.15, 28 Ohm at tt and 38 Ohm at slow_hot, so R C stays under 40 ps; wider only adds overlap and junction to the open plate
XMS plate gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=32 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends bank
