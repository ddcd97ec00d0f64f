* hosbiq4 tone at f0/10 of the band code: THD of the cascade and of section A, and passband gain

.param vdd=1.8 vcm=0.9 code=0 offset=0
.param tone={4meg / (1 + code)}
.csparam step={1n * (1 + code)}
.csparam stop_time={10 * (1 + code) / 4meg}

* The run starts from the operating point, with the banks of the code in place, and the 200 mVpp tone from zero.
* The filter settles within two periods, and THD and gain are read over the last 8 of the 10 periods.
Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm + offset} sin({vcm + offset} 0.1 {tone})
Rsource drive in 100
Cload out 0 1p
Vband1 band1 0 {vdd * floor(code / 2)}
Vband0 band0 0 {vdd * (code - 2 * floor(code / 2))}
Vpd pd 0 0
xdut vdd 0 vcm in out band1 band0 pd hosbiq4

.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
* only the vectors that the figures read are kept
save out xdut.mid in
tran $&step $&stop_time 0 $&step
write tone.raw v(out) v(xdut.mid) v(in)
.endc

.end
