* section: one VDBA-C biquad of the cascade without its capacitors and its W2 follower

* The two sections differ in their capacitor arrays and their output stage, which the cascade's top adds: z1 and
* z2 are the integrating nodes, w2 the section's output fed back to OTA1.
.subckt section vdd vss vcm in w2 z1 z2 ib_ota1 ib_ota2 ib_fol1 pdb

* VDBA1 integrates in - w2 onto C1
xota1 vdd vss in w2 z1 ib_ota1 pdb ota_lin
xfol1 vdd vss z1 w1 w1 ib_fol1 pdb follower_fast

* VDBA2 drives C2 in parallel with R1 to vcm
xota2 vdd vss w1 vcm z2 ib_ota2 pdb ota_lin2

* R1, two resistor units in series, Gm2 R1 near 1 so that vcm carries no signal
XR1a z2 r1_mid vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
XR1b r1_mid vcm vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

.ends section
