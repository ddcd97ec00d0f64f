* an extracted filter is flat, with x/n nets written x_n; a bias leaf carries the start-up detector's nets
.subckt hosbiq vdd vss vcm in out
X0 out in xota1_tailp vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.7
X1 xbias_sense xbias_n1 xbias_dk vdd sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=20
X2 xbias_pg xbias_sense vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
.ends
.subckt bias vdd vss pg
XMdo sense n1 dk vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 mult=1 m=1
XM3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=40 nf=4 mult=1 m=1
.ends
.subckt top vdd vss
xbias vdd vss pg bias
.ends
