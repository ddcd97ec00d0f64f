* ota: folded, degenerated transconductor
.subckt ota vdd vss inp inn z ib
* bias diode: unit that every stage current copies, W/L 80 so the tails stay near weak inversion
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT1a tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT1b tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT1c tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT1d tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT2a tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT2b tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT2c tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: W/L 80 for a low Vdsat, its drain load also cancels the pair lag
XMT2d tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pair: lvt, L=0.7 for low drain sensitivity, gm 1.6 mS at 103 uA
XM1 foldp inp tailp vss sky130_fd_pr__nfet_01v8_lvt L=0.7 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pair: lvt, L=0.7 for low drain sensitivity, gm 1.6 mS at 103 uA
XM2 foldn inn tailn vss sky130_fd_pr__nfet_01v8_lvt L=0.7 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* degeneration: two units, 1.33 kOhm, F about 2 for low tail noise
XRS1 tailp rs1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* degeneration: two units, 1.33 kOhm, F about 2 for low tail noise
XRS2 rs1 tailn vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

* pbias leg sink: one unit
XMNP pbias ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias diode: same unit as the sources
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS1a foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS1b foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS1c foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS1d foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS1e foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS1f foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS1g foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS2a foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS2b foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS2c foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS2d foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS2e foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS2f foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 26 uA at Vdsat 0.17 V, L=2 for low gds
XMS2g foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias sink: one unit
XMNC pcasc ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode bias diode: W=12 shares the headroom between sources and folds
XMPC pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* fold: 80 uA near weak inversion for a fast fold node, body on source
XMF1 mirror pcasc foldp foldp sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold: 80 uA near weak inversion for a fast fold node, body on source
XMF2 z pcasc foldn foldn sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* mirror diode: 80 uA, narrow to keep its pole high
XMM1 mirror mirror degp vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror output: matches the diode
XMM2 z mirror degn vss sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMpa degp degp1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMpb degp1 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMna degn degn1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMnb degn1 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
.ends ota
