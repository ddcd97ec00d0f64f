* transconductor block testbench: today's OTAs against ota_lin and ota_lin2 on one fixture
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ota.spice
.include cells/ota_lin.spice
.include cells/ota2.spice
.include cells/ota_lin2.spice

.param vdd=1.8 bias=26.5u

* KLU gives wrong noise, so the sparse solver is asked for by name
.options sparse

Vref ref 0 0.9
* reads the bench temperature for kT
Rtemp ref temp 1k
Vtemp temp ref 0

* differential drive around a common mode; z is held at 0.9 V by a source that reads the output current
Vcm cm 0 0.9
Vdiff diff 0 dc 0 ac 1
Ep inp cm diff 0 0.5
En inn cm diff 0 -0.5
Vdd_ota vdd_ota 0 {vdd}
Ib_ota 0 ib_ota {bias}
Vz_ota z_ota 0 dc 0.9 ac 0
Hsense_ota sense_ota 0 Vz_ota 1
Xota vdd_ota 0 inp inn z_ota ib_ota ota
Vdd_ota_lin vdd_ota_lin 0 {vdd}
Ib_ota_lin 0 ib_ota_lin {bias}
Vz_ota_lin z_ota_lin 0 dc 0.9 ac 0
Hsense_ota_lin sense_ota_lin 0 Vz_ota_lin 1
Xota_lin vdd_ota_lin 0 inp inn z_ota_lin ib_ota_lin vdd_ota_lin ota_lin
Vdd_ota2 vdd_ota2 0 {vdd}
Ib_ota2 0 ib_ota2 {bias}
Vz_ota2 z_ota2 0 dc 0.9 ac 0
Hsense_ota2 sense_ota2 0 Vz_ota2 1
Xota2 vdd_ota2 0 inp inn z_ota2 ib_ota2 ota2
Vdd_ota_lin2 vdd_ota_lin2 0 {vdd}
Ib_ota_lin2 0 ib_ota_lin2 {bias}
Vz_ota_lin2 z_ota_lin2 0 dc 0.9 ac 0
Hsense_ota_lin2 sense_ota_lin2 0 Vz_ota_lin2 1
Xota_lin2 vdd_ota_lin2 0 inp inn z_ota_lin2 ib_ota_lin2 vdd_ota_lin2 ota_lin2

* 200 mVpp at 4 MHz, as a section at f0/10 drives its OTAs. OTA1's inputs are in and out, out lagging in
* by 10.6 degrees (Q 0.541), and its z follows out. OTA2 takes W1 against vcm, and its z follows W1.
Vdd_tone vdd_tone 0 {vdd}
Vtin tin 0 dc 0.9 sin(0.9 0.1 4meg 0 0 0)
Vtout tout 0 dc 0.9 sin(0.9 0.0993 4meg 0 0 -10.57)
Ibt_ota 0 ibt_ota {bias}
Vtz_ota tz_ota 0 dc 0.9 sin(0.9 0.0993 4meg 0 0 -10.57)
Xtota vdd_tone 0 tin tout tz_ota ibt_ota ota
Ibt_ota_lin 0 ibt_ota_lin {bias}
Vtz_ota_lin tz_ota_lin 0 dc 0.9 sin(0.9 0.0993 4meg 0 0 -10.57)
Xtota_lin vdd_tone 0 tin tout tz_ota_lin ibt_ota_lin vdd_tone ota_lin
Ibt_ota2 0 ibt_ota2 {bias}
Vtz_ota2 tz_ota2 0 dc 0.9 sin(0.9 0.1 4meg 0 0 0)
Xtota2 vdd_tone 0 tin ref tz_ota2 ibt_ota2 ota2
Ibt_ota_lin2 0 ibt_ota_lin2 {bias}
Vtz_ota_lin2 tz_ota_lin2 0 dc 0.9 sin(0.9 0.1 4meg 0 0 0)
Xtota_lin2 vdd_tone 0 tin ref tz_ota_lin2 ibt_ota_lin2 vdd_tone ota_lin2

.control
set num_threads=1
set kvds = "[vds]"
set kvdsat = "[vdsat]"
set kid = "[id]"

* supply current
op
let tempk = @rtemp[temp] + 273.15
set tempk = "$&tempk"
let idd_ota_ua = -i(Vdd_ota)*1e6
let idd_ota_lin_ua = -i(Vdd_ota_lin)*1e6
let idd_ota2_ua = -i(Vdd_ota2)*1e6
let idd_ota_lin2_ua = -i(Vdd_ota_lin2)*1e6
print idd_ota_ua idd_ota_lin_ua idd_ota2_ua idd_ota_lin2_ua

* transconductance and the phase lag of Gm at 40 MHz, z at AC ground
ac lin 1 1k 1k
let gm_ota_ms = real(i(Vz_ota))*1e3
set gm_ota = "$&gm_ota_ms"
let gm_ota_lin_ms = real(i(Vz_ota_lin))*1e3
set gm_ota_lin = "$&gm_ota_lin_ms"
let gm_ota2_ms = real(i(Vz_ota2))*1e3
set gm_ota2 = "$&gm_ota2_ms"
let gm_ota_lin2_ms = real(i(Vz_ota_lin2))*1e3
set gm_ota_lin2 = "$&gm_ota_lin2_ms"
print gm_ota_ms gm_ota_lin_ms gm_ota2_ms gm_ota_lin2_ms
ac lin 1 40e6 40e6
let phase40_ota_deg = 180/pi*cph(i(Vz_ota))
let phase40_ota_lin_deg = 180/pi*cph(i(Vz_ota_lin))
let phase40_ota2_deg = 180/pi*cph(i(Vz_ota2))
let phase40_ota_lin2_deg = 180/pi*cph(i(Vz_ota_lin2))
print phase40_ota_deg phase40_ota_lin_deg phase40_ota2_deg phase40_ota_lin2_deg

* Gm against the input common mode
foreach level 0.75 1.05
  alter Vcm dc=$level
  ac lin 1 1k 1k
  let gm_ota_cm = real(i(Vz_ota))*1e3
  let gm_ota_cm_pct = 100*(gm_ota_cm/$gm_ota - 1)
  let gm_ota_lin_cm = real(i(Vz_ota_lin))*1e3
  let gm_ota_lin_cm_pct = 100*(gm_ota_lin_cm/$gm_ota_lin - 1)
  let gm_ota2_cm = real(i(Vz_ota2))*1e3
  let gm_ota2_cm_pct = 100*(gm_ota2_cm/$gm_ota2 - 1)
  let gm_ota_lin2_cm = real(i(Vz_ota_lin2))*1e3
  let gm_ota_lin2_cm_pct = 100*(gm_ota_lin2_cm/$gm_ota_lin2 - 1)
  echo common mode $level V, change of Gm from 0.9 V in percent
  print gm_ota_cm_pct gm_ota_lin_cm_pct gm_ota2_cm_pct gm_ota_lin2_cm_pct
end
alter Vcm dc=0.9

* output noise current over 4kT Gm, 1 to 100 MHz: the mean and spot values at 1, 10 and 100 MHz
noise v(sense_ota) Vdiff lin 100 1e6 100e6
setplot previous
let factor = onoise_spectrum^2/(4*1.380649e-23*$tempk*$gm_ota*1e-3)
let noise_factor_ota = mean(factor)
let noise_factor_ota_1m = factor[0]
let noise_factor_ota_10m = factor[9]
let noise_factor_ota_100m = factor[99]
print noise_factor_ota noise_factor_ota_1m noise_factor_ota_10m noise_factor_ota_100m
set nf_ota = "$&noise_factor_ota"
setplot previous
noise v(sense_ota_lin) Vdiff lin 100 1e6 100e6
setplot previous
let factor = onoise_spectrum^2/(4*1.380649e-23*$tempk*$gm_ota_lin*1e-3)
let noise_factor_ota_lin = mean(factor)
let noise_factor_ota_lin_1m = factor[0]
let noise_factor_ota_lin_10m = factor[9]
let noise_factor_ota_lin_100m = factor[99]
print noise_factor_ota_lin noise_factor_ota_lin_1m noise_factor_ota_lin_10m noise_factor_ota_lin_100m
set nf_ota_lin = "$&noise_factor_ota_lin"
setplot previous
noise v(sense_ota2) Vdiff lin 100 1e6 100e6
setplot previous
let factor = onoise_spectrum^2/(4*1.380649e-23*$tempk*$gm_ota2*1e-3)
let noise_factor_ota2 = mean(factor)
let noise_factor_ota2_1m = factor[0]
let noise_factor_ota2_10m = factor[9]
let noise_factor_ota2_100m = factor[99]
print noise_factor_ota2 noise_factor_ota2_1m noise_factor_ota2_10m noise_factor_ota2_100m
set nf_ota2 = "$&noise_factor_ota2"
setplot previous
noise v(sense_ota_lin2) Vdiff lin 100 1e6 100e6
setplot previous
let factor = onoise_spectrum^2/(4*1.380649e-23*$tempk*$gm_ota_lin2*1e-3)
let noise_factor_ota_lin2 = mean(factor)
let noise_factor_ota_lin2_1m = factor[0]
let noise_factor_ota_lin2_10m = factor[9]
let noise_factor_ota_lin2_100m = factor[99]
print noise_factor_ota_lin2 noise_factor_ota_lin2_1m noise_factor_ota_lin2_10m noise_factor_ota_lin2_100m
set nf_ota_lin2 = "$&noise_factor_ota_lin2"
setplot previous

* each new transconductor's noise factor over that of the biquad's OTA in the same place (aim: 0.5 or less)
let noise_ratio = $nf_ota_lin/$nf_ota
print noise_ratio
let noise_ratio = $nf_ota_lin2/$nf_ota2
print noise_ratio

* least headroom (Vds - Vdsat) of every conducting fet, inputs and z both at 0.75 V, then both at 1.05 V
alter Vcm dc=0.75
alter Vz_ota dc=0.75
alter Vz_ota_lin dc=0.75
alter Vz_ota2 dc=0.75
alter Vz_ota_lin2 dc=0.75
op
let headroom_ota_in075_mv = 1e4
set devices = ( m.xota.xmb.msky130_fd_pr__nfet_01v8 m.xota.xmt1a.msky130_fd_pr__nfet_01v8 m.xota.xmt1b.msky130_fd_pr__nfet_01v8 m.xota.xmt1c.msky130_fd_pr__nfet_01v8 m.xota.xmt1d.msky130_fd_pr__nfet_01v8 m.xota.xmt2a.msky130_fd_pr__nfet_01v8 m.xota.xmt2b.msky130_fd_pr__nfet_01v8 m.xota.xmt2c.msky130_fd_pr__nfet_01v8 m.xota.xmt2d.msky130_fd_pr__nfet_01v8 m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota.xmnp.msky130_fd_pr__nfet_01v8 m.xota.xmpb.msky130_fd_pr__pfet_01v8 m.xota.xms1a.msky130_fd_pr__pfet_01v8 m.xota.xms1b.msky130_fd_pr__pfet_01v8 m.xota.xms1c.msky130_fd_pr__pfet_01v8 m.xota.xms1d.msky130_fd_pr__pfet_01v8 m.xota.xms1e.msky130_fd_pr__pfet_01v8 m.xota.xms1f.msky130_fd_pr__pfet_01v8 m.xota.xms1g.msky130_fd_pr__pfet_01v8 m.xota.xms2a.msky130_fd_pr__pfet_01v8 m.xota.xms2b.msky130_fd_pr__pfet_01v8 m.xota.xms2c.msky130_fd_pr__pfet_01v8 m.xota.xms2d.msky130_fd_pr__pfet_01v8 m.xota.xms2e.msky130_fd_pr__pfet_01v8 m.xota.xms2f.msky130_fd_pr__pfet_01v8 m.xota.xms2g.msky130_fd_pr__pfet_01v8 m.xota.xmnc.msky130_fd_pr__nfet_01v8 m.xota.xmpc.msky130_fd_pr__pfet_01v8 m.xota.xmf1.msky130_fd_pr__pfet_01v8 m.xota.xmf2.msky130_fd_pr__pfet_01v8 m.xota.xmm1.msky130_fd_pr__nfet_01v8 m.xota.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_in075_mv
    let headroom_ota_in075_mv = margin*1e3
    set least_ota = $device
  end
end
echo least at 0.75 V: $least_ota
let headroom_ota_lin_in075_mv = 1e4
set devices = ( m.xota_lin.xmb.msky130_fd_pr__nfet_01v8 m.xota_lin.xmta.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtb.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtc.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtd.msky130_fd_pr__nfet_01v8 m.xota_lin.xmte.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtr.msky130_fd_pr__nfet_01v8 m.xota_lin.xmr1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmr2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmsr.msky130_fd_pr__pfet_01v8 m.xota_lin.xmfr.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmnfa.msky130_fd_pr__nfet_01v8 m.xota_lin.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmnp.msky130_fd_pr__nfet_01v8 m.xota_lin.xmpb.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1a.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1b.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1c.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1d.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2a.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2b.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2c.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2d.msky130_fd_pr__pfet_01v8 m.xota_lin.xmnc.msky130_fd_pr__nfet_01v8 m.xota_lin.xmpc.msky130_fd_pr__pfet_01v8 m.xota_lin.xmf1.msky130_fd_pr__pfet_01v8 m.xota_lin.xmf2.msky130_fd_pr__pfet_01v8 m.xota_lin.xmm1.msky130_fd_pr__nfet_01v8 m.xota_lin.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_lin_in075_mv
    let headroom_ota_lin_in075_mv = margin*1e3
    set least_ota_lin = $device
  end
end
echo least at 0.75 V: $least_ota_lin
let headroom_ota2_in075_mv = 1e4
set devices = ( m.xota2.xmb.msky130_fd_pr__nfet_01v8 m.xota2.xmt1a.msky130_fd_pr__nfet_01v8 m.xota2.xmt1b.msky130_fd_pr__nfet_01v8 m.xota2.xmt1c.msky130_fd_pr__nfet_01v8 m.xota2.xmt1d.msky130_fd_pr__nfet_01v8 m.xota2.xmt1e.msky130_fd_pr__nfet_01v8 m.xota2.xmt1f.msky130_fd_pr__nfet_01v8 m.xota2.xmt2a.msky130_fd_pr__nfet_01v8 m.xota2.xmt2b.msky130_fd_pr__nfet_01v8 m.xota2.xmt2c.msky130_fd_pr__nfet_01v8 m.xota2.xmt2d.msky130_fd_pr__nfet_01v8 m.xota2.xmt2e.msky130_fd_pr__nfet_01v8 m.xota2.xmt2f.msky130_fd_pr__nfet_01v8 m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota2.xmnp.msky130_fd_pr__nfet_01v8 m.xota2.xmpb.msky130_fd_pr__pfet_01v8 m.xota2.xms1a.msky130_fd_pr__pfet_01v8 m.xota2.xms1b.msky130_fd_pr__pfet_01v8 m.xota2.xms1c.msky130_fd_pr__pfet_01v8 m.xota2.xms1d.msky130_fd_pr__pfet_01v8 m.xota2.xms1e.msky130_fd_pr__pfet_01v8 m.xota2.xms1f.msky130_fd_pr__pfet_01v8 m.xota2.xms1g.msky130_fd_pr__pfet_01v8 m.xota2.xms1h.msky130_fd_pr__pfet_01v8 m.xota2.xms1i.msky130_fd_pr__pfet_01v8 m.xota2.xms1j.msky130_fd_pr__pfet_01v8 m.xota2.xms1k.msky130_fd_pr__pfet_01v8 m.xota2.xms2a.msky130_fd_pr__pfet_01v8 m.xota2.xms2b.msky130_fd_pr__pfet_01v8 m.xota2.xms2c.msky130_fd_pr__pfet_01v8 m.xota2.xms2d.msky130_fd_pr__pfet_01v8 m.xota2.xms2e.msky130_fd_pr__pfet_01v8 m.xota2.xms2f.msky130_fd_pr__pfet_01v8 m.xota2.xms2g.msky130_fd_pr__pfet_01v8 m.xota2.xms2h.msky130_fd_pr__pfet_01v8 m.xota2.xms2i.msky130_fd_pr__pfet_01v8 m.xota2.xms2j.msky130_fd_pr__pfet_01v8 m.xota2.xms2k.msky130_fd_pr__pfet_01v8 m.xota2.xmnc.msky130_fd_pr__nfet_01v8 m.xota2.xmpc.msky130_fd_pr__pfet_01v8 m.xota2.xmf1.msky130_fd_pr__pfet_01v8 m.xota2.xmf2.msky130_fd_pr__pfet_01v8 m.xota2.xmm1.msky130_fd_pr__nfet_01v8 m.xota2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota2_in075_mv
    let headroom_ota2_in075_mv = margin*1e3
    set least_ota2 = $device
  end
end
echo least at 0.75 V: $least_ota2
let headroom_ota_lin2_in075_mv = 1e4
set devices = ( m.xota_lin2.xmb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmta.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtd.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmte.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtf.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtg.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmth.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmti.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtj.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtk.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtl.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtr.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmr1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmr2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmsr.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmfr.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnfa.msky130_fd_pr__nfet_01v8 m.xota_lin2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnp.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpb.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmnc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpc.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf1.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf2.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmm1.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_lin2_in075_mv
    let headroom_ota_lin2_in075_mv = margin*1e3
    set least_ota_lin2 = $device
  end
end
echo least at 0.75 V: $least_ota_lin2
print headroom_ota_in075_mv headroom_ota_lin_in075_mv headroom_ota2_in075_mv headroom_ota_lin2_in075_mv
alter Vcm dc=1.05
alter Vz_ota dc=1.05
alter Vz_ota_lin dc=1.05
alter Vz_ota2 dc=1.05
alter Vz_ota_lin2 dc=1.05
op
let headroom_ota_in105_mv = 1e4
set devices = ( m.xota.xmb.msky130_fd_pr__nfet_01v8 m.xota.xmt1a.msky130_fd_pr__nfet_01v8 m.xota.xmt1b.msky130_fd_pr__nfet_01v8 m.xota.xmt1c.msky130_fd_pr__nfet_01v8 m.xota.xmt1d.msky130_fd_pr__nfet_01v8 m.xota.xmt2a.msky130_fd_pr__nfet_01v8 m.xota.xmt2b.msky130_fd_pr__nfet_01v8 m.xota.xmt2c.msky130_fd_pr__nfet_01v8 m.xota.xmt2d.msky130_fd_pr__nfet_01v8 m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota.xmnp.msky130_fd_pr__nfet_01v8 m.xota.xmpb.msky130_fd_pr__pfet_01v8 m.xota.xms1a.msky130_fd_pr__pfet_01v8 m.xota.xms1b.msky130_fd_pr__pfet_01v8 m.xota.xms1c.msky130_fd_pr__pfet_01v8 m.xota.xms1d.msky130_fd_pr__pfet_01v8 m.xota.xms1e.msky130_fd_pr__pfet_01v8 m.xota.xms1f.msky130_fd_pr__pfet_01v8 m.xota.xms1g.msky130_fd_pr__pfet_01v8 m.xota.xms2a.msky130_fd_pr__pfet_01v8 m.xota.xms2b.msky130_fd_pr__pfet_01v8 m.xota.xms2c.msky130_fd_pr__pfet_01v8 m.xota.xms2d.msky130_fd_pr__pfet_01v8 m.xota.xms2e.msky130_fd_pr__pfet_01v8 m.xota.xms2f.msky130_fd_pr__pfet_01v8 m.xota.xms2g.msky130_fd_pr__pfet_01v8 m.xota.xmnc.msky130_fd_pr__nfet_01v8 m.xota.xmpc.msky130_fd_pr__pfet_01v8 m.xota.xmf1.msky130_fd_pr__pfet_01v8 m.xota.xmf2.msky130_fd_pr__pfet_01v8 m.xota.xmm1.msky130_fd_pr__nfet_01v8 m.xota.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_in105_mv
    let headroom_ota_in105_mv = margin*1e3
    set least_ota = $device
  end
end
echo least at 1.05 V: $least_ota
let headroom_ota_lin_in105_mv = 1e4
set devices = ( m.xota_lin.xmb.msky130_fd_pr__nfet_01v8 m.xota_lin.xmta.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtb.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtc.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtd.msky130_fd_pr__nfet_01v8 m.xota_lin.xmte.msky130_fd_pr__nfet_01v8 m.xota_lin.xmtr.msky130_fd_pr__nfet_01v8 m.xota_lin.xmr1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmr2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmsr.msky130_fd_pr__pfet_01v8 m.xota_lin.xmfr.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmnfa.msky130_fd_pr__nfet_01v8 m.xota_lin.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin.xmnp.msky130_fd_pr__nfet_01v8 m.xota_lin.xmpb.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1a.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1b.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1c.msky130_fd_pr__pfet_01v8 m.xota_lin.xms1d.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2a.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2b.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2c.msky130_fd_pr__pfet_01v8 m.xota_lin.xms2d.msky130_fd_pr__pfet_01v8 m.xota_lin.xmnc.msky130_fd_pr__nfet_01v8 m.xota_lin.xmpc.msky130_fd_pr__pfet_01v8 m.xota_lin.xmf1.msky130_fd_pr__pfet_01v8 m.xota_lin.xmf2.msky130_fd_pr__pfet_01v8 m.xota_lin.xmm1.msky130_fd_pr__nfet_01v8 m.xota_lin.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_lin_in105_mv
    let headroom_ota_lin_in105_mv = margin*1e3
    set least_ota_lin = $device
  end
end
echo least at 1.05 V: $least_ota_lin
let headroom_ota2_in105_mv = 1e4
set devices = ( m.xota2.xmb.msky130_fd_pr__nfet_01v8 m.xota2.xmt1a.msky130_fd_pr__nfet_01v8 m.xota2.xmt1b.msky130_fd_pr__nfet_01v8 m.xota2.xmt1c.msky130_fd_pr__nfet_01v8 m.xota2.xmt1d.msky130_fd_pr__nfet_01v8 m.xota2.xmt1e.msky130_fd_pr__nfet_01v8 m.xota2.xmt1f.msky130_fd_pr__nfet_01v8 m.xota2.xmt2a.msky130_fd_pr__nfet_01v8 m.xota2.xmt2b.msky130_fd_pr__nfet_01v8 m.xota2.xmt2c.msky130_fd_pr__nfet_01v8 m.xota2.xmt2d.msky130_fd_pr__nfet_01v8 m.xota2.xmt2e.msky130_fd_pr__nfet_01v8 m.xota2.xmt2f.msky130_fd_pr__nfet_01v8 m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota2.xmnp.msky130_fd_pr__nfet_01v8 m.xota2.xmpb.msky130_fd_pr__pfet_01v8 m.xota2.xms1a.msky130_fd_pr__pfet_01v8 m.xota2.xms1b.msky130_fd_pr__pfet_01v8 m.xota2.xms1c.msky130_fd_pr__pfet_01v8 m.xota2.xms1d.msky130_fd_pr__pfet_01v8 m.xota2.xms1e.msky130_fd_pr__pfet_01v8 m.xota2.xms1f.msky130_fd_pr__pfet_01v8 m.xota2.xms1g.msky130_fd_pr__pfet_01v8 m.xota2.xms1h.msky130_fd_pr__pfet_01v8 m.xota2.xms1i.msky130_fd_pr__pfet_01v8 m.xota2.xms1j.msky130_fd_pr__pfet_01v8 m.xota2.xms1k.msky130_fd_pr__pfet_01v8 m.xota2.xms2a.msky130_fd_pr__pfet_01v8 m.xota2.xms2b.msky130_fd_pr__pfet_01v8 m.xota2.xms2c.msky130_fd_pr__pfet_01v8 m.xota2.xms2d.msky130_fd_pr__pfet_01v8 m.xota2.xms2e.msky130_fd_pr__pfet_01v8 m.xota2.xms2f.msky130_fd_pr__pfet_01v8 m.xota2.xms2g.msky130_fd_pr__pfet_01v8 m.xota2.xms2h.msky130_fd_pr__pfet_01v8 m.xota2.xms2i.msky130_fd_pr__pfet_01v8 m.xota2.xms2j.msky130_fd_pr__pfet_01v8 m.xota2.xms2k.msky130_fd_pr__pfet_01v8 m.xota2.xmnc.msky130_fd_pr__nfet_01v8 m.xota2.xmpc.msky130_fd_pr__pfet_01v8 m.xota2.xmf1.msky130_fd_pr__pfet_01v8 m.xota2.xmf2.msky130_fd_pr__pfet_01v8 m.xota2.xmm1.msky130_fd_pr__nfet_01v8 m.xota2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota2_in105_mv
    let headroom_ota2_in105_mv = margin*1e3
    set least_ota2 = $device
  end
end
echo least at 1.05 V: $least_ota2
let headroom_ota_lin2_in105_mv = 1e4
set devices = ( m.xota_lin2.xmb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmta.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtd.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmte.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtf.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtg.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmth.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmti.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtj.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtk.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtl.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtr.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmr1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmr2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmsr.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmfr.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnfa.msky130_fd_pr__nfet_01v8 m.xota_lin2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnp.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpb.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmnc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpc.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf1.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf2.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmm1.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_lin2_in105_mv
    let headroom_ota_lin2_in105_mv = margin*1e3
    set least_ota_lin2 = $device
  end
end
echo least at 1.05 V: $least_ota_lin2
print headroom_ota_in105_mv headroom_ota_lin_in105_mv headroom_ota2_in105_mv headroom_ota_lin2_in105_mv

* OTA2 position at its peaks: W1 at 0.75 and at 1.05 V against vcm at 0.9 V, z with W1
alter Vcm dc=0.825
alter Vdiff dc=-0.15
alter Vz_ota2 dc=0.75
alter Vz_ota_lin2 dc=0.75
op
let headroom_ota2_peak075_mv = 1e4
set devices = ( m.xota2.xmb.msky130_fd_pr__nfet_01v8 m.xota2.xmt1a.msky130_fd_pr__nfet_01v8 m.xota2.xmt1b.msky130_fd_pr__nfet_01v8 m.xota2.xmt1c.msky130_fd_pr__nfet_01v8 m.xota2.xmt1d.msky130_fd_pr__nfet_01v8 m.xota2.xmt1e.msky130_fd_pr__nfet_01v8 m.xota2.xmt1f.msky130_fd_pr__nfet_01v8 m.xota2.xmt2a.msky130_fd_pr__nfet_01v8 m.xota2.xmt2b.msky130_fd_pr__nfet_01v8 m.xota2.xmt2c.msky130_fd_pr__nfet_01v8 m.xota2.xmt2d.msky130_fd_pr__nfet_01v8 m.xota2.xmt2e.msky130_fd_pr__nfet_01v8 m.xota2.xmt2f.msky130_fd_pr__nfet_01v8 m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota2.xmnp.msky130_fd_pr__nfet_01v8 m.xota2.xmpb.msky130_fd_pr__pfet_01v8 m.xota2.xms1a.msky130_fd_pr__pfet_01v8 m.xota2.xms1b.msky130_fd_pr__pfet_01v8 m.xota2.xms1c.msky130_fd_pr__pfet_01v8 m.xota2.xms1d.msky130_fd_pr__pfet_01v8 m.xota2.xms1e.msky130_fd_pr__pfet_01v8 m.xota2.xms1f.msky130_fd_pr__pfet_01v8 m.xota2.xms1g.msky130_fd_pr__pfet_01v8 m.xota2.xms1h.msky130_fd_pr__pfet_01v8 m.xota2.xms1i.msky130_fd_pr__pfet_01v8 m.xota2.xms1j.msky130_fd_pr__pfet_01v8 m.xota2.xms1k.msky130_fd_pr__pfet_01v8 m.xota2.xms2a.msky130_fd_pr__pfet_01v8 m.xota2.xms2b.msky130_fd_pr__pfet_01v8 m.xota2.xms2c.msky130_fd_pr__pfet_01v8 m.xota2.xms2d.msky130_fd_pr__pfet_01v8 m.xota2.xms2e.msky130_fd_pr__pfet_01v8 m.xota2.xms2f.msky130_fd_pr__pfet_01v8 m.xota2.xms2g.msky130_fd_pr__pfet_01v8 m.xota2.xms2h.msky130_fd_pr__pfet_01v8 m.xota2.xms2i.msky130_fd_pr__pfet_01v8 m.xota2.xms2j.msky130_fd_pr__pfet_01v8 m.xota2.xms2k.msky130_fd_pr__pfet_01v8 m.xota2.xmnc.msky130_fd_pr__nfet_01v8 m.xota2.xmpc.msky130_fd_pr__pfet_01v8 m.xota2.xmf1.msky130_fd_pr__pfet_01v8 m.xota2.xmf2.msky130_fd_pr__pfet_01v8 m.xota2.xmm1.msky130_fd_pr__nfet_01v8 m.xota2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota2_peak075_mv
    let headroom_ota2_peak075_mv = margin*1e3
    set least_ota2 = $device
  end
end
echo least at W1 0.75 V: $least_ota2
let headroom_ota_lin2_peak075_mv = 1e4
set devices = ( m.xota_lin2.xmb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmta.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtd.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmte.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtf.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtg.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmth.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmti.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtj.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtk.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtl.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtr.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmr1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmr2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmsr.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmfr.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnfa.msky130_fd_pr__nfet_01v8 m.xota_lin2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnp.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpb.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmnc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpc.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf1.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf2.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmm1.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_lin2_peak075_mv
    let headroom_ota_lin2_peak075_mv = margin*1e3
    set least_ota_lin2 = $device
  end
end
echo least at W1 0.75 V: $least_ota_lin2
print headroom_ota2_peak075_mv headroom_ota_lin2_peak075_mv
alter Vcm dc=0.975
alter Vdiff dc=0.15
alter Vz_ota2 dc=1.05
alter Vz_ota_lin2 dc=1.05
op
let headroom_ota2_peak105_mv = 1e4
set devices = ( m.xota2.xmb.msky130_fd_pr__nfet_01v8 m.xota2.xmt1a.msky130_fd_pr__nfet_01v8 m.xota2.xmt1b.msky130_fd_pr__nfet_01v8 m.xota2.xmt1c.msky130_fd_pr__nfet_01v8 m.xota2.xmt1d.msky130_fd_pr__nfet_01v8 m.xota2.xmt1e.msky130_fd_pr__nfet_01v8 m.xota2.xmt1f.msky130_fd_pr__nfet_01v8 m.xota2.xmt2a.msky130_fd_pr__nfet_01v8 m.xota2.xmt2b.msky130_fd_pr__nfet_01v8 m.xota2.xmt2c.msky130_fd_pr__nfet_01v8 m.xota2.xmt2d.msky130_fd_pr__nfet_01v8 m.xota2.xmt2e.msky130_fd_pr__nfet_01v8 m.xota2.xmt2f.msky130_fd_pr__nfet_01v8 m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota2.xmnp.msky130_fd_pr__nfet_01v8 m.xota2.xmpb.msky130_fd_pr__pfet_01v8 m.xota2.xms1a.msky130_fd_pr__pfet_01v8 m.xota2.xms1b.msky130_fd_pr__pfet_01v8 m.xota2.xms1c.msky130_fd_pr__pfet_01v8 m.xota2.xms1d.msky130_fd_pr__pfet_01v8 m.xota2.xms1e.msky130_fd_pr__pfet_01v8 m.xota2.xms1f.msky130_fd_pr__pfet_01v8 m.xota2.xms1g.msky130_fd_pr__pfet_01v8 m.xota2.xms1h.msky130_fd_pr__pfet_01v8 m.xota2.xms1i.msky130_fd_pr__pfet_01v8 m.xota2.xms1j.msky130_fd_pr__pfet_01v8 m.xota2.xms1k.msky130_fd_pr__pfet_01v8 m.xota2.xms2a.msky130_fd_pr__pfet_01v8 m.xota2.xms2b.msky130_fd_pr__pfet_01v8 m.xota2.xms2c.msky130_fd_pr__pfet_01v8 m.xota2.xms2d.msky130_fd_pr__pfet_01v8 m.xota2.xms2e.msky130_fd_pr__pfet_01v8 m.xota2.xms2f.msky130_fd_pr__pfet_01v8 m.xota2.xms2g.msky130_fd_pr__pfet_01v8 m.xota2.xms2h.msky130_fd_pr__pfet_01v8 m.xota2.xms2i.msky130_fd_pr__pfet_01v8 m.xota2.xms2j.msky130_fd_pr__pfet_01v8 m.xota2.xms2k.msky130_fd_pr__pfet_01v8 m.xota2.xmnc.msky130_fd_pr__nfet_01v8 m.xota2.xmpc.msky130_fd_pr__pfet_01v8 m.xota2.xmf1.msky130_fd_pr__pfet_01v8 m.xota2.xmf2.msky130_fd_pr__pfet_01v8 m.xota2.xmm1.msky130_fd_pr__nfet_01v8 m.xota2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota2_peak105_mv
    let headroom_ota2_peak105_mv = margin*1e3
    set least_ota2 = $device
  end
end
echo least at W1 1.05 V: $least_ota2
let headroom_ota_lin2_peak105_mv = 1e4
set devices = ( m.xota_lin2.xmb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmta.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtb.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtd.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmte.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtf.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtg.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmth.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmti.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtj.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtk.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtl.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmtr.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmr1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmr2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmsr.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmfr.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnfa.msky130_fd_pr__nfet_01v8 m.xota_lin2.xm1.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xm2.msky130_fd_pr__nfet_01v8_lvt m.xota_lin2.xmnp.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpb.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms1i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2a.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2b.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2c.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2d.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2e.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2f.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2g.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2h.msky130_fd_pr__pfet_01v8 m.xota_lin2.xms2i.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmnc.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmpc.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf1.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmf2.msky130_fd_pr__pfet_01v8 m.xota_lin2.xmm1.msky130_fd_pr__nfet_01v8 m.xota_lin2.xmm2.msky130_fd_pr__nfet_01v8 )
foreach device $devices
  let margin = abs(@$device$kvds) - abs(@$device$kvdsat)
  if abs(@$device$kid) > 1e-7 and margin*1e3 < headroom_ota_lin2_peak105_mv
    let headroom_ota_lin2_peak105_mv = margin*1e3
    set least_ota_lin2 = $device
  end
end
echo least at W1 1.05 V: $least_ota_lin2
print headroom_ota2_peak105_mv headroom_ota_lin2_peak105_mv
alter Vcm dc=0.9
alter Vdiff dc=0

* tone: harmonics of the output current over the last four periods
tran 0.25n 2u 0 0.25n
linearize i(Vtz_ota) i(Vtz_ota_lin) i(Vtz_ota2) i(Vtz_ota_lin2)
let w = 2*pi*4e6
let window = time ge 1e-6
let share = mean(window)
let y = i(Vtz_ota)*window
let h1 = sqrt((2*mean(y*sin(w*time))/share)^2 + (2*mean(y*cos(w*time))/share)^2)
let h2 = sqrt((2*mean(y*sin(2*w*time))/share)^2 + (2*mean(y*cos(2*w*time))/share)^2)
let h3 = sqrt((2*mean(y*sin(3*w*time))/share)^2 + (2*mean(y*cos(3*w*time))/share)^2)
let fundamental_ota_ua = h1*1e6
let hd2_ota_ua = h2*1e6
let hd3_ota_ua = h3*1e6
let hd2_ota_dbc = 20*log10(h2/h1)
let hd3_ota_dbc = 20*log10(h3/h1)
print fundamental_ota_ua hd2_ota_ua hd3_ota_ua hd2_ota_dbc hd3_ota_dbc
let y = i(Vtz_ota_lin)*window
let h1 = sqrt((2*mean(y*sin(w*time))/share)^2 + (2*mean(y*cos(w*time))/share)^2)
let h2 = sqrt((2*mean(y*sin(2*w*time))/share)^2 + (2*mean(y*cos(2*w*time))/share)^2)
let h3 = sqrt((2*mean(y*sin(3*w*time))/share)^2 + (2*mean(y*cos(3*w*time))/share)^2)
let fundamental_ota_lin_ua = h1*1e6
let hd2_ota_lin_ua = h2*1e6
let hd3_ota_lin_ua = h3*1e6
let hd2_ota_lin_dbc = 20*log10(h2/h1)
let hd3_ota_lin_dbc = 20*log10(h3/h1)
print fundamental_ota_lin_ua hd2_ota_lin_ua hd3_ota_lin_ua hd2_ota_lin_dbc hd3_ota_lin_dbc
let y = i(Vtz_ota2)*window
let h1 = sqrt((2*mean(y*sin(w*time))/share)^2 + (2*mean(y*cos(w*time))/share)^2)
let h2 = sqrt((2*mean(y*sin(2*w*time))/share)^2 + (2*mean(y*cos(2*w*time))/share)^2)
let h3 = sqrt((2*mean(y*sin(3*w*time))/share)^2 + (2*mean(y*cos(3*w*time))/share)^2)
let fundamental_ota2_ua = h1*1e6
let hd2_ota2_ua = h2*1e6
let hd3_ota2_ua = h3*1e6
let hd2_ota2_dbc = 20*log10(h2/h1)
let hd3_ota2_dbc = 20*log10(h3/h1)
print fundamental_ota2_ua hd2_ota2_ua hd3_ota2_ua hd2_ota2_dbc hd3_ota2_dbc
let y = i(Vtz_ota_lin2)*window
let h1 = sqrt((2*mean(y*sin(w*time))/share)^2 + (2*mean(y*cos(w*time))/share)^2)
let h2 = sqrt((2*mean(y*sin(2*w*time))/share)^2 + (2*mean(y*cos(2*w*time))/share)^2)
let h3 = sqrt((2*mean(y*sin(3*w*time))/share)^2 + (2*mean(y*cos(3*w*time))/share)^2)
let fundamental_ota_lin2_ua = h1*1e6
let hd2_ota_lin2_ua = h2*1e6
let hd3_ota_lin2_ua = h3*1e6
let hd2_ota_lin2_dbc = 20*log10(h2/h1)
let hd3_ota_lin2_dbc = 20*log10(h3/h1)
print fundamental_ota_lin2_ua hd2_ota_lin2_ua hd3_ota_lin2_ua hd2_ota_lin2_dbc hd3_ota_lin2_dbc
.endc
.end
