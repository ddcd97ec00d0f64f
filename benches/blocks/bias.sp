* bias block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/bias.spice

.param supply=1.8
.temp 27

Vdd vdd 0 dc {supply} pwl(0 0 1e-08 {supply})
Xdut vdd 0 ota1 ota2 fol1 fol2 bias

* stage diodes
Vota1 ota1 dota1 0
XLota1 dota1 dota1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vota2 ota2 dota2 0
XLota2 dota2 dota2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vfol1 fol1 dfol1 0
XLfol1 dfol1 dfol1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vfol2 fol2 dfol2 0
XLfol2 dfol2 dfol2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* reference point, and every node at zero for the ramps
.nodeset v(xdut.rb)=0.09 v(xdut.n1)=0.55 v(xdut.pg)=0.35 v(xdut.d2)=1.0
.ic v(vdd)=0 v(ota1)=0 v(ota2)=0 v(fol1)=0 v(fol2)=0 v(dota1)=0 v(dota2)=0 v(dfol1)=0 v(dfol2)=0
+ v(xdut.d2)=0 v(xdut.dk)=0 v(xdut.dl)=0 v(xdut.ds)=0 v(xdut.n1)=0 v(xdut.pg)=0 v(xdut.r1)=0
+ v(xdut.r10)=0 v(xdut.r2)=0 v(xdut.r3)=0 v(xdut.r4)=0 v(xdut.r5)=0 v(xdut.r6)=0 v(xdut.r7)=0
+ v(xdut.r8)=0 v(xdut.r9)=0 v(xdut.rb)=0 v(xdut.sense)=0 v(xdut.vc)=0 v(xdut.x3)=0 v(xdut.x4)=0
+ v(xdut.xfol1)=0 v(xdut.xfol2)=0 v(xdut.xota1)=0 v(xdut.xota2)=0 v(xdut.y2)=0

.control
set num_threads=1

* operating point
op
let iresistor = @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xm2d.msky130_fd_pr__nfet_01v8_lvt[id]
let rbias = v(xdut.rb) / iresistor
let k = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * rbias
let ib_ota1_ua = i(vota1) * 1e6
let ib_ota2_ua = i(vota2) * 1e6
let ib_fol1_ua = i(vfol1) * 1e6
let ib_fol2_ua = i(vfol2) * 1e6
let im_ua = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ik_ua = iresistor * 1e6
let rb_mv = v(xdut.rb) * 1e3
let idd_ua = -i(vdd) * 1e6
let start_pct = abs(@m.xdut.xmstart.msky130_fd_pr__nfet_01v8[id]) / iresistor * 100
let detector_pct = abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id]) / iresistor * 100
print ib_ota1_ua ib_ota2_ua ib_fol1_ua ib_fol2_ua im_ua ik_ua rb_mv k idd_ua start_pct detector_pct
let vsupply = @vdd[dc]
set vsup = $&vsupply
set rbref = $&v(xdut.rb)
set rbiasv = $&rbias

* supply, 1.62 to 1.98 V
dc vdd 1.62 1.98 0.36
let ib = i(vota1)
let supply_pct = (ib[1] / ib[0] - 1) * 100
print supply_pct

* start-up from zero, three ramps
foreach ramp 1e-08 1e-06 1e-04
  alter @vdd[pwl] = [ 0 0 $ramp $vsup ]
  reset
  save xdut.rb @m.xdut.xmstart.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id]
  let tstop = $ramp + 6e-6
  let tmax = $ramp / 20
  if tmax > 1e-7
    let tmax = 1e-7
  end
  tran 1e-9 $&tstop 0 $&tmax uic
  let err = abs(v(xdut.rb) / $rbref - 1)
  let late = (err gt 0.01) * time
  let last = length(err) - 1
  let settle_us = (vecmax(late) - $ramp) * 1e6
  if err[last] > 0.01
    let settle_us = 6
  end
  if settle_us < 0
    let settle_us = 0
  end
  let istart = @m.xdut.xmstart.msky130_fd_pr__nfet_01v8[id]
  let idetector = @m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id]
  let ik = v(xdut.rb)[last] / $rbiasv
  let start_end_pct = abs(istart[last]) / ik * 100
  let detector_end_pct = abs(idetector[last]) / ik * 100
  echo ramp_s = $ramp
  print settle_us start_end_pct detector_end_pct
end
.endc
.end
