limiter cascade: gain, bandwidth, swing, headroom, stability and a 2 Gb/s eye
.include ../spice/limiter_stage.spice
.include ../spice/strongarm.spice

.param input_cm = 1.0

vsupply vdd 0 {vdd}
vfirst vdd_first 0 {vdd}
vsecond vdd_second 0 {vdd}
vground vss 0 0

* 20 uA reference into a unit diode
iref vdd nbias 20u
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch output, 250 mVppd PRBS7 behind 1.5 kohm and 10 fF a side
* PWL from gabrel.stimulus --bits 140 --swing 0.5 --common 0, its p side used as the difference
vdiff drive 0 dc 0 ac 1 pwl(
+ 0.000n -0.125 2.470n -0.125 2.530n 0.125 3.470n 0.125 3.530n -0.125 5.470n -0.125
+ 5.530n 0.125 5.970n 0.125 6.030n -0.125 6.470n -0.125 6.530n 0.125 6.970n 0.125
+ 7.030n -0.125 8.470n -0.125 8.530n 0.125 10.470n 0.125 10.530n -0.125 11.470n -0.125
+ 11.530n 0.125 11.970n 0.125 12.030n -0.125 13.470n -0.125 13.530n 0.125 13.970n 0.125
+ 14.030n -0.125 14.470n -0.125 14.530n 0.125 15.470n 0.125 15.530n -0.125 16.470n -0.125
+ 16.530n 0.125 17.970n 0.125 18.030n -0.125 18.470n -0.125 18.530n 0.125 18.970n 0.125
+ 19.030n -0.125 19.470n -0.125 19.530n 0.125 19.970n 0.125 20.030n -0.125 20.970n -0.125
+ 21.030n 0.125 23.470n 0.125 23.530n -0.125 23.970n -0.125 24.030n 0.125 24.470n 0.125
+ 24.530n -0.125 26.470n -0.125 26.530n 0.125 27.970n 0.125 28.030n -0.125 29.470n -0.125
+ 29.530n 0.125 29.970n 0.125 30.030n -0.125 30.970n -0.125 31.030n 0.125 31.470n 0.125
+ 31.530n -0.125 32.470n -0.125 32.530n 0.125 33.470n 0.125 33.530n -0.125 33.970n -0.125
+ 34.030n 0.125 34.970n 0.125 35.030n -0.125 35.470n -0.125 35.530n 0.125 35.970n 0.125
+ 36.030n -0.125 36.470n -0.125 36.530n 0.125 37.470n 0.125 37.530n -0.125 37.970n -0.125
+ 38.030n 0.125 39.970n 0.125 40.030n -0.125 40.470n -0.125 40.530n 0.125 41.470n 0.125
+ 41.530n -0.125 42.970n -0.125 43.030n 0.125 43.970n 0.125 44.030n -0.125 44.470n -0.125
+ 44.530n 0.125 44.970n 0.125 45.030n -0.125 45.970n -0.125 46.030n 0.125 46.470n 0.125
+ 46.530n -0.125 46.970n -0.125 47.030n 0.125 48.470n 0.125 48.530n -0.125 48.970n -0.125
+ 49.030n 0.125 50.470n 0.125 50.530n -0.125 51.470n -0.125 51.530n 0.125 52.470n 0.125
+ 52.530n -0.125 53.470n -0.125 53.530n 0.125 53.970n 0.125 54.030n -0.125 54.470n -0.125
+ 54.530n 0.125 54.970n 0.125 55.030n -0.125 55.470n -0.125 55.530n 0.125 55.970n 0.125
+ 56.030n -0.125 56.470n -0.125 56.530n 0.125 59.970n 0.125 60.030n -0.125 62.970n -0.125
+ 63.030n 0.125 63.470n 0.125 63.530n -0.125 65.970n -0.125 66.030n 0.125 66.970n 0.125
+ 67.030n -0.125 68.970n -0.125 69.030n 0.125 69.470n 0.125 69.530n -0.125 70.000n -0.125)
ecm_p drive_p 0 value={input_cm + 0.5*v(drive)}
ecm_n drive_n 0 value={input_cm - 0.5*v(drive)}
rsource_p drive_p in1_p 1.5k
rsource_n drive_n in1_n 1.5k
clatch_p in1_p vss 10f
clatch_n in1_n vss 10f

* the two stages of the lane and their wires
xfirst in1_p in1_n out1_p out1_n nbias vdd_first vss limiter_stage
cwire1_p out1_p vss 10f
cwire1_n out1_n vss 10f
xsecond out1_p out1_n out2_p out2_n nbias vdd_second vss limiter_stage
cwire2_p out2_p vss 10f
cwire2_n out2_n vss 10f

* both samplers, clocked at the bit centres
vclk clk_source 0 pulse(0 {vdd} 0.33n 50p 50p 450p 1n)
vclkb clkb_source 0 pulse(0 {vdd} 0.83n 50p 50p 450p 1n)
rclk clk_source clk 100
rclkb clkb_source clkb 100
xsample_even clk out2_p out2_n even even_b vdd vss strongarm
xsample_odd clkb out2_p out2_n odd odd_b vdd vss strongarm
ceven even vss 5f
ceven_b even_b vss 5f
codd odd vss 5f
codd_b odd_b vss 5f

* small step into a copy of the cascade, samplers held in precharge
vstep step 0 pwl(0 -5m 1n -5m 1.01n 5m)
estep_p step_p 0 value={input_cm + 0.5*v(step)}
estep_n step_n 0 value={input_cm - 0.5*v(step)}
xstepfirst step_p step_n step1_p step1_n nbias vdd vss limiter_stage
cstepwire1_p step1_p vss 10f
cstepwire1_n step1_n vss 10f
xstepsecond step1_p step1_n step2_p step2_n nbias vdd vss limiter_stage
cstepwire2_p step2_p vss 10f
cstepwire2_n step2_n vss 10f
xstep_even vss step2_p step2_n step_even step_even_b vdd vss strongarm
xstep_odd vss step2_p step2_n step_odd step_odd_b vdd vss strongarm

.control
set num_threads=1

* operating point at the latch's lowest common mode, then at its nominal
alterparam input_cm = 0.95
reset
op
let low_cm_tail = v(xfirst.tail_in)
set low_cm_tail_value = "$&low_cm_tail"
alterparam input_cm = 1.0
reset
op
let current_first = -i(vfirst)*1000
let current_second = -i(vsecond)*1000
let current_ma = current_first
if current_second gt current_ma
  let current_ma = current_second
end
let out_cm_v = (v(out1_p) + v(out1_n))/2
let out2_cm = (v(out2_p) + v(out2_n))/2
if out2_cm lt out_cm_v
  let out_cm_v = out2_cm
end
let tail_vds_v = $low_cm_tail_value
if v(xfirst.tail_in) lt tail_vds_v
  let tail_vds_v = v(xfirst.tail_in)
end
if v(xfirst.tail_out) lt tail_vds_v
  let tail_vds_v = v(xfirst.tail_out)
end
if v(xfirst.cross_p) lt tail_vds_v
  let tail_vds_v = v(xfirst.cross_p)
end
if v(xsecond.tail_in) lt tail_vds_v
  let tail_vds_v = v(xsecond.tail_in)
end
if v(xsecond.tail_out) lt tail_vds_v
  let tail_vds_v = v(xsecond.tail_out)
end
if v(xsecond.cross_p) lt tail_vds_v
  let tail_vds_v = v(xsecond.cross_p)
end
let mid_cm_v = (v(xfirst.mid_p) + v(xfirst.mid_n))/2
echo "current_ma = $&current_ma"
echo "out_cm_v = $&out_cm_v"
echo "tail_vds_v = $&tail_vds_v"
echo "mid_cm_v = $&mid_cm_v"

* one stage against its real load, the next stage
ac dec 100 1e6 30e9
let stage1 = db(v(out1_p,out1_n)/v(in1_p,in1_n))
let stage2 = db(v(out2_p,out2_n)/v(out1_p,out1_n))
let gain_db = stage1[0]
let gain2_db = stage2[0]
let peak1 = vecmax(stage1) - gain_db
let peak2 = vecmax(stage2) - gain2_db
let input_current = (v(drive_p) - v(in1_p))/1.5k
let input_admittance = imag(input_current/v(in1_p))/(2*pi*frequency)
meas ac input_cap find input_admittance at=1e9
let input_cap_ff = input_cap*1e15 - 10
let edge1 = gain_db - 3
let edge2 = gain2_db - 3
meas ac bandwidth_hz when stage1=edge1 fall=last
meas ac bandwidth2_hz when stage2=edge2 fall=last
let bandwidth_ghz = bandwidth_hz/1e9
let bandwidth2_ghz = bandwidth2_hz/1e9
echo "gain_db = $&gain_db"
echo "input_cap_ff = $&input_cap_ff"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "peaking_db = $&peak1"
echo "gain2_db = $&gain2_db"
echo "bandwidth2_ghz = $&bandwidth2_ghz"
echo "peaking2_db = $&peak2"

* dc transfer both ways, where a latch would show two branches
dc vdiff -0.3 0.3 1m
let transfer_up = v(out2_p) - v(out2_n)
let transfer_first = v(out1_p) - v(out1_n)
meas dc zero_up find v(drive) when transfer_up=0 cross=1
set zero_up_value = "$&zero_up"
let out_swing_mv = (transfer_up[425] - transfer_up[175])*1000
let limited_high = transfer_up[425]
let limited_low = transfer_up[175]
set limited_high = "$&limited_high"
set limited_low = "$&limited_low"
let out1_swing_mv = (transfer_first[425] - transfer_first[175])*1000
let slope = deriv(transfer_up)
let dc_slope_min = vecmin(slope)
echo "out_swing_mv = $&out_swing_mv"
echo "out1_swing_mv = $&out1_swing_mv"
echo "dc_slope_min = $&dc_slope_min"
dc vdiff 0.3 -0.3 -1m
let transfer_down = v(out2_p) - v(out2_n)
meas dc zero_down find v(drive) when transfer_down=0 cross=1
let dc_hysteresis_mv = abs($zero_up_value - zero_down)*1000
echo "dc_hysteresis_mv = $&dc_hysteresis_mv"

* prbs7 and the small step
tran 1p 70n
let response1 = v(step1_p) - v(step1_n)
let response2 = v(step2_p) - v(step2_n)
meas tran step1_initial find response1 at=0.9n
meas tran step1_final find response1 at=5n
meas tran step1_peak max response1 from=1n to=5n
meas tran step2_initial find response2 at=0.9n
meas tran step2_final find response2 at=5n
meas tran step2_peak max response2 from=1n to=5n
meas tran step2_late pp response2 from=3n to=5n
let settling_pp_uv = step2_late*1e6
let overshoot1_pct = 100*(step1_peak - step1_final)/(step1_final - step1_initial)
let overshoot2_pct = 100*(step2_peak - step2_final)/(step2_final - step2_initial)
echo "overshoot1_pct = $&overshoot1_pct"
echo "overshoot2_pct = $&overshoot2_pct"
echo "settling_pp_uv = $&settling_pp_uv"

* eye width from the spread of zero crossings folded on one unit interval
* eye height from samples half a unit after the mean crossing, sorted by the bit sent
linearize v(out2_p) v(out2_n) v(drive)
let output = v(out2_p) - v(out2_n)
let sent = v(drive)
let dt = time[1] - time[0]
let unit = floor(500p/dt + 0.5)
let points = length(output)
let index = 1
while index lt points - 1
  if output[index]*output[0] lt 0
    break
  end
  let index = index + 1
end
* the pattern's first edge is at 2.5 ns
let delay = index - floor(2.5n/dt + 0.5)
let first = 10
let last = floor((points - 1 - delay - unit)/unit)
let count = 0
let phase_min = unit
let phase_max = -unit
let phase_sum = 0
let bit = first
while bit le last
  let start = bit*unit + delay - floor(unit/2)
  if output[start]*output[start + unit - 1] lt 0
    let window = output[start, start + unit - 1]
    let before = window*window[0] gt 0
    let cross = mean(before)*length(before) - 1
    let fraction = window[cross]/(window[cross] - window[cross + 1])
    let phase = cross + fraction - floor(unit/2)
    if phase lt phase_min
      let phase_min = phase
    end
    if phase gt phase_max
      let phase_max = phase
    end
    let phase_sum = phase_sum + phase
    let count = count + 1
  end
  let bit = bit + 1
end
let phase_mean = phase_sum/count
let eye_width_ui = 1 - (phase_max - phase_min)/unit
let one_min = 10
let zero_max = -10
let errors = 0
let bit = first
while bit le last
  let sample = floor(bit*unit + delay + phase_mean + unit/2 + 0.5)
  let reference = floor(bit*unit + unit/2 + 0.5)
  if sent[reference] gt 0
    if output[sample] lt one_min
      let one_min = output[sample]
    end
    if output[sample] lt 0
      let errors = errors + 1
    end
  else
    if output[sample] gt zero_max
      let zero_max = output[sample]
    end
    if output[sample] gt 0
      let errors = errors + 1
    end
  end
  let bit = bit + 1
end
let eye_height_mv = (one_min - zero_max)*1000
let settled = output[first*unit + delay, points - 1]
let prbs_overshoot_pct = 100*(vecmax(settled) - $limited_high)/($limited_high - $limited_low)
let delay_ps = (delay + phase_mean)*dt*1e12
let bits_checked = last - first + 1
echo "eye_height_mv = $&eye_height_mv"
echo "eye_width_ui = $&eye_width_ui"
echo "prbs_overshoot_pct = $&prbs_overshoot_pct"
echo "bit_errors = $&errors"
echo "bits_checked = $&bits_checked"
echo "delay_ps = $&delay_ps"
.endc
.end
