.subckt dff d clk q qb vdd vss
* clock complement
xm0 clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ drives the four clock_n gates
xm1 clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ near-equal edges

* master, transparent while clk is low
xm2 master_up d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ stacked pull-up
xm3 master clk master_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ stacked pull-up
xm4 master clock_n master_down vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ balances the pull-up
xm5 master_down d vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68   $ balances the pull-up
xm6 master_back master vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ drives the slave
xm7 master_back master vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives the slave

* master keeper, closed while clk is high
xm8 keep_up master_back vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm9 master clock_n keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm10 master clk keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm11 keep_down master_back vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing

* slave, transparent while clk is high, holds not d
xm12 slave_up master_back vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ clock-to-q path
xm13 slave clock_n slave_up vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94   $ clock-to-q path
xm14 slave clk slave_down vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clock-to-q path
xm15 slave_down master_back vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ clock-to-q path

* slave keeper, closed while clk is low
xm16 slave_back slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm17 slave_back slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum
xm18 hold_up slave_back vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm19 slave clk hold_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm20 slave clock_n hold_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing
xm21 hold_down slave_back vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clocked off while writing

* outputs, q one gate after the slave
xm22 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ drives wire and next stage
xm23 q slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   $ near-equal edges
xm24 qb slave_back vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ lighter output
xm25 qb slave_back vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86   $ lighter output
.ends
