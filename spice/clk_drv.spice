.subckt clk_drv in_p in_n div_clk clk clkb clk250 vdd vss
* The line's output is AC coupled down to about 1.35 V, where a differential comparator of
* each polarity can swing to the inverter threshold. Both clk and clkb rise on their own
* comparator's rising output, so their spacing holds at half a period.

* coupling and input bias
xcp gate_p in_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ about 50 fF against 15 fF of gates
xcn gate_n in_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5   $ about 50 fF against 15 fF of gates
xrbp gate_p middle vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5   $ about 26 kohm, 1.5 ns with the coupling
xrbn gate_n middle vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5   $ about 26 kohm, 1.5 ns with the coupling
xrtop vdd middle vss sky130_fd_pr__res_xhigh_po_0p35 l=4   $ about 30 kohm, 1.36 V at tt
xrbottom middle vss vss sky130_fd_pr__res_xhigh_po_0p35 l=12.5   $ about 90 kohm, 1.36 V at tt
xmid vss middle vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ about 260 fF, holds the bias through ripple

* comparator current, from a diode rather than from the supply
xrref vdd reference vss sky130_fd_pr__res_xhigh_po_0p35 l=7   $ about 51 kohm, near 20 uA at tt
xmref reference reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ mirror reference

* clk comparator
xm1a mirror_p gate_p tail_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ low gate-source drop for the tail
xm1b compare_p gate_n tail_p vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ low gate-source drop for the tail
xm1c mirror_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast mirror pole
xm1d compare_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast mirror pole
xmtp tail_p reference vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ eight references

* clkb comparator, a copy on swapped inputs
xm2a mirror_n gate_n tail_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ low gate-source drop for the tail
xm2b compare_n gate_p tail_n vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=3.58 ps=7.16   $ low gate-source drop for the tail
xm2c mirror_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast mirror pole
xm2d compare_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ fast mirror pole
xmtn tail_n reference vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16   $ eight references

* clk buffer
xm3pn first_p compare_p vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ light on the comparator
xm3pp first_p compare_p vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ light on the comparator
xm4pn clk first_p vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=3.08 ps=6.16   $ sampler and 8 flop clocks with wire
xm4pp clk first_p vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=3 ad=1.93 as=1.93 pd=8.3 ps=8.3   $ sampler and 8 flop clocks with wire

* clkb buffer, a copy
xm3nn first_n compare_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ light on the comparator
xm3np first_n compare_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ light on the comparator
xm4nn clkb first_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=3.08 ps=6.16   $ sampler and 8 flop clocks with wire
xm4np clkb first_n vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=3 ad=1.93 as=1.93 pd=8.3 ps=8.3   $ sampler and 8 flop clocks with wire

* word clock buffer
xm5n word_n div_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ light on the divider
xm5p word_n div_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ light on the divider
xm6n clk250 word_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 50 fF of logic and wire
xm6p clk250 word_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 50 fF of logic and wire
.ends
