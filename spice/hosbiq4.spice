* hosbiq4 top and its capacitor arrays, written by tools/cascade_top.py from its table; edit the table there

* C1A: base, then the banks on band0 and band1
.subckt c1a top vdd vss band1 band0 ready
XCbase0 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase1 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase2 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase3 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase4 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbasefine0 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine1 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine2 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine3 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine4 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine5 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine6 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xband0_driver gate_band0 vdd vss band0 ready bank_driver
xband0_0 top gate_band0 vss bank
xband0_1 top gate_band0 vss bank
xband0_2 top gate_band0 vss bank
xband0_3 top gate_band0 vss bank
xband0_fine0 top gate_band0 vss bank_fine
xband0_fine1 top gate_band0 vss bank_fine
xband0_fine2 top gate_band0 vss bank_fine
xband0_fine3 top gate_band0 vss bank_fine
xband0_fine4 top gate_band0 vss bank_fine
xband0_fine5 top gate_band0 vss bank_fine
xband0_fine6 top gate_band0 vss bank_fine
xband0_fine7 top gate_band0 vss bank_fine
xband0_fine8 top gate_band0 vss bank_fine
xband0_fine9 top gate_band0 vss bank_fine
xband0_fine10 top gate_band0 vss bank_fine
xband0_fine11 top gate_band0 vss bank_fine
xband0_fine12 top gate_band0 vss bank_fine
xband0_fine13 top gate_band0 vss bank_fine
xband0_fine14 top gate_band0 vss bank_fine
xband0_fine15 top gate_band0 vss bank_fine
xband0_fine16 top gate_band0 vss bank_fine
xband0_fine17 top gate_band0 vss bank_fine
xband0_fine18 top gate_band0 vss bank_fine
xband0_fine19 top gate_band0 vss bank_fine
xband0_fine20 top gate_band0 vss bank_fine
xband0_fine21 top gate_band0 vss bank_fine
xband0_fine22 top gate_band0 vss bank_fine
xband0_fine23 top gate_band0 vss bank_fine
xband0_fine24 top gate_band0 vss bank_fine
xband1_driver gate_band1 vdd vss band1 ready bank_driver
xband1_0 top gate_band1 vss bank
xband1_1 top gate_band1 vss bank
xband1_2 top gate_band1 vss bank
xband1_3 top gate_band1 vss bank
xband1_4 top gate_band1 vss bank
xband1_5 top gate_band1 vss bank
xband1_6 top gate_band1 vss bank
xband1_7 top gate_band1 vss bank
xband1_8 top gate_band1 vss bank
xband1_9 top gate_band1 vss bank
xband1_fine0 top gate_band1 vss bank_fine
xband1_fine1 top gate_band1 vss bank_fine
xband1_fine2 top gate_band1 vss bank_fine
xband1_fine3 top gate_band1 vss bank_fine
.ends c1a

* C2A: base, then the banks on band0 and band1
.subckt c2a top vdd vss band1 band0 ready
XCbase0 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase1 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbasefine0 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine1 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine2 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine3 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine4 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine5 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine6 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xband0_driver gate_band0 vdd vss band0 ready bank_driver
xband0_0 top gate_band0 vss bank
xband0_fine0 top gate_band0 vss bank_fine
xband0_fine1 top gate_band0 vss bank_fine
xband0_fine2 top gate_band0 vss bank_fine
xband0_fine3 top gate_band0 vss bank_fine
xband0_fine4 top gate_band0 vss bank_fine
xband0_fine5 top gate_band0 vss bank_fine
xband0_fine6 top gate_band0 vss bank_fine
xband0_fine7 top gate_band0 vss bank_fine
xband0_fine8 top gate_band0 vss bank_fine
xband0_fine9 top gate_band0 vss bank_fine
xband0_fine10 top gate_band0 vss bank_fine
xband0_fine11 top gate_band0 vss bank_fine
xband0_fine12 top gate_band0 vss bank_fine
xband0_fine13 top gate_band0 vss bank_fine
xband0_fine14 top gate_band0 vss bank_fine
xband0_fine15 top gate_band0 vss bank_fine
xband0_fine16 top gate_band0 vss bank_fine
xband0_fine17 top gate_band0 vss bank_fine
xband0_fine18 top gate_band0 vss bank_fine
xband0_fine19 top gate_band0 vss bank_fine
xband0_fine20 top gate_band0 vss bank_fine
xband0_fine21 top gate_band0 vss bank_fine
xband0_fine22 top gate_band0 vss bank_fine
xband0_fine23 top gate_band0 vss bank_fine
xband1_driver gate_band1 vdd vss band1 ready bank_driver
xband1_0 top gate_band1 vss bank
xband1_1 top gate_band1 vss bank
xband1_2 top gate_band1 vss bank
xband1_fine0 top gate_band1 vss bank_fine
xband1_fine1 top gate_band1 vss bank_fine
xband1_fine2 top gate_band1 vss bank_fine
xband1_fine3 top gate_band1 vss bank_fine
xband1_fine4 top gate_band1 vss bank_fine
xband1_fine5 top gate_band1 vss bank_fine
xband1_fine6 top gate_band1 vss bank_fine
xband1_fine7 top gate_band1 vss bank_fine
xband1_fine8 top gate_band1 vss bank_fine
xband1_fine9 top gate_band1 vss bank_fine
xband1_fine10 top gate_band1 vss bank_fine
xband1_fine11 top gate_band1 vss bank_fine
xband1_fine12 top gate_band1 vss bank_fine
xband1_fine13 top gate_band1 vss bank_fine
xband1_fine14 top gate_band1 vss bank_fine
xband1_fine15 top gate_band1 vss bank_fine
xband1_fine16 top gate_band1 vss bank_fine
xband1_fine17 top gate_band1 vss bank_fine
xband1_fine18 top gate_band1 vss bank_fine
xband1_fine19 top gate_band1 vss bank_fine
.ends c2a

* C1B: base, then the banks on band0 and band1
.subckt c1b top vdd vss band1 band0 ready
XCbase0 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase1 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbasefine0 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine1 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine2 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine3 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine4 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine5 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xband0_driver gate_band0 vdd vss band0 ready bank_driver
xband0_0 top gate_band0 vss bank
xband0_fine0 top gate_band0 vss bank_fine
xband0_fine1 top gate_band0 vss bank_fine
xband0_fine2 top gate_band0 vss bank_fine
xband0_fine3 top gate_band0 vss bank_fine
xband0_fine4 top gate_band0 vss bank_fine
xband0_fine5 top gate_band0 vss bank_fine
xband0_fine6 top gate_band0 vss bank_fine
xband0_fine7 top gate_band0 vss bank_fine
xband0_fine8 top gate_band0 vss bank_fine
xband0_fine9 top gate_band0 vss bank_fine
xband0_fine10 top gate_band0 vss bank_fine
xband0_fine11 top gate_band0 vss bank_fine
xband0_fine12 top gate_band0 vss bank_fine
xband0_fine13 top gate_band0 vss bank_fine
xband0_fine14 top gate_band0 vss bank_fine
xband0_fine15 top gate_band0 vss bank_fine
xband0_fine16 top gate_band0 vss bank_fine
xband0_fine17 top gate_band0 vss bank_fine
xband0_fine18 top gate_band0 vss bank_fine
xband0_fine19 top gate_band0 vss bank_fine
xband0_fine20 top gate_band0 vss bank_fine
xband0_fine21 top gate_band0 vss bank_fine
xband0_fine22 top gate_band0 vss bank_fine
xband0_fine23 top gate_band0 vss bank_fine
xband1_driver gate_band1 vdd vss band1 ready bank_driver
xband1_0 top gate_band1 vss bank
xband1_1 top gate_band1 vss bank
xband1_2 top gate_band1 vss bank
xband1_3 top gate_band1 vss bank
xband1_fine0 top gate_band1 vss bank_fine
xband1_fine1 top gate_band1 vss bank_fine
.ends c1b

* C2B: base, then the banks on band0 and band1
.subckt c2b top vdd vss band1 band0 ready
XCbase0 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase1 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase2 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbase3 top vss sky130_fd_pr__cap_mim_m3_1 W=20.45 L=20.45 MF=1 m=1
XCbasefine0 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine1 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine2 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine3 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
XCbasefine4 top vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xband0_driver gate_band0 vdd vss band0 ready bank_driver
xband0_0 top gate_band0 vss bank
xband0_1 top gate_band0 vss bank
xband0_2 top gate_band0 vss bank
xband0_3 top gate_band0 vss bank
xband0_4 top gate_band0 vss bank
xband0_fine0 top gate_band0 vss bank_fine
xband0_fine1 top gate_band0 vss bank_fine
xband0_fine2 top gate_band0 vss bank_fine
xband0_fine3 top gate_band0 vss bank_fine
xband0_fine4 top gate_band0 vss bank_fine
xband0_fine5 top gate_band0 vss bank_fine
xband1_driver gate_band1 vdd vss band1 ready bank_driver
xband1_0 top gate_band1 vss bank
xband1_1 top gate_band1 vss bank
xband1_2 top gate_band1 vss bank
xband1_3 top gate_band1 vss bank
xband1_4 top gate_band1 vss bank
xband1_5 top gate_band1 vss bank
xband1_6 top gate_band1 vss bank
xband1_7 top gate_band1 vss bank
xband1_8 top gate_band1 vss bank
xband1_9 top gate_band1 vss bank
xband1_fine0 top gate_band1 vss bank_fine
xband1_fine1 top gate_band1 vss bank_fine
xband1_fine2 top gate_band1 vss bank_fine
.ends c2b

* hosbiq4: fourth-order Butterworth cascade with four bands and power-down
.subckt hosbiq4 vdd vss vcm in out band1 band0 pd

* bias with power-down, one leg for each stage; ready opens the banks once Z has settled, and pdb clamps
* the stages' gate lines while pd is high
xbias vdd vss pd pdb ready ib_ota1a ib_ota2a ib_fol1a ib_fol2a ib_ota1b ib_ota2b ib_fol1b ib_fol2b bias4

* section A, Q 0.541: mid drives only gates, so its output stage is the light follower
xa vdd vss vcm in mid z1a z2a ib_ota1a ib_ota2a ib_fol1a pdb section
xfol2a vdd vss z2a mid mid ib_fol2a pdb follower_fast
xc1a z1a vdd vss band1 band0 ready c1a
xc2a z2a vdd vss band1 band0 ready c2a

* section B, Q 1.307, drives the ADC
xb vdd vss vcm mid out z1b z2b ib_ota1b ib_ota2b ib_fol1b pdb section
xfol2b vdd vss z2b out out ib_fol2b pdb output_follower_fast
xc1b z1b vdd vss band1 band0 ready c1b
xc2b z2b vdd vss band1 band0 ready c2b

* holds out at vcm while pd is high and the followers are off
XMhold out pd vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.ends hosbiq4
