Design failures
===============

Each failure met while the first lane was designed is kept here with its cause and its fix. Figures come from
ngspice runs of the schematic at the corner named.

Channel and pads
----------------

Kit diodes slowed the channel bench fourfold
   The plain ESD diodes of the pad model have an internal series-resistance node with a sub-picosecond time
   constant, so ngspice took about nine Newton iterations a time point and rejected about 15% of them (102 s a
   deck). The pad now uses the kit's ``_esd`` diode variants, which carry an explicit series resistor, and the deck
   takes 49 s.

A loose charge tolerance gave a wrong pulse
   ``chgtol=1e-12`` made the channel bench fast but read the weakest pulse 5 mV high and the pulse error at 4.6%.
   It was dropped; the deck uses KLU with a 10 ps largest step.

Channel generator crashed on a zero skin term
   The first loss search tried a skin-effect term of zero and the branch fit failed. The generator now scales a
   fixed fit of the skin and dielectric branches to the loss.

Pulse receiver, offset DAC and bias
-----------------------------------

Cross-coupled lvt PMOS loads could not be set by the weakest pulse
   A tail-less lvt PMOS cross pair with diode or poly loads and a clamp held either 0.6 to 1.7 Vppd or showed no
   hysteresis, because the positive feedback had no current limit and the clamp's conductance cancelled the loop
   gain. With the 8 um² pair that the offset budget asks for, its 60 fF per output kept a 75 mV pulse from setting
   the latch. The feedback is now a cross-coupled NMOS pair on its own tail, with poly loads that set the common
   mode (1.23 V at ss and 1.68 V) and an lvt clamp across the outputs.

Thresholds from a DC sweep were meaningless
   A DC sweep of the bistable latch landed on its metastable branch. Thresholds are found only by slow transient
   ramps, coarse then fine, because a 1 mV/ns ramp alone read each threshold 2.3 mV late.

Raw offset sigma of 8.1 mV
   The first input pair was 1.8 um², and the kit raises threshold mismatch by about 1.42 at l = 0.15. Input pairs of
   w = 24 and hold pairs of w = 16 give 5.6 mV over 16 samples at tt.

DAC steps at the carries
   LSB cells of w = 0.5 against units of w = 4 gave a 3.4 mV step at every carry, and a full scale near the tail
   current put the upper threshold out of reach at code 0. Every source is now made of identical 1 um fingers and
   the LSB is about 1.85 uA.

Bias mirror out of headroom
   A stacked diode cascode on iref pushed the iref pin to 1.8 V through body effect, and a standard PMOS mirror
   needed 1.3 V of source-gate voltage. A separate cascode-bias leg with a start-up pull-up and lvt PMOS fixed both.

Limiter
-------

Cherry-Hooper stage with a gain of 0.63
   The first cut had gm3 (R2 || Rf) near 1.1, which leaves the feedback loop nothing to work with. Second-stage
   devices of w = 20, 740 ohm loads and 2.1 kohm feedback give 11.5 dB a stage.

Negative-impedance converter rang
   A 34 fF degeneration capacitor gave 11.8% overshoot a stage and 22% for the pair while the ac peaking was only
   0.9 dB, so peaking understated the ringing. A 9 fF capacitor with a w = 3 pair keeps overshoot under 5% a stage
   and about 16% more bandwidth than no converter.

Samplers, flip-flop, divider and deserialiser
---------------------------------------------

Odd divider one count late at ss
   With a plain sync multiplexer the even divider's clock-to-q, the multiplexer and the odd flop's setup had to fit
   in 500 ps. At ss and 1.68 V the odd divider ran 1.5 ns behind instead of 0.5 ns and 21 of 88 bits were wrong.
   div4 now latches its load inputs while its clock is high and loads the Johnson step of the latched state, which
   gives the path a whole clock period.

Sampler hysteresis and offset
   The decision nodes drove the top device of the NAND stacks, whose load followed the latch state, so the sampler
   favoured its last decision by more than 5 mV. The decision now drives the bottom device. The first input pair
   gave an offset sigma of 9.0 mV; a 6/0.3 pair with 1.5/0.25 latch devices gives 5.45 mV over 20 samples at tt.

Slow flip-flop
   Two clock inverters and an output two gates after the slave gave 360 to 400 ps clock-to-q at ss and 1.68 V. One
   inverter, the raw clock, and an output one gate after the slave give 220 to 255 ps.

Clock path
----------

Delay steps too small and shrinking
   Units of w = 1, l = 0.6 gave 10.7 ps steps, and the step fell from 15.7 to 11.4 ps across the unit rows as the
   line's swing dropped. Stage pairs of w = 4 and graded unit widths fixed both.

Off units with floating channels
   The channel node of an off unit floated and was suspected of drifting with leakage at 100 C. The two capacitors of
   a unit now share a channel node that an NMOS pulls to vss when the unit is on and a PMOS pulls to vdd when it is
   off.

Single-ended clock driver turned ripple into delay
   A self-biased single-ended CML-to-CMOS converter turned common-mode kicks into delay with memory: 69 ps pp under
   60 mVpp of ripple at ss. Differential comparators with a diode-referenced tail give 31 ps pp at 100 MHz.

Unsettled code step at ss
   In the first delay line (5.3 kohm loads on 80 uA tails) the step from code 48 to 49, the first unit of the fourth
   row on the first stage, read 48.3 ps at ss and the clk to clkb spacing departed 60.8 ps from 500 ps. With all
   units on, the stages reached only 63% of their swing at 1 GHz, so the line behaved as a cascade of low-pass
   stages in which the duty cycle gains more per stage than the clock. The one-cycle pulse-width kick of a unit that
   switches mid-cycle (about one step) grew to 42 ps at the line output and lasted two to three cycles, past the
   measured end of the 4 ns code window. Moving the code change 0.3 ns later only moved the error to codes 49 to 52.
   The second design halves the loads (about 3.5 kohm) on twice the current (160 uA a stage) and widens the units to
   keep the range. The same kick now goes from 18 to 22 ps and is gone a cycle later: 18.6 ps largest step and
   2.8 ps spacing error at ss.

Quarter rule against settling
   Fixed node loads raised until each unit was a quarter of its node brought the lingering kick back at ss (largest
   step 21.9, then 26.7 ps against the 25 ps budget) and cut the ff range to 845 ps. They were not adopted, and the
   first two unit rows stay at 0.35 and 0.28 of their node.

Clock driver tail out of headroom
   clk_drv's comparator tails had 0.085 to 0.12 V from drain to source at ss with vdd at 1.68 V. Raising the
   comparator input bias to 1.17 V at ss gave only 0.14 V; it needed wider input pairs as well and a bias of 1.36 V
   at tt, which gives 0.25 V at ss and 0.21 V at ss and 0 C.

Lane
----

Lane simulation at four CPU seconds a bit
   The first run of the lane bench on behavioural stand-ins took 3.99 CPU seconds a bit. The transient was held to
   a 5 ps largest step by its print step and solved with the default sparse solver. The bench now solves with KLU
   and lets the step grow to 20 ps, which gave 1.05 CPU seconds a bit on the stand-ins and moved the limiter-output
   crossings by at most 1.7 ps. The transistor lane runs at 2.4 CPU seconds a bit at tt.

Clock lost pulses at the longest codes
   The first transistor delay line lost a clk pulse at phase code 63 at tt, and at ss the clock path needs about
   4 ns from power-up before clk toggles. The characterisation now lets the clock settle for 8 ns, measures each
   code's delay over its last two periods, and drops a code whose clk does not keep a 1 ns period. The pick stays
   between good codes and prints how many were dropped.

Even divider loaded from its own state
   The first lane tied the even divider's load inputs to its own outputs. They now come from the odd divider, so
   each divider's outputs drive exactly one foreign load, and the odd divider's first output carries a dummy wire for
   clk_drv's input.
