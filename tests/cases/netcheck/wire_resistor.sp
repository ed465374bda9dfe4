a resistor named as a wire estimate
.include top.spice
.subckt outer a b vdd vss
xtop a b vdd vss top
rwire_a a b 10
.ends
.end
