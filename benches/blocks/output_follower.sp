* output_follower block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/output_follower.spice
.temp 27
.param vsupply=1.8 ibias=25u

* The DC loop gain rests on small output conductances, which move by about 10% within the default
* reltol, so the operating point is solved tighter.
.option reltol=1e-5 vntol=1e-9 abstol=1e-14

Vdd vdd 0 {vsupply}
Vss vss 0 0
Ibias 0 ib {ibias}
Vin inp 0 dc 0.9 ac 0 sin(0.9 0.1 4meg)
Xdut vdd vss inp inn out ib output_follower

* zero-valued loop probe
Vprobe inn out dc 0 ac 0
Iprobe 0 out dc 0 ac 0

* ADC and bench load, then OTA1 gate and wire
XCload out vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
Cwire out 0 100f

.control
set num_threads=1

op
let idd_ua = -i(vdd)*1e6
let ib_v = v(ib)
echo "idd_ua = $&idd_ua"
echo "ib_v = $&ib_v"

* headroom at the input peaks
alter vin dc = 0.8
op
let worst = 1e3
let margin = (abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "margin_xm1_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "margin_xm2_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm5a_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm3a.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm3a_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm4a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4a.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm4a_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm6_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm7_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm8_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm9_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm11_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm12_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm13_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm15_0v80_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
echo "margin_min_0v80_mv = $&worst"

alter vin dc = 1.0
op
let worst = 1e3
let margin = (abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "margin_xm1_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
echo "margin_xm2_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm5a.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm5a_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm3a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm3a.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm3a_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm4a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm4a.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm4a_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm6_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm7_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm8_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm9_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm11.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm11_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm12.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm12_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xm13.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
echo "margin_xm13_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
let margin = (abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xm15.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
echo "margin_xm15_1v00_mv = $&margin"
let worst = (worst + margin - abs(worst - margin))/2
echo "margin_min_1v00_mv = $&worst"

* offset over the input range
alter vin dc = 0.9
dc vin 0.8 1.0 0.01
let offset = abs(v(out) - v(inp))
let offset_max_mv = vecmax(offset)*1e3
echo "offset_max_mv = $&offset_max_mv"

* loop gain by double injection
alter @vprobe[acmag] = 1
ac dec 40 1k 10g
let tv = -v(out)/v(inn)
set voltage_run = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 10g
let ti = (1 + i(vprobe))/(-i(vprobe))
let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
let loopmag = abs(loop)
let loopph = cph(loop)*180/pi
meas ac ugf_hz when loopmag=1 fall=1
meas ac phase_ugf find loopph when loopmag=1 fall=1
let loop_gain_dc = loopmag[0]
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
echo "loop_gain_dc = $&loop_gain_dc"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* closed-loop response
alter @iprobe[acmag] = 0
alter @vin[acmag] = 1
ac dec 40 1meg 10g
meas ac peak_db max vdb(out)
meas ac bw_hz when vdb(out)=-3 fall=1
let phase = cph(v(out))*180/pi
meas ac phase_40m find phase at=40e6
let bw_mhz = bw_hz/1e6
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peak_db"
echo "phase_40m_deg = $&phase_40m"

* input-referred noise, sparse solver
noise v(out) vin lin 1 10meg 10meg
let noise_10m_nv = inoise_spectrum*1e9
echo "noise_10m_nv = $&noise_10m_nv"

* 200 mVpp 4 MHz tone, eight periods after 0.5 us of settling
alter @vin[acmag] = 0
tran 0.1n 2.5u 0.5u 0.1n
linearize v(out)
let last = length(time) - 2
let wave = v(out)[0,last]
let instant = time[0,last]
let wave = wave - mean(wave)
let omega = 2*pi*4e6
let h1 = sqrt(mean(wave*cos(omega*instant))^2 + mean(wave*sin(omega*instant))^2)
let h2 = sqrt(mean(wave*cos(2*omega*instant))^2 + mean(wave*sin(2*omega*instant))^2)
let h3 = sqrt(mean(wave*cos(3*omega*instant))^2 + mean(wave*sin(3*omega*instant))^2)
let gain_4m = 2*h1/0.1
let hd2_db = db(h2/h1)
let hd3_db = db(h3/h1)
echo "gain_4m = $&gain_4m"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
.endc
.end
