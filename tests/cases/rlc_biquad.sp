* Second-order RLC low-pass with f0 = 40 MHz and Q = 0.8, the reference response of the measurement tests.
* Run from this folder: ngspice -b rlc_biquad.sp writes ac.raw, committed beside this deck.

Vdrive drive 0 dc 0 ac 1
Rseries drive mid 4973.6
Lseries mid out 15.8314u
Cshunt out 0 1p

.control
set num_threads=1
ac dec 50 100k 1g
write ac.raw v(out) v(drive)
.endc

.end
