.subckt clk_rx in_p in_n out_p out_n nbias vdd vss
* coupling, pads on the bottom plate
xcp gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ about 100 fF, 0.95 of the pad swing
xcn gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ about 100 fF, 0.95 of the pad swing

* self bias from the first stage's output common mode
xrsp first_p common vss sky130_fd_pr__res_xhigh_po_0p35 l=7   $ about 51 kohm, light on the load
xrsn first_n common vss sky130_fd_pr__res_xhigh_po_0p35 l=7   $ about 51 kohm, light on the load
xrbp gate_p common vss sky130_fd_pr__res_high_po_0p35 l=10   $ about 11 kohm, 1.1 ns with the coupling
xrbn gate_n common vss sky130_fd_pr__res_high_po_0p35 l=10   $ about 11 kohm, 1.1 ns with the coupling

* input stage
xm1a first_n gate_p tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gain near 5 on the rounded clock
xm1b first_p gate_n tail1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gain near 5 on the rounded clock
xm1t tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ 4 units, 80 uA
xr1p vdd first_p vss sky130_fd_pr__res_high_po_0p35 l=4.4   $ about 5.3 kohm, 0.43 V swing
xr1n vdd first_n vss sky130_fd_pr__res_high_po_0p35 l=4.4   $ about 5.3 kohm, 0.43 V swing

* output stage
xm2a out_n first_p tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as the delay line's pair
xm2b out_p first_n tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as the delay line's pair
xm2t tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ 4 units, 80 uA
xr2p vdd out_p vss sky130_fd_pr__res_high_po_0p35 l=4.4   $ about 5.3 kohm, 0.43 V swing
xr2n vdd out_n vss sky130_fd_pr__res_high_po_0p35 l=4.4   $ about 5.3 kohm, 0.43 V swing
.ends
