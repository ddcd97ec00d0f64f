* hosbiq: 40 MHz second-order Butterworth VDBA-C low-pass filter

.subckt hosbiq vdd vss vcm in out

* bias, one current per stage
xbias vdd vss ib_ota1 ib_ota2 ib_fol1 ib_fol2 bias

* VDBA1 integrates in - out onto C1
xota1 vdd vss in out z1 ib_ota1 ota
xfol1 vdd vss z1 w1 w1 ib_fol1 follower

* VDBA2 drives C2 in parallel with R1 to vcm
xota2 vdd vss w1 vcm z2 ib_ota2 ota
xfol2 vdd vss z2 out out ib_fol2 output_follower

* C1, four 1 pF units, bottom plates on vss
XC1a z1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XC1b z1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XC1c z1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XC1d z1 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* C2, two units
XC2a z2 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
XC2b z2 vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1

* R1, two resistor units in series, Gm2 R1 = 1
XR1a z2 r1_mid vss sky130_fd_pr__res_high_po W=2.85 L=4.6 mult=1 m=1
XR1b r1_mid vcm vss sky130_fd_pr__res_high_po W=2.85 L=4.6 mult=1 m=1

* estimated wire loads, until the layout is extracted
Cwire_z1 z1 vss 40f
Cwire_z2 z2 vss 40f
Cwire_w1 w1 vss 30f
Cwire_out out vss 50f

.ends hosbiq
