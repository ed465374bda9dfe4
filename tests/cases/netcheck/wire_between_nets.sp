a wire estimate that couples two signal nets
.include top.spice
.subckt outer a b vdd vss
xtop a b vdd vss top
cwire_ab a b 5f
.ends
.end
