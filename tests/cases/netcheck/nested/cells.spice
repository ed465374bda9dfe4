.include ../top.spice
