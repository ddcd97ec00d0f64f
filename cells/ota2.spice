* ota2: folded, degenerated transconductor that drives R1 and C2
.subckt ota2 vdd vss inp inn z ib
* bias diode: unit that every stage current copies, W/L 80 so the tails stay near weak inversion
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT1a tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT1b tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT1c tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT1d tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT1e tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT1f tailp ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT2a tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT2b tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT2c tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT2d tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT2e tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: six a side, 1.5 times OTA1's pair current for linearity into R1
XMT2f tailn ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pair: lvt, L=1.2 holds Gm against the drain voltage that follows vdd, 155 uA a side at tt
XM1 foldp inp tailp vss sky130_fd_pr__nfet_01v8_lvt L=1.2 W=82 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pair: lvt, L=1.2 holds Gm against the drain voltage that follows vdd, 155 uA a side at tt
XM2 foldn inn tailn vss sky130_fd_pr__nfet_01v8_lvt L=1.2 W=82 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* degeneration: two units, 1.33 kOhm, F about 3 at the higher pair current
XRS1 tailp rs1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* degeneration: two units, 1.33 kOhm, F about 3 at the higher pair current
XRS2 rs1 tailn vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1

* pbias leg sink: one unit
XMNP pbias ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias diode: same unit as the sources
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1a foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1b foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1c foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1d foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1e foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1f foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1g foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1h foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1i foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1j foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS1k foldp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2a foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2b foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2c foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2d foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2e foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2f foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2g foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2h foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2i foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2j foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: eleven a side, the fold branches at 1.7 times OTA1's current
XMS2k foldn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=48 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* cascode bias sink: one unit
XMNC pcasc ib vss vss sky130_fd_pr__nfet_01v8 L=3 W=240 nf=48 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* cascode bias diode: W=12 shares the headroom between sources and folds
XMPC pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold: 135 uA at tt, W=120 at OTA1's density, body on source
XMF1 mirror pcasc foldp foldp sky130_fd_pr__pfet_01v8 L=0.25 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold: 135 uA at tt, W=120 at OTA1's density, body on source
XMF2 z pcasc foldn foldn sky130_fd_pr__pfet_01v8 L=0.25 W=120 nf=24 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* mirror diode: W=45 keeps the fold 50 mV out of triode when hot with the input at 0.8 V
XMM1 mirror mirror degp vss sky130_fd_pr__nfet_01v8 L=0.5 W=45 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror output: matches the diode
XMM2 z mirror degn vss sky130_fd_pr__nfet_01v8 L=0.5 W=45 nf=6 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror degeneration: two units a side keep the mirror's noise below the sources'
XRMpa degp degp1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units a side keep the mirror's noise below the sources'
XRMpb degp1 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units a side keep the mirror's noise below the sources'
XRMna degn degn1 vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
* mirror degeneration: two units a side keep the mirror's noise below the sources'
XRMnb degn1 vss vss sky130_fd_pr__res_high_po_2p85 L=4.6 mult=1 m=1
.ends ota2
