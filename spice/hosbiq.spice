* hosbiq: 40 MHz second-order Butterworth VDBA-C low-pass filter

.subckt hosbiq vdd vss vcm in out

* bias, one current per stage
xbias vdd vss ib_ota1 ib_ota2 ib_fol1 ib_fol2 bias

* VDBA1 integrates in - out onto C1
xota1 vdd vss in out z1 ib_ota1 ota
xfol1 vdd vss z1 w1 w1 ib_fol1 follower

* VDBA2 drives C2 in parallel with R1 to vcm
xota2 vdd vss w1 vcm z2 ib_ota2 ota2
xfol2 vdd vss z2 out out ib_fol2 output_follower

* C1, six 0.85 pF units, bottom plates on vss; C1 = 3 C2 takes out the lift of Q by the loop's excess phase,
* and the unit side centres f0 in the corner spread of the drawn filter
XC1a z1 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XC1b z1 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XC1c z1 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XC1d z1 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XC1e z1 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XC1f z1 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1

* C2, two units
XC2a z2 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XC2b z2 vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1

* R1, two resistor units in series, Gm2 R1 about 1.1
XR1a z2 r1_mid vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
XR1b r1_mid vcm vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

.ends hosbiq
