* hosbiq4 follower loop gain under each follower's own load, by double injection

.param vdd=1.8 vcm=0.9

Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
Vpd pd 0 0
xbias vdd 0 pd pdb ready ib_ota1a ib_ota2a ib_fol1a ib_fol2a ib_ota1b ib_ota2b ib_fol1b ib_fol2b bias4

* W1 of section A, driving OTA2's input and its wire
Vz1a z1a 0 {vcm}
xw1a vdd 0 z1a w1a_inn w1a_out ib_fol1a pdb follower_fast
Vprobe_w1a w1a_inn w1a_out dc 0 ac 0
Iprobe_w1a 0 w1a_out dc 0 ac 0
xload_w1a vdd 0 w1a_out vcm load_z1a ib_ota2a pdb ota_lin2
Vload_z1a load_z1a 0 {vcm}
Cwire_w1a w1a_out 0 30f

* mid, driving OTA1 of section A at its - input and OTA1 of section B at its + input
Vz2a z2a 0 {vcm}
xw2a vdd 0 z2a w2a_inn w2a_out ib_fol2a pdb follower_fast
Vprobe_w2a w2a_inn w2a_out dc 0 ac 0
Iprobe_w2a 0 w2a_out dc 0 ac 0
xload_ota1a vdd 0 vcm w2a_out load_z2a ib_ota1a pdb ota_lin
Vload_z2a load_z2a 0 {vcm}
Cwire_w2a w2a_out 0 60f

* W1 of section B
Vz1b z1b 0 {vcm}
xw1b vdd 0 z1b w1b_inn w1b_out ib_fol1b pdb follower_fast
Vprobe_w1b w1b_inn w1b_out dc 0 ac 0
Iprobe_w1b 0 w1b_out dc 0 ac 0
xload_w1b vdd 0 w1b_out vcm load_z1b ib_ota2b pdb ota_lin2
Vload_z1b load_z1b 0 {vcm}
Cwire_w1b w1b_out 0 30f

* out, driving the 1 pF load and OTA1 of section B, whose + input is on mid
Vz2b z2b 0 {vcm}
xw2b vdd 0 z2b w2b_inn w2b_out ib_fol2b pdb output_follower_fast
Vprobe_w2b w2b_inn w2b_out dc 0 ac 0
Iprobe_w2b 0 w2b_out dc 0 ac 0
xload_ota1b vdd 0 w2a_out w2b_out load_z2b ib_ota1b pdb ota_lin
Vload_z2b load_z2b 0 {vcm}
Cload w2b_out 0 1p
Cwire_out w2b_out 0 50f

.control
set num_threads=1
alter @vprobe_w1a[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w1a_out) v(w1a_inn) i(vprobe_w1a)
set appendwrite
alter @vprobe_w1a[acmag]=0
alter @iprobe_w1a[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w1a_out) v(w1a_inn) i(vprobe_w1a)
alter @iprobe_w1a[acmag]=0
alter @vprobe_w2a[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w2a_out) v(w2a_inn) i(vprobe_w2a)
alter @vprobe_w2a[acmag]=0
alter @iprobe_w2a[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w2a_out) v(w2a_inn) i(vprobe_w2a)
alter @iprobe_w2a[acmag]=0
alter @vprobe_w1b[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w1b_out) v(w1b_inn) i(vprobe_w1b)
alter @vprobe_w1b[acmag]=0
alter @iprobe_w1b[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w1b_out) v(w1b_inn) i(vprobe_w1b)
alter @iprobe_w1b[acmag]=0
alter @vprobe_w2b[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w2b_out) v(w2b_inn) i(vprobe_w2b)
alter @vprobe_w2b[acmag]=0
alter @iprobe_w2b[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w2b_out) v(w2b_inn) i(vprobe_w2b)
alter @iprobe_w2b[acmag]=0
.endc

.end
