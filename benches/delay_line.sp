delay line stepped through every phase code with the clock running
.include ../spice/term.spice
.include ../spice/bias.spice
.include ../spice/clk_rx.spice
.include ../spice/delay_line.spice
.include ../spice/clk_drv.spice
.include ../spice/strongarm.spice
.include ../spice/dff.spice
.include ../spice/div4.spice

* supplies, the clock path alone on vdd
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vss vss 0 0

* bias block as in the lane, on the load supply so that i(vdd) is the clock path's own current
iref vdd_load iref 20u
xbias iref nbias vb_in vdd_load vss bias

* forwarded clock: the stimulus tool's clock levels, 600 mVppd open circuit, 60 ps edges, 50 ohm a side
vclock_p drive_p 0 pwl(0 1.05 0.47n 1.05 0.53n 0.75 0.97n 0.75 1.03n 1.05 1.47n 1.05) r=0.47n
vclock_n drive_n 0 pwl(0 0.75 0.47n 0.75 0.53n 1.05 0.97n 1.05 1.03n 0.75 1.47n 0.75) r=0.47n
rsource_p drive_p pad_p 50
rsource_n drive_n pad_n 50

* clock path
xterm pad_p pad_n vss term
xrx pad_p pad_n fwd_p fwd_n nbias vdd vss clk_rx
xline fwd_p fwd_n delayed_p delayed_n
+ phase_unit0 phase_unit1 phase_unit2 phase_unit3 phase_unit4 phase_unit5 phase_unit6 phase_unit7 phase_unit8 phase_unit9 phase_unit10 phase_unit11 phase_unit12 phase_unit13 phase_unit14 phase_unit15
+ phase_unit16 phase_unit17 phase_unit18 phase_unit19 phase_unit20 phase_unit21 phase_unit22 phase_unit23 phase_unit24 phase_unit25 phase_unit26 phase_unit27 phase_unit28 phase_unit29 phase_unit30 phase_unit31
+ phase_unit32 phase_unit33 phase_unit34 phase_unit35 phase_unit36 phase_unit37 phase_unit38 phase_unit39 phase_unit40 phase_unit41 phase_unit42 phase_unit43 phase_unit44 phase_unit45 phase_unit46 phase_unit47
+ phase_unit48 phase_unit49 phase_unit50 phase_unit51 phase_unit52 phase_unit53 phase_unit54 phase_unit55 phase_unit56 phase_unit57 phase_unit58 phase_unit59 phase_unit60 phase_unit61 phase_unit62
+ nbias vdd vss delay_line
xdrv delayed_p delayed_n count0 clk clkb clk250 vdd vss clk_drv

* wire loads
cwire_fwd_p fwd_p vss 5f
cwire_fwd_n fwd_n vss 5f
cwire_delayed_p delayed_p vss 5f
cwire_delayed_n delayed_n vss 5f
cwire_clk clk vss 20f
cwire_clkb clkb vss 20f
cwire_count0 count0 vss 8f
clogic clk250 vss 50f

* samplers and dividers as in the lane
* Stand-ins: the samplers' data input is a fixed 100 mV from ideal sources, and each deserialiser
* is its eight flops' clock inverters with their load (deser4_clock), because whole deserialisers
* double the run time.
vdata_p data_p 0 1.25
vdata_n data_n 0 1.15
xsample_even clk data_p data_n bit_even bit_even_b vdd_load vss strongarm
xsample_odd clkb data_p data_n bit_odd bit_odd_b vdd_load vss strongarm
xdiv_even clk vss count0 count1 count0 count1 vdd_load vss div4
xdiv_odd clkb vss count0 count1 count_odd0 count_odd1 vdd_load vss div4
xdeser_even clk vdd_load vss deser4_clock
xdeser_odd clkb vdd_load vss deser4_clock

.subckt deser4_clock clk vdd vss
xn clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3   $ eight flops
xp clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=5.12 l=0.15 nf=2 ad=0.7424 as=1.4848 pd=3.14 ps=6.28   $ eight flops
cinner clock_n vss 40f   $ eight flops' clocked gates
.ends

* phase code, one unit every 4 ns from 12 ns, through the register's output resistance
vcode0 code0 0 pwl(0 0 12n 0 12.1n {vdd})
rcode0 code0 phase_unit0 1k
vcode1 code1 0 pwl(0 0 16n 0 16.1n {vdd})
rcode1 code1 phase_unit1 1k
vcode2 code2 0 pwl(0 0 20n 0 20.1n {vdd})
rcode2 code2 phase_unit2 1k
vcode3 code3 0 pwl(0 0 24n 0 24.1n {vdd})
rcode3 code3 phase_unit3 1k
vcode4 code4 0 pwl(0 0 28n 0 28.1n {vdd})
rcode4 code4 phase_unit4 1k
vcode5 code5 0 pwl(0 0 32n 0 32.1n {vdd})
rcode5 code5 phase_unit5 1k
vcode6 code6 0 pwl(0 0 36n 0 36.1n {vdd})
rcode6 code6 phase_unit6 1k
vcode7 code7 0 pwl(0 0 40n 0 40.1n {vdd})
rcode7 code7 phase_unit7 1k
vcode8 code8 0 pwl(0 0 44n 0 44.1n {vdd})
rcode8 code8 phase_unit8 1k
vcode9 code9 0 pwl(0 0 48n 0 48.1n {vdd})
rcode9 code9 phase_unit9 1k
vcode10 code10 0 pwl(0 0 52n 0 52.1n {vdd})
rcode10 code10 phase_unit10 1k
vcode11 code11 0 pwl(0 0 56n 0 56.1n {vdd})
rcode11 code11 phase_unit11 1k
vcode12 code12 0 pwl(0 0 60n 0 60.1n {vdd})
rcode12 code12 phase_unit12 1k
vcode13 code13 0 pwl(0 0 64n 0 64.1n {vdd})
rcode13 code13 phase_unit13 1k
vcode14 code14 0 pwl(0 0 68n 0 68.1n {vdd})
rcode14 code14 phase_unit14 1k
vcode15 code15 0 pwl(0 0 72n 0 72.1n {vdd})
rcode15 code15 phase_unit15 1k
vcode16 code16 0 pwl(0 0 76n 0 76.1n {vdd})
rcode16 code16 phase_unit16 1k
vcode17 code17 0 pwl(0 0 80n 0 80.1n {vdd})
rcode17 code17 phase_unit17 1k
vcode18 code18 0 pwl(0 0 84n 0 84.1n {vdd})
rcode18 code18 phase_unit18 1k
vcode19 code19 0 pwl(0 0 88n 0 88.1n {vdd})
rcode19 code19 phase_unit19 1k
vcode20 code20 0 pwl(0 0 92n 0 92.1n {vdd})
rcode20 code20 phase_unit20 1k
vcode21 code21 0 pwl(0 0 96n 0 96.1n {vdd})
rcode21 code21 phase_unit21 1k
vcode22 code22 0 pwl(0 0 100n 0 100.1n {vdd})
rcode22 code22 phase_unit22 1k
vcode23 code23 0 pwl(0 0 104n 0 104.1n {vdd})
rcode23 code23 phase_unit23 1k
vcode24 code24 0 pwl(0 0 108n 0 108.1n {vdd})
rcode24 code24 phase_unit24 1k
vcode25 code25 0 pwl(0 0 112n 0 112.1n {vdd})
rcode25 code25 phase_unit25 1k
vcode26 code26 0 pwl(0 0 116n 0 116.1n {vdd})
rcode26 code26 phase_unit26 1k
vcode27 code27 0 pwl(0 0 120n 0 120.1n {vdd})
rcode27 code27 phase_unit27 1k
vcode28 code28 0 pwl(0 0 124n 0 124.1n {vdd})
rcode28 code28 phase_unit28 1k
vcode29 code29 0 pwl(0 0 128n 0 128.1n {vdd})
rcode29 code29 phase_unit29 1k
vcode30 code30 0 pwl(0 0 132n 0 132.1n {vdd})
rcode30 code30 phase_unit30 1k
vcode31 code31 0 pwl(0 0 136n 0 136.1n {vdd})
rcode31 code31 phase_unit31 1k
vcode32 code32 0 pwl(0 0 140n 0 140.1n {vdd})
rcode32 code32 phase_unit32 1k
vcode33 code33 0 pwl(0 0 144n 0 144.1n {vdd})
rcode33 code33 phase_unit33 1k
vcode34 code34 0 pwl(0 0 148n 0 148.1n {vdd})
rcode34 code34 phase_unit34 1k
vcode35 code35 0 pwl(0 0 152n 0 152.1n {vdd})
rcode35 code35 phase_unit35 1k
vcode36 code36 0 pwl(0 0 156n 0 156.1n {vdd})
rcode36 code36 phase_unit36 1k
vcode37 code37 0 pwl(0 0 160n 0 160.1n {vdd})
rcode37 code37 phase_unit37 1k
vcode38 code38 0 pwl(0 0 164n 0 164.1n {vdd})
rcode38 code38 phase_unit38 1k
vcode39 code39 0 pwl(0 0 168n 0 168.1n {vdd})
rcode39 code39 phase_unit39 1k
vcode40 code40 0 pwl(0 0 172n 0 172.1n {vdd})
rcode40 code40 phase_unit40 1k
vcode41 code41 0 pwl(0 0 176n 0 176.1n {vdd})
rcode41 code41 phase_unit41 1k
vcode42 code42 0 pwl(0 0 180n 0 180.1n {vdd})
rcode42 code42 phase_unit42 1k
vcode43 code43 0 pwl(0 0 184n 0 184.1n {vdd})
rcode43 code43 phase_unit43 1k
vcode44 code44 0 pwl(0 0 188n 0 188.1n {vdd})
rcode44 code44 phase_unit44 1k
vcode45 code45 0 pwl(0 0 192n 0 192.1n {vdd})
rcode45 code45 phase_unit45 1k
vcode46 code46 0 pwl(0 0 196n 0 196.1n {vdd})
rcode46 code46 phase_unit46 1k
vcode47 code47 0 pwl(0 0 200n 0 200.1n {vdd})
rcode47 code47 phase_unit47 1k
vcode48 code48 0 pwl(0 0 204n 0 204.1n {vdd})
rcode48 code48 phase_unit48 1k
vcode49 code49 0 pwl(0 0 208n 0 208.1n {vdd})
rcode49 code49 phase_unit49 1k
vcode50 code50 0 pwl(0 0 212n 0 212.1n {vdd})
rcode50 code50 phase_unit50 1k
vcode51 code51 0 pwl(0 0 216n 0 216.1n {vdd})
rcode51 code51 phase_unit51 1k
vcode52 code52 0 pwl(0 0 220n 0 220.1n {vdd})
rcode52 code52 phase_unit52 1k
vcode53 code53 0 pwl(0 0 224n 0 224.1n {vdd})
rcode53 code53 phase_unit53 1k
vcode54 code54 0 pwl(0 0 228n 0 228.1n {vdd})
rcode54 code54 phase_unit54 1k
vcode55 code55 0 pwl(0 0 232n 0 232.1n {vdd})
rcode55 code55 phase_unit55 1k
vcode56 code56 0 pwl(0 0 236n 0 236.1n {vdd})
rcode56 code56 phase_unit56 1k
vcode57 code57 0 pwl(0 0 240n 0 240.1n {vdd})
rcode57 code57 phase_unit57 1k
vcode58 code58 0 pwl(0 0 244n 0 244.1n {vdd})
rcode58 code58 phase_unit58 1k
vcode59 code59 0 pwl(0 0 248n 0 248.1n {vdd})
rcode59 code59 phase_unit59 1k
vcode60 code60 0 pwl(0 0 252n 0 252.1n {vdd})
rcode60 code60 phase_unit60 1k
vcode61 code61 0 pwl(0 0 256n 0 256.1n {vdd})
rcode61 code61 phase_unit61 1k
vcode62 code62 0 pwl(0 0 260n 0 260.1n {vdd})
rcode62 code62 phase_unit62 1k

* klu: the same figures for less cpu
.options klu

.control
set num_threads=1
save v(pad_p) v(pad_n) v(fwd_p) v(fwd_n) v(xline.stage4_p) v(xline.stage4_n) v(xline.stage8_p) v(xline.stage8_n)
+ v(xline.stage12_p) v(xline.stage12_n) v(delayed_p) v(delayed_n) v(clk) v(clkb) v(count0) i(vdd)
tran 20p 264n
let pad = v(pad_p) - v(pad_n)
let received = v(fwd_p) - v(fwd_n)
let quarter = v(xline.stage4_p) - v(xline.stage4_n)
let half = v(xline.stage8_p) - v(xline.stage8_n)
let three_quarter = v(xline.stage12_p) - v(xline.stage12_n)
let delayed = v(delayed_p) - v(delayed_n)
let clock = v(clk)
let clock_b = v(clkb)
let divided = v(count0)
let supply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata delay_line.txt pad received quarter half three_quarter delayed clock clock_b divided supply
.endc
.end
