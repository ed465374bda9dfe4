.subckt term pad_p pad_n vss
* 50 ohm a side
xres_p pad_p tap sky130_fd_pr__res_generic_po w=10 l=8.15 r=10.5   $ 0.82 squares plus two heads of 29 contacts, 50 ohm
xres_n pad_n tap sky130_fd_pr__res_generic_po w=10 l=8.15 r=10.5   $ 0.82 squares plus two heads of 29 contacts, 50 ohm
* centre tap
xtap tap vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=4   $ 2.6 pF, still 2.3 pF at the low corner
.ends term
