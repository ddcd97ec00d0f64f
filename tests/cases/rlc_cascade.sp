* Fourth-order Butterworth low-pass at 40 MHz as two RLC sections (Q 0.541, then 1.307) with an ideal buffer between.
* The reference response of the cascade's measurement tests. Run from this folder: ngspice -b rlc_cascade.sp
* writes cascade/ac.raw, committed, and make_cases.py cuts it short into cascade_truncated.raw.

Vdrive drive 0 dc 0 ac 1
xdut drive out rlc

* the sections' junction is mid inside the cell, as in the cascade
.subckt rlc drive out
Rfirst drive first_mid 7354.7
Lfirst first_mid mid 15.8314u
Cfirst mid 0 1p
Ebuffer buffered 0 mid 0 1
Rsecond buffered second_mid 3044.3
Lsecond second_mid out 15.8314u
Csecond out 0 1p
.ends rlc

.control
set num_threads=1
ac dec 50 100k 1g
write cascade/ac.raw v(out) v(xdut.mid) v(drive)
.endc

.end
