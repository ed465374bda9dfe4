channel with pads, term and couple
.include models/channel.spice
.include models/pad.spice
.include ../spice/term.spice
.include ../spice/couple.spice

vsupply vdd 0 {vdd}

* trace alone between 50 ohm ports, 1 UI pulse
vtrace_p trace_source_p 0 dc 0 ac 0.5 pulse(0 0.5 1n 60p 60p 440p 200n)
vtrace_n trace_source_n 0 dc 0 ac 0.5 180 pulse(0 -0.5 1n 60p 60p 440p 200n)
rtrace_source_p trace_source_p trace_in_p 50
rtrace_source_n trace_source_n trace_in_n 50
xtrace trace_in_p trace_in_n trace_out_p trace_out_n 0 channel
rtrace_load_p trace_out_p 0 50
rtrace_load_n trace_out_n 0 50

* pad at the driver common mode
vpad pad_test 0 dc 0.9 ac 1
xpad_test pad_test vdd 0 pad

* coupling capacitor, receiver side grounded
vcouple couple_test 0 dc 0 ac 1
xcouple_test couple_test 0 0 0 couple

* term driven in common mode
vterm term_test 0 dc 0 ac 1
xterm_test term_test term_test 0 term

* driver, 600 mVppd open circuit, 60 ps edges, prbs7 seed 1
vdrive_p drive_p 0 pwl(
+ 0n 0.75  2.47n 0.75  2.53n 1.05  3.47n 1.05  3.53n 0.75  5.47n 0.75  5.53n 1.05  5.97n 1.05
+ 6.03n 0.75  6.47n 0.75  6.53n 1.05  6.97n 1.05  7.03n 0.75  8.47n 0.75  8.53n 1.05  10.47n 1.05
+ 10.53n 0.75  11.47n 0.75  11.53n 1.05  11.97n 1.05  12.03n 0.75  13.47n 0.75  13.53n 1.05  13.97n 1.05
+ 14.03n 0.75  14.47n 0.75  14.53n 1.05  15.47n 1.05  15.53n 0.75  16.47n 0.75  16.53n 1.05  17.97n 1.05
+ 18.03n 0.75  18.47n 0.75  18.53n 1.05  18.97n 1.05  19.03n 0.75  19.47n 0.75  19.53n 1.05  19.97n 1.05
+ 20.03n 0.75  20.97n 0.75  21.03n 1.05  23.47n 1.05  23.53n 0.75  23.97n 0.75  24.03n 1.05  24.47n 1.05
+ 24.53n 0.75  26.47n 0.75  26.53n 1.05  27.97n 1.05  28.03n 0.75  29.47n 0.75  29.53n 1.05  29.97n 1.05
+ 30.03n 0.75  30.97n 0.75  31.03n 1.05  31.47n 1.05  31.53n 0.75  32.47n 0.75  32.53n 1.05  33.47n 1.05
+ 33.53n 0.75  33.97n 0.75  34.03n 1.05  34.97n 1.05  35.03n 0.75  35.47n 0.75  35.53n 1.05  35.97n 1.05
+ 36.03n 0.75  36.47n 0.75  36.53n 1.05  37.47n 1.05  37.53n 0.75  37.97n 0.75  38.03n 1.05  39.97n 1.05
+ 40.03n 0.75  40.47n 0.75  40.53n 1.05  41.47n 1.05  41.53n 0.75  42.97n 0.75  43.03n 1.05  43.97n 1.05
+ 44.03n 0.75  44.47n 0.75  44.53n 1.05  44.97n 1.05  45.03n 0.75  45.97n 0.75  46.03n 1.05  46.47n 1.05
+ 46.53n 0.75  46.97n 0.75  47.03n 1.05  48.47n 1.05  48.53n 0.75  48.97n 0.75  49.03n 1.05  50.47n 1.05
+ 50.53n 0.75  51.47n 0.75  51.53n 1.05  52.47n 1.05  52.53n 0.75  53.47n 0.75  53.53n 1.05  53.97n 1.05
+ 54.03n 0.75  54.47n 0.75  54.53n 1.05  54.97n 1.05  55.03n 0.75  55.47n 0.75  55.53n 1.05  55.97n 1.05
+ 56.03n 0.75  56.47n 0.75  56.53n 1.05  59.97n 1.05  60.03n 0.75  62.97n 0.75  63.03n 1.05  63.47n 1.05
+ 63.53n 0.75  65.97n 0.75  66.03n 1.05  66.97n 1.05  67.03n 0.75  68.5n 0.75 )
vdrive_n drive_n 0 pwl(
+ 0n 1.05  2.47n 1.05  2.53n 0.75  3.47n 0.75  3.53n 1.05  5.47n 1.05  5.53n 0.75  5.97n 0.75
+ 6.03n 1.05  6.47n 1.05  6.53n 0.75  6.97n 0.75  7.03n 1.05  8.47n 1.05  8.53n 0.75  10.47n 0.75
+ 10.53n 1.05  11.47n 1.05  11.53n 0.75  11.97n 0.75  12.03n 1.05  13.47n 1.05  13.53n 0.75  13.97n 0.75
+ 14.03n 1.05  14.47n 1.05  14.53n 0.75  15.47n 0.75  15.53n 1.05  16.47n 1.05  16.53n 0.75  17.97n 0.75
+ 18.03n 1.05  18.47n 1.05  18.53n 0.75  18.97n 0.75  19.03n 1.05  19.47n 1.05  19.53n 0.75  19.97n 0.75
+ 20.03n 1.05  20.97n 1.05  21.03n 0.75  23.47n 0.75  23.53n 1.05  23.97n 1.05  24.03n 0.75  24.47n 0.75
+ 24.53n 1.05  26.47n 1.05  26.53n 0.75  27.97n 0.75  28.03n 1.05  29.47n 1.05  29.53n 0.75  29.97n 0.75
+ 30.03n 1.05  30.97n 1.05  31.03n 0.75  31.47n 0.75  31.53n 1.05  32.47n 1.05  32.53n 0.75  33.47n 0.75
+ 33.53n 1.05  33.97n 1.05  34.03n 0.75  34.97n 0.75  35.03n 1.05  35.47n 1.05  35.53n 0.75  35.97n 0.75
+ 36.03n 1.05  36.47n 1.05  36.53n 0.75  37.47n 0.75  37.53n 1.05  37.97n 1.05  38.03n 0.75  39.97n 0.75
+ 40.03n 1.05  40.47n 1.05  40.53n 0.75  41.47n 0.75  41.53n 1.05  42.97n 1.05  43.03n 0.75  43.97n 0.75
+ 44.03n 1.05  44.47n 1.05  44.53n 0.75  44.97n 0.75  45.03n 1.05  45.97n 1.05  46.03n 0.75  46.47n 0.75
+ 46.53n 1.05  46.97n 1.05  47.03n 0.75  48.47n 0.75  48.53n 1.05  48.97n 1.05  49.03n 0.75  50.47n 0.75
+ 50.53n 1.05  51.47n 1.05  51.53n 0.75  52.47n 0.75  52.53n 1.05  53.47n 1.05  53.53n 0.75  53.97n 0.75
+ 54.03n 1.05  54.47n 1.05  54.53n 0.75  54.97n 0.75  55.03n 1.05  55.47n 1.05  55.53n 0.75  55.97n 0.75
+ 56.03n 1.05  56.47n 1.05  56.53n 0.75  59.97n 0.75  60.03n 1.05  62.97n 1.05  63.03n 0.75  63.47n 0.75
+ 63.53n 1.05  65.97n 1.05  66.03n 0.75  66.97n 0.75  67.03n 1.05  68.5n 1.05 )
rdrive_p drive_p tx_p 50
rdrive_n drive_n tx_n 50
xchannel tx_p tx_n pad_p pad_n 0 channel

* die input
xpad_p pad_p vdd 0 pad
xpad_n pad_n vdd 0 pad
cwire_pad_p pad_p 0 15f   $ pad to term and coupler, 60 um
cwire_pad_n pad_n 0 15f   $ pad to term and coupler, 60 um
cplate_p pad_p 0 3f   $ coupler bottom plate, met3 to substrate
cplate_n pad_n 0 3f   $ coupler bottom plate, met3 to substrate
xterm pad_p pad_n 0 term
xcouple pad_p pad_n in_p in_n couple

* pulse receiver input stand-in
* ideal parts on purpose: this is the bench's load, not the receiver
vbias bias 0 1.0
rbias_p in_p bias 1k
rbias_n in_n bias 1k
cin_p in_p 0 25f
cin_n in_n 0 25f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small signal
ac lin 1001 1 50g
let sdd21 = 2*(v(trace_out_p) - v(trace_out_n))
let gain_db = db(sdd21)
let pad_cap = -imag(i(vpad))/(2*pi*frequency)
let couple_cap = -imag(i(vcouple))/(2*pi*frequency)
let term_impedance = -1/i(vterm)
let term_cap = -1/(2*pi*frequency*imag(term_impedance))
let gain_1g = 1
let pad_1g = -1
let couple_1g = -1
let term_1g = -1
meas ac gain_1g find gain_db at=1e9
meas ac pad_1g find pad_cap at=1e9
meas ac couple_1g find couple_cap at=1e9
meas ac term_1g find term_cap at=1e9
wrdata s21.txt sdd21
let loss_db = -gain_1g
let pad_cap_ff = pad_1g*1e15
let cc_ff = couple_1g*1e15
let coupling_divider = couple_1g/(couple_1g + 25f)
let term_cap_pf = term_1g*1e12
echo "loss_db = $&loss_db"
echo "pad_cap_ff = $&pad_cap_ff"
echo "cc_ff = $&cc_ff"
echo "coupling_divider = $&coupling_divider"
echo "term_cap_pf = $&term_cap_pf"

* pulses
* a tight truncation tolerance keeps the 10 ps steps within 2% of the inverse fft
option trtol=1 klu
tran 10p 69n 0 10p
let trace_source = v(trace_source_p) - v(trace_source_n)
let trace_pulse = v(trace_out_p) - v(trace_out_n)
let latch = v(in_p) - v(in_n)
wrdata pulse.txt trace_pulse
let lag = -1
meas tran lag trig trace_source val=0.5 rise=1 targ trace_pulse val=0.1 rise=1

* weakest pulse over bits 10 to 136, one prbs7 period
compose bits values 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0
let ui = 500p
let weakest = 10
let pulses = 0
let k = 10
while k < 137
  let now = bits[k]
  let before = bits[k - 1]
  if now <> before
    let start = k*ui + lag - 0.25*ui
    let stop = start + ui
    if now > 0.5
      let peak = -10
      meas tran peak max latch from=$&start to=$&stop
    else
      let trough = 10
      meas tran trough min latch from=$&start to=$&stop
      let peak = -trough
    end
    if peak < weakest
      let weakest = peak
    end
    let pulses = pulses + 1
  end
  let k = k + 1
end
if lag < 0
  let weakest = -1
end
let weakest_pulse_mv = weakest*1000
echo "pulses = $&pulses"
echo "weakest_pulse_mv = $&weakest_pulse_mv"
.endc
.end
