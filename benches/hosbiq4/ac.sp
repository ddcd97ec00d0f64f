* hosbiq4 ac response at each band code: -3 dB frequency, both sections' poles, peaking and rejection

.param vdd=1.8 vcm=0.9 codes=4
.csparam codes={codes}
.csparam high={vdd}

Vsupply vdd 0 {vdd}
Vref vcm 0 {vcm}
Vdrive drive 0 dc {vcm} ac 1
Rsource drive in 100
Cload out 0 1p
Vband1 band1 0 0
Vband0 band0 0 0
Vpd pd 0 0
xdut vdd 0 vcm in out band1 band0 pd hosbiq4

* the operating point is pulled towards the working bias, away from the zero-current one
.nodeset v(xdut.xbias.rb)=0.09

.control
set num_threads=1
ac dec 40 100k 1g
write ac.raw v(out) v(xdut.mid) v(drive)
set appendwrite
if codes > 1
  alter vband0 dc=$&high
  ac dec 40 100k 1g
  write ac.raw v(out) v(xdut.mid) v(drive)
end
if codes > 2
  alter vband0 dc=0
  alter vband1 dc=$&high
  ac dec 40 100k 1g
  write ac.raw v(out) v(xdut.mid) v(drive)
end
if codes > 3
  alter vband0 dc=$&high
  ac dec 40 100k 1g
  write ac.raw v(out) v(xdut.mid) v(drive)
end
.endc

.end
