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

   A latch whose state fades at zero input (latch_hold 0) keeps it for latch_hold_time_s after the last flip or the
   last point at which the input lay beyond the threshold of its own state. Past that time, at every point between
   the thresholds, it takes the sign of v − (V\ :sub:`up` + V\ :sub:`down`)/2 with the noise included, as a latch
   without hysteresis would, and the output follows t\ :sub:`0` later. A latch that holds through the window
   (latch_hold 1) is taken to hold at any length and behaves as above.

   t\ :sub:`0`, τ and a come from the parameter file, where the characterisation has fitted them to the
   transistor latch's flips (see Characterisation). The model prints them as latch_output_delay_ps,
   latch_time_constant_ps and latch_overdrive_scale_mv.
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
latch_hold                1 when both states hold through the window at zero input at code 64, which needs
                          latch_up_v above 0 and latch_down_v below 0
latch_hold_time_s         time for which the weaker state held at zero input after its kick ended, the window's
                          length when both held through it; latch_hold is 1 exactly when it equals the window
latch_hold_window_s       length of the window over which the hold was read, 80 bits
latch_output_delay_s      t\ :sub:`0`, flip of the regeneration state to the latch output's zero crossing
latch_time_constant_s     τ, time constant of the regeneration
latch_overdrive_scale_v   a, overdrive scale of the regeneration
limiter_delay_s           latch output zero crossing to the sampler input's zero crossing, mean over PRBS7
limiter_swing_v           settled differential peak at the limiter output
limiter_edge_s            20 to 80 % edge time at the limiter output
clock_codes               phase codes at which clock_delay_s is given, increasing within 0 to 63
clock_delay_s             forwarded clock's rising edge at the driver to clk's mid-rail rising edge
clkb_spacing_s            clk to clkb spacing, mid-rail rising edges
sampler_aperture_s        instant at which the sampler decides, after clk's mid-rail rising edge
clock_delay_per_v         clock-path delay per volt of vdd
latch_offset_per_v        input-referred latch offset per volt of vdd
data_ripple_delay_per_v   data-path delay per volt of vdd
========================  ==========================================================================================

tests/cases/model_tt.params and tests/cases/model_ff.params are characterisations at tt and ff (extracted front
end), written by ``python3 -m gabrel.characterise --out FILE`` as a bench command under signoff, and the first line
of each says so. The logic bench and the model's tests read them.

Characterisation
----------------

gabrel/characterise.py measures the blocks at the corner through the netlists that signoff gives it, two decks at a
time, with the lane's wire loads, and stops with an error when any reading misses.

==========  ==============================================================  ===============================================
Deck        Stimulus                                                        Gives
==========  ==============================================================  ===============================================
thresholds  ±80 mV ramps over 240 ns on vb_in_p and vb_in_n at codes 64,    latch_up_v, latch_down_v, latch_hold,
            71 and 72, and at code 64 with vdd ±30 mV; at code 64 and the   latch_hold_time_s, latch_hold_window_s,
            nominal vdd then a −100 mV and a +100 mV kick, each followed    dac_lsb_v, dac_unit_v, latch_offset_per_v
            by 41 ns at zero input
delays      steps to 5 to 160 mV over each threshold, the latch input       limiter_swing_v, limiter_edge_s,
            reaching its level within about 20 ps; 40 mV at vdd ±30 mV      data_ripple_delay_per_v, 12 flips for the fit
step        driver transitions after runs of 8 and 10 bits, through the     step_dt, step_response
            channel
path        one PRBS7 period after 24 bits of lead, driver to the sampler   limiter_delay_s, 64 flips for the fit, the
            inputs (front end, second stage, both samplers as load)         data path's latency
clock       forwarded clock at codes 0, 16, 48, 63 and 32 (8 ns, then 7 ns  clock_codes, clock_delay_s, clkb_spacing_s,
            each), then 14 ns at code 32 with a 30 mV, 100 MHz sine on vdd  clock_delay_per_v
aperture    clk edges replayed from the clock deck, data edges 100 ps       sampler_aperture_s
            either side of them in 8 ps steps
==========  ==============================================================  ===============================================

The hold is read at zero input after the two kicks that follow the ramps at code 64 and the nominal supply, so the
thresholds read as without them. Its time starts when the input, coming back from the kick, reaches zero. The
output still carries the kick for about a nanosecond (248 mV under the kick and 111 mV held at tt, schematic), so
the held value is taken 2 bits later, and a state is lost when the output first falls below a quarter of that
value. The window is 80 bits, longer than the 72-bit run that the lane must keep, and the two kicks add 90 ns of
simulated time to one of the five ramp runs. The hold is judged from the output at zero input and not from the thresholds, because a latch
that fades slowly still shows a few millivolts of hysteresis on the ramps. A quarter and not a half is taken
because a weak latch can settle near half its early value and still hold.

The latch input reaches vb_in_p and vb_in_n through the input bias resistors against the coupling and input
capacitance, a time constant of 130 to 300 ps, while a pulse through the coupler arrives in tens of ps. The delay
deck therefore drives each level both on vb_in and, divided by 0.42 (the share of a line step that reaches the latch
input at once), on the line at the pads. What the fit uses is the recorded input, not the nominal overdrive.

The characterisation fits the model latch itself. For a trial τ and a the model's equation is solved on the input of
each recorded flip, from just before the overdrive on the threshold ahead turns positive, and t\ :sub:`0` is the
weighted mean of the differences to the transistor latch's zero crossings. The 64 flips of the PRBS7 period are
solved on the input that the model itself forms from step_response (20 points a bit), the 12 step flips on their
recorded input. Each flip is weighted by the inverse square of the time for which its overdrive was positive, so
that the error is relative, and τ (10 ps to 10 ns, 20 points a decade) and a (0.1 mV to 1 V, 80 a decade) are
searched on a grid and then on a finer one around the best. A flip that comes before the input passes its static
threshold, or a trial that misses a flip, is refused. limiter_delay_s is the mean delay from the latch's zero
crossing to the sampler input's over the PRBS7 period. Last, t\ :sub:`0` is moved so that the model's errors at
the earliest and the latest crossing of the period are equal and opposite, because training centres the eye between
its edges rather than on its mean crossing (t\ :sub:`0` is never taken below 0).

Every crossing of the path deck is matched to the transition that causes it by one latency: each crossing of the
first transition's direction within six bits gives a trial, and exactly one trial must find, for every transition,
one crossing of its direction within half a bit of its boundary plus that latency, with no crossing left over
between them. The characterisation prints:

===========================  ==================================================================================
Figure                       Meaning
===========================  ==================================================================================
path_latency_min_ps          driver's bit boundary to the sampler input's crossing, earliest (strongest pulse)
path_latency_max_ps          the same, latest (weakest pulse)
path_crossing_ps             mean phase of the sampler input's crossings modulo 500 ps (circular)
model_latency_error_min_ps   the fitted model latch's error at the earliest crossing
model_latency_error_max_ps   the same at the latest
latch_fit_rms_ps             rms error of the fit over the PRBS7 flips
clkb_spacing_ps              clkb_spacing_s
sampler_aperture_ps          sampler_aperture_s
===========================  ==================================================================================

and the model bench adds model_crossing_ps, the model's own mean crossing phase in its first ripple run (no ripple,
the stated noise and jitter), and model_crossing_error_ps, that less path_crossing_ps.

An edge that is in the delay line when the code steps comes out with the old delay or a mixed one. Each clock
window is therefore read only from its settled edges, counted back from its last edge while the phase moves by at
most 4 ps from one edge to the next, and a window with fewer than three of them stops the characterisation.
clkb_spacing_s is the median of the windows' spacings, because the first window also carries the clock receiver's
start. The ripple window continues the code of the last quiet window, so that the sine starts with no code step, and
skips the edges within the longest settling time of the code steps.

The aperture deck gives the sampler the clk edges that the clock deck recorded (the instants at which the last
whole period of the code-32 window passes 2 to 98 % of the rail) and linear data edges with the limiter's settled
swing and 20 to 80 % edge about the common mode measured at the sampler input in the path deck. The offsets are
taken from the recorded clk's mid-rail crossings and the recorded data's zero crossings, and each decision where clk
falls through mid-rail, as the set-reset latch holds it from there.

No search window is placed by a fixed offset. The limiter's 20 % level is searched back from its own zero crossing
and its 80 % level forward from it, the latch and limiter zero crossings from the step, a clock window from its
settled edges and the ripple fit from the measured settling time.

Placing the eye
---------------

The first characterisation stepped only vb_in_p and vb_in_n for its latch delay table. The latch input then rose
with a 10 to 90 % time of 530 to 950 ps (tt), the overdrive at the flip was about half the nominal one, and the
model's latch, fitted to that table as delays after a step, put every data crossing at the sampler input late. On
the PRBS7 period of the path deck at tt, that latch run on the recorded latch input was 118 ps late and on its own
input 123 ps late, while the limiter delay agreed within 1 ps, so the cause was the latch's delay table and not the
channel or the limiter. Driving the same table's steps through the pads as well gave a fit whose flips fell within
−7 to +24 ps of the transistors', and adding the PRBS flips to the fit gives the figures above.

The lane bench (``signoff sim signoff/gabrel.toml lane --corner C -j 1``) compares the model's mean crossing phase
in its plain run with the transistor lane's, read from the lane's own table (v(xlane.data_p) − v(xlane.data_n),
differential zero crossings after the 12 ns settle, circular mean modulo 500 ps). The runs before were made on a copy
of the tree at c3895b6, the runs after on the tree at 2d03227, both with the extracted front end.

======  =========================  ====================  ============  =================  ===================
Corner  Run                        Transistor crossing   Model         Model less         Trained phase code
                                                         crossing      transistors
======  =========================  ====================  ============  =================  ===================
tt      before, lane_tt_before     275.0 ps              393.5 ps      +118.5 ps          32
tt      after, lane_tt             274.1 ps              271.7 ps      −2.4 ps            25
ss      before, lane_ss_before     304.3 ps              443.0 ps      +138.7 ps          21
ss      after, lane_ss             302.5 ps              298.2 ps      −4.3 ps            13
======  =========================  ====================  ============  =================  ===================

The run folders are under build/model/. Both lanes made no bit error before and after. The characterised
clkb_spacing_s at ss is 497.8 ps (544 ps before, read in unsettled windows), and sampler_aperture_s is 40 ps at tt
and 56 ps at ss (40 ps at both before, with 60 ps clock edges and a common mode of 1.2 V).

======  ==========  =====================  =====================  ================  ================
Corner  Transition  Lane (transistors)     Path deck              Model, path deck  Model less lane
======  ==========  =====================  =====================  ================  ================
tt      strongest   737.6 ps               731.9 ps               741.6 ps          +4.0 ps
tt      weakest     823.8 ps               814.3 ps               804.6 ps          −19.2 ps
ss      strongest   755.4 ps               749.4 ps               758.2 ps          +2.8 ps
ss      weakest     863.6 ps               853.5 ps               844.7 ps          −18.9 ps
======  ==========  =====================  =====================  ================  ================

The table gives the latency from the driver's bit boundary to the sampler input's crossing, the earliest and the
latest of the lane's 100 transitions after its settle and of the path deck's PRBS7 period. The model's figures are
the fitted latch's flips on its own input plus limiter_delay_s, as the fit computes them, not a run of the Verilog
model. The lane's transitions come 6 to 10 ps later than the quiet path deck's, with 80 mVpp of ripple and a mean
supply about 6 mV low.

The model bench also ran at the four crossings that benches/crossed.toml defines, from a scratch configuration
that gives that file's corners the model bench entry of signoff/gabrel.toml (``signoff sim CONFIG model --corner C
--samples 0 -j 1``, tree at 2d03227, extracted front end). Before this change the characterisation stopped at
ff_hot, because the limiter crossed its 20 % level at 3.33 ns, before a window set 0.2 ns ahead of the latch's zero
crossing opened.

==========  ==================  ===============  =============  =========  ========  ==========  ==============
Corner      Transistor          Model crossing   Model error,   clkb       Aperture  Trained     Characterisation
            crossing (path)     less transistor  earliest and   spacing              phase code  CPU
                                                 latest
==========  ==================  ===============  =============  =========  ========  ==========  ==============
ff_hot      252.7 ps            +1.4 ps          ±5.6 ps        497.9 ps   32 ps     27          145 s
ss_cold     291.2 ps            +2.1 ps          ±17.4 ps       497.2 ps   48 ps     18          146 s
ss_rc_low   284.2 ps            +2.7 ps          ±6.8 ps        497.1 ps   40 ps     27          127 s
ff_rc_high  254.3 ps            +0.7 ps          ±11.6 ps       498.9 ps   24 ps     23          176 s
==========  ==================  ===============  =============  =========  ========  ==========  ==============

At each the logic trained, and the long run made no error with its longest run of 75 to 77 bits received. The
model crosses late (+) after the strongest pulse and early (−) after the weakest, by equal amounts as
t\ :sub:`0` is placed.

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

Both were checked with the parameters that tests/cases/model_tt.params then held (h = 20.5 mV, A = 73.1 mV for
PRBS7) in plain runs of 1000 bits at codes 64 and 25. +offset_mv of ±18 gave no error where −20 and +20 gave 64 and
61 errors and −22 and +22 gave 168 and 192. For the second, both thresholds were moved to ±30 mV, so that A − h is about 43 mV and the hold
failure lies beyond it: +offset_mv of 0 and ±5 gave no error, −10 and +10 gave 32 and 31 errors and −15 and +15
gave 247 and 255. This failure comes about 30 mV before A − h, because the weakest pulse falls back within about
200 ps of crossing and the fitted latch needs about as long to regenerate on it. With both coupling capacitors ten
times too small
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

The lane bench at tt (``signoff sim signoff/gabrel.toml lane --corner tt -j 1``, seed 1, build/model/lane_tt, tree at
2d03227, extracted front end) first runs the model bench's steps. It characterised the blocks, wrote the same
parameters as tests/cases/model_tt.params then held (h = 20.5 mV, 1.29 mV a code), and gave the model figures
below. It ran on this machine while other simulations shared it, which shows in the CPU time (the same decks took
123 s in the run that wrote the parameter file).

==================================  ===============================
Figure                              Model bench, tt
==================================  ===============================
trained, status                     1, 0
trim code (up, down thresholds)     64 (81, 47)
phase code                          25
long run: bits, longest run         1504, 79
long run: errors                    0
eye at the limiter output           892.3 mV, 0.87 UI
contour at the trained phase        +16, −16 codes
mean data crossing                  271.7 ps, transistors 269.8 ps (path deck)
ripple search                       capped: nan, no error at 360 mVpp
CPU time                            196 s characterisation, 45 s Icarus with two ripple runs
==================================  ===============================

The contour at ±16 codes is the first latch failure, h over the code step (15.9 codes). A plain run of 2000 bits at
the lane's codes (64, 25) and ripple (82.3 mVpp at 250 MHz) gives 892.3 mV and 0.87 UI against the transistor lane's
903.8 mV and 0.825 UI.

The characterised supply sensitivities at tt are −303 ps/V for the clock path, −37 ps/V for the data path and
2.8 mV/V of input-referred latch offset, each from steps of ±30 mV on vdd (the clock path's from a 30 mV sine). At
360 mVpp they move the sampling instant against the data by ±48 ps and the thresholds by ±0.5 mV, against a timing
margin of about ±200 ps and a hysteresis of 20 mV, so the linear model would need well over a volt of ripple to
fail, and the search is capped. The clock figure is of the order of the delay_ripple bench's (23.6 ps peak to peak
for 60 mVpp at ss, 0.39 ns/V). The offset figure changes sign between characterisations (−1.5, +2.1, +1.1 and
+2.8 mV/V at tt), so it is read as zero within the threshold measurement, as expected of a latch without mismatch
whose two sides share the supply. The sensitivities are plausible for small ripple, but the model holds no loss of
headroom, gain, hysteresis or pulse height at a low supply, and the transistors are shown only to 83 mVpp (lane
bench) and at 1.68 V (headroom runs). A ripple tolerance far above 100 mVpp from this model would be an
extrapolation.

The link budget (``python3 -m gabrel.budget --params tests/cases/model_tt.params --run`` on the bench's training
log) reads 18.9 mV of voltage margin and 218 ps of timing margin, and an estimate far below 10\ :sup:`−12` even at
400 mVpp of ripple, the top of its own search. The ripple tolerance is therefore set by the supply sensitivities and
by what the model leaves out, not by the stated noise and jitter.

The training plot and the contour below are drawn by ``make plots`` from the model bench of the sign-off run at
tt (seed 1) that each names.

.. image:: plots/training_tt.png

.. image:: plots/contour_tt.png

What the model leaves out
-------------------------

* Thermal noise only as the stated Gaussian figures; no flicker noise and no crosstalk.
* Ripple moves only the clock delay, the latch offset and the data delay. The hysteresis, the DAC steps, the pulse
  and the limiter swing stay at their quiet values.
* The latch is one first-order regenerative state with a fixed output delay t\ :sub:`0` after its flip. Fitted to
  PRBS7 pulses and steps together, it spreads the crossings of the strongest and the weakest pulse less than the
  transistors do, by about 20 ps at tt and ss and 35 ps at ss and 0 °C, and t\ :sub:`0` splits that error
  between the eye's two edges.
* The model's supply is the nominal one plus the ripple, so a mean drop of the lane's supply (about 6 mV in the lane
  bench) is not modelled.
* The limiter is a delay and a sign; a runt latch pulse shorter than its edge is passed whole.
* The samplers have no offset and no metastability, and decide in a fixed 200 ps. The dividers and deserialisers
  have fixed 150 ps clock-to-q and no setup or hold checks.
* A code change takes effect at the next bit (offset) or the next clk edge (phase), with no glitch.
* clk250's buffer is a fixed 60 ps.
