.subckt deser4 clk d s0 s1 w0 w1 w2 w3 vdd vss
* shift register, newest bit in shift0
x0 d clk shift0 shift0_n vdd vss dff
x1 shift0 clk shift1 shift1_n vdd vss dff
x2 shift1 clk shift2 shift2_n vdd vss dff
x3 shift2 clk shift3 shift3_n vdd vss dff

* load in state 00, the edge that raises q0
xm0 load s0 load_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-up
xm1 load_stack s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pull-up
xm2 load s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm3 load s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm4 load_n load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ drives eight gates
xm5 load_n load vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ drives eight gates

* word bit 0, earliest
xm6 next0 load shift3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm7 next0 load_n shift3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm8 next0 load_n w0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
xm9 next0 load w0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
x4 next0 clk w0 word0_n vdd vss dff

* word bit 1
xm10 next1 load shift2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm11 next1 load_n shift2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm12 next1 load_n w1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
xm13 next1 load w1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
x5 next1 clk w1 word1_n vdd vss dff

* word bit 2
xm14 next2 load shift1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm15 next2 load_n shift1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm16 next2 load_n w2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
xm17 next2 load w2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
x6 next2 clk w2 word2_n vdd vss dff

* word bit 3
xm18 next3 load shift0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm19 next3 load_n shift0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm20 next3 load_n w3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
xm21 next3 load w3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold gate
x7 next3 clk w3 word3_n vdd vss dff
.ends
