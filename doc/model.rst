Lane model
==========

The lane model is real-number SystemVerilog in model/, one module a block, with lane_model as its top. It stands in
for the transistor lane when the logic trains, for the long run and for the eye scan, which are far too long for
ngspice. It runs in Icarus Verilog 13 (``-g2012``) with a time scale of 1 ps and a precision of 1 fs. Every figure
that it needs comes from a parameter file of the corner, which the model bench writes from block simulations.

The model is event-driven. Once a bit, at the driver's bit boundary, the channel gives the latch input at 20 points
within the coming bit. The pulse receiver integrates a regenerative state from the overdrive over its threshold
and schedules its output transition when that state reaches its level. Every later block works on edges: the limiter
delays them, the clock path schedules the sampling edges, and the samplers, dividers and deserialisers are
edge-triggered.

Ports
-----

=================  =====  ===============================================================================
Port               Dir    Description
=================  =====  ===============================================================================
tx_bit             in     the host's next bit, taken at each bit boundary just before bit_tick rises
bit_tick           out    rises every 500 ps at the driver's bit boundary
offset_unit[14:0]  in     offset DAC thermometer units
offset_lsb[2:0]    in     offset DAC binary bits
phase_unit[62:0]   in     delay line units
div_sync           in     while high, the odd divider loads the even divider's state
even[3:0]          out    even deserialiser word, bit 0 earliest
odd[3:0]           out    odd deserialiser word, 500 ps after even
clk250             out    even divider's first output, buffered
=================  =====  ===============================================================================

=================  ========  =================================================================================
Plusarg            Default   Meaning
=================  ========  =================================================================================
+params=FILE       required  parameter file; the run stops with $fatal without it
+seed=N            1         seed of the latch start state, the odd divider start state, noise and jitter
+latch_start=0/1   random    latch start state
+skew_ps=X         0         extra delay of the forwarded clock against the data at the pads
+offset_mv=X       0         extra input-referred latch offset
+dead=1            0         nothing reaches the latch input
+ripple_mvpp=X     0         sine ripple on the lane's supply, peak to peak
+ripple_mhz=F      100       its frequency
+noise_mv=X        0         rms Gaussian noise at the latch input, drawn at every point of the latch input
+jitter_ps=X       0         rms Gaussian jitter of every clk and clkb edge
=================  ========  =================================================================================

Blocks
------

Times below are in seconds and voltages differential, b\ :sub:`k` is the bit that the driver sends from k·T
(T = 500 ps) as ±1, and v\ :sub:`r`\ (t) is the supply ripple, (ripple_mvpp/2)·sin(2π·ripple_mhz·t).

channel
   The latch input is the superposition of the characterised step response s(t),
   v(t) = Σ\ :sub:`k` (b\ :sub:`k` − b\ :sub:`k−1`)/2 · s(t − kT), with s linear between its samples and held at
   its last value. Because s ends within a few bits, v over one bit depends only on the last few bits sent, so
   the model tabulates the 20 points of a bit for every pattern of those bits when it starts and looks the row up
   once a bit. A step response longer than 5.5 ns stops the run.
pulse_rx
   Both thresholds move with the DAC code (u thermometer units, l binary bits), the extra offset and the ripple:
   V\ :sub:`up` = latch_up_v − dac_unit_v·(u − 8) − dac_lsb_v·l + V\ :sub:`os` + latch_offset_per_v·v\ :sub:`r`,
   V\ :sub:`down` = V\ :sub:`up` − (latch_up_v − latch_down_v). The overdrive u faces the present state,
   u = v − V\ :sub:`up` for a latch that reads 0 and u = V\ :sub:`down` − v for one that reads 1. A regeneration
   state y, 0 at rest, follows

      dy/dt = y/τ + u/(a·τ)

   from the instant that u turns positive, and is held at 0 whenever it would fall below. When y reaches 1 the
   latch flips, y returns to 0, and the output switches t\ :sub:`0` later. A step of overdrive V from rest
   therefore switches the output after t\ :sub:`d` = t\ :sub:`0` + τ·ln(1 + a/V), while an overdrive that
   ends before y has grown lets y decay back to 0 and leaves the latch as it was. Between the 20 points of a bit u
   is taken as linear and the equation is solved exactly, and the flip instant is bisected within its interval.
   The start state is random from the seed unless +latch_start gives it.

   t\ :sub:`0`, τ and a are fitted to latch_overdrive_v and latch_delay_s when the model starts. For each a on
   a logarithmic grid from 0.1 mV to 100 V (80 points a decade), t\ :sub:`0` and τ follow by least squares in
   relative error, with t\ :sub:`0` held at 0 where it would be negative, and the a with the smallest worst
   relative error over the table is kept. A worst error above 5 % stops the run with $fatal. The model prints the
   fit as latch_fit_output_delay_ps, latch_fit_time_constant_ps, latch_fit_overdrive_scale_mv and
   latch_fit_error_pct.
limiter
   The sign of the limiter output changes at the latch output transition plus limiter_delay_s +
   data_ripple_delay_per_v·v\ :sub:`r`. For its eye, the output is drawn as ±limiter_swing_v with a linear edge of
   0 to 100 % time limiter_edge_s/0.6 centred on each zero crossing.
clock_path
   The forwarded clock rises at the driver at every second bit boundary. clk rises at m·2T + clock_delay(c) +
   skew + clock_delay_per_v·v\ :sub:`r` + jitter, where clock_delay is interpolated over clock_codes at the phase
   code c (the number of units on), read when the previous edge fires. clkb rises clkb_spacing_s later with its
   own jitter draw. Both are high for 500 ps.
strongarm
   Samples the sign of the limiter output sampler_aperture_s after its clock rises and shows the decision 200 ps
   later.
div4
   Two-flop Johnson counter (q0 takes not q1, q1 takes q0) with 150 ps clock-to-q. The odd divider latches the
   even divider's state on the falling edge of clkb and, while div_sync is high, loads its Johnson step, which
   puts it in the even divider's state 500 ps behind it. The even divider starts at 00 and the odd one in a random
   state from the seed.
deser4
   A 4-bit shift register takes the sampler output on every clock, and the word register loads on the edge that
   leaves divider state 00 (w0 = oldest bit, w3 = newest), as spice/deser4.spice does. clk250 follows q0 of the even
   divider, so the words change on its rising edge and the logic captures them on its falling edge, even bit first.
eye_monitor
   Measures the model's eye at the limiter output between two calls from the bench, as gabrel/eye.py measures the
   transistors: the waveform is folded on the unit interval at 100 phases with the window centred opposite the mean
   zero-crossing phase, the bit latency is the one whose bits best match the signs at the window centres, the
   height is the largest inner height over the phases and the width is the widest run of phases where every one
   lies above and every zero below 0 V. On the limiter waveform of a plain run at tt (phase code 17, 2 mV of
   noise, 5 ps of jitter), gabrel/eye.py at 200 phases read 923 mV and 0.925 UI where the monitor read 923 mV and
   0.930 UI.

Parameters
----------

The parameter file holds one ``name value [value ...]`` a line in SI units, with ``#`` comments. A missing,
repeated or non-numeric key stops the run with $fatal, and so do values out of range.

========================  ==========================================================================================
Key                       Meaning
========================  ==========================================================================================
corner                    corner name (text)
step_dt                   sample spacing of step_response, at most 50 ps
step_response             latch input after a driver transition from −1 to +1 at t = 0, DC removed
latch_up_v, latch_down_v  switching thresholds at code 64, up above down
dac_lsb_v, dac_unit_v     threshold shift per binary LSB and per thermometer unit; a higher code moves both down
latch_hold                1 when both states hold at zero input at code 64; must agree with the thresholds
latch_overdrive_v         overdrives over the threshold, increasing
latch_delay_s             latch delay at those overdrives, input crossing to output zero crossing
limiter_delay_s           latch output zero crossing to limiter output zero crossing
limiter_swing_v           settled differential peak at the limiter output
limiter_edge_s            20 to 80 % edge time at the limiter output
clock_codes               phase codes at which clock_delay_s is given, increasing within 0 to 63
clock_delay_s             forwarded clock's rising edge at the driver to clk's rising edge at the samplers
clkb_spacing_s            clk to clkb spacing
sampler_aperture_s        sampling instant after the clk rising edge
clock_delay_per_v         clock-path delay per volt of vdd
latch_offset_per_v        input-referred latch offset per volt of vdd
data_ripple_delay_per_v   data-path delay per volt of vdd
========================  ==========================================================================================

tests/cases/model_tt.params is the characterisation of the schematic blocks at tt, written by
``python3 -m gabrel.characterise --out tests/cases/model_tt.params`` as the model bench's command under signoff,
and its first line says so. The logic bench and the model's tests read it. On this file the logic bench's case
skew_0 fails, because the skew that the case picks still leaves a passing run clear of both ends of the phase range
(pass map 3ffffffc3ffffffc). The latch that switched at each crossing gives the same miss on this file, so the
miss comes from the characterised parameters, not from the regenerative latch. Its latch delay table and the fit that
the model makes of it are:

=========  ===========  ==========  =======
Overdrive  Table        Fit         Error
=========  ===========  ==========  =======
5 mV       540.6 ps     535.9 ps    −0.9 %
10 mV      420.5 ps     422.3 ps    +0.4 %
20 mV      317.2 ps     320.4 ps    +1.0 %
40 mV      235.9 ps     235.9 ps    0.0 %
80 mV      174.6 ps     172.7 ps    −1.1 %
160 mV     130.1 ps     130.7 ps    +0.5 %
=========  ===========  ==========  =======

with t\ :sub:`0` = 76.2 ps, τ = 185.5 ps and a = 54.64 mV, a worst error of 1.08 %.

Latch failures
--------------

The eye scan moves the latch offset by x from the trim, and the model's latch fails in the two ways that the
transistors do, with h the half hysteresis and A the weakest pulse at the latch input.

* Once \|x\| exceeds h, one threshold lies on the wrong side of 0 V. After a pulse sets that state, the input
  decays towards 0 V and leaves a lasting overdrive over the other threshold, and the latch returns with the long
  delay of a small overdrive. Every run of two or more identical bits of that polarity is then lost from its
  second bit on.
* Once \|x\| exceeds A − h, the weakest pulse of one polarity no longer reaches its threshold and that bit is lost.
  Because the latch must regenerate before the pulse falls back below the threshold, a pulse that only just
  crosses is lost too, so this failure comes some millivolts before A − h.

Both were checked with tests/cases/model_tt.params (h = 20.4 mV, A = 77.2 mV for PRBS7) in plain runs of 1000
bits at codes 64 and 27. The first failure bounds the contour at ±17 codes from the trim, and +offset_mv of ±18
and +20 gave no error where −22 gave 24 errors and +22 gave 32. For the second, both thresholds were moved to
±40 mV, so that A − h is about 37 mV and the hold failure lies beyond it: +offset_mv of 0 and ±5 gave no error,
−10 and +10 gave 88 and 84 errors and +15 gave 255. With both coupling capacitors ten times too small
(a patch of the schematic couple on a copy, l = 0.9 um in place of 9 um, before the front end was drawn), the characterised step peak is about 25 mV, about 5 mV over the
threshold for about 50 ps. The model latch then sets on no pulse (504 errors in 1000 bits at phase codes 16, 24 and
32), and in the model bench at tt training stops in centring. The transistor lane with the same fault made 16
errors in 40 bits.

Bench
-----

tb/train.sv runs the logic (rtl/, top gabrel_logic) on the model with the host transmitter tb/host_tx.sv. It
resets the logic, starts training through the control register with the line idle, starts PRBS7 (or PRBS31 with
+pattern=prbs31) when the status register shows that the sequencer waits for the host, and waits for trained or a
failing status. It then sends the long run (PRBS7 with a run of 72 ones and, 254 bits later, a run of 72 zeros,
again and again) for +long_bits bits (1500), compares the words taken on the falling edge of clk250 with the bits
sent, and measures the eye. Last it runs the eye scan and reads the contour. A failed training prints trained = 0
and stops with $fatal. +trace=FILE writes the offset code, phase code and sequencer state at every change.

With +no_logic the bench drives +offset_code and +phase_code itself, syncs the dividers, sends +bits bits (2000) of
PRBS7 and prints bit_errors, bits_checked and the eye. The model bench uses this run for the ripple tolerance, and
the lane bench for the comparison with the transistors at the trained codes.

The model bench (gabrel/model_bench.py) characterises the blocks at the corner, writes the parameter file, runs
tb/train.sv on it and then searches the ripple tolerance. The search bisects the ripple (100 MHz) to 5 mVpp between
0 and 360 mVpp in plain runs of 1000 bits at the trained codes with the stated noise and jitter, and
ripple_tolerance_mvpp is the largest ripple that gives no error. 360 mVpp is the top because lane_model stops on
+ripple_mvpp of 400 or more (an amplitude of 0.2 V). A search that finds no edge prints ripple_tolerance_mvpp =
nan, which fails its row: either 0 mVpp already gives an error, or 360 mVpp still gives none. A capped search also
prints ripple_tolerance_capped = 1 and the bound that it reached as ripple_tolerance_lower_bound_mvpp.

host_tx updates tx_bit on every bit_tick. Its pattern input selects idle (held at 0), PRBS7, PRBS31, the long runs
or stuck (held at 1), and +tx_pattern=idle, prbs7, prbs31, long_runs or stuck overrides it.

Link budget
-----------

gabrel/budget.py states the noise and jitter that the model's estimates assume, each from a figure typed in with
its source, and prints them with ``python3 -m gabrel.budget``. The model bench passes their totals as +noise_mv and
+jitter_ps.

=============================================  ===========  ==========================================================
Source                                         rms          Basis
=============================================  ===========  ==========================================================
bias resistors (kT/C of the input nodes)       0.208 mV     167.4 fF coupling plus 25 fF input a side, 300 K
termination                                    0.056 mV     25 Ω a side through the 0.870 divider, 5 GHz
latch input pair                               0.283 mV     gm = 12/V × 180 µA, γ = 1, 5.2 GHz noise bandwidth
latch loads                                    0.195 mV     970 Ω, referred through the pair's gm
input noise, total                             0.405 mV
forwarded clock at the host                    1.0 ps       assumed
delay line                                     0.42 ps      0.15 ps a stage, 8 stages
clock driver                                   0.3 ps       assumed
sampling jitter, total                         1.13 ps
=============================================  ===========  ==========================================================

The error-rate estimate is Q(V\ :sub:`m`/σ\ :sub:`v`) + Q(t\ :sub:`m`/σ\ :sub:`t`) a bit, where the voltage margin
V\ :sub:`m` is the passing offset range either side of the trim at the trained phase, the timing margin
t\ :sub:`m` is half the model's eye width, and ripple takes its peak excursion through latch_offset_per_v and
through clock_delay_per_v − data_ripple_delay_per_v off each margin. ``python3 -m gabrel.budget --params FILE
--run LOG`` prints the margins, the estimate with and without 100 mVpp, and the ripple that keeps the estimate at
10\ :sup:`−12`, searched up to 400 mVpp.

Results at tt
-------------

The model bench at tt (``signoff sim signoff/gabrel.toml model --corner tt``, seed 1) characterised the schematic
blocks, wrote the same parameters as tests/cases/model_tt.params (h = 20.4 mV, 1.24 mV a code), and gave the figures
below. It ran on this machine while other simulations shared it.

==================================  ===============================
Figure                              Model bench, tt
==================================  ===============================
trained, status                     1, 0
trim code (up, down thresholds)     64 (81, 47)
phase code                          27
long run: bits, longest run         1504, 74
long run: errors                    0
eye at the limiter output           893.8 mV, 0.90 UI
contour at the trained phase        +17, −17 codes
ripple search                       capped: nan, no error at 360 mVpp
CPU time                            116 s characterisation, 58 s Icarus with two ripple runs
==================================  ===============================

The contour at ±17 codes is the first latch failure, h over the code step (16.5 codes). On the lane bench's own
parameter file of its last run at tt, a plain run of 2000 bits at the lane's codes (64, 25) and ripple (70.9 mVpp at
253 MHz) gives 0.89 UI against the transistor lane's 0.88 UI.

The characterised supply sensitivities at tt are −268 ps/V for the clock path, −88 ps/V for the data path and
1.1 mV/V of input-referred latch offset, each from steps of ±30 mV on vdd. At 360 mVpp they move the sampling
instant against the data by ±32 ps and the thresholds by ±0.2 mV, against a timing margin of about ±200 ps and a
hysteresis of 20 mV, so the linear model would need well over a volt of ripple to fail, and the search is capped.
The clock figure is of the order of the delay_ripple bench's (23.6 ps peak to peak for 60 mVpp at ss, 0.39 ns/V). The offset
figure changes sign between characterisations of the schematic (−1.5, +2.1 and +1.1 mV/V at tt), so it is read as
zero within the threshold measurement, as expected of a latch without mismatch whose two sides share the supply.
The sensitivities are plausible for small ripple, but the model holds no loss of headroom, gain, hysteresis or
pulse height at a low supply, and the transistors are shown only to 64 mVpp (lane bench) and at 1.68 V (headroom
runs). A ripple tolerance far above 100 mVpp from this model would be an extrapolation.

The link budget (``python3 -m gabrel.budget --params tests/cases/model_tt.params --run`` on the bench's training
log) reads 19.8 mV of voltage margin and 225 ps of timing margin, and an estimate far below 10\ :sup:`−12` even at
400 mVpp of ripple, the top of its own search. The ripple tolerance is therefore set by the supply sensitivities and
by what the model leaves out, not by the stated noise and jitter.

The training plot and the contour below come from tb/train.sv on tests/cases/model_tt.params at tt, seed 1.

.. image:: plots/training_tt.png

.. image:: plots/contour_tt.png

What the model leaves out
-------------------------

* Thermal noise only as the stated Gaussian figures; no flicker noise and no crosstalk.
* Ripple moves only the clock delay, the latch offset and the data delay. The hysteresis, the DAC steps, the pulse
  and the limiter swing stay at their quiet values.
* The latch is one first-order regenerative state with a fixed output delay t\ :sub:`0` after its flip. The
  delay table is measured with overdrive steps only, so the response to a pulse that ends early rests on the
  fitted τ and a.
* The limiter is a delay and a sign; a runt latch pulse shorter than its edge is passed whole.
* The samplers have no offset and no metastability, and decide in a fixed 200 ps. The dividers and deserialisers
  have fixed 150 ps clock-to-q and no setup or hold checks.
* A code change takes effect at the next bit (offset) or the next clk edge (phase), with no glitch.
* clk250's buffer is a fixed 60 ps.
