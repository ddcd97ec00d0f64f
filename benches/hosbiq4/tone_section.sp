* hosbiq4 section B alone at code 00: THD of a 200 mVpp tone at 4 MHz, from the operating point

.param vdd=1.8 vcm=0.9

* the cascade's own bias, section B with its capacitors and output follower, and no section A
Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm} sin({vcm} 0.1 4meg)
Rsource drive in 100
Cload out 0 1p
Vband pins 0 0
Vpd pd 0 0
xbias vdd 0 pd pdb ready ib_ota1a ib_ota2a ib_fol1a ib_fol2a ib_ota1b ib_ota2b ib_fol1b ib_fol2b bias4
xb vdd 0 vcm in out z1b z2b ib_ota1b ib_ota2b ib_fol1b pdb section
xfol2b vdd 0 z2b out out ib_fol2b pdb output_follower_fast
xc1b z1b vdd 0 pins pins ready c1b
xc2b z2b vdd 0 pins pins ready c2b

* the unused legs feed stage diodes like the stages they stand for
xidle_ota1a vdd 0 vcm vcm idle_z1 ib_ota1a pdb ota_lin
xidle_ota2a vdd 0 vcm vcm idle_z2 ib_ota2a pdb ota_lin2
Vidle_z1 idle_z1 0 {vcm}
Vidle_z2 idle_z2 0 {vcm}
xidle_fol1a vdd 0 vcm idle_w1 idle_w1 ib_fol1a pdb follower_fast
xidle_fol2a vdd 0 vcm idle_w2 idle_w2 ib_fol2a pdb follower_fast

.nodeset v(xbias.rb)=0.09

.control
set num_threads=1
* only the vectors that the figures read are kept
save out in
tran 0.5n 2.5u 0 0.5n
write tone.raw v(out) v(in)
.endc

.end
