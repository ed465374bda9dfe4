a device name with the kit's prefix that the kit does not define
.subckt top a b vdd vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8_ideal w=1 l=0.15
.ends
.end
