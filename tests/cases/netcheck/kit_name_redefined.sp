a project subcircuit that takes the name of a kit device
.subckt sky130_fd_pr__nfet_01v8 d g s b
gsteer d s g s 1m
.ends
.subckt top a b vdd vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.end
