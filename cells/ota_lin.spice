* ota_lin: linear, low-noise folded transconductor for the OTA1 position
.subckt ota_lin vdd vss inp inn z ib pdb
* bias diode: the unit that the sinks copy, W/L 80 near weak inversion
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* tail, held against the input common mode by its replica
* tail unit: 80/0.5 at ib, one tail for both legs so its noise is common mode, 62 mV spare at 0.75 V in
XMTa tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 80/0.5 at ib, one tail for both legs so its noise is common mode, 62 mV spare at 0.75 V in
XMTb tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 80/0.5 at ib, one tail for both legs so its noise is common mode, 62 mV spare at 0.75 V in
XMTc tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 80/0.5 at ib, one tail for both legs so its noise is common mode, 62 mV spare at 0.75 V in
XMTd tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: 80/0.5 at ib, one tail for both legs so its noise is common mode, 62 mV spare at 0.75 V in
XMTe tail tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica tail: one tail unit at ib, its drain follows the inputs as the tail's does
XMTR tailr tailgate vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica pair: 20/0.5 at half ib puts its source near the tail's
XMR1 replica inp tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica pair: 20/0.5 at half ib puts its source near the tail's
XMR2 replica inn tailr vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica source: one source unit feeds ib into the replica
XMSR replica pbias sr vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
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
XRSRh xrsr7 sr vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* gate driver: wide lvt follower keeps the replica's source unit out of triode at 1.62 V
XMFR vdd replica tailgate vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* gate driver sink: one unit
XMNFa tailgate ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* replica loop compensation: 1.8 pF makes the replica drain the loop's dominant pole
XCR replica vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* pair
* pair: lvt 80/0.35 near weak inversion, 66 uA a side, low Vgs leaves the tail room at 0.75 V
XM1 foldp inp srcp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pair: lvt 80/0.35 near weak inversion, 66 uA a side, low Vgs leaves the tail room at 0.75 V
XM2 foldn inn srcn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* degeneration leg: three short units a side, 667 Ohm, mostly head, whose value holds with temperature
XRS1a srcp xrs1_1 vss sky130_fd_pr__res_high_po_2p85 L=0.7 mult=1 m=1
* degeneration leg: three short units a side, 667 Ohm, mostly head, whose value holds with temperature
XRS1b xrs1_1 xrs1_2 vss sky130_fd_pr__res_high_po_2p85 L=0.7 mult=1 m=1
* degeneration leg: three short units a side, 667 Ohm, mostly head, whose value holds with temperature
XRS1c xrs1_2 tail vss sky130_fd_pr__res_high_po_2p85 L=0.7 mult=1 m=1
* degeneration leg: three short units a side, 667 Ohm, mostly head, whose value holds with temperature
XRS2a srcn xrs2_1 vss sky130_fd_pr__res_high_po_2p85 L=0.7 mult=1 m=1
* degeneration leg: three short units a side, 667 Ohm, mostly head, whose value holds with temperature
XRS2b xrs2_1 xrs2_2 vss sky130_fd_pr__res_high_po_2p85 L=0.7 mult=1 m=1
* degeneration leg: three short units a side, 667 Ohm, mostly head, whose value holds with temperature
XRS2c xrs2_2 tail vss sky130_fd_pr__res_high_po_2p85 L=0.7 mult=1 m=1
* The lead against the fold and mirror lag is gate oxide, not MIM. The lag comes from MOS capacitance, so a
* MOS lead follows it when the MIM of C1 and C2 moves the pole frequency, and Q holds over the cap corners.
* lead: 80/2 gate, in inversion, about 1.25 pF from each source to the shared gate
XCSp srcp leadgate srcp vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* lead: 80/2 gate, in inversion, about 1.25 pF from each source to the shared gate
XCSn srcn leadgate srcn vss sky130_fd_pr__nfet_01v8 L=2 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* lead gate pull-up: 0.42/10 in triode, hundreds of kOhm, holds the gate at vdd and lets it follow the common mode
XMLG leadgate vss vdd vdd sky130_fd_pr__pfet_01v8 L=10 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* sources
* pbias leg sink: one unit
XMNP pbias ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias diode: one source unit
XMPB pbias pbias sref vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBa vdd xrpb1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBb xrpb1 xrpb2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBc xrpb2 xrpb3 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBd xrpb3 xrpb4 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBe xrpb4 xrpb5 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBf xrpb5 xrpb6 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBg xrpb6 xrpb7 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* pbias reference degeneration: eight units, four times the side resistor
XRPBh xrpb7 sref vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS1a foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS1b foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS1c foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS1d foldp pbias sp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source degeneration: two units a side, 0.14 V at tt
XRD1a vdd xrd11 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* source degeneration: two units a side, 0.14 V at tt
XRD1b xrd11 sp vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS2a foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS2b foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS2c foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 64/0.5, degenerated by the side resistor so its noise is that resistor's, wide for a low Vdsat
XMS2d foldn pbias sn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=64 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source degeneration: two units a side, 0.14 V at tt
XRD2a vdd xrd21 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* source degeneration: two units a side, 0.14 V at tt
XRD2b xrd21 sn vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

* folds
* cascode bias sink: one unit
XMNC pcasc ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCa vdd xrc1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCb xrc1 xrc2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCc xrc2 xrc3 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCd xrc3 xrc4 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCe xrc4 xrc5 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCf xrc5 xrc6 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCg xrc6 xrc7 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCh xrc7 xrc8 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCi xrc8 xrc9 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCj xrc9 xrc10 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCk xrc10 xrc11 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCl xrc11 xrc12 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCm xrc12 xrc13 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCn xrc13 xrc14 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCo xrc14 xrc15 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCp xrc15 xrc16 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCq xrc16 xrc17 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias string: eighteen units at ib, the sides' drop and ten units of room for the sources
XRCr xrc17 cr vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* cascode bias diode: 26/0.25 at ib, the fold's own L and current density, so the fold nodes sit at the string's foot
XMPC pcasc pcasc cr cr sky130_fd_pr__pfet_01v8 L=0.25 W=26 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold: 40/0.25 at 40 uA near weak inversion for a fast fold node, body on source
XMF1 mirror pcasc foldp foldp sky130_fd_pr__pfet_01v8 L=0.25 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold: 40/0.25 at 40 uA near weak inversion for a fast fold node, body on source
XMF2 z pcasc foldn foldn sky130_fd_pr__pfet_01v8 L=0.25 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* mirror
* mirror diode: 6/0.3 at high Vov keeps its capacitance low
XMM1 mirror mirror degp vss sky130_fd_pr__nfet_01v8 L=0.3 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror output: matches the diode
XMM2 z mirror degn vss sky130_fd_pr__nfet_01v8 L=0.3 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror degeneration: three units a side, so the mirror's noise is mostly the resistors'
XRMpa degp xrmp1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: three units a side, so the mirror's noise is mostly the resistors'
XRMpb xrmp1 xrmp2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: three units a side, so the mirror's noise is mostly the resistors'
XRMpc xrmp2 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: three units a side, so the mirror's noise is mostly the resistors'
XRMna degn xrmn1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: three units a side, so the mirror's noise is mostly the resistors'
XRMnb xrmn1 xrmn2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: three units a side, so the mirror's noise is mostly the resistors'
XRMnc xrmn2 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* power-down clamp: pdb low takes the source gates to vdd, so they do not creep up through their diode
XMoffb pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* power-down clamp: the cascode gates likewise
XMoffc pcasc pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends ota_lin
