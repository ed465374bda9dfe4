an include that is not there
.include absent.spice
.end
