.subckt pulse_rx in_p in_n vb_in_p vb_in_n out_p out_n trim_p trim_n nbias vdd vss
* input bias
xbias_p in_p vb_in_p vss sky130_fd_pr__res_high_po_1p41 l=2.8   $ about 920 ohm, 190 ps with the coupling capacitor and the input pair
xbias_n in_n vb_in_n vss sky130_fd_pr__res_high_po_1p41 l=2.8   $ about 920 ohm, 190 ps with the coupling capacitor and the input pair

* input pair
xtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=28 ad=16.24 as=17.4 pd=120.12 ps=128.7   $ 28 tail units, about 640 uA
xin_p trim_n in_p tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   $ wide at short l, gm against the pulse and 3.6 um2 for offset
xin_n trim_p in_n tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32   $ wide at short l, gm against the pulse and 3.6 um2 for offset

* hold pair
xhold_tail hold tail_bias vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.5 nf=9 ad=5.22 as=5.22 pd=38.61 ps=38.61   $ 9 tail units, h of at least 15 mV at ss and 0 C
xhold_p trim_n trim_p hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 4 reference fingers, gm times the load near 4; lvt keeps the tail above 0.2 V at ss
xhold_n trim_p trim_n hold vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 4 reference fingers, gm times the load near 4; lvt keeps the tail above 0.2 V at ss

* loads
* The hold pair works on the whole load and the output is taken at a tap, so
* the loop gain can exceed 3.5 while the output swings only about 250 mVppd.
xtop_p vdd out_p vss sky130_fd_pr__res_high_po_1p41 l=2.6   $ about 880 ohm, sets the output swing with the hold tail
xtop_n vdd out_n vss sky130_fd_pr__res_high_po_1p41 l=2.6   $ about 880 ohm, sets the output swing with the hold tail
xbottom_p out_p trim_p vss sky130_fd_pr__res_high_po_1p41 l=4.5   $ about 1.3 kohm, 2.2 kohm of load in all
xbottom_n out_n trim_n vss sky130_fd_pr__res_high_po_1p41 l=4.5   $ about 1.3 kohm, 2.2 kohm of load in all

* bleed
* These sources carry part of the input pair's current and all of the offset
* DAC's, so the hold tail stays above 0.2 V at ss on the supply trough.
xbleed_p trim_p reference_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=14 ad=4.06 as=4.64 pd=32.48 ps=37.12   $ 14 bleed units, about 320 uA, short l for a light core node
xbleed_n trim_n reference_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=14 ad=4.06 as=4.64 pd=32.48 ps=37.12   $ 14 bleed units, about 320 uA, short l for a light core node

* clamp
* Gate at vdd, so the clamp conducts harder as the low core node falls. After a
* strong pulse the core then starts a weak one less deep, which shortens the
* weak pulse's delay, at the cost of a few mV of h.
xclamp trim_p vdd trim_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ sized between the delay spread and h at ss

* constant-gm reference
* The degeneration resistor is the loads' poly, so the hold pair's gm times
* the load resistance stays between 3.5 and 4.5 over every corner.
xreference_mirror reference reference_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 4 bleed units
xreference_pdiode reference_pgate reference_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 4 bleed units
xreference_diode reference reference vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 4 fingers of the hold pair, about 90 uA
xreference_wide reference_pgate reference degenerate vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22   $ four times the diode
xreference_resistor0 degenerate vss vss sky130_fd_pr__res_high_po_1p41 l=8   $ 2.1 kohm, four in parallel set gm
xreference_resistor1 degenerate vss vss sky130_fd_pr__res_high_po_1p41 l=8   $ 2.1 kohm, four in parallel set gm
xreference_resistor2 degenerate vss vss sky130_fd_pr__res_high_po_1p41 l=8   $ 2.1 kohm, four in parallel set gm
xreference_resistor3 degenerate vss vss sky130_fd_pr__res_high_po_1p41 l=8   $ 2.1 kohm, four in parallel set gm
xcopy tail_bias reference_pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   $ 2 bleed units
xcopy_diode tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   $ 2 tail units at long l, so the tails keep their ratio over vds
xstart reference_pgate nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ under 1 uA, lifts the reference out of its zero-current state
.ends
