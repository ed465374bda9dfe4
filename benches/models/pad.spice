.subckt pad pad vdd vss
* esd diodes
xdown vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=26 perim=54   $ 1 x 26 um stripe, about 40 fF at 0.9 V
xup pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=26 perim=54   $ 1 x 26 um stripe, about 27 fF at 0.9 V
* pad plate
* the kit has no pad device, so the plate is an ideal capacitor
cplate pad vss 134f   $ stacked pad over substrate, brings the side to 200 fF at tt
.ends pad
