* bank_fine: one fine MIM unit switched at its bottom plate; its bank's driver (bank_driver) drives gate
.subckt bank_fine top gate vss

* unit: 4 um square, 34 fF, under 1% of the smallest capacitor at code 11 (4 pF)
XC top plate sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* switch: 1.5/0.15, the coarse switch scaled to the unit and widened for its narrow-width resistance, so R C stays under 40 ps
XMS plate gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends bank_fine
