.subckt strongarm clk in_p in_n q qb vdd vss
* tail and input pair
xm0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16   $ fast integration in a 500 ps phase
xm1 integrate_p in_p tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ wl 1.8 um2 and gain for offset sigma
xm2 integrate_n in_n tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16   $ wl 1.8 um2 and gain for offset sigma

* regenerative pair
xm3 decide_n decide_p integrate_p vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matching and regeneration
xm4 decide_p decide_n integrate_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matching and regeneration
xm5 decide_n decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matching and regeneration
xm6 decide_p decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ matching and regeneration

* precharge while clk is low
xm7 decide_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ resets within the low phase
xm8 decide_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ resets within the low phase
xm9 integrate_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ clears the last decision
xm10 integrate_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ clears the last decision

* nand set-reset latch
xm11 q decide_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ sets q fast
xm12 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds only
xm13 q qb set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ feedback on top
xm14 set_stack decide_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decision at the bottom, equal load in either state
xm15 qb decide_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ sets qb fast
xm16 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds only
xm17 qb q reset_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ feedback on top
xm18 reset_stack decide_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ decision at the bottom, equal load in either state
.ends
