* two-level netlist in the form xschem writes, for the headroom tests
.subckt leaf vdd vss a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 a a vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XR1 vss b vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1
.ends
.subckt hosbiq vdd vss vcm in out
xota1 vdd vss out in leaf
XC1 out vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
.ends
