a wire estimate far over any wire in the lane
.include top.spice
.subckt outer a b vdd vss
xtop a b vdd vss top
cwire_a a vss 1p
.ends
.end
