.subckt top a b vdd vss
xleaf a b vdd vss leaf
cwire_a a vss 5f     $ wire estimate
.ends
.subckt leaf a b vdd vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 b vdd vss sky130_fd_pr__res_high_po_0p35 l=3
.ends
