* follower_fast and output_follower_fast block testbench, beside today's followers under the cascade's loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/follower.spice
.include cells/output_follower.spice
.include cells/follower_fast.spice
.include cells/output_follower_fast.spice
.include cells/ota_lin.spice
.include cells/ota_lin2.spice
.temp 27
.param vdd=1.8 vcm=0.9 ibias=26.5u

* The DC loop gain rests on small output conductances, which move by about 10% within the default
* reltol, so the operating point is solved tighter.
.option reltol=1e-5 vntol=1e-9 abstol=1e-14
* KLU gives wrong noise, so the sparse solver is asked for by name
.options sparse

Vload vdd_load 0 {vdd}
Vref vcm 0 {vcm}
Vin inp 0 dc {vcm} ac 0

* w1 today
Vdd_w1_today vdd_w1_today 0 {vdd}
Ib_w1_today 0 ib_w1_today {ibias}
Xw1_today vdd_w1_today 0 inp inn_w1_today out_w1_today ib_w1_today follower
Vprobe_w1_today inn_w1_today out_w1_today dc 0 ac 0
Iprobe_w1_today 0 out_w1_today dc 0 ac 0
Ib_w1_today_ota2 0 ib_w1_today_ota2 {ibias}
Xload_w1_today_ota2 vdd_load 0 out_w1_today vcm vcm ib_w1_today_ota2 vdd_load ota_lin2
Cwire_w1_today out_w1_today 0 30f

* w1 fast
Vdd_w1_fast vdd_w1_fast 0 {vdd}
Ib_w1_fast 0 ib_w1_fast {ibias}
Xw1_fast vdd_w1_fast 0 inp inn_w1_fast out_w1_fast ib_w1_fast vdd_w1_fast follower_fast
Vprobe_w1_fast inn_w1_fast out_w1_fast dc 0 ac 0
Iprobe_w1_fast 0 out_w1_fast dc 0 ac 0
Ib_w1_fast_ota2 0 ib_w1_fast_ota2 {ibias}
Xload_w1_fast_ota2 vdd_load 0 out_w1_fast vcm vcm ib_w1_fast_ota2 vdd_load ota_lin2
Cwire_w1_fast out_w1_fast 0 30f

* mid today
Vdd_mid_today vdd_mid_today 0 {vdd}
Ib_mid_today 0 ib_mid_today {ibias}
Xmid_today vdd_mid_today 0 inp inn_mid_today out_mid_today ib_mid_today follower
Vprobe_mid_today inn_mid_today out_mid_today dc 0 ac 0
Iprobe_mid_today 0 out_mid_today dc 0 ac 0
Ib_mid_today_ota1a 0 ib_mid_today_ota1a {ibias}
Xload_mid_today_ota1a vdd_load 0 vcm out_mid_today vcm ib_mid_today_ota1a vdd_load ota_lin
Ib_mid_today_ota1b 0 ib_mid_today_ota1b {ibias}
Xload_mid_today_ota1b vdd_load 0 out_mid_today vcm vcm ib_mid_today_ota1b vdd_load ota_lin
Cwire_mid_today out_mid_today 0 60f

* mid fast
Vdd_mid_fast vdd_mid_fast 0 {vdd}
Ib_mid_fast 0 ib_mid_fast {ibias}
Xmid_fast vdd_mid_fast 0 inp inn_mid_fast out_mid_fast ib_mid_fast vdd_mid_fast follower_fast
Vprobe_mid_fast inn_mid_fast out_mid_fast dc 0 ac 0
Iprobe_mid_fast 0 out_mid_fast dc 0 ac 0
Ib_mid_fast_ota1a 0 ib_mid_fast_ota1a {ibias}
Xload_mid_fast_ota1a vdd_load 0 vcm out_mid_fast vcm ib_mid_fast_ota1a vdd_load ota_lin
Ib_mid_fast_ota1b 0 ib_mid_fast_ota1b {ibias}
Xload_mid_fast_ota1b vdd_load 0 out_mid_fast vcm vcm ib_mid_fast_ota1b vdd_load ota_lin
Cwire_mid_fast out_mid_fast 0 60f

* out today
Vdd_out_today vdd_out_today 0 {vdd}
Ib_out_today 0 ib_out_today {ibias}
Xout_today vdd_out_today 0 inp inn_out_today out_out_today ib_out_today output_follower
Vprobe_out_today inn_out_today out_out_today dc 0 ac 0
Iprobe_out_today 0 out_out_today dc 0 ac 0
Ib_out_today_ota1b 0 ib_out_today_ota1b {ibias}
Xload_out_today_ota1b vdd_load 0 vcm out_out_today vcm ib_out_today_ota1b vdd_load ota_lin
Cload_out_today out_out_today 0 1p
Cwire_out_today out_out_today 0 50f

* out fast
Vdd_out_fast vdd_out_fast 0 {vdd}
Ib_out_fast 0 ib_out_fast {ibias}
Xout_fast vdd_out_fast 0 inp inn_out_fast out_out_fast ib_out_fast vdd_out_fast output_follower_fast
Vprobe_out_fast inn_out_fast out_out_fast dc 0 ac 0
Iprobe_out_fast 0 out_out_fast dc 0 ac 0
Ib_out_fast_ota1b 0 ib_out_fast_ota1b {ibias}
Xload_out_fast_ota1b vdd_load 0 vcm out_out_fast vcm ib_out_fast_ota1b vdd_load ota_lin
Cload_out_fast out_out_fast 0 1p
Cwire_out_fast out_out_fast 0 50f

.control
set num_threads=1
set duts = ( w1_today w1_fast mid_today mid_fast out_today out_fast )
set kvds = "[vds]"
set kvdsat = "[vdsat]"
set kid = "[id]"
set kac = "[acmag]"

* supply current of each follower, its own stage current not included
op
foreach dut $duts
  let idd_{$dut}_ua = -i(vdd_$dut)*1e6
  print idd_{$dut}_ua
end

* least headroom (Vds - Vdsat) of every fet that carries 100 nA or more, input at 0.75 and 1.05 V
alter Vin dc=0.75
op
set devices = ( m.xw1_today.xm1.msky130_fd_pr__nfet_01v8_lvt m.xw1_today.xm2.msky130_fd_pr__nfet_01v8_lvt m.xw1_today.xm10.msky130_fd_pr__nfet_01v8 m.xw1_today.xm11.msky130_fd_pr__nfet_01v8 m.xw1_today.xm12.msky130_fd_pr__pfet_01v8 m.xw1_today.xm15.msky130_fd_pr__pfet_01v8 m.xw1_today.xm13.msky130_fd_pr__nfet_01v8 m.xw1_today.xm14.msky130_fd_pr__pfet_01v8 m.xw1_today.xm6.msky130_fd_pr__pfet_01v8 m.xw1_today.xm7.msky130_fd_pr__pfet_01v8 m.xw1_today.xm8.msky130_fd_pr__nfet_01v8 m.xw1_today.xm9.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5a.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5b.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5c.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5d.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5e.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5f.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5g.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5h.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5i.msky130_fd_pr__nfet_01v8 m.xw1_today.xm3a.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3b.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3c.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3d.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3e.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3f.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4a.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4b.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4c.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4d.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4e.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4f.msky130_fd_pr__pfet_01v8 )
let headroom_w1_today_in075_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_w1_today_in075_mv
    let headroom_w1_today_in075_mv = margin*1e3
    set least = $device
  end
end
print headroom_w1_today_in075_mv
echo least at 0.75 V: $least
set devices = ( m.xw1_fast.xm1.msky130_fd_pr__nfet_01v8_lvt m.xw1_fast.xm2.msky130_fd_pr__nfet_01v8_lvt m.xw1_fast.xm10.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm11.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm12.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm15.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm13.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm14.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm6.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm7.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm8.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm9.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5a.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5b.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5c.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5d.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5e.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5f.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5g.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5h.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5i.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5j.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5k.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm3a.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3b.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3c.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3d.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3e.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3f.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3g.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3h.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3i.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4a.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4b.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4c.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4d.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4e.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4f.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4g.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4h.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4i.msky130_fd_pr__pfet_01v8 )
let headroom_w1_fast_in075_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_w1_fast_in075_mv
    let headroom_w1_fast_in075_mv = margin*1e3
    set least = $device
  end
end
print headroom_w1_fast_in075_mv
echo least at 0.75 V: $least
set devices = ( m.xmid_today.xm1.msky130_fd_pr__nfet_01v8_lvt m.xmid_today.xm2.msky130_fd_pr__nfet_01v8_lvt m.xmid_today.xm10.msky130_fd_pr__nfet_01v8 m.xmid_today.xm11.msky130_fd_pr__nfet_01v8 m.xmid_today.xm12.msky130_fd_pr__pfet_01v8 m.xmid_today.xm15.msky130_fd_pr__pfet_01v8 m.xmid_today.xm13.msky130_fd_pr__nfet_01v8 m.xmid_today.xm14.msky130_fd_pr__pfet_01v8 m.xmid_today.xm6.msky130_fd_pr__pfet_01v8 m.xmid_today.xm7.msky130_fd_pr__pfet_01v8 m.xmid_today.xm8.msky130_fd_pr__nfet_01v8 m.xmid_today.xm9.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5a.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5b.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5c.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5d.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5e.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5f.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5g.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5h.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5i.msky130_fd_pr__nfet_01v8 m.xmid_today.xm3a.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3b.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3c.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3d.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3e.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3f.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4a.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4b.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4c.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4d.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4e.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4f.msky130_fd_pr__pfet_01v8 )
let headroom_mid_today_in075_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_mid_today_in075_mv
    let headroom_mid_today_in075_mv = margin*1e3
    set least = $device
  end
end
print headroom_mid_today_in075_mv
echo least at 0.75 V: $least
set devices = ( m.xmid_fast.xm1.msky130_fd_pr__nfet_01v8_lvt m.xmid_fast.xm2.msky130_fd_pr__nfet_01v8_lvt m.xmid_fast.xm10.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm11.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm12.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm15.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm13.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm14.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm6.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm7.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm8.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm9.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5a.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5b.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5c.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5d.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5e.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5f.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5g.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5h.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5i.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5j.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5k.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm3a.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3b.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3c.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3d.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3e.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3f.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3g.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3h.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3i.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4a.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4b.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4c.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4d.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4e.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4f.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4g.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4h.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4i.msky130_fd_pr__pfet_01v8 )
let headroom_mid_fast_in075_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_mid_fast_in075_mv
    let headroom_mid_fast_in075_mv = margin*1e3
    set least = $device
  end
end
print headroom_mid_fast_in075_mv
echo least at 0.75 V: $least
set devices = ( m.xout_today.xm1.msky130_fd_pr__nfet_01v8_lvt m.xout_today.xm2.msky130_fd_pr__nfet_01v8_lvt m.xout_today.xm10.msky130_fd_pr__nfet_01v8 m.xout_today.xm11.msky130_fd_pr__nfet_01v8 m.xout_today.xm12.msky130_fd_pr__pfet_01v8 m.xout_today.xm15.msky130_fd_pr__pfet_01v8 m.xout_today.xm13.msky130_fd_pr__nfet_01v8 m.xout_today.xm14.msky130_fd_pr__pfet_01v8 m.xout_today.xm6.msky130_fd_pr__pfet_01v8 m.xout_today.xm7.msky130_fd_pr__pfet_01v8 m.xout_today.xm8.msky130_fd_pr__nfet_01v8 m.xout_today.xm9.msky130_fd_pr__nfet_01v8 m.xout_today.xm5a.msky130_fd_pr__nfet_01v8 m.xout_today.xm5b.msky130_fd_pr__nfet_01v8 m.xout_today.xm5c.msky130_fd_pr__nfet_01v8 m.xout_today.xm5d.msky130_fd_pr__nfet_01v8 m.xout_today.xm5e.msky130_fd_pr__nfet_01v8 m.xout_today.xm5f.msky130_fd_pr__nfet_01v8 m.xout_today.xm5g.msky130_fd_pr__nfet_01v8 m.xout_today.xm5h.msky130_fd_pr__nfet_01v8 m.xout_today.xm5i.msky130_fd_pr__nfet_01v8 m.xout_today.xm5j.msky130_fd_pr__nfet_01v8 m.xout_today.xm5k.msky130_fd_pr__nfet_01v8 m.xout_today.xm5l.msky130_fd_pr__nfet_01v8 m.xout_today.xm5m.msky130_fd_pr__nfet_01v8 m.xout_today.xm5n.msky130_fd_pr__nfet_01v8 m.xout_today.xm5o.msky130_fd_pr__nfet_01v8 m.xout_today.xm5p.msky130_fd_pr__nfet_01v8 m.xout_today.xm3a.msky130_fd_pr__pfet_01v8 m.xout_today.xm3b.msky130_fd_pr__pfet_01v8 m.xout_today.xm3c.msky130_fd_pr__pfet_01v8 m.xout_today.xm3d.msky130_fd_pr__pfet_01v8 m.xout_today.xm3e.msky130_fd_pr__pfet_01v8 m.xout_today.xm3f.msky130_fd_pr__pfet_01v8 m.xout_today.xm3g.msky130_fd_pr__pfet_01v8 m.xout_today.xm3h.msky130_fd_pr__pfet_01v8 m.xout_today.xm3i.msky130_fd_pr__pfet_01v8 m.xout_today.xm3j.msky130_fd_pr__pfet_01v8 m.xout_today.xm4a.msky130_fd_pr__pfet_01v8 m.xout_today.xm4b.msky130_fd_pr__pfet_01v8 m.xout_today.xm4c.msky130_fd_pr__pfet_01v8 m.xout_today.xm4d.msky130_fd_pr__pfet_01v8 m.xout_today.xm4e.msky130_fd_pr__pfet_01v8 m.xout_today.xm4f.msky130_fd_pr__pfet_01v8 m.xout_today.xm4g.msky130_fd_pr__pfet_01v8 m.xout_today.xm4h.msky130_fd_pr__pfet_01v8 m.xout_today.xm4i.msky130_fd_pr__pfet_01v8 m.xout_today.xm4j.msky130_fd_pr__pfet_01v8 )
let headroom_out_today_in075_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_out_today_in075_mv
    let headroom_out_today_in075_mv = margin*1e3
    set least = $device
  end
end
print headroom_out_today_in075_mv
echo least at 0.75 V: $least
set devices = ( m.xout_fast.xm1.msky130_fd_pr__nfet_01v8_lvt m.xout_fast.xm2.msky130_fd_pr__nfet_01v8_lvt m.xout_fast.xm10.msky130_fd_pr__nfet_01v8 m.xout_fast.xm11.msky130_fd_pr__nfet_01v8 m.xout_fast.xm12.msky130_fd_pr__pfet_01v8 m.xout_fast.xm15.msky130_fd_pr__pfet_01v8 m.xout_fast.xm13.msky130_fd_pr__nfet_01v8 m.xout_fast.xm14.msky130_fd_pr__pfet_01v8 m.xout_fast.xm6.msky130_fd_pr__pfet_01v8 m.xout_fast.xm7.msky130_fd_pr__pfet_01v8 m.xout_fast.xm8.msky130_fd_pr__nfet_01v8 m.xout_fast.xm9.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5a.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5b.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5c.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5d.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5e.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5f.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5g.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5h.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5i.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5j.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5k.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5l.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5m.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5n.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5o.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5p.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5q.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5r.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5s.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5t.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5u.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5v.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5w.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5x.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5y.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5z.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5aa.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ab.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ac.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ad.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ae.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5af.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ag.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ah.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ai.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5aj.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ak.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5al.msky130_fd_pr__nfet_01v8 m.xout_fast.xm3a.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3b.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3c.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3d.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3e.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3f.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3g.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3h.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3i.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3j.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3k.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3l.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3m.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3n.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3o.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3p.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3q.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3r.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3s.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3t.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3u.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3v.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3w.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3x.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3y.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3z.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4a.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4b.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4c.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4d.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4e.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4f.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4g.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4h.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4i.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4j.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4k.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4l.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4m.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4n.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4o.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4p.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4q.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4r.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4s.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4t.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4u.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4v.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4w.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4x.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4y.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4z.msky130_fd_pr__pfet_01v8 )
let headroom_out_fast_in075_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_out_fast_in075_mv
    let headroom_out_fast_in075_mv = margin*1e3
    set least = $device
  end
end
print headroom_out_fast_in075_mv
echo least at 0.75 V: $least
alter Vin dc=1.05
op
set devices = ( m.xw1_today.xm1.msky130_fd_pr__nfet_01v8_lvt m.xw1_today.xm2.msky130_fd_pr__nfet_01v8_lvt m.xw1_today.xm10.msky130_fd_pr__nfet_01v8 m.xw1_today.xm11.msky130_fd_pr__nfet_01v8 m.xw1_today.xm12.msky130_fd_pr__pfet_01v8 m.xw1_today.xm15.msky130_fd_pr__pfet_01v8 m.xw1_today.xm13.msky130_fd_pr__nfet_01v8 m.xw1_today.xm14.msky130_fd_pr__pfet_01v8 m.xw1_today.xm6.msky130_fd_pr__pfet_01v8 m.xw1_today.xm7.msky130_fd_pr__pfet_01v8 m.xw1_today.xm8.msky130_fd_pr__nfet_01v8 m.xw1_today.xm9.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5a.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5b.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5c.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5d.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5e.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5f.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5g.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5h.msky130_fd_pr__nfet_01v8 m.xw1_today.xm5i.msky130_fd_pr__nfet_01v8 m.xw1_today.xm3a.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3b.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3c.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3d.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3e.msky130_fd_pr__pfet_01v8 m.xw1_today.xm3f.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4a.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4b.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4c.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4d.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4e.msky130_fd_pr__pfet_01v8 m.xw1_today.xm4f.msky130_fd_pr__pfet_01v8 )
let headroom_w1_today_in105_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_w1_today_in105_mv
    let headroom_w1_today_in105_mv = margin*1e3
    set least = $device
  end
end
print headroom_w1_today_in105_mv
echo least at 1.05 V: $least
set devices = ( m.xw1_fast.xm1.msky130_fd_pr__nfet_01v8_lvt m.xw1_fast.xm2.msky130_fd_pr__nfet_01v8_lvt m.xw1_fast.xm10.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm11.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm12.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm15.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm13.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm14.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm6.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm7.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm8.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm9.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5a.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5b.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5c.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5d.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5e.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5f.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5g.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5h.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5i.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5j.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm5k.msky130_fd_pr__nfet_01v8 m.xw1_fast.xm3a.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3b.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3c.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3d.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3e.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3f.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3g.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3h.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm3i.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4a.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4b.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4c.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4d.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4e.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4f.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4g.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4h.msky130_fd_pr__pfet_01v8 m.xw1_fast.xm4i.msky130_fd_pr__pfet_01v8 )
let headroom_w1_fast_in105_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_w1_fast_in105_mv
    let headroom_w1_fast_in105_mv = margin*1e3
    set least = $device
  end
end
print headroom_w1_fast_in105_mv
echo least at 1.05 V: $least
set devices = ( m.xmid_today.xm1.msky130_fd_pr__nfet_01v8_lvt m.xmid_today.xm2.msky130_fd_pr__nfet_01v8_lvt m.xmid_today.xm10.msky130_fd_pr__nfet_01v8 m.xmid_today.xm11.msky130_fd_pr__nfet_01v8 m.xmid_today.xm12.msky130_fd_pr__pfet_01v8 m.xmid_today.xm15.msky130_fd_pr__pfet_01v8 m.xmid_today.xm13.msky130_fd_pr__nfet_01v8 m.xmid_today.xm14.msky130_fd_pr__pfet_01v8 m.xmid_today.xm6.msky130_fd_pr__pfet_01v8 m.xmid_today.xm7.msky130_fd_pr__pfet_01v8 m.xmid_today.xm8.msky130_fd_pr__nfet_01v8 m.xmid_today.xm9.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5a.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5b.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5c.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5d.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5e.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5f.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5g.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5h.msky130_fd_pr__nfet_01v8 m.xmid_today.xm5i.msky130_fd_pr__nfet_01v8 m.xmid_today.xm3a.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3b.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3c.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3d.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3e.msky130_fd_pr__pfet_01v8 m.xmid_today.xm3f.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4a.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4b.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4c.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4d.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4e.msky130_fd_pr__pfet_01v8 m.xmid_today.xm4f.msky130_fd_pr__pfet_01v8 )
let headroom_mid_today_in105_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_mid_today_in105_mv
    let headroom_mid_today_in105_mv = margin*1e3
    set least = $device
  end
end
print headroom_mid_today_in105_mv
echo least at 1.05 V: $least
set devices = ( m.xmid_fast.xm1.msky130_fd_pr__nfet_01v8_lvt m.xmid_fast.xm2.msky130_fd_pr__nfet_01v8_lvt m.xmid_fast.xm10.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm11.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm12.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm15.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm13.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm14.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm6.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm7.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm8.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm9.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5a.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5b.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5c.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5d.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5e.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5f.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5g.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5h.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5i.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5j.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm5k.msky130_fd_pr__nfet_01v8 m.xmid_fast.xm3a.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3b.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3c.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3d.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3e.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3f.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3g.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3h.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm3i.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4a.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4b.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4c.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4d.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4e.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4f.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4g.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4h.msky130_fd_pr__pfet_01v8 m.xmid_fast.xm4i.msky130_fd_pr__pfet_01v8 )
let headroom_mid_fast_in105_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_mid_fast_in105_mv
    let headroom_mid_fast_in105_mv = margin*1e3
    set least = $device
  end
end
print headroom_mid_fast_in105_mv
echo least at 1.05 V: $least
set devices = ( m.xout_today.xm1.msky130_fd_pr__nfet_01v8_lvt m.xout_today.xm2.msky130_fd_pr__nfet_01v8_lvt m.xout_today.xm10.msky130_fd_pr__nfet_01v8 m.xout_today.xm11.msky130_fd_pr__nfet_01v8 m.xout_today.xm12.msky130_fd_pr__pfet_01v8 m.xout_today.xm15.msky130_fd_pr__pfet_01v8 m.xout_today.xm13.msky130_fd_pr__nfet_01v8 m.xout_today.xm14.msky130_fd_pr__pfet_01v8 m.xout_today.xm6.msky130_fd_pr__pfet_01v8 m.xout_today.xm7.msky130_fd_pr__pfet_01v8 m.xout_today.xm8.msky130_fd_pr__nfet_01v8 m.xout_today.xm9.msky130_fd_pr__nfet_01v8 m.xout_today.xm5a.msky130_fd_pr__nfet_01v8 m.xout_today.xm5b.msky130_fd_pr__nfet_01v8 m.xout_today.xm5c.msky130_fd_pr__nfet_01v8 m.xout_today.xm5d.msky130_fd_pr__nfet_01v8 m.xout_today.xm5e.msky130_fd_pr__nfet_01v8 m.xout_today.xm5f.msky130_fd_pr__nfet_01v8 m.xout_today.xm5g.msky130_fd_pr__nfet_01v8 m.xout_today.xm5h.msky130_fd_pr__nfet_01v8 m.xout_today.xm5i.msky130_fd_pr__nfet_01v8 m.xout_today.xm5j.msky130_fd_pr__nfet_01v8 m.xout_today.xm5k.msky130_fd_pr__nfet_01v8 m.xout_today.xm5l.msky130_fd_pr__nfet_01v8 m.xout_today.xm5m.msky130_fd_pr__nfet_01v8 m.xout_today.xm5n.msky130_fd_pr__nfet_01v8 m.xout_today.xm5o.msky130_fd_pr__nfet_01v8 m.xout_today.xm5p.msky130_fd_pr__nfet_01v8 m.xout_today.xm3a.msky130_fd_pr__pfet_01v8 m.xout_today.xm3b.msky130_fd_pr__pfet_01v8 m.xout_today.xm3c.msky130_fd_pr__pfet_01v8 m.xout_today.xm3d.msky130_fd_pr__pfet_01v8 m.xout_today.xm3e.msky130_fd_pr__pfet_01v8 m.xout_today.xm3f.msky130_fd_pr__pfet_01v8 m.xout_today.xm3g.msky130_fd_pr__pfet_01v8 m.xout_today.xm3h.msky130_fd_pr__pfet_01v8 m.xout_today.xm3i.msky130_fd_pr__pfet_01v8 m.xout_today.xm3j.msky130_fd_pr__pfet_01v8 m.xout_today.xm4a.msky130_fd_pr__pfet_01v8 m.xout_today.xm4b.msky130_fd_pr__pfet_01v8 m.xout_today.xm4c.msky130_fd_pr__pfet_01v8 m.xout_today.xm4d.msky130_fd_pr__pfet_01v8 m.xout_today.xm4e.msky130_fd_pr__pfet_01v8 m.xout_today.xm4f.msky130_fd_pr__pfet_01v8 m.xout_today.xm4g.msky130_fd_pr__pfet_01v8 m.xout_today.xm4h.msky130_fd_pr__pfet_01v8 m.xout_today.xm4i.msky130_fd_pr__pfet_01v8 m.xout_today.xm4j.msky130_fd_pr__pfet_01v8 )
let headroom_out_today_in105_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_out_today_in105_mv
    let headroom_out_today_in105_mv = margin*1e3
    set least = $device
  end
end
print headroom_out_today_in105_mv
echo least at 1.05 V: $least
set devices = ( m.xout_fast.xm1.msky130_fd_pr__nfet_01v8_lvt m.xout_fast.xm2.msky130_fd_pr__nfet_01v8_lvt m.xout_fast.xm10.msky130_fd_pr__nfet_01v8 m.xout_fast.xm11.msky130_fd_pr__nfet_01v8 m.xout_fast.xm12.msky130_fd_pr__pfet_01v8 m.xout_fast.xm15.msky130_fd_pr__pfet_01v8 m.xout_fast.xm13.msky130_fd_pr__nfet_01v8 m.xout_fast.xm14.msky130_fd_pr__pfet_01v8 m.xout_fast.xm6.msky130_fd_pr__pfet_01v8 m.xout_fast.xm7.msky130_fd_pr__pfet_01v8 m.xout_fast.xm8.msky130_fd_pr__nfet_01v8 m.xout_fast.xm9.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5a.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5b.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5c.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5d.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5e.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5f.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5g.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5h.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5i.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5j.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5k.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5l.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5m.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5n.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5o.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5p.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5q.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5r.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5s.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5t.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5u.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5v.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5w.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5x.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5y.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5z.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5aa.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ab.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ac.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ad.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ae.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5af.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ag.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ah.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ai.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5aj.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5ak.msky130_fd_pr__nfet_01v8 m.xout_fast.xm5al.msky130_fd_pr__nfet_01v8 m.xout_fast.xm3a.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3b.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3c.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3d.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3e.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3f.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3g.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3h.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3i.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3j.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3k.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3l.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3m.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3n.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3o.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3p.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3q.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3r.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3s.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3t.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3u.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3v.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3w.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3x.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3y.msky130_fd_pr__pfet_01v8 m.xout_fast.xm3z.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4a.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4b.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4c.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4d.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4e.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4f.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4g.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4h.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4i.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4j.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4k.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4l.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4m.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4n.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4o.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4p.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4q.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4r.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4s.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4t.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4u.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4v.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4w.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4x.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4y.msky130_fd_pr__pfet_01v8 m.xout_fast.xm4z.msky130_fd_pr__pfet_01v8 )
let headroom_out_fast_in105_mv = 1e4
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_out_fast_in105_mv
    let headroom_out_fast_in105_mv = margin*1e3
    set least = $device
  end
end
print headroom_out_fast_in105_mv
echo least at 1.05 V: $least
alter Vin dc={vcm}

* loop gain by double injection at each follower's output
foreach dut $duts
  alter @vprobe_$dut$kac = 1
  ac dec 40 1k 20g
  let tv = -v(out_$dut)/v(inn_$dut)
  set voltage_run = $curplot
  alter @vprobe_$dut$kac = 0
  alter @iprobe_$dut$kac = 1
  ac dec 40 1k 20g
  alter @iprobe_$dut$kac = 0
  let ti = (1 + i(vprobe_$dut))/(-i(vprobe_$dut))
  let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  let loopmag = abs(loop)
  let loopph = cph(loop)*180/pi
  let ugf_hz = -1
  let phase_ugf = -180
  meas ac ugf_hz when loopmag=1 fall=1
  meas ac phase_ugf find loopph when loopmag=1 fall=1
  let loop_gain_dc_$dut = loopmag[0]
  let ugf_{$dut}_mhz = ugf_hz/1e6
  let pm_{$dut}_deg = 180 + phase_ugf
  print loop_gain_dc_$dut ugf_{$dut}_mhz pm_{$dut}_deg
end

* closed-loop phase at 40 MHz, bandwidth and peaking
alter @vin[acmag] = 1
ac dec 40 1meg 20g
foreach dut $duts
  let phase = cph(v(out_$dut))*180/pi
  let bw_hz = -1
  meas ac phase_40m find phase at=40e6
  meas ac peak_db max vdb(out_$dut)
  meas ac bw_hz when vdb(out_$dut)=-3 fall=1
  let phase_40m_{$dut}_deg = phase_40m
  let bw_{$dut}_mhz = bw_hz/1e6
  let peaking_{$dut}_db = peak_db
  print phase_40m_{$dut}_deg bw_{$dut}_mhz peaking_{$dut}_db
end

* input-referred noise at 10 MHz
alter @vin[acmag] = 0
foreach dut $duts
  noise v(out_$dut) vin lin 1 10meg 10meg
  let noise_10m_{$dut}_nv = inoise_spectrum*1e9
  print noise_10m_{$dut}_nv
  setplot previous
end
.endc
.end
