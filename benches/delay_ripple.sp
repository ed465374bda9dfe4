clock path delay under supply ripple, longest delay code
.include ../spice/term.spice
.include ../spice/bias.spice
.include ../spice/clk_rx.spice
.include ../spice/delay_line.spice
.include ../spice/clk_drv.spice
.include ../spice/strongarm.spice
.include ../spice/dff.spice
.include ../spice/div4.spice

* 60 mVpp on the clock path's supply, one tone a run
.param ripple_frequency=100meg
vdd vdd 0 sin({vdd} 0.03 {ripple_frequency} 25n)
vdd_load vdd_load 0 {vdd}
vss vss 0 0

* bias block as in the lane, on the rippled supply
iref vdd_load iref 20u
xbias iref nbias vb_in vdd vss bias

* forwarded clock: the stimulus tool's clock levels, 600 mVppd open circuit, 60 ps edges, 50 ohm a side
vclock_p drive_p 0 pwl(0 1.05 0.47n 1.05 0.53n 0.75 0.97n 0.75 1.03n 1.05 1.47n 1.05) r=0.47n
vclock_n drive_n 0 pwl(0 0.75 0.47n 0.75 0.53n 1.05 0.97n 1.05 1.03n 0.75 1.47n 0.75) r=0.47n
rsource_p drive_p pad_p 50
rsource_n drive_n pad_n 50

* clock path, every phase unit on
xterm pad_p pad_n vss term
xrx pad_p pad_n fwd_p fwd_n nbias vdd vss clk_rx
xline fwd_p fwd_n delayed_p delayed_n
+ phase_unit0 phase_unit1 phase_unit2 phase_unit3 phase_unit4 phase_unit5 phase_unit6 phase_unit7 phase_unit8 phase_unit9 phase_unit10 phase_unit11 phase_unit12 phase_unit13 phase_unit14 phase_unit15
+ phase_unit16 phase_unit17 phase_unit18 phase_unit19 phase_unit20 phase_unit21 phase_unit22 phase_unit23 phase_unit24 phase_unit25 phase_unit26 phase_unit27 phase_unit28 phase_unit29 phase_unit30 phase_unit31
+ phase_unit32 phase_unit33 phase_unit34 phase_unit35 phase_unit36 phase_unit37 phase_unit38 phase_unit39 phase_unit40 phase_unit41 phase_unit42 phase_unit43 phase_unit44 phase_unit45 phase_unit46 phase_unit47
+ phase_unit48 phase_unit49 phase_unit50 phase_unit51 phase_unit52 phase_unit53 phase_unit54 phase_unit55 phase_unit56 phase_unit57 phase_unit58 phase_unit59 phase_unit60 phase_unit61 phase_unit62
+ nbias vdd vss delay_line
xdrv delayed_p delayed_n count0 clk clkb clk250 vdd vss clk_drv
vcode code 0 {vdd}
rcode0 code phase_unit0 1k
rcode1 code phase_unit1 1k
rcode2 code phase_unit2 1k
rcode3 code phase_unit3 1k
rcode4 code phase_unit4 1k
rcode5 code phase_unit5 1k
rcode6 code phase_unit6 1k
rcode7 code phase_unit7 1k
rcode8 code phase_unit8 1k
rcode9 code phase_unit9 1k
rcode10 code phase_unit10 1k
rcode11 code phase_unit11 1k
rcode12 code phase_unit12 1k
rcode13 code phase_unit13 1k
rcode14 code phase_unit14 1k
rcode15 code phase_unit15 1k
rcode16 code phase_unit16 1k
rcode17 code phase_unit17 1k
rcode18 code phase_unit18 1k
rcode19 code phase_unit19 1k
rcode20 code phase_unit20 1k
rcode21 code phase_unit21 1k
rcode22 code phase_unit22 1k
rcode23 code phase_unit23 1k
rcode24 code phase_unit24 1k
rcode25 code phase_unit25 1k
rcode26 code phase_unit26 1k
rcode27 code phase_unit27 1k
rcode28 code phase_unit28 1k
rcode29 code phase_unit29 1k
rcode30 code phase_unit30 1k
rcode31 code phase_unit31 1k
rcode32 code phase_unit32 1k
rcode33 code phase_unit33 1k
rcode34 code phase_unit34 1k
rcode35 code phase_unit35 1k
rcode36 code phase_unit36 1k
rcode37 code phase_unit37 1k
rcode38 code phase_unit38 1k
rcode39 code phase_unit39 1k
rcode40 code phase_unit40 1k
rcode41 code phase_unit41 1k
rcode42 code phase_unit42 1k
rcode43 code phase_unit43 1k
rcode44 code phase_unit44 1k
rcode45 code phase_unit45 1k
rcode46 code phase_unit46 1k
rcode47 code phase_unit47 1k
rcode48 code phase_unit48 1k
rcode49 code phase_unit49 1k
rcode50 code phase_unit50 1k
rcode51 code phase_unit51 1k
rcode52 code phase_unit52 1k
rcode53 code phase_unit53 1k
rcode54 code phase_unit54 1k
rcode55 code phase_unit55 1k
rcode56 code phase_unit56 1k
rcode57 code phase_unit57 1k
rcode58 code phase_unit58 1k
rcode59 code phase_unit59 1k
rcode60 code phase_unit60 1k
rcode61 code phase_unit61 1k
rcode62 code phase_unit62 1k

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

* klu: the same figures for less cpu
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad_p) v(pad_n) v(fwd_p) v(fwd_n) v(xline.stage4_p) v(xline.stage4_n) v(xline.stage8_p) v(xline.stage8_n)
+ v(xline.stage12_p) v(xline.stage12_n) v(delayed_p) v(delayed_n) v(clk) v(clkb) v(vdd)
foreach frequency 100e6 500e6
  alterparam ripple_frequency = $frequency
  reset
  tran 20p 45n
  let pad = v(pad_p) - v(pad_n)
  let received = v(fwd_p) - v(fwd_n)
  let quarter = v(xline.stage4_p) - v(xline.stage4_n)
  let half = v(xline.stage8_p) - v(xline.stage8_n)
  let three_quarter = v(xline.stage12_p) - v(xline.stage12_n)
  let delayed = v(delayed_p) - v(delayed_n)
  let clock = v(clk)
  let clock_b = v(clkb)
  let supply = v(vdd)
  wrdata ripple_{$frequency}.txt pad received quarter half three_quarter delayed clock clock_b supply
end
.endc
.end
