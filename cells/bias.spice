* bias: beta multiplier on res_high_po with start-up
.subckt bias vdd vss ota1 ota2 fol1 fol2

* multiplier

* diode: 400 um2 in weak inversion at 25 uA, sigma Vth 0.27 mV
XM1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* K device: one of four units equal to XM1, so K = 4
XM2a y2 n1 rb vss sky130_fd_pr__nfet_01v8_lvt L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* K device: one of four units equal to XM1, so K = 4
XM2b y2 n1 rb vss sky130_fd_pr__nfet_01v8_lvt L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* K device: one of four units equal to XM1, so K = 4
XM2c y2 n1 rb vss sky130_fd_pr__nfet_01v8_lvt L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* K device: one of four units equal to XM1, so K = 4
XM2d y2 n1 rb vss sky130_fd_pr__nfet_01v8_lvt L=5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode: holds the K device drains near 0.25 V whatever vdd does
XMcas d2 vc y2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* bias resistor: one of ten series units
XR1 rb r1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR2 r1 r2 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR3 r2 r3 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR4 r3 r4 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR5 r4 r5 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR6 r5 r6 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR7 r6 r7 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR8 r7 r8 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR9 r8 r9 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* bias resistor: one of ten series units
XR10 r9 r10 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* half unit: two units in parallel set IB to 26.5 uA at tt, which centres f0
XR11a r10 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* half unit: two units in parallel set IB to 26.5 uA at tt, which centres f0
XR11b r10 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

* pfet mirror

* mirror unit: W = 40 keeps Vsg low enough for pg headroom, 320 um2 at L = 8 for matching
XM3 x3 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode: short and wide, so the unit keeps 80 mV above Vdsat
XM3c d2 pg x3 x3 sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror unit: two units give XM1 twice the K device current
XM4a x4 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror unit: two units give XM1 twice the K device current
XM4b x4 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode: width for two units
XM4c n1 pg x4 x4 sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* level shift

* shift: lifts d2 about 0.6 V above pg for the nfet cascode, W=8 so the cascodes above keep room when fast and hot
XMf d2 d2 pg vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* return: lets the K device pull pg down when d2 falls below it, off in normal operation
XMr pg pg d2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* shift bias: 1/64 of XM1, about 0.35 uA
XMs pg n1 vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=2.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode gate feed: about 1 uA
XM5 vc pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode gate: long diode puts vc near 0.9 V
XM6 vc vc vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* output ota1

* output unit: matched to XM3, two units give 25 uA
XMota1a xota1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* output unit: matched to XM3, two units give 25 uA
XMota1b xota1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode: keeps IB flat against vdd
XMota1c ota1 pg xota1 xota1 sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* output ota2

* output unit: matched to XM3, two units give 25 uA
XMota2a xota2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* output unit: matched to XM3, two units give 25 uA
XMota2b xota2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode: keeps IB flat against vdd
XMota2c ota2 pg xota2 xota2 sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* output fol1

* output unit: matched to XM3, two units give 25 uA
XMfol1a xfol1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* output unit: matched to XM3, two units give 25 uA
XMfol1b xfol1 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode: keeps IB flat against vdd
XMfol1c fol1 pg xfol1 xfol1 sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* output fol2

* output unit: matched to XM3, two units give 25 uA
XMfol2a xfol2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* output unit: matched to XM3, two units give 25 uA
XMfol2b xfol2 pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode: keeps IB flat against vdd
XMfol2c fol2 pg xfol2 xfol2 sky130_fd_pr__pfet_01v8 L=0.5 W=160 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* start-up

* detector load: long and narrow, three in series draw under 1% of the K device current
XMdp dl n1 vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* detector load: second long unit in series
XMdq dk n1 dl vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* detector load: third long unit in series
XMdo sense n1 dk vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* restart load: gated by d2, pulls sense up while the K side is down even if a dip leaves n1 high, under 25 nA in use
XMdr sense d2 vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* detector: with XMdm, pulls sense low only once n1 and d2 are both up
XMdn sense n1 ds vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* detector: d2 stays low while pg is too high to supply the K device
XMdm ds d2 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* start-up: pulls pg low while the multiplier is off
XMstart pg sense vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends bias
