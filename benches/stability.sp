* follower loop gain under each follower's own load, by double injection

.param vdd=1.8 vcm=0.9

Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
xbias vdd 0 ib_ota1 ib_ota2 ib_fol1 ib_fol2 bias

* W1 follower driving OTA2's input and its wire
Vz1 z1 0 {vcm}
xw1 vdd 0 z1 w1_inn w1_out ib_fol1 follower
Vprobe_w1 w1_inn w1_out dc 0 ac 0
Iprobe_w1 0 w1_out dc 0 ac 0
xload_w1 vdd 0 w1_out vcm z2 ib_ota2 ota2
Vz2 z2 0 {vcm}
Cwire_w1 w1_out 0 30f

* W2 follower driving the output load, OTA1's input and its wire
Vz3 z3 0 {vcm}
xw2 vdd 0 z3 w2_inn w2_out ib_fol2 output_follower
Vprobe_w2 w2_inn w2_out dc 0 ac 0
Iprobe_w2 0 w2_out dc 0 ac 0
xload_w2 vdd 0 vcm w2_out z4 ib_ota1 ota
Vz4 z4 0 {vcm}
Cload w2_out 0 1p
Cwire_out w2_out 0 50f

.control
set num_threads=1
alter @vprobe_w1[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w1_out) v(w1_inn) i(vprobe_w1)
set appendwrite
alter @vprobe_w1[acmag]=0
alter @iprobe_w1[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w1_out) v(w1_inn) i(vprobe_w1)
alter @iprobe_w1[acmag]=0
alter @vprobe_w2[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w2_out) v(w2_inn) i(vprobe_w2)
alter @vprobe_w2[acmag]=0
alter @iprobe_w2[acmag]=1
ac dec 40 1k 20g
write stability.raw v(w2_out) v(w2_inn) i(vprobe_w2)
.endc

.end
