.subckt couple pad_p pad_n in_p in_n
xcap_p in_p pad_p sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 167 fF, divider 0.85 against 25 fF at the low corner
xcap_n in_n pad_n sky130_fd_pr__cap_mim_m3_1 w=9 l=9   $ 167 fF, divider 0.85 against 25 fF at the low corner
.ends couple
