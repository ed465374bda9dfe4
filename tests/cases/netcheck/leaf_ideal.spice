.subckt leaf a b vdd vss
bgain b vss v=2*v(a)
.ends
