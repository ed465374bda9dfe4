cells two includes down, by paths relative to each including file
.include nested/cells.spice
.end
