* bias4 block testbench: leg currents, current in power-down, settling and ready

.param vdd=1.8
.csparam supply={vdd}

Vsupply vdd 0 dc {vdd} pwl(0 0 1e-08 {vdd})
Vpd pd 0 dc 0 pwl(0 0 1 0)
Xdut vdd 0 pd pdb ready ota1a ota2a fol1a fol2a ota1b ota2b fol1b fol2b bias4

* stage diodes
Vota1a ota1a dota1a 0
XLota1a dota1a dota1a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vota2a ota2a dota2a 0
XLota2a dota2a dota2a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vfol1a fol1a dfol1a 0
XLfol1a dfol1a dfol1a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vfol2a fol2a dfol2a 0
XLfol2a dfol2a dfol2a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vota1b ota1b dota1b 0
XLota1b dota1b dota1b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vota2b ota2b dota2b 0
XLota2b dota2b dota2b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vfol1b fol1b dfol1b 0
XLfol1b dfol1b dfol1b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
Vfol2b fol2b dfol2b 0
XLfol2b dfol2b dfol2b 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.nodeset v(xdut.rb)=0.09 v(xdut.n1)=0.55 v(xdut.pg)=0.35 v(xdut.d2)=1.0

.control
set num_threads=1
let midpoint = supply / 2
set half = $&midpoint

* operating point and leg currents
op
let ib_ota1a_ua = i(vota1a) * 1e6
let ib_ota2a_ua = i(vota2a) * 1e6
let ib_fol1a_ua = i(vfol1a) * 1e6
let ib_fol2a_ua = i(vfol2a) * 1e6
let ib_ota1b_ua = i(vota1b) * 1e6
let ib_ota2b_ua = i(vota2b) * 1e6
let ib_fol1b_ua = i(vfol1b) * 1e6
let ib_fol2b_ua = i(vfol2b) * 1e6
let idd_ua = -i(vsupply) * 1e6
let detector_na = (abs(@m.xdut.xmdp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xmdr.msky130_fd_pr__pfet_01v8[id])) * 1e9
let sense_mv = v(xdut.sense) * 1e3
print ib_ota1a_ua ib_ota2a_ua ib_fol1a_ua ib_fol2a_ua ib_ota1b_ua ib_ota2b_ua ib_fol1b_ua ib_fol2b_ua idd_ua detector_na sense_mv
set rbref = $&v(xdut.rb)

* Cases 1 to 3 report the bias's settling and the rise of ready after its event, or the run's length when either
* never gets there. The events are the end of a 10 ns ramp from zero, the return from a 1 us dip to 0 V, and
* pd falling after 2 us in power-down.
foreach case 1 2 3
  if $case = 1
    alter @vsupply[pwl] = [ 0 0 1e-8 $&supply ]
    alter @vpd[pwl] = [ 0 0 1 0 ]
    set event = 1e-8
    tran 1n 10.01u 0 10n uic
  end
  if $case = 2
    alter @vsupply[pwl] = [ 0 $&supply 5e-7 $&supply 5.1e-7 0 1.51e-6 0 1.52e-6 $&supply ]
    set event = 1.52e-6
    tran 1n 9.52u 0 10n
  end
  if $case = 3
    alter @vsupply[pwl] = [ 0 $&supply 1 $&supply ]
    alter @vpd[pwl] = [ 0 0 5e-7 0 5.1e-7 $&supply 2.51e-6 $&supply 2.52e-6 0 ]
    set event = 2.52e-6
    tran 1n 10.52u 0 10n
  end
  let last = length(time) - 1
  let err = abs(v(xdut.rb) / $rbref - 1)
  let late = (err gt 0.01) * time
  let settle_us = (vecmax(late) - $event) * 1e6
  if err[last] > 0.01
    let settle_us = time[last] * 1e6
  end
  let low = (v(ready) lt $half) * time
  let ready_us = (vecmax(low) - $event) * 1e6
  if v(ready)[last] < $half
    let ready_us = time[last] * 1e6
  end
  let ready_after_settle_us = ready_us - settle_us
  print settle_us ready_us ready_after_settle_us
  if $case = 2
    let bottom = (time gt 0.6e-6) * (time lt 1.5e-6)
    let ready_dip_v = vecmax(v(ready) * bottom)
    print ready_dip_v
  end
  if $case = 3
    let early = (v(ready) gt $half) * (time lt $event) * time
    let ready_fall_ns = (vecmax(early) - 5.1e-7) * 1e9
    let off = (time gt 2.3e-6) * (time lt 2.5e-6)
    let idd_pd_ua = -mean(i(vsupply) * off) / mean(off) * 1e6
    let leg_pd_na = mean(i(vota1a) * off) / mean(off) * 1e9
    print ready_fall_ns idd_pd_ua leg_pd_na
  end
end
.endc

.end
