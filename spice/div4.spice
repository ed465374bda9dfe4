.subckt div4 clk sync ld0 ld1 q0 q1 vdd vss
* the odd copy latches the even state while its clk is high and loads the count after it, so it steps in the same phase half a period behind
xm0 clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ latch clock
xm1 clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ latch clock
xm2 sync_n sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static select
xm3 sync_n sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ static select

* ld0 latch, transparent while clk is high
xm4 copy0_up ld0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ stacked pull-up
xm5 copy0_n clock_n copy0_up vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ stacked pull-up
xm6 copy0_n clk copy0_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm7 copy0_down ld0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm8 copy0 copy0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm9 copy0 copy0_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ minimum
xm10 copy0_keep_up copy0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm11 copy0_n clk copy0_keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm12 copy0_n clock_n copy0_keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm13 copy0_keep_down copy0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing

* ld1 latch, transparent while clk is high
xm14 copy1_up ld1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ stacked pull-up
xm15 copy1_n clock_n copy1_up vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ stacked pull-up
xm16 copy1_n clk copy1_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm17 copy1_down ld1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm18 copy1 copy1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm19 copy1 copy1_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ minimum
xm20 copy1_keep_up copy1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm21 copy1_n clk copy1_keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm22 copy1_n clock_n copy1_keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm23 copy1_keep_down copy1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing

* next q0: not q1, or not copy1
xm24 next0 sync copy1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm25 next0 sync_n copy1_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm26 next0 sync_n q1_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ count gate
xm27 next0 sync q1_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ count gate
x0 next0 clk q0 q0_n vdd vss dff

* next q1: q0, or copy0
xm28 next1 sync copy0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm29 next1 sync_n copy0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ load gate
xm30 next1 sync_n q0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ count gate
xm31 next1 sync q0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ count gate
x1 next1 clk q1 q1_n vdd vss dff
.ends
