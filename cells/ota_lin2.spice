* ota_lin2: linear, low-noise folded transconductor that drives R1 and C2
.subckt ota_lin2 vdd vss inp inn z ib pdb
* bias diode: the unit that the sinks copy, W/L 80 near weak inversion
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* tail, held against the input common mode by its replica
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTa tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTb tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTc tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTd tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTe tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTf tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTg tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTh tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTi tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTj tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTk tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 120/0.35 at ib, twelve in one tail so its noise is common mode, short for room at W1 = 0.75 V
XMTl tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica tail: one tail unit at ib, its drain follows the inputs as the tail's does
XMTR tailr tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica pair: 20/0.5 at half ib puts its source near the tail's
XMR1 replica inp tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica pair: 20/0.5 at half ib puts its source near the tail's
XMR2 replica inn tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica source: one source unit feeds ib into the replica
XMSR replica pbias sr vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRa vdd xrsr1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRb xrsr1 xrsr2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRc xrsr2 xrsr3 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRd xrsr3 xrsr4 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRe xrsr4 xrsr5 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRf xrsr5 xrsr6 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRg xrsr6 xrsr7 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRh xrsr7 xrsr8 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* replica source degeneration: as the pbias reference
XRSRi xrsr8 sr vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* gate driver: wide lvt follower keeps the replica's source unit out of triode at 1.62 V
XMFR vdd replica tailgate vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* gate driver sink: one unit
XMNFa tailgate ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica loop compensation: 1.8 pF makes the replica drain the loop's dominant pole
XCR replica vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* pair
* pair: lvt 400/0.35 near weak inversion, 160 uA a side, low Vgs leaves the tail room at W1 = 0.75 V
XM1 foldp inp srcp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pair: lvt 400/0.35 near weak inversion, 160 uA a side, low Vgs leaves the tail room at W1 = 0.75 V
XM2 foldn inn srcn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=400 nf=40 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS1a srcp xrs1_1 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS1b xrs1_1 xrs1_2 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS1c xrs1_2 xrs1_3 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS1d xrs1_3 xrs1_4 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS1e xrs1_4 tail vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS2a srcn xrs2_1 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS2b xrs2_1 xrs2_2 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS2c xrs2_2 xrs2_3 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS2d xrs2_3 xrs2_4 vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* degeneration leg: five short units a side, 1 kOhm, mostly head, whose value holds with temperature
XRS2e xrs2_4 tail vss sky130_fd_pr__res_high_po_2p85 L=0.5 mult=1 m=1
* The lead against the fold and mirror lag is gate oxide, not MIM. The lag comes from MOS capacitance, so a
* MOS lead follows it when the MIM of C1 and C2 moves the pole frequency, and Q holds over the cap corners.
* lead: 86/2 gate, in inversion, about 1.34 pF from each source to the shared gate
XCSp srcp leadgate srcp vss sky130_fd_pr__nfet_01v8 L=2 W=86 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* lead: 86/2 gate, in inversion, about 1.34 pF from each source to the shared gate
XCSn srcn leadgate srcn vss sky130_fd_pr__nfet_01v8 L=2 W=86 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* lead gate pull-up: 0.42/10 in triode, hundreds of kOhm, holds the gate at vdd and lets it follow the common mode
XMLG leadgate vss vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* sources
* pbias leg sink: one unit
XMNP pbias ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias diode: one source unit
XMPB pbias pbias sref vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBa vdd xrpb1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBb xrpb1 xrpb2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBc xrpb2 xrpb3 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBd xrpb3 xrpb4 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBe xrpb4 xrpb5 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBf xrpb5 xrpb6 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBg xrpb6 xrpb7 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBh xrpb7 xrpb8 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: nine units, nine times the side resistor
XRPBi xrpb8 sref vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1a foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1b foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1c foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1d foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1e foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1f foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1g foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1h foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS1i foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source degeneration: one unit a side, 0.16 V at tt
XRD1 vdd sp vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2a foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2b foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2c foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2d foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2e foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2f foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2g foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2h foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 96/0.5 for a low Vdsat at 1.62 V, nine a side carry the pair and 80 uA of fold
XMS2i foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source degeneration: one unit a side, 0.16 V at tt
XRD2 vdd sn vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

* folds
* cascode bias sink: one unit
XMNC pcasc ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCa vdd xrc1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCb xrc1 xrc2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCc xrc2 xrc3 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCd xrc3 xrc4 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCe xrc4 xrc5 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCf xrc5 xrc6 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCg xrc6 xrc7 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCh xrc7 xrc8 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCi xrc8 xrc9 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCj xrc9 xrc10 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCk xrc10 xrc11 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCl xrc11 xrc12 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCm xrc12 xrc13 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCn xrc13 xrc14 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCo xrc14 xrc15 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCp xrc15 xrc16 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCq xrc16 xrc17 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCr xrc17 xrc18 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCs xrc18 xrc19 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRCt xrc19 crh vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRHa crh cr vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: twenty and a half units at ib, the sides' drop and eleven and a half of room for the sources
XRHb crh cr vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias diode: 100/0.25 at ib, the fold's own L and current density, so the fold nodes sit at the string's foot
XMPC pcasc pcasc cr cr sky130_fd_pr__pfet_01v8 L=0.25 W=100 nf=20 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode bias bypass: 1.8 pF keeps the string's and the sink's noise off the fold gates
XCC pcasc vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* fold: 300/0.25 at 80 uA, deep in weak inversion so its Vdsat and its rise at the output peak stay small
XMF1 mirror pcasc foldp foldp sky130_fd_pr__pfet_01v8 L=0.25 W=300 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold: 300/0.25 at 80 uA, deep in weak inversion so its Vdsat and its rise at the output peak stay small
XMF2 z pcasc foldn foldn sky130_fd_pr__pfet_01v8 L=0.25 W=300 nf=60 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* mirror
* mirror diode: 48/0.3 for a fast mirror node, its Vgs under the fold's room with two degeneration units
XMM1 mirror mirror degp vss sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror output: matches the diode
XMM2 z mirror degn vss sky130_fd_pr__nfet_01v8 L=0.3 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror degeneration: two units a side; with the narrower mirror its noise stays mostly the resistors'
XRMpa degp xrmp1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units a side; with the narrower mirror its noise stays mostly the resistors'
XRMpb xrmp1 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units a side; with the narrower mirror its noise stays mostly the resistors'
XRMna degn xrmn1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units a side; with the narrower mirror its noise stays mostly the resistors'
XRMnb xrmn1 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* power-down clamp: pdb low takes the source gates to vdd, so they do not creep up through their diode
XMoffb pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* power-down clamp: the cascode gates likewise
XMoffc pcasc pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends ota_lin2
