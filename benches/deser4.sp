deserialiser with its sampler and divider, both half-rate paths
.include ../spice/strongarm.spice
.include ../spice/dff.spice
.include ../spice/div4.spice
.include ../spice/deser4.spice

* supplies, one a path so each current reads alone
vdd_even vdd_even 0 {vdd}
vdd_odd vdd_odd 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vss vss 0 0

* limiter output: prbs7 from bit 0, seed 1, 600 mvppd at 1.2 v, 80 ps edges
vdata_p data_source_p 0 pwl(
+ 0.0000n 1.0500
+ 2.4600n 1.0500
+ 2.5400n 1.3500
+ 3.4600n 1.3500
+ 3.5400n 1.0500
+ 5.4600n 1.0500
+ 5.5400n 1.3500
+ 5.9600n 1.3500
+ 6.0400n 1.0500
+ 6.4600n 1.0500
+ 6.5400n 1.3500
+ 6.9600n 1.3500
+ 7.0400n 1.0500
+ 8.4600n 1.0500
+ 8.5400n 1.3500
+ 10.4600n 1.3500
+ 10.5400n 1.0500
+ 11.4600n 1.0500
+ 11.5400n 1.3500
+ 11.9600n 1.3500
+ 12.0400n 1.0500
+ 13.4600n 1.0500
+ 13.5400n 1.3500
+ 13.9600n 1.3500
+ 14.0400n 1.0500
+ 14.4600n 1.0500
+ 14.5400n 1.3500
+ 15.4600n 1.3500
+ 15.5400n 1.0500
+ 16.4600n 1.0500
+ 16.5400n 1.3500
+ 17.9600n 1.3500
+ 18.0400n 1.0500
+ 18.4600n 1.0500
+ 18.5400n 1.3500
+ 18.9600n 1.3500
+ 19.0400n 1.0500
+ 19.4600n 1.0500
+ 19.5400n 1.3500
+ 19.9600n 1.3500
+ 20.0400n 1.0500
+ 20.9600n 1.0500
+ 21.0400n 1.3500
+ 23.4600n 1.3500
+ 23.5400n 1.0500
+ 23.9600n 1.0500
+ 24.0400n 1.3500
+ 24.4600n 1.3500
+ 24.5400n 1.0500
+ 26.4600n 1.0500
+ 26.5400n 1.3500
+ 27.9600n 1.3500
+ 28.0400n 1.0500
+ 29.4600n 1.0500
+ 29.5400n 1.3500
+ 29.9600n 1.3500
+ 30.0400n 1.0500
+ 30.9600n 1.0500
+ 31.0400n 1.3500
+ 31.4600n 1.3500
+ 31.5400n 1.0500
+ 32.4600n 1.0500
+ 32.5400n 1.3500
+ 33.4600n 1.3500
+ 33.5400n 1.0500
+ 33.9600n 1.0500
+ 34.0400n 1.3500
+ 34.9600n 1.3500
+ 35.0400n 1.0500
+ 35.4600n 1.0500
+ 35.5400n 1.3500
+ 35.9600n 1.3500
+ 36.0400n 1.0500
+ 36.4600n 1.0500
+ 36.5400n 1.3500
+ 37.4600n 1.3500
+ 37.5400n 1.0500
+ 37.9600n 1.0500
+ 38.0400n 1.3500
+ 39.9600n 1.3500
+ 40.0400n 1.0500
+ 40.4600n 1.0500
+ 40.5400n 1.3500
+ 41.4600n 1.3500
+ 41.5400n 1.0500
+ 42.9600n 1.0500
+ 43.0400n 1.3500
+ 43.9600n 1.3500
+ 44.0400n 1.0500
+ 44.4600n 1.0500
+ 44.5400n 1.3500
+ 44.9600n 1.3500
+ 45.0400n 1.0500
+ 45.9600n 1.0500
+ 46.0400n 1.3500
+ 46.4600n 1.3500
+ 46.5400n 1.0500
+ 46.9600n 1.0500
+ 47.0400n 1.3500
+ 48.4600n 1.3500
+ 48.5400n 1.0500
+ 48.9600n 1.0500
+ 49.0400n 1.3500
+ 50.4600n 1.3500
+ 50.5400n 1.0500
+ 51.4600n 1.0500
+ 51.5400n 1.3500
+ 52.4600n 1.3500
+ 52.5400n 1.0500
+ 53.4600n 1.0500
+ 53.5400n 1.3500
+ 53.9600n 1.3500
+ 54.0400n 1.0500
+ 54.4600n 1.0500
+ 54.5400n 1.3500
+ 54.9600n 1.3500
+ 55.0400n 1.0500
+ 55.4600n 1.0500
+ 55.5400n 1.3500
+ 55.9600n 1.3500
+ 56.0400n 1.0500
+ 56.4600n 1.0500
+ 56.5400n 1.3500
+ 59.9600n 1.3500
+ 60.0400n 1.0500
+ 62.9600n 1.0500
+ 63.0400n 1.3500
+ 63.4600n 1.3500
+ 63.5400n 1.0500
+ 65.0000n 1.0500
+ )
vdata_n data_source_n 0 pwl(
+ 0.0000n 1.3500
+ 2.4600n 1.3500
+ 2.5400n 1.0500
+ 3.4600n 1.0500
+ 3.5400n 1.3500
+ 5.4600n 1.3500
+ 5.5400n 1.0500
+ 5.9600n 1.0500
+ 6.0400n 1.3500
+ 6.4600n 1.3500
+ 6.5400n 1.0500
+ 6.9600n 1.0500
+ 7.0400n 1.3500
+ 8.4600n 1.3500
+ 8.5400n 1.0500
+ 10.4600n 1.0500
+ 10.5400n 1.3500
+ 11.4600n 1.3500
+ 11.5400n 1.0500
+ 11.9600n 1.0500
+ 12.0400n 1.3500
+ 13.4600n 1.3500
+ 13.5400n 1.0500
+ 13.9600n 1.0500
+ 14.0400n 1.3500
+ 14.4600n 1.3500
+ 14.5400n 1.0500
+ 15.4600n 1.0500
+ 15.5400n 1.3500
+ 16.4600n 1.3500
+ 16.5400n 1.0500
+ 17.9600n 1.0500
+ 18.0400n 1.3500
+ 18.4600n 1.3500
+ 18.5400n 1.0500
+ 18.9600n 1.0500
+ 19.0400n 1.3500
+ 19.4600n 1.3500
+ 19.5400n 1.0500
+ 19.9600n 1.0500
+ 20.0400n 1.3500
+ 20.9600n 1.3500
+ 21.0400n 1.0500
+ 23.4600n 1.0500
+ 23.5400n 1.3500
+ 23.9600n 1.3500
+ 24.0400n 1.0500
+ 24.4600n 1.0500
+ 24.5400n 1.3500
+ 26.4600n 1.3500
+ 26.5400n 1.0500
+ 27.9600n 1.0500
+ 28.0400n 1.3500
+ 29.4600n 1.3500
+ 29.5400n 1.0500
+ 29.9600n 1.0500
+ 30.0400n 1.3500
+ 30.9600n 1.3500
+ 31.0400n 1.0500
+ 31.4600n 1.0500
+ 31.5400n 1.3500
+ 32.4600n 1.3500
+ 32.5400n 1.0500
+ 33.4600n 1.0500
+ 33.5400n 1.3500
+ 33.9600n 1.3500
+ 34.0400n 1.0500
+ 34.9600n 1.0500
+ 35.0400n 1.3500
+ 35.4600n 1.3500
+ 35.5400n 1.0500
+ 35.9600n 1.0500
+ 36.0400n 1.3500
+ 36.4600n 1.3500
+ 36.5400n 1.0500
+ 37.4600n 1.0500
+ 37.5400n 1.3500
+ 37.9600n 1.3500
+ 38.0400n 1.0500
+ 39.9600n 1.0500
+ 40.0400n 1.3500
+ 40.4600n 1.3500
+ 40.5400n 1.0500
+ 41.4600n 1.0500
+ 41.5400n 1.3500
+ 42.9600n 1.3500
+ 43.0400n 1.0500
+ 43.9600n 1.0500
+ 44.0400n 1.3500
+ 44.4600n 1.3500
+ 44.5400n 1.0500
+ 44.9600n 1.0500
+ 45.0400n 1.3500
+ 45.9600n 1.3500
+ 46.0400n 1.0500
+ 46.4600n 1.0500
+ 46.5400n 1.3500
+ 46.9600n 1.3500
+ 47.0400n 1.0500
+ 48.4600n 1.0500
+ 48.5400n 1.3500
+ 48.9600n 1.3500
+ 49.0400n 1.0500
+ 50.4600n 1.0500
+ 50.5400n 1.3500
+ 51.4600n 1.3500
+ 51.5400n 1.0500
+ 52.4600n 1.0500
+ 52.5400n 1.3500
+ 53.4600n 1.3500
+ 53.5400n 1.0500
+ 53.9600n 1.0500
+ 54.0400n 1.3500
+ 54.4600n 1.3500
+ 54.5400n 1.0500
+ 54.9600n 1.0500
+ 55.0400n 1.3500
+ 55.4600n 1.3500
+ 55.5400n 1.0500
+ 55.9600n 1.0500
+ 56.0400n 1.3500
+ 56.4600n 1.3500
+ 56.5400n 1.0500
+ 59.9600n 1.0500
+ 60.0400n 1.3500
+ 62.9600n 1.3500
+ 63.0400n 1.0500
+ 63.4600n 1.0500
+ 63.5400n 1.3500
+ 65.0000n 1.3500
+ )
rdata_p data_source_p in_p 500
rdata_n data_source_n in_n 500

* 1 ghz clocks from inverters, rising in the middle of the even and odd bits
vclock clock_source 0 pwl(0 {vdd} 0.175n {vdd} 0.225n 0 0.675n 0 0.725n {vdd} 1n {vdd}) r=0
vclock_b clock_b_source 0 pwl(0 0 0.175n 0 0.225n {vdd} 0.675n {vdd} 0.725n 0 1n 0) r=0
rclock clock_source clock_in 200
rclock_b clock_b_source clock_b_in 200
xm0 clk clock_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 clk clock_in vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xm2 clkb clock_b_in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 clkb clock_b_in vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cclock clk 0 20f
cclock_b clkb 0 20f

* odd divider loads the even state for the first 5 ns
vsync sync_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
rsync sync_source div_sync 1k

* even path; its ld pins on the odd state only balance the two dividers' loads
xsampler_even clk in_p in_n bit_even bit_even_n vdd_even vss strongarm
xdiv_even clk vss state0_odd state1_odd state0_even state1_even vdd_even vss div4
xdeser_even clk bit_even state0_even state1_even even0 even1 even2 even3 vdd_even vss deser4

* odd path
xsampler_odd clkb in_p in_n bit_odd bit_odd_n vdd_odd vss strongarm
xdiv_odd clkb div_sync state0_even state1_even state0_odd state1_odd vdd_odd vss div4
xdeser_odd clkb bit_odd state0_odd state1_odd odd0 odd1 odd2 odd3 vdd_odd vss deser4

* clk250 buffer as in the clock driver, and its copy on the odd divider
xm4 clk250_mid state0_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 clk250_mid state0_even vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm6 clk250 clk250_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 clk250 clk250_mid vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cclock250 clk250 0 50f
xm8 dummy_mid state0_odd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 dummy_mid state0_odd vdd_clock vdd_clock sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cbit_even bit_even 0 5f
cbit_odd bit_odd 0 5f
cstate0_even state0_even 0 5f
cstate1_even state1_even 0 5f
cstate0_odd state0_odd 0 5f
cstate1_odd state1_odd 0 5f
ceven0 even0 0 10f
ceven1 even1 0 10f
ceven2 even2 0 10f
ceven3 even3 0 10f
codd0 odd0 0 10f
codd1 odd1 0 10f
codd2 odd2 0 10f
codd3 odd3 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 60n
meas tran current_even avg i(vdd_even) from=20n to=60n
meas tran current_odd avg i(vdd_odd) from=20n to=60n
let current_ma = -1000 * current_even
let current_both_ma = -1000 * (current_even + current_odd)
echo "current_ma = $&current_ma"
echo "current_both_ma = $&current_both_ma"
wrdata deser4_waves.txt v(clk) v(clkb) v(clk250) v(in_p,in_n) v(bit_even) v(bit_odd) v(even0) v(even1) v(even2) v(even3) v(odd0) v(odd1) v(odd2) v(odd3) v(xdeser_even.next0) v(xdeser_even.next1) v(xdeser_even.next2) v(xdeser_even.next3) v(xdeser_odd.next0) v(xdeser_odd.next1) v(xdeser_odd.next2) v(xdeser_odd.next3) v(state0_even) v(state1_even) v(state0_odd) v(state1_odd) v(xdeser_even.shift0) v(xdeser_even.shift1) v(xdeser_even.shift2) v(xdeser_odd.shift0) v(xdeser_odd.shift1) v(xdeser_odd.shift2) v(xdeser_even.load) v(xdeser_odd.load)
.endc
.end
