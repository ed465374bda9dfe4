a wire estimate whose value is a parameter
.include top.spice
.param wire=500f
.subckt outer a b vdd vss
xtop a b vdd vss top
cwire_a a vss {wire}
.ends
.end
