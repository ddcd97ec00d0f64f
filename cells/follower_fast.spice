* follower_fast: unity-gain buffer for W1 and mid of the cascade, with its load as the only compensation
.subckt follower_fast vdd vss inp inn out ib pdb
* reference: 96/0.5 unit, every copy carries ib; wide for a low Vdsat in the tail
XM10 ib ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias leg: one unit
XM11 pbias ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias reference: one source unit, so each source copies ib
XM12 pref pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pbias cascode: L of the fold cascodes, so the reference sees the sources' own Vsd
XM15 pbias pcasc pref vdd sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pcasc leg: one unit
XM13 pcasc ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pcasc diode: 0.75/0.15 leaves sources and cascodes 50 mV each at 1.62 V, from -40 C to 95 C with R low
XM14 pcasc pcasc vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.75 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* pair: lvt 80/0.35 near weak inversion, about 140 uA a side, its low Vgs leaves the tail room at 0.75 V
XM1 fold_inp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* pair: lvt 80/0.35 near weak inversion, about 140 uA a side, its low Vgs leaves the tail room at 0.75 V
XM2 fold_inn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5a tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5b tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5c tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5d tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5e tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5f tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5g tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5h tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5i tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5j tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* tail unit: eleven units put the loop near 610 MHz into OTA2's gate with no compensation cap
XM5k tail ib vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=96 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3a fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3b fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3c fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3d fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3e fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3f fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3g fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3h fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM3i fold_inp pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4a fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4b fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4c fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4d fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4e fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4f fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4g fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4h fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* source unit: 10/0.25, a low Vdsat at half the drain capacitance of a long unit on the fold node
XM4i fold_inn pbias vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* fold cascode: 48/0.15 at 3.5 ib, short and wide for a low Vsg and a fold pole far above crossover
XM6 mirror pcasc fold_inp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* fold cascode: 48/0.15 at 3.5 ib, short and wide for a low Vsg and a fold pole far above crossover
XM7 out pcasc fold_inn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=48 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror: 6/0.3 at high Vov, L=0.3 holds the loop gain near 90 where L=0.15 gave 40
XM8 mirror mirror vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* mirror: 6/0.3 at high Vov, L=0.3 holds the loop gain near 90 where L=0.15 gave 40
XM9 out mirror vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* power-down clamp: pdb low takes the source gates to vdd, so they do not creep up through their diode
XMoffb pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* power-down clamp: the cascode gates likewise
XMoffc pcasc pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
