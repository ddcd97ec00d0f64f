OTA block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ota.spice

.param supply=1.8 bias=26.5u
.temp 27

Vdd vdd 0 {supply}
Ibias 0 ib {bias}
Vcm cm 0 0.9
Vdiff diff 0 dc 0 ac 1
Ep inp cm diff 0 0.5
En inn cm diff 0 -0.5
Vz z 0 dc 0.9 ac 0
Hsense sense 0 Vz 1
Xdut vdd 0 inp inn z ib ota

* replica of the degeneration string, for Gm Rs at the bench temperature
Vrs rtop 0 0.1
Xrs1 rtop rmid 0 sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
Xrs2 rmid 0 0 sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

.control
set num_threads=1

* operating point
op
let idd_ua = -i(Vdd)*1e6
let iz_offset_ua = i(Vz)*1e6
let ib_v = v(ib)
let rs_ohm = -0.1/i(Vrs)
let supply_v = v(vdd)
print idd_ua iz_offset_ua ib_v rs_ohm
set rs = "$&rs_ohm"
set supply = "$&supply_v"

* headroom, inputs at 0.8 V and z at 0.8 V
alter Vcm dc=0.8
alter Vz dc=0.8
op
let margin_tailp_in080_z080 = abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tailn_in080_z080 = abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pairp_in080_z080 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_pairn_in080_z080 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_sourcep_in080_z080 = abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sourcen_in080_z080 = abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldp_in080_z080 = abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldn_in080_z080 = abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirror_in080_z080 = abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pbiassink_in080_z080 = abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pcascsink_in080_z080 = abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
print margin_tailp_in080_z080 margin_tailn_in080_z080 margin_pairp_in080_z080 margin_pairn_in080_z080 margin_sourcep_in080_z080 margin_sourcen_in080_z080 margin_foldp_in080_z080 margin_foldn_in080_z080 margin_mirror_in080_z080 margin_pbiassink_in080_z080 margin_pcascsink_in080_z080

* headroom, inputs at 0.8 V and z at 1.0 V
alter Vcm dc=0.8
alter Vz dc=1.0
op
let margin_tailp_in080_z100 = abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tailn_in080_z100 = abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pairp_in080_z100 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_pairn_in080_z100 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_sourcep_in080_z100 = abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sourcen_in080_z100 = abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldp_in080_z100 = abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldn_in080_z100 = abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirror_in080_z100 = abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pbiassink_in080_z100 = abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pcascsink_in080_z100 = abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
print margin_tailp_in080_z100 margin_tailn_in080_z100 margin_pairp_in080_z100 margin_pairn_in080_z100 margin_sourcep_in080_z100 margin_sourcen_in080_z100 margin_foldp_in080_z100 margin_foldn_in080_z100 margin_mirror_in080_z100 margin_pbiassink_in080_z100 margin_pcascsink_in080_z100

* headroom, inputs at 1.0 V and z at 0.8 V
alter Vcm dc=1.0
alter Vz dc=0.8
op
let margin_tailp_in100_z080 = abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tailn_in100_z080 = abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pairp_in100_z080 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_pairn_in100_z080 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_sourcep_in100_z080 = abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sourcen_in100_z080 = abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldp_in100_z080 = abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldn_in100_z080 = abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirror_in100_z080 = abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pbiassink_in100_z080 = abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pcascsink_in100_z080 = abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
print margin_tailp_in100_z080 margin_tailn_in100_z080 margin_pairp_in100_z080 margin_pairn_in100_z080 margin_sourcep_in100_z080 margin_sourcen_in100_z080 margin_foldp_in100_z080 margin_foldn_in100_z080 margin_mirror_in100_z080 margin_pbiassink_in100_z080 margin_pcascsink_in100_z080

* headroom, inputs at 1.0 V and z at 1.0 V
alter Vcm dc=1.0
alter Vz dc=1.0
op
let margin_tailp_in100_z100 = abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt1a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tailn_in100_z100 = abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmt2a.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pairp_in100_z100 = abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_pairn_in100_z100 = abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_sourcep_in100_z100 = abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms1a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_sourcen_in100_z100 = abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xms2a.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldp_in100_z100 = abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_foldn_in100_z100 = abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmf2.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mirror_in100_z100 = abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmm2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pbiassink_in100_z100 = abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_pcascsink_in100_z100 = abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmnc.msky130_fd_pr__nfet_01v8[vdsat])
print margin_tailp_in100_z100 margin_tailn_in100_z100 margin_pairp_in100_z100 margin_pairn_in100_z100 margin_sourcep_in100_z100 margin_sourcen_in100_z100 margin_foldp_in100_z100 margin_foldn_in100_z100 margin_mirror_in100_z100 margin_pbiassink_in100_z100 margin_pcascsink_in100_z100

* transconductance and supply
alter Vcm dc=0.9
alter Vz dc=0.9
ac lin 1 1k 1k
let gm_ms = real(i(Vz))*1e3
let gm_rs = gm_ms*1e-3*$rs
print gm_ms gm_rs
set gm = "$&gm_ms"
alter Vdd dc=1.62
ac lin 1 1k 1k
let gm_1v62_ms = real(i(Vz))*1e3
print gm_1v62_ms
set gmlow = "$&gm_1v62_ms"
alter Vdd dc=1.98
ac lin 1 1k 1k
let gm_1v98_ms = real(i(Vz))*1e3
let gm_supply_pct = 100*(gm_1v98_ms - $gmlow)/$gm
print gm_1v98_ms gm_supply_pct
alter Vdd dc=$supply

* excess phase with z at AC ground
ac lin 1 40e6 40e6
let phase_40m_deg = 180/pi*cph(i(Vz))
print phase_40m_deg

* output admittance
alter @Vdiff[acmag]=0
alter @Vz[acmag]=1
ac lin 1 40e6 40e6
let cz_ff = -imag(i(Vz))/(2*pi*40e6)*1e15
print cz_ff
alter Vz dc=0.8
ac lin 1 1k 1k
let rout_z080_kohm = -1e-3/real(i(Vz))
print rout_z080_kohm
alter Vz dc=1.0
ac lin 1 1k 1k
let rout_z100_kohm = -1e-3/real(i(Vz))
print rout_z100_kohm
alter Vz dc=0.9
alter @Vz[acmag]=0
alter @Vdiff[acmag]=1

* input-referred noise; the sparse solver keeps the resistor noise
noise v(sense) Vdiff dec 1 100e3 10e6
setplot previous
let noise_100k_nv = inoise_spectrum[0]*1e9
let noise_10m_nv = inoise_spectrum[2]*1e9
print noise_100k_nv noise_10m_nv

* linearity: odd least-squares fit over +-100 mV, HD3 of a 100 mV peak sine
dc Vdiff -0.1 0.1 0.005
let x = v(diff)
let y = i(Vz)
let s2 = mean(x^2)
let s4 = mean(x^4)
let s6 = mean(x^6)
let b1 = mean(x*y)
let b3 = mean(x^3*y)
let a1 = (b1*s6 - b3*s4)/(s2*s6 - s4^2)
let a3 = (s2*b3 - s4*b1)/(s2*s6 - s4^2)
let hd3_db = 20*log10(abs(a3)*0.1^2/(4*abs(a1)))
let slope = deriv(y)
let centre = slope[20]
let gm_flat_low_pct = 100*(vecmin(slope) - centre)/centre
let gm_flat_high_pct = 100*(vecmax(slope) - centre)/centre
print hd3_db gm_flat_low_pct gm_flat_high_pct
.endc
.end
