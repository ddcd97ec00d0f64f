* ota: folded, degenerated transconductor
.subckt ota vdd vss inp inn z ib
* bias diode: 25 uA unit that every stage current copies, L=3 for stiff copies
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1a tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1b tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1c tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1d tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1e tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1f tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1g tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT1h tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2a tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2b tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2c tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2d tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2e tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2f tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2g tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: wide for Vdsat 0.09 V, fits 0.14 V at ss -40 C with 1.6x bias
XMT2h tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pair: lvt near weak inversion for headroom, gm 3.8 mS at 195 uA
XM1 foldp inp tailp vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pair: lvt near weak inversion for headroom, gm 3.8 mS at 195 uA
XM2 foldn inn tailn vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=120 nf=12 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* degeneration: three units in series, 2.11 kOhm
XRS1 tailp rsa vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1
* degeneration: three units in series, 2.11 kOhm
XRS2 rsa rsb vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1
* degeneration: three units in series, 2.11 kOhm
XRS3 rsb tailn vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1

* pbias leg sink: one unit
XMNP pbias ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias diode: same unit as the sources
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1a foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1b foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1c foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1d foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1e foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1f foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1g foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1h foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1i foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1j foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS1k foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2a foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2b foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2c foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2d foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2e foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2f foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2g foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2h foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2i foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2j foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 25 uA at Vdsat 0.16 V, L=2 for low gds
XMS2k foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias sink: one unit
XMNC pcasc ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode bias diode: L=1 tracks the fold Vsg over temperature, sources keep 0.17 V above Vdsat
XMPC pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=9 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* fold: 75 uA near weak inversion for a fast fold node, body on source
XMF1 mirror pcasc foldp foldp sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold: 75 uA near weak inversion for a fast fold node, body on source
XMF2 z pcasc foldn foldn sky130_fd_pr__pfet_01v8 L=0.25 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* mirror diode: 75 uA, short to keep its pole high, width trims the lag at 40 MHz
XMM1 mirror mirror degp vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror output: matches the diode
XMM2 z mirror degn vss sky130_fd_pr__nfet_01v8 L=0.5 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMpa degp degp1 vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMpb degp1 vss vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMna degn degn1 vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1
* mirror degeneration: two units per side lower its noise and raise rout
XRMnb degn1 vss vss sky130_fd_pr__res_high_po W=2.85 L=4.92 mult=1 m=1
.ends ota
