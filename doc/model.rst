Lane model
==========

The lane model is real-number SystemVerilog in model/, one module a block, with lane_model as its top. It stands in
for the transistor lane when the logic trains, for the long run and for the eye scan, which are far too long for
ngspice. It runs in Icarus Verilog 13 (``-g2012``) with a time scale of 1 ps and a precision of 1 fs. Every figure
that it needs comes from a parameter file of the corner, which the model bench writes from block simulations.

The model is event-driven. Once a bit, at the driver's bit boundary, the channel gives the latch input at 20 points
within the coming bit. The pulse receiver looks for threshold crossings among them and schedules its output
transition at the crossing plus a delay that depends on the overdrive. Every later block works on edges: the limiter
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
   V\ :sub:`down` = V\ :sub:`up` − (latch_up_v − latch_down_v). A latch that reads 0 sets when the input rises
   through V\ :sub:`up`, and one that reads 1 resets when it falls through V\ :sub:`down`. The crossing instant
   is interpolated between points. The output switches at the crossing plus the latch delay at the overdrive,
   taken at the input's peak or, on a slow input, at the overdrive reached when the delay has run out. The delay
   is interpolated in ln(overdrive) from latch_overdrive_v and latch_delay_s, held above the last point and
   extended along the first segment below the first. The start state is random from the seed unless
   +latch_start gives it.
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

tests/cases/model_tt.params is written by hand at tt. Its step response is an ngspice run at tt of the channel
bench's driver, channel, pads, term and couple into the bench's receiver stand-in (1 kΩ to a bias and 25 fF a
side). The thresholds and DAC steps are the pulse_rx bench's at tt, and the swing is the limiter bench's at tt. The
latch delay table, the clock delay table, the aperture and the three supply sensitivities are estimates, to be
replaced by the characterisation at the corner.

Latch failures
--------------

The eye scan moves the latch offset by x from the trim, and the model's latch fails in the two ways that the
transistors do, with h the half hysteresis and A the weakest pulse at the latch input.

* Once \|x\| exceeds h, one threshold lies on the wrong side of 0 V. After a pulse sets that state, the input
  decays towards 0 V, crosses the threshold again and the latch returns with the long delay of a small overdrive.
  Every run of two or more identical bits of that polarity is then lost from its second bit on.
* Once \|x\| exceeds A − h, the weakest pulse of one polarity no longer reaches its threshold and that bit is lost.

With the hand-written tt file (h = 11.7 mV, A about 79 mV), the first failure bounds the contour at ±8 codes from
the trim over the open phases, as finding R1 of the review of the first transistor lane predicts for h well below A/2. The second failure was
checked with the same file and both thresholds moved to ±50 mV, so that A − h is about 29 mV: plain runs of 1000
bits at phase code 17 gave no error at +offset_mv=20 and 255 errors at +offset_mv=35.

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

Two runs at tt with seed 1 are given. The first is tb/train.sv on the hand-written tests/cases/model_tt.params. The
second is the model bench (``signoff sim signoff/gabrel.toml model --corner tt``), whose characterisation of the
schematic blocks wrote its own parameter file (h = 25.3 mV, 0.80 mV a code). Both ran on this machine while other
simulations shared it.

==================================  =======================  =========================
Figure                              Hand-written parameters  Model bench
==================================  =======================  =========================
trained, status                     1, 0                     1, 0
trim code (up, down thresholds)     64 (72, 56)              64 (96, 32)
phase code                          17                       26
long run: bits, longest run         1504, 79                 1504, 73
long run: errors                    0                        0
eye at the limiter output           923 mV, 0.94 UI          894.5 mV, 0.88 UI
contour at the trained phase        +8, −8 codes             +32, −32 codes
Icarus CPU time                     36 to 47 s               71.7 s with two ripple runs
==================================  =======================  =========================

The transistor lane's eye at tt in the sign-off run of the schematic is 917 mV and 0.87 UI. With the hand-written
file the model's eye is wider, because its estimated latch delay table spreads the delay by about 5 ps over the
pulses that the channel gives, while the crossings at the transistor lane's limiter output spread over about 65 ps
(0.13 UI). The characterised delay table (140 to 540 ps from 160 to 5 mV of overdrive) brings the width to 0.88 UI.
A plain run of 2000 bits takes about 2.5 CPU seconds, of which about 1 s goes to tabulating the channel when the
run starts.

The link budget reads the hand-written run as 10.6 mV of voltage margin and 235 ps of timing margin, and the model
bench's run as 24.9 mV and 220 ps. Both leave the estimate far below 10\ :sup:`−12` at 400 mVpp of ripple, so the
ripple tolerance is set by the supply sensitivities and by what the model leaves out, not by the stated noise and
jitter. In plain runs of 1000 bits at the trained codes, the model bench found no error up to its search limit of
360 mVpp.

.. image:: plots/training_tt.png

.. image:: plots/contour_tt.png

What the model leaves out
-------------------------

* Thermal noise only as the stated Gaussian figures; no flicker noise and no crosstalk.
* Ripple moves only the clock delay, the latch offset and the data delay. The hysteresis, the DAC steps, the pulse
  and the limiter swing stay at their quiet values.
* The latch delay depends on the overdrive alone, not on how long the overdrive lasts, and a crossing always sets
  the latch.
* The limiter is a delay and a sign; a runt latch pulse shorter than its edge is passed whole.
* The samplers have no offset and no metastability, and decide in a fixed 200 ps. The dividers and deserialisers
  have fixed 150 ps clock-to-q and no setup or hold checks.
* A code change takes effect at the next bit (offset) or the next clk edge (phase), with no glitch.
* clk250's buffer is a fixed 60 ps.
