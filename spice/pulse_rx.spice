.subckt pulse_rx in_p in_n vb_in_p vb_in_n out_p out_n nbias vdd vss
* input bias
xbias_p in_p vb_in_p vss sky130_fd_pr__res_high_po_1p41 l=3.1   $ about 1 kohm, 170 ps with the coupling capacitor
xbias_n in_n vb_in_n vss sky130_fd_pr__res_high_po_1p41 l=3.1   $ about 1 kohm, 170 ps with the coupling capacitor

* input pair
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9   $ 18 units, 360 uA
xin_p out_n in_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   $ wide at short l, gm against the pulse and 3.6 um2 for offset
xin_n out_p in_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   $ wide at short l, gm against the pulse and 3.6 um2 for offset

* hold pair
* The positive feedback is an NMOS pair on its own tail, so the thresholds and
* the held swing follow a tail current, not a load ratio. A cross-coupled lvt
* PMOS load of the 8 um2 that matching needs adds about 60 fF to each output,
* and a 75 mV pulse then no longer sets the latch.
xhold_tail hold nbias vss vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=6 ad=3.19 as=4.2533 pd=23.74 ps=31.6533   $ 11 units, 220 uA
xhold_p out_n out_p hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ steers within the held swing, 2.4 um2 for offset
xhold_n out_p out_n hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ steers within the held swing, 2.4 um2 for offset

* loads
* Poly loads set the output common mode from the tail currents alone, with no
* PMOS threshold in it, so it stays above 1.2 V at ss on the supply trough.
xload_p vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=3   $ about 970 ohm
xload_n vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=3   $ about 970 ohm

* clamp
xclamp out_p vdd out_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ conducts as the low side falls
.ends
