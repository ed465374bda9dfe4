two definitions of leaf: ngspice keeps the first, which is clean
.include top.spice
.include leaf_ideal.spice
.end
