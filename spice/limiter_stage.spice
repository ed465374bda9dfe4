.subckt limiter_stage in_p in_n out_p out_n nbias vdd vss
* transconductor
xm1 mid_n in_p tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=9.74 ps=9.74   $ wide for low vgs over the latch's 0.95 V
xm2 mid_p in_n tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=9.74 ps=9.74   $ wide for low vgs over the latch's 0.95 V
xr1p vdd mid_p vss sky130_fd_pr__res_high_po_1p41 l=4   $ about 1.2 kohm
xr1n vdd mid_n vss sky130_fd_pr__res_high_po_1p41 l=4   $ about 1.2 kohm
xm5 tail_in nbias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=13 ad=7.808 as=7.808 pd=11.75 ps=11.75   $ 25 units, 0.5 mA

* transimpedance stage
xm3 out_n mid_p tail_out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=9.74 ps=9.74   $ gm well above the feedback conductance
xm4 out_p mid_n tail_out vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=9.74 ps=9.74   $ gm well above the feedback conductance
xrfp out_n mid_p vss sky130_fd_pr__res_high_po_1p41 l=8   $ about 2.1 kohm
xrfn out_p mid_n vss sky130_fd_pr__res_high_po_1p41 l=8   $ about 2.1 kohm
xr2p vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=2   $ about 740 ohm, sets the limited swing
xr2n vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=2   $ about 740 ohm, sets the limited swing
xm6 tail_out nbias vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=25 ad=15.08 as=15.08 pd=15.54 ps=15.54   $ 50 units, 1.0 mA

* negative capacitance, open at dc
xm7 out_p out_n cross_p vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ about 1 mS
xm8 out_n out_p cross_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ about 1 mS
xcc cross_p cross_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ about 9 fF, since a larger one rings the step
xm9 cross_p nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=0.58 ps=13.16   $ 3 units, 60 uA
xm10 cross_n nbias vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=0.87 as=1.74 pd=0.58 ps=13.16   $ 3 units, 60 uA
.ends
