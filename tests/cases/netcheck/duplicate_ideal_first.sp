two definitions of leaf: ngspice keeps the first, which holds a behavioural source
.include leaf_ideal.spice
.include top.spice
.end
