clean deck: kit devices and one wire estimate under top
.include top.spice
vdd vdd 0 1.8
vss vss 0 0
xdut a b vdd vss top
.end
