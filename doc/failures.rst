Design failures
===============

Each failure met while the lane was designed is kept here with its cause and its fix. Figures come from
ngspice runs of the schematic at the corner named, or from the model in Icarus where the entry says so. A
folder under build/ names the run that gave a figure; those folders are not kept in the project.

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

One poly load could not give both the loop gain and the output swing
   With the hold pair on a single poly load, the loop gain is gm·R and the held swing is R·I, so a loop gain of 2.5
   at 325 mVppd asks for a gm/I of 31 /V in each hold device, beyond weak inversion at 100 °C. The first lane had a
   loop gain of 1.72 at tt with 351 mVppd (build/circuit/static.sp at tt on the first lane). The hold pair now works on the whole load
   (2.2 kohm) and the output is taken at a tap at 0.4 of it, which gives a loop gain of 3.5 to 4.5 with 201 to 294
   mVppd over every corner and crossing.

The tapped load starved the hold tail at ss
   The full input-pair current through 2.2 to 2.9 kohm put the core near 0.6 V at ss, the hold tail at 0.17 V, and
   at ss on the 1.68 V trough h fell to 6.5 to 9.6 mV (build/circuit/static.sp, ss at 1.68 V). PMOS bleed sources
   from the reference now supply part of the input pair's current, and the hold tail keeps 0.28 V there.

Short-channel tails lost their ratio over the corners
   Both tails mirrored the l = 0.15 reference diode directly. At ff the input tail (0.30 V across it) carried 54%
   of its share and the hold tail (0.85 V) 108%, at ss 77% and 80%, so h ran from 17.1 mV at ss and 0 °C to 36.7 mV
   at ff (static deck at every corner, an earlier run in build/circuit/run_table). The tails are now l = 0.5
   devices fed from a long-l copy of the reference current, and h runs from 16.9 to 25.2 mV over every corner and
   crossing.

A one-finger reference spread h over the mismatch samples
   With a w = 4 reference diode, 16 mismatch samples at tt gave h from 13.3 to 27.1 mV (first mismatch run in
   build/circuit/run_mismatch). A four-finger reference with four parallel resistors and the long-l tails give 17.6
   to 22.5 mV, and a raw offset sigma of 4.2 mV.

An offset DAC on the load's tap moved the output, not the flip point
   The DAC steers into out_p and out_n, which became the load's tap. Its first-cut sources gave 0.65 mV a code at
   tt, and sources of l = 2.5 instead of 4.5 (about 3 uA an LSB) gave 0.92 to 1.63 mV a code, but both figures were
   read where out_p - out_n crosses zero on a slow ramp at codes 0 and 127. Away from code 64 that crossing is the
   DAC's own offset at the tap, linear and without a flip: at code 0 of one mismatch sample the down threshold read
   above the up threshold (first mismatch run at tt, sample 6; the folder build/circuit/run_mismatch was reused
   since). The DAC must inject at the core nodes, where the output and the core cross zero together.

A symmetric operating point is not the balance point without care
   An operating point at zero input landed on a held state and read the hold pair's gm as 0.24 mS. The
   characterisation deck shorts the outputs for that one operating point, so gm is read at balance (1.78 mS on the
   first lane at tt).

Offset DAC on the receiver's load tap: the output crosses zero without a flip
   With the offset DAC moved to the tap of the pulse receiver's load, out_p - out_n carries the DAC's own offset of about 4.8 mV a
   code on top of the held swing of 230 mVppd, while the DAC moves the latch's own flip point by about
   0.5 mV a code input-referred. At tt, zero input, latch at 0, the code stepped from 64 upwards every
   20 ns: the core (core_p - core_n) flips only at code 92, but out_p - out_n already crosses zero at
   code 87. The logic's calibration, which reads the output through the limiter stage and the StrongARM,
   therefore found code_up 87 and code_down 86 (ff: 94 and 93), and a slow input ramp at code 0 makes the
   output cross zero linearly (20 mV in 2 ns at the crossing) with no flip at all. The pulse_rx bench now
   requires a regenerative jump of at least 100 mV within 2 ns at every threshold crossing and exits
   non-zero on this design ("the output crosses zero ... without regenerating"). Runs:
   build/rxbench/sim_tt, sim_ff (signoff sim, schematic) and build/rxbench/step_idle, step_clock.
   The DAC now injects at the latch's core nodes, and the bench runs to the end at tt, ss and ff on it (h 19.7, 22.9 and 17.8 mV
   on the version of 04:27; build/rxbench/final_tt, final_ss, final_ff).

Offset DAC on the core nodes: the core common mode falls
   The offset DAC was moved from the pulse receiver's load tap back to its core (hold) nodes, because at the
   tap the output crossed zero about 5 codes before the latch flipped. The DAC's whole current (128 LSBs,
   about 320 µA) then flows through the full 2.2 kΩ loads instead of the 880 Ω top part, which lowered the
   core by about 0.35 V. At ss on the 1.68 V trough the hold tail fell to 0.12 V and h to 14.3 mV (DAC
   sources at l = 3.0, 7 bleed units). Doubling the PMOS bleed to 14 units, so that the bleed carries the
   DAC's current, brought the hold tail back to 0.44 V and h to 25 mV. Runs (schematic, build/circuit2/):
   qA_ss and qA2_ss, quick ramp deck through signoff sim at ss, vdd = 1.68 V.

Delay spread after the DAC and bleed change
   With the DAC on the core and 14 bleed units, the pulse_rx bench measured a delay spread of 136 ps at
   ss (weakest rise 794 ps, strongest 658 ps). The weakest pulse follows a single-bit run and starts from
   an output 301 mV deep, against 139 mV held, because the raised core common mode gives the low side
   more room to fall. Returning to 7 bleed units gave 119 ps and the hold tail problem above. A clamp
   NMOS (lvt, gate at vdd) across the core nodes limits the depth: 104 ps at w = 0.42, l = 1; 92 ps at
   w = 1, l = 0.5; 80 ps at w = 2; 67 ps at w = 4; 57 ps at w = 8 (ss, 1.71 V). At w = 8 h fell to
   14.7 mV and the held swing to 155 mVppd at ss on the 1.68 V trough, so w = 4 was kept (h 18.5 mV,
   197 mVppd, 65.6 ps at ss on the trough). Runs (schematic, build/circuit2/): b1_ss (pulse_rx bench),
   pA_ss to pH_ss and pG2_ss (the bench's own pulse stretches at code 64), qF_ss, qH_ss, qG2_ss.

Hysteresis grows at the far codes at ss and 0 °C
   With the DAC sources at l = 2.7 (and 3.0), the pulse_rx bench stopped at ss and 0 °C on a fine ramp at a
   far code: "the latch does not start the rising ramp ... in the opposite state". The DAC current at code 0
   or 127 must be balanced by the input pair at about 190 mV of input, where its gm is low, so h there was
   47.7 mV against 18.3 mV at code 64 (l = 2.7, coarse ramps), and the bench's kick (the predicted up threshold
   less the code-64 span and 30 mV) no longer reached the other state. The coarse steps between codes 7 and 8
   and 15 and 16 were also near 3.4 and 3.2 mV. Sources at l = 3.2 lower the full-scale current. The bench then
   passed at ss and 0 °C with a scan step of 2.74 mV and a range of 93.5 mV; the range at ff is 64.9 mV.
   Runs (schematic, build/circuit2/): c2_ss_cold (l = 2.7), c3_ss_cold (l = 3.0), c4_ss_cold (l = 3.2),
   q2_ss_cold and q3_ss_cold (coarse ramps), b4_ff.

Latch delay spread at ss, recorded attempts
   The budget allows 60 ps from the weakest to the strongest PRBS7 pulse at ss. The first five attempts used a
   pulse deck of channel, pads, term, couple, pulse receiver and DAC at code 64 with the first limiter stage as its
   load, at ss on the 1.68 V trough (total spread from the driver edge, then the latch's share after the input
   crosses h). The later ones used the pulse_rx bench at ss (1.71 V, 100 C), on which the first lane reads 95.0 ps.

   .. list-table::
      :header-rows: 1

      * - #
        - What was tried
        - h at ss
        - Spread at ss
      * - 0
        - first lane, single poly load, loop gain 1.6
        - 14.2 mV
        - 108.8 / 81.3 ps
      * - 1
        - tapped load, constant-gm tails, PMOS bleed of l = 1, lvt hold pair
        - 17.1 mV
        - 102.2 / 76.3 ps
      * - 2
        - as 1, with an lvt clamp across the outputs, or lvt diodes across the core
        - about 18 mV
        - 107.7 / 84.0 and 109.1 / 82.9 ps
      * - 3
        - as 1, bleed at l = 0.5
        - about 18 mV
        - 93.6 / 68.1 ps
      * - 4
        - as 3, input bias resistor of about 920 ohm instead of 1 kohm
        - about 18 mV
        - 86.2 / 63.1 ps
      * - 5
        - as 4 with drawn junction areas, four-finger reference, long-l tails
        - 20.7 mV
        - 86.7 / 65.1 ps
      * - 6
        - as 5, DAC on the core nodes, 14 bleed units carry its current, clamp w = 0.42 across the outputs (bench)
        - 22.9 mV
        - 136 ps
      * - 7
        - as 6, bleed back to 7 units (hold tail 0.12 V on the trough, not kept)
        - not taken
        - 118.8 ps
      * - 8
        - as 6, lvt clamp across the core nodes, gate at vdd, w = 0.42 to 8
        - 14.7 mV at w = 8 on the trough
        - 104 ps down to 57 ps
      * - 9
        - as 8 at w = 4, DAC sources l = 3.0
        - 19.1 mV
        - 67.3 ps
      * - 10
        - as 9, DAC sources l = 3.2 (the schematic as built)
        - 20.3 mV
        - 69.3 ps
      * - 11
        - as 10, no wire estimates inside pulse_frontend (schematic)
        - 20.3 mV
        - 60.5 ps
      * - 12
        - as 11, drawn and extracted, first assembly (39.4 fF of wiring on each core node)
        - 20.9 mV
        - 141.9 ps
      * - 13
        - as 12, latch core-node columns apart, DAC switches in two groups under separate buses (about 28 fF)
        - 20.6 mV
        - 112.6 ps
      * - 14
        - as 13, two-finger pair units with the schematic's drain junction (the drawn block as built, 24.9 and
          26.4 fF)
        - 20.9 mV
        - 126.7 ps
      * - 15
        - as 14, bench with an unjudged stretch after its quiet lead (see Benches and characterisation)
        - 20.85 mV
        - 104.4 ps

   A shorter input time constant (a 2.5 um bias resistor) gave 59 ps at ss but puts R Cc near 104 ps at ff, under
   the 130 ps floor, and a clamp of w = 8 gave 57 ps but dropped h to 14.7 mV and the held swing to 155 mVppd on the
   trough. Most of the spread comes after single-bit runs, where the previous pulse still drives the input pair and
   the output starts about 190 mV deep against 100 mV held. Attempts 11 to 14 are pulse_rx bench runs (nominal)
   in build/ext; 14 is the sign-off run of f83c1c4. Between 13 and 14 the weakest rise and fall traded about
   15 ps (785 and 798 ps against 801 and 782 ps, both runs trimmed to code 65), so the larger of the two moved
   up although the core nodes lost capacitance. The wiring that the layout adds to the core nodes doubles the spread, and the
   eye-width rows still hold at every corner (0.80 UI at ss). Attempts 11 to 14 were read with the weakest rise as
   the first stretch after the bench's quiet lead, which set it late; attempt 15 is the same circuit read without
   that error (build/warm_ss), where the falling pulses set the spread (782.4 against 678.0 ps). The spread stays
   listed with its figure.

Pulse margin at ss_rc_low on the extracted front end
   At the crossing ss_rc_low (ss transistors, 1.71 V, 100 C, resistors and capacitors low) the pulse_rx bench
   on the extracted front end gives a pulse margin of 8.42 mV (set ranges 8.42 and 10.54 mV, h 22.01 mV) against
   16.75 mV on the schematic today (``--schematic``, set ranges 16.75 and 18.84 mV, h 22.34 mV). h is not raised
   by the layout. It is the highest of every corner because the low poly raises the constant-gm reference's
   current, so the held swing is 244 mVppd against 201 mVppd at ss_cold. The loss is in the set ranges, and
   most of it comes from the wiring on the core nodes (24.9 and 26.4 fF). The weakest rise follows a single-bit
   run and starts 213 mV deep, and on the extraction it sets the latch 802 ps after its bit boundary against
   685 ps on the schematic. The bench counts a set only up to one unit after the pulse's peak, about 1107 ps
   after the boundary.

   A 0.5 mV grid of set trials on the bench's own stretches gives 11.0 and 11.5 mV (rise, fall) on the
   extraction. With the capacitors of the core nodes deleted from the extracted netlist it gives 17.0 and
   17.0 mV, and with those of the inputs or of the latch outputs deleted 11.5 and 12.0 mV. The input tail also
   has only 0.215 V at this crossing (0.305 V at ss, build/ext/pulse_rx_ss4). The replica that sets vb_in runs
   20 uA into the low poly, while the input pair carries the reference's raised current. The schematic meets
   the row with this tail, and the extraction does not.

   The bench's set figure moves in steps of about 2.1 mV (3.75% of the predicted range), and the first stretch
   after the quiet lead sets later than the others (906 ps against 816 ps at 6 and 6.5 mV of offset on the
   extraction). The first trial of the second round is that stretch. The bench can therefore stop one trial
   short (8.42 mV where the grid gives 11.0 mV), or report the trials as not monotonic (attempt 5).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures at ss_rc_low (bench; 0.5 mV grid)
        - Verdict
        - Folder
      * - 0
        - none, extraction and ``--schematic``
        - extraction 8.42 mV (8.42, 10.54; grid 11.0, 11.5), h 22.01 mV, spread 111.3 ps; schematic 16.75 mV
          (grid at least 18 and 18), h 22.34 mV, spread 35.0 ps
        - the failure
        - build/margin/base, build/margin/main_runs/margin_sch_ss_rc_low, build/margin/diag_*
      * - 1
        - clamp w = 6 instead of 4 (layout w = 3 a finger), extraction rebuilt
        - 8.44 mV (8.44, 10.56; grid 11.5, 11.5), h 21.83 mV, spread 106.2 ps
        - no effect
        - build/margin/a2_clamp
      * - 2
        - input bias resistors l = 3.2 instead of 2.8, placed 0.2 um lower, extraction rebuilt
        - 8.41 mV (8.41, 12.63; grid 12.5, 13.0), h 21.89 mV, spread 115 ps
        - not mended
        - build/margin/a3_biasres
      * - 3
        - bias block, drop resistor l = 19 instead of 15.5 (input tail 0.263 V)
        - 10.56 mV (10.56, 10.58; grid 11.5, 12.0), h 21.73 mV, spread 61.4 ps
        - not mended
        - build/margin/a1_vbin
      * - 4
        - drop resistor l = 23 (input tail 0.316 V)
        - 8.51 mV (8.51, 12.76; grid 12.5, 12.5), h 21.34 mV, spread 98.5 ps; at ff h 17.02 mV, margin 12.74 mV,
          scan 64.2 mV, step 1.42 mV, residual 1.11 mV
        - not mended
        - build/margin/a4_vbin23
      * - 5
        - 2 and 4 together
        - bench stops (second-round trials not monotonic: 10.6 mV fails, 12.7 mV sets); grid 13.5, 14.0 mV;
          h 21.39 mV, spread 65.6 ps; drc and lvs of the changed layout pass. At ff h 16.94 mV, margin 14.9 mV,
          scan 64.6 mV, step 1.47 mV, residual 0.94 mV. At ss the bench stops the same way (h 18.95 mV, spread
          133.3 ps, scan 80.9 mV, step 1.65 mV); at ss and 0 C h 16.40 mV, margin 15.04 mV, spread 143.2 ps. At tt
          h 18.52 mV, margin 18.24 mV, scan 77.2 mV, step 1.79 mV
        - best figure, not a mend while the bench stops
        - build/margin/a5_vbin_biasres

   No change to the sizes or the bias recovers the 6 mV that the core-node wiring costs. A mend has to take
   capacitance off trim_p and trim_n, or the bench's set trials need a settled first stretch before the figure can
   separate attempts that differ by less than 2 mV.

   These attempts ran before the bench's quiet-lead fix (Benches and characterisation). With the fix, the drawn
   block as built gives 10.53 mV at ss_rc_low (make crossed, extracted), and the row stays listed.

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

The ideal bias of the delay_ripple bench read the ripple delay high
   The delay_line and delay_ripple benches fed nbias from an ideal 20 µA source into a lone diode on the quiet
   load supply, while the lane takes nbias from the bias block on its own rippled vdd. With the bias block in the
   bench on the rippled supply, the clock-path delay change under 60 mVpp at ss fell from 23.6 ps to 20.3 ps at
   100 MHz and from 15.6 ps to 14.9 ps at 500 MHz (schematic, the design-bench run at ss before the change and
   ``signoff sim signoff/gabrel.toml delay_ripple --corner ss`` after it). The delay_line bench's rows hardly
   moved with the same change: at ss the largest step is 18.6 ps and at ff the range is 1.78 UI.

clk_drv's input pair can fail the kit's parameter check at ff
   An nfet_01v8 of w=6, l=0.15, nf=2 (clk_drv's xm1a, xm1b, xm2a, xm2b) alone in a deck stops ngspice at ff
   before its first time point: bin nshort_model.16 gets a negative u0 at temperature (-0.00151) from the ff
   corner file that signoff includes. The same device passes alone at tt and ss, and at ff with nf=1 or with
   l=0.18. Whole decks that hold clk_drv pass or fail at ff depending on the rest of the netlist: the
   characterisation's clock deck failed with the cells of the first characterisation runs and passed, unchanged,
   with the cells of the model bench's ff run (pulse_rx redesigned in between), and the delay_line bench's own
   deck, re-headed for ff, failed with the first cells. Not mended, because clk_drv is outside the
   characterisation; any ff run can stop on it.

Layout of the pulse front end
-----------------------------

Wire estimates inside the drawn level failed LVS
   LVS of the front end refused its schematic while the wire estimates (cwire_plate, cwire_in, cwire_latch,
   cwire_trim and cwire_out) stood inside pulse_frontend, because an ideal capacitor cannot be drawn. The estimates
   of the coupler plates and of the inner nets were deleted, since the extraction carries them, and the 4 fF of each
   output wire to the second stage moved into rx_lane beside the front end's instance (cwire_front_p and
   cwire_front_n), with the same load in the characterisation's data path.

Poly resistors extracted as generic poly
   A GDS written after Magic's DRC style was switched to ``drc(full)`` and checked carried no rpm layer, so every
   ``res_high_po_1p41`` extracted as ``res_generic_po`` and LVS failed in the latch and in the limiter stage. KLayout
   also reported rpm slivers between stacked resistors (rpm.1a). The script writes the GDS and runs no DRC itself.

Generator cells with one row of gate contacts
   With ``topc 0`` or ``botc 0`` the MOS generator centres the cell rather than the diffusion, which then sits
   0.155 um (nfet) or 0.18 um (pfet) off the placement point towards the missing row. Gate bars drawn for a centred
   diffusion missed the contacts, a DAC switch's gate pad came 0.085 um from its source strip (met1.2), and a hold
   tail's poly reached the guard ring's tap (diff/tap.3). Such devices are placed offset by the shift and their bars
   are drawn from the true diffusion centre.

Source and drain metal named the other way round
   The generator's ``viasrc`` switches the metal1 of the odd strips and ``viadrn`` that of strip 0 and the other even
   strips. Taking them the other way round left via1 on bare li at the drains of the pairs, and LVS counted every
   finger as its own device (22 devices for 6 in the limiter stage). The option is chosen per device from the strip
   that carries the source.

Generator pitch stretched at short gates
   For nf above 1 and l under 0.185 um the generator widens the finger pitch to 0.475 um to make room for
   interleaved gate contacts, so two-finger units came out with 0.33 um drain strips and 14% more drain area than
   the schematic (3.96 against 3.48 um2 for the input pair). The pair rows are generated without gate contacts
   (pitch l + 0.29 um) and each unit's two fingers are joined by a poly bar with one contact.

DAC dummy rows shorted the edge units' tails
   The row procedure carried every source strip to a tap 1.195 um away, the distance of the source rows, while the
   dummy rows sit 0.415 um from theirs. The dummy strips ran into the drain strips of rows 0 and 7, and LVS put the
   four units of that orbit on vss. The tap distance is now an argument of the row procedure. Extending every tail
   track across the array later shorted lsb0 to unit 2, which share one track slot in row 4; lsb0 and the fixed cell
   now rise once, right of unit 2's span.

Latch-up check blind through the n-well
   Magic's LU.2 check grows the substrate taps in steps that stop at every n-well, so the continuous well under the
   DAC's switch inverters hid the middle switches from the array's taps 6 um away. A p-tap strip above the switch
   row, tied to vss, mends it.

Spacing rules between generator cells
   Poly resistors at a 1.8 um pitch sit 0.39 um from a neighbour's head, under the 0.48 um of poly.9, and pass at
   1.9 um. Butting one cell's gate contacts onto the next cell's gave poly spacing errors, so the rows stay 0.21 um
   apart and share one metal1 band. Metal3 must stay 1.34 um from a MIM's capm edge (capm.11), which placed the
   limiter's small capacitor's landing and the rail above it. The DAC inverter's facing gate contacts need 0.19 um
   between mcon cuts, which set the gap between pfet and nfet.

Coupler's metal4 strip on the latch side
   The MIM generator brings the bottom plate up to metal4 in a strip along its right edge. With the latch to the
   right, the top-plate wires would have crossed that strip. The couplers are placed mirrored, so the strip faces the
   pad.

Shorts at the top level
   The first assembly ran a vss stub of the limiter stage through the DAC's vdd rail extension (vdd shorted to vss)
   and a vss stub of the latch through trim_n's jog (trim_n on vss). The vss stubs now keep 2.5 um from every stub
   that crosses the channel, and the core-node jog runs on metal4. The latch's outputs leave with out_p above out_n
   while the stage takes in_p below in_n, so out_n crosses under out_p's jog on metal2.

Every finger a device of its own
   Magic's extraction writes each finger as its own transistor, 441 of them for the schematic's 137 devices (the
   DAC's unit sources alone are 128 fingers and 56 dummies). The pulse_rx bench took 320 to 353 CPU s a run on it
   (build/ext, tt and ss) against 80 s on the schematic, which would have carried the sign-off run past 30 minutes.
   ``make extracted`` now writes each group of fingers on the same nets with the same size as one device with the
   kit's multiplier (m for the simulator, mult for its mismatch scale) and the group's mean junction, 121 devices in
   all, with every capacitor of Magic's extraction. The front end's eye at tt is 0.84 UI on either netlist, at 18
   against 46 CPU s.

The extracted latch was slow
   On the first assembly (build/ext, extracted, capacitance only) each latch core node (trim_p, trim_n) carried
   39.4 fF of wiring, 9.2 fF of it between the two nodes, against 6 fF estimated. The front end's eye at tt fell
   from 0.91 UI (schematic) to 0.78 UI, the latch delay spread at ss rose from 60.5 ps to 141.9 ps, the pulse_rx
   bench stopped at tt because the weakest pulse set, failed and set again as its offset grew, and the lane at ss
   made one error in 144 bits. Dropping the core nodes' wiring from the extracted netlist gave back 0.875 UI, and
   dropping only their mutual coupling 0.82 UI. Three changes followed. The latch's core-node columns now run 11.9 um
   apart outside the other node's buses and the drains face their own sources (24.6 to 20.1 fF in the latch). The
   DAC's switches split into an out_p and an out_n group, each under a straight bus of its own (13.5 to 5.8 fF a
   bus, 4.1 to 0.1 fF between them). The input and hold pairs became two-finger units sharing one drain strip, so
   the core nodes carry the schematic's drain junction (it had been twice that). The core nodes now carry 24.9 and
   26.4 fF, 2.3 fF between them; the front end's eye at tt is 0.84 UI, the pulse_rx bench runs at every corner,
   and the lane at ss makes no error in 144 bits with a 0.80 UI eye. The delay spread stays listed (attempts 11 to
   14 above).

Logic through the flow
----------------------

Setup at the slow corner
   The logic runs on clk250 (4 ns) and is timed at the slow corner on the kit's ss_100C_1v60 Liberty with a 5%
   late derate. The first run of the kit's OpenROAD flow (build/flow/try1) placed the logic with a worst slack of
   -6.84 ns: the PRBS checker summed its sixteen mismatches and added the word's errors to the 16-bit count in one
   cycle, the offset calibration and the code slews compared and stepped a code in one cycle, the eye scan and
   phase centring chose their next code from wide comparisons, and the platform mapped adders to ripple chains of
   full adders. The checker now counts a word's mismatches in quarters and adds them a cycle later, the calibration
   and centring keep their neighbouring codes and sums in registers, the eye scan and the sequencer register their
   comparisons, adders are left to ABC, and slow majority, wide OR and four-way multiplexer cells are not used. The
   register read and the centring's final choice have two-cycle paths in the constraints, because their sources
   stand still for two cycles. The routed runs that followed gave, at the slow corner, -0.205 ns (try6), -0.366 ns
   (try7, 60% core utilisation), -0.318 ns (try8), -0.112 ns (try9) and -0.325 ns (try10, the configuration
   committed), with hold slack 0.21 to 0.23 ns at the slow corner and 0.06 to 0.07 ns at the fast one, no route
   violation, and 1.42 to 1.50 ns of setup slack at the fast corner. In try10 the worst path runs from the checker's
   quarter counts to its word error count (build/flow/try10/reports/6_finish.rpt). The contour memory's 1024
   registers make up much of the logic's 115,000 um2. Each routed run took about
   21 minutes on two threads, most of it global routing with its timing repair (7 minutes) and detailed routing
   (12 minutes). The setup row at the slow corner stays listed with its figure.

Reset flip-flops and decisions taken in the same cycle
   The configuration of try10 routed again on three threads (build/flow/base, tree of 65ca6b3) gave -0.006 ns of
   setup slack at the slow corner, on the eye scan's time-out count, in 965 s of wall time. Every register had an
   asynchronous reset, whose flip-flop takes 0.74 to 1.09 ns from clock to output at the slow corner against 0.61 ns
   without one, and several steps compared and acted in the same cycle. The registers whose contents count only
   under a reset control, or that are reloaded every cycle, lost their reset, the time-out counts were split and
   registered, the host's writes were decoded as they were taken, and the read was registered (build/flow/a1, on
   0c13604). That run was stopped in detailed routing: the repair after the clock tree ended at -0.410 ns and the one
   after global routing at -0.673 ns, both on the checker's error count, whose word sum and count still shared a
   cycle, with the registered read's 64-word selection (-0.27 ns) and the offset slew's compare and step next. The
   checker now adds a word's errors over two cycles, the contour is read through registered groups of eight words,
   and the slews hold their targets and decide each step's direction a cycle ahead (build/flow/b1, on 1cc14e6):
   0.134 ns at the slow corner on the eye scan's bracket width, 0.098 ns of hold at the slow corner and 0.024 ns at
   the fast one, 1005 s. With the bracket without reset, the slews' neighbouring codes in registers, the host's
   writes decoded from a held bus and the sequencer one-hot (build/flow/c1, on 9dffd70) the slack was 0.154 ns on
   the checker's history to its quarter counts, with hold 0.165 and 0.041 ns, no route violation, and 716 s of wall
   time (global routing 215 s, detailed routing 323 s). Keeping the one-size enable flip-flops out of synthesis as
   well (build/flow/d1, on a5137a6) made 1,200 more cells, mostly multiplexers in front of the contour words, and
   gave 0.119 ns, on the offset slew's step decision, in 849 s. With the checker's history taps XORed as the history
   is taken as well (build/flow/bench, on 1162f67, the run that sign-off took) the slack is 0.299 ns at the slow
   corner, on the pattern bit to the checker's first quarter count, with 1.537 ns at the fast corner, hold 0.192 and
   0.051 ns and no route violation, in 612 s of wall time (global routing 180 s, detailed routing 276 s). A second run
   of the same tree (build/flow/rep1) gave the same slack at both corners. The setup row at the slow corner is met.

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

A decision made before div_sync fell was counted as an error
   In two lane runs the one counted error was a decision made 5.7 to 5.8 ns into the run, before div_sync fell at
   6 ns, that reached the first compared word. The comparison started at a fixed settling time. The word register
   loads on the clk edge that raises clk250 and holds the decisions of the fifth to the second clk edges before it
   (clkb likewise, half a period later), so the comparison now starts at the first word whose earliest deciding
   edge comes after div_sync's measured fall. At ss this leaves out the word captured at 12.62 ns, whose bits were
   decided from 5.11 ns, and 200 bits are compared instead of 208.

Benches and characterisation
----------------------------

Running sampler clocks made the threshold ramps cost five minutes
   The first threshold deck loaded the second limiter stage with both samplers on 1 GHz bench clocks. Their
   edges held ngspice to picosecond steps through every 240 ns ramp, and five ramps (code 64 at three supplies,
   codes 71 and 72) took 320 CPU s at tt. The samplers' clocks are now held low in the latch decks, which keeps
   their input load, and the same five ramps and the delay steps take 29 CPU s (characterisation at tt,
   schematic).

Clock edges read too soon after a phase step
   The clock deck first read clk's edges in the last 2.2 ns of each 3 ns window. A step of 16 phase units shows
   at clk about 1 to 2 ns later, through two edges of mixed delay (1.078 ns and 1.158 ns periods after the step
   at 6 ns, tt), so the period check failed at code 16. The deck now reads only the last 1.6 ns of a window.

A sampled supply sine doubled the clock deck's time
   The clock deck's 100 MHz supply sine was first a PWL with a point every 25 ps, which held ngspice to 25 ps
   steps through the whole run: 4075 time points and 175 CPU s at tt against 1966 points and about 100 CPU s
   before. The sine is now an ngspice SIN source in series with the supply, delayed to the start of its window.

A pulse_rx calibration report lost when the transient stops at done
   The d_cosim wrapper first printed the calibration result on the clock edge after done rose, and the
   deck stopped the transient as soon as done rose, so no report reached the log and the bench failed
   with "the calibration reported 0 times". The wrapper now prints and flushes on the edge where it sees
   done, and raises the output that stops the transient on that same edge.

Calibration run time under d_cosim
   Any XSPICE A device makes ngspice lower trtol from 7 to 1 for the whole circuit. The d_cosim
   calibration run (front end, limiter stage, StrongARM and 18 code inverters on a 250 MHz clock) then
   took 75 time points a clock cycle and 131 CPU s at tt. `set xtrtol=7` brings it to 42 points a cycle
   (15.5 against 26.6 CPU s for the first 400 ns). The calibration runs with SETTLE = 1 (the StrongARM's
   set-reset latch is the flop on the rising edge); with xtrtol it still takes 67 to 89 CPU s at tt, ss and
   ff on the first lane's circuit (1.45 us of transient, 361 clock cycles at tt), and the whole bench 144
   to 172 CPU s, against a budget of about 90.

adc_bridge unknown band clocks the logic twice
   An adc_bridge with in_low below in_high passes an unknown state while the clock crosses the band, and
   Icarus counts 0 -> x and x -> 1 as two rising edges. The bridges into the logic use one threshold at
   half the supply (in_low = in_high).

Start-up ahead of the first kick
   With the constant-gm reference inside pulse_rx, the operating point at time zero has the latch without
   tail current, so a kick at 0 to 2 ns left the latch in the wrong state (tt: -3 mV differential under a
   100 mV input at t = 0). The kicks that set the held states and the calibration's starting state now
   come after 10 ns.

The sign-off start-up file changes the results
   signoff sets ngbehavior=hsa in the start-up file that its runs read. The same pulse_rx deck run in a
   bare ngspice gave a held common mode of 1.376 V and thresholds of +9.4 and -12.8 mV at tt, and under
   signoff 1.411 V and +12.4 and -12.4 mV (first lane's circuit). Figures are taken from signoff runs only.

A threshold taken from a sparse record
   With a 5 ns largest time step on the coarse ramps, a real flip fell between two recorded points, and
   the test for regeneration (100 mV within 2 ns of the crossing) saw 97.6 mV and failed a mismatch sample
   of the first lane's circuit (tt sample 2). The coarse ramps now run with the fine ramps' 1 ns step.

A mismatch sample that cannot hold 0 at code 64
   On the first lane's circuit, tt mismatch sample 2 (seed 2) does not hold state 0 at zero input at
   code 64: after a -100 mV kick the output decays from -325 mV and flips back to +146 mV within 8 ns,
   because its raw offset exceeds its half hysteresis of about 12 mV. The bench took the held swing, common
   mode and tail headroom at code 64 and so failed the sample before the calibration could trim it. The
   held states are now taken at the trim code, after the calibration, where the lane runs. Run:
   build/rxbench/headcopy/build/rxbench/sample/spec/pulse_rx/tt_sample_2.

The first stretch after the quiet lead set the latch late
   The pulse_rx bench plays short stretches of the pattern around the chosen pulses after 20 bits of one level,
   which lets the bias settle but is longer than any run of PRBS7. On the extracted front end the first stretch
   after that lead set the latch about 90 ps later than the same pulse later in the deck (906 against 816 ps at
   6 and 6.5 mV of offset, ss_rc_low). That first stretch was the weakest rise, so its delay and the delay spread
   read high, and in the second round of set trials it was the first trial, so the set range could stop a trial
   short. A copy of the first stretch at zero offset now follows the lead and is not judged. With it (runs
   build/warm_ss and make crossed, extracted) the delay spread at ss is 104.4 ps against 126.7 ps, at ss and 0 C
   117.8 against 139.7 ps, and the pulse margin at the ss_rc_low crossing 10.53 against 8.42 mV; the set range of
   the weakest rise at ss rose from 19.85 to 24.82 mV.

A fixed window stopped the characterisation at a legal condition
   At ff, 1.71 V and 100 C the model bench stopped with "the limiter output does not rise through -0.202 between
   3.382e-09 and 6e-09 s": its limiter crossing was searched in a window that opened a fixed time after the step,
   and the limiter crossed at 3.33 ns, before it opened. Every search window of the characterisation is now found
   from the signal it follows, and the model bench runs at the four crossings of ``make crossed``.

The characterised clkb spacing read 544 ps at ss
   The clock deck read clk and clkb at each phase code 1.6 ns after the code stepped, while edges that were in the
   line when the code stepped still came out, so at ss the spacing read 544 ps (605 and 577 ps in the windows of
   codes 48 and 63) against 500 to 502 ps in the lane. Each code is now held for 7 ns and read only from edges
   that have stopped moving, which gives 497.8 ps at ss.

The pulse_rx decks kept every vector
   The pulse_rx decks had no save line, so ngspice kept every node and branch current of the extracted front end,
   sampler, pads and channel at each time point, though a deck writes at most ten vectors and the calibration deck
   reads only its log (323 MB for the calibration of ff sample 12). Each deck now saves what it writes or stops on.
   On the decks of ff sample 12, in two interleaved rounds, the fine ramps took 17.9 and 19.0 CPU s against 19.7
   and 20.2, the pulse stretches 10.0 and 11.7 against 13.3 and 13.0, and the calibration 171 MB with its CPU time
   within the spread of the machine's load, and every written table came out byte for byte the same
   (build/speed/exp/cal12). The bench's figures did not change at ff, ff at 0 C and ff samples 1 to 12
   (build/speed/save_pulse_ff and build/speed/save_samples_ff against the sign-off run of 65ca6b3, extracted).

The latch's hold read 7 ns after the kick
   The threshold deck judged latch_hold from the latch output 7 ns (14 bits) after each kick at zero input, and the
   slow ramps read a few millivolts of hysteresis from the lag of a latch that is fading. A latch whose state fades
   over 10 to 40 ns was therefore written as holding, and the model kept every run of the long-run test. With the
   hold pair (xhold_p, xhold_n) at l = 1.5 um in place of 0.15 um the held output at ss fell to 66, 24, 7.5 and
   1.0 mV at 2, 7, 15 and 35 ns after the input's return to zero (schematic, a copy of the threshold deck's kicks,
   hscan/hold_pairl15_ss), yet the model bench met long_run at ss with 76 bits and 0 errors (schematic, patched copy,
   build/slip_runs/pairl15_ss). On the extracted front end with the same slip drawn, the model bench at ff also met
   both rows, 79 bits and 0 errors (build/slip_runs/hold_pair_length_slip_ff_oldcode). The hold is now read over 80
   bits at zero input after two kicks that follow the ramps and written as latch_hold_time_s with the window's
   length, and the model latch takes the sign of its input once its state has gone that long without a flip or an
   input beyond its own threshold. With the slip the characterisation at ff reads a hold of 23.1 ns and thresholds
   of +3.26 and -3.23 mV (the output is 71 mV 2 ns after the input returns to zero and 16 to 20 mV 40 ns after,
   still falling), and the model makes 50 errors in the long run, so long_run and long_run_errors fail
   (build/slip_runs/hold_pair_length_slip_ff2, extracted). At ss the hold reads 9.2 ns, but the bench stopped in the
   delay deck because the limiter output did not settle within a step (build/slip_runs/hold_pair_length_slip_ss2;
   see the next entry).
   At tt the slipped latch settles near 39 mV and holds through the window, and the bench meets both rows with 75
   bits (build/slip_runs/hold_pair_length_slip_tt). On the clean front end both states hold through the window at tt
   and ss (111 and 117 mV), and the model bench gives the same parameters and figures as before (79 bits at tt and
   75 at ss, 0 errors, build/slip_runs/model_clean_tt_after2 and model_clean_ss_after2 against
   model_clean_tt_before and model_clean_ss_before).

A slow latch stopped the model bench
   With the hold-pair slip at ss the limiter output had not settled 3.5 ns after a step of the delay deck, and the
   model's parameter check took only limiter edges below 500 ps, so a latch too slow for the lane stopped the model
   bench instead of failing its rows, and signoff counted no catch. The delay deck now runs once more with steps of
   7 ns when the limiter output does not settle, and a second miss still stops the bench. The model takes edges up
   to 2 ns, since its eye monitor adds ramps that overlap. With the slip at ss the second run reads a limiter edge of
   572 ps, a latch time constant of 3.0 ns, h of 3.3 mV and a hold of 9.2 ns, and the model makes 111 errors in the
   long run with no run of 72 bits held, so long_run and long_run_errors fail (build/slip_ss2 in a patched copy,
   extracted front end). A clean latch settles within the first steps at every corner and is measured once.

The checker counted seven words on the transistor lane
   Once the checker added a word's errors over two cycles, its count followed a word's strobe by two more clk250
   periods, and the 232-bit lane record ended before the eighth word was counted. The lane bench stopped at every
   corner ("the logic's checker judged only 7 words", sign-off run of 7f1a606), although the checker counted no
   error in 112 bits and agreed with the bench's own comparison. The lane now runs 248 bits, and at tt its checker
   judges 128 bits with no error (build/lane248_tt, extracted front end).

Lane model
----------

Slow latch input hid the hold failure
   The first model latch took its delay at the peak overdrive after a crossing and waited for the peak. An input
   that decays slowly towards 0 V past a threshold has no peak, so after an offset beyond h the latch never
   switched back and runs of zeros were received correctly. The eye scan of tb/train.sv at tt (hand-written
   parameters, seed 1) then read the upper contour at 72 to 106 codes across phases 2 to 31 against a trim of 64
   and h of 8 codes, and a plain run at offset code 106 gave no error in 1000 bits. The latch now switches at the
   crossing plus the delay at the overdrive reached when that delay has run out, and the same scan reads 72 and 56
   at every open phase.

Long run compared with the wrong bits
   tb/train.sv began to take words 16 bits after it began to record the bits sent, less than the lane's latency
   from the driver to the words at phase 17, so no alignment matched and the long run at tt read 680 errors in
   1504 bits. Recording now leads by 64 bits, and the same run reads 0 errors.

Model at 2.7 ms a bit
   The first model looked up every parameter by name in the per-bit path and summed the step response over the
   transitions of every bit, which cost 2.7 CPU ms a bit in Icarus and would have put training, the long run and
   the eye scan near 7 minutes. The blocks now copy their parameters once, the channel tabulates the latch input for
   every pattern of the last bits when it starts, and the pulse receiver skips a bit whose samples cannot reach the
   threshold that faces its state: 0.26 ms a bit, and 36 to 47 CPU seconds for the whole tt run.

Icarus 13 faults met by the model
   A ``break`` or a ``return`` inside a loop of a package function, and a declaration with an initialiser inside
   a loop of an automatic function, crashed vvp at run time (a parameter file with a garbled value ended in a
   segmentation fault); the parameter reader avoids all three. The string escape "\r" compared
   equal to the letter r, which split "corner" in two; whitespace is compared by character code. $isunknown of a
   concatenation of nets returned 1 for known values, which left the code trace empty; each vector is tested on
   its own.

The model latch set on an overdrive too brief for the transistors
   The model latch switched at every threshold crossing, with its delay taken at the overdrive reached. With both
   coupling capacitors ten times too small (a patch of the schematic couple, l = 0.9 um in place of 9 um, before the front end was drawn) the characterised step peak is
   24.5 mV, about 5 mV over the 19.7 mV up threshold for about 50 ps. The model trained and ran the long run
   without error on it (model bench at tt on a patched copy), while the transistor lane made 16 errors in 40 bits.
   The latch is now a first-order regenerative state, dy/dt = y/τ + u/(a·τ) over the overdrive u that faces
   its state, which flips the output t0 after y reaches 1 and decays back when the input falls below the
   threshold. t0, τ and a are fitted at load time to the characterised delay table (76.2 ps, 185.5 ps and
   54.6 mV at tt, 1.1 % worst error). With the patch the model bench at tt (schematic, on a patched copy) now stops
   training in centring (status 5), so long_run, long_run_errors and ripple_tolerance read no value, and plain
   runs of 1000 bits at phase codes 16, 24 and 32 make 504 errors each. The clean project still meets both
   long-run rows in the model bench at tt: 74 bits, 0 errors, eye 893.8 mV and 0.90 UI.

A capped ripple search printed its own limit
   The model bench printed ripple_tolerance_mvpp = 360 when no ripple up to the top of its search gave an error,
   which reads as a measured tolerance. The top is 360 mVpp because lane_model stops on +ripple_mvpp of 400 or
   more. A capped or missed search now prints nan for ripple_tolerance_mvpp, which fails the stretch row, and a
   capped one prints the bound reached as ripple_tolerance_lower_bound_mvpp (360 at tt, build/model2/clean_tt).

A failed training left the long-run rows without a value
   With both coupling capacitors ten times too small (a patch of the schematic couple, l = 0.9 um in place of 9 um, before the front end was drawn) the logic stops training
   the model in centring (status 5). The training run then ended in its fatal before the long run, the model bench
   exited non-zero, and long_run, long_run_errors and ripple_tolerance read no value, so the fault was not caught
   by a failing figure. A failed training now reads the offset and phase codes that the logic holds, runs the same
   long run on them and then ends in its fatal; the model bench prints trained = 0, the long run's figures and
   ripple_tolerance_mvpp = nan, and exits 0. The lane bench still stops on a failed training. Model bench at tt
   (schematic) on a patched copy (build/fixmodel/fault): held codes 65 and 60, 754 errors in 1504 bits,
   cid_run_bits = 0, so long_run and long_run_errors fail. The clean project at tt (build/fixmodel/clean) still
   meets both rows: 74 bits, 0 errors in 1504 bits.

Training placed the sampling instant late in the transistor eye
   The model put its data crossings at the sampler input 118.5 ps (tt) and 138.7 ps (ss) later than the
   transistors, while its clock delay table agreed within 15 ps, so the logic centred the model's eye about four
   phase codes late in the transistors' (lane bench with the timing measurement, extracted front end, 9873ed4:
   trained instant 111.0 and 113.7 ps late of the eye's centre as the sampler sees it, timing margin 89.6 and
   76.5 ps). The latch delay table was measured with steps on vb_in_p and vb_in_n, which reach the latch input
   through the input bias resistors with a 10 to 90 % time of 530 to 950 ps, so the input held only about half its
   final overdrive when the latch flipped (80 mV of a 160 mV step). The model's regenerative latch, fitted to that
   table as if each overdrive had been a step, then switched late on real pulses, which arrive through the couplers
   in tens of picoseconds. A Python copy of the model latch gave the same lateness on the transistors' own recorded
   latch input (118 ps), while the limiter delay agreed within 1 ps. The characterisation now drives its steps
   through the pads as well, fits t0, τ and a to the transistor latch's flips on one PRBS7 period through the channel
   and on those steps, and places t0 so that the model's errors at the earliest and the latest crossing are equal
   and opposite. The model's mean crossing is then 2.4 ps early at tt and 4.3 ps early at ss, and training moved
   from phase code 32 to 25 at tt and from 21 to 13 at ss (lane bench on 2d03227, extracted front end). One
   first-order latch spreads the strong and weak crossings about 20 ps less than the transistors, so the weakest
   transitions sit 19 ps early in the model.

Logic
-----

Offset calibration trimmed with the previous down code
   The first offset_cal computed the trim from code_up and the code_down register in the same clock edge that
   stored code_down, so the midpoint used the down code of the run before (code 64 after reset). A hysteretic
   latch stand-in with thresholds at plus and minus 15 mV, an offset of 5 mV and a 1.5 mV step gave up = 71 and
   down = 50, and a trim of 68 where the midpoint is 61 (a 10 mV residual). The trim now takes the down code from
   the code at the DAC when the latch first reads 0. The same stand-in then gave 61, and +offset_mv of -20 and -30
   gave 78 and 84 against 77.3 and 84.0. Run: the early offset_cal bench in Icarus, before the model existed.

Logic case skew_0 could not leave only end runs on the tt parameter file
   With tests/cases/model_tt.params regenerated from the characterisation at tt (schematic), skew_0 failed with
   pass map 3ffffffc3ffffffc: inner runs at phase codes 2 to 29 and 34 to 61. The case puts the closed part of the
   eye in the middle of the phase range, and no skew can leave every passing run touching an end unless the range R
   is at most 2 - g UI, g the closed part in UI. The tt file's clock_delay_s table spans 975.7 ps (1.95 UI) and its
   closed parts are 4 to 5 codes (0.12 to 0.15 UI), so the premise was out of reach at any skew: a fault of the
   bench, not of the logic. The bench now runs skew_0 on a second file, tests/cases/model_ff.params, generated at
   ff by the characterisation (model bench command replaced on a copy, signoff sim ... model --corner ff, 140 CPU s),
   whose range is 908.7 ps (1.82 UI) with closed parts of 2 to 3 codes; a new case train_prbs7_ff places the skew.
   skew_1 to skew_8 stay on the tt file a UI / 8 apart over a whole UI. In the logic bench run (signoff sim
   signoff/gabrel.toml logic, model, build/fixskew/logic) all 19 cases passed: skew_0 at 393.0 ps gave pass map
   fffffffe7fffffff, end_rule 1, centre 15 and no error in 512 words. With centring patched on a copy to take the
   first code of an end run, skew_0 failed with centre 0 against the rule's 15.

The trim landed above the centre code
   The calibration trimmed to (up + down + 1) / 2. Its up code is the first to read 1 and its down code the first
   to read 0, so (up + down) / 2 would estimate the centre, and the +1 raised every half code. A second cause
   raised it further: every DAC cell that turns off kicks the latch toward 0 (2 to 38 mV at its output) while one
   that turns on kicks it toward 1 by only 4 to 8 mV, and every step down turns a cell off, so the down code can come
   out early. Over 16 mismatch samples at each corner (pulse_rx bench, extracted front end) the mean residual was
   -0.62, -0.64 and -0.64 LSB at tt, ss and ff with the old rule, -0.51, -0.17 and -0.21 with a half code rounded to
   the even code, and -0.34, +0.07 and +0.01 with it rounded down, which the logic now does. The nominal trim is then
   64 at every corner, the code that the lane is trained to, where the old rule gave 65 at ff. Sample 12 at ff still
   read its down code two codes early, at 55 where slow ramps show the latch holding 1, and its pulse margin was
   11.98 mV against the own 12 mV. No rounding removes that kick; the next entry gives its cause and fix.

Code lines coupled into the DAC's tails
   The kick of a DAC cell that turns off was first taken for its switches' break-before-make gap. Both switches are
   indeed off for a moment (the gates cross at about 0.55 V and the tail dips 0.14 to 0.27 V), but a local inverter
   up to a pfet of w = 5 with an nfet of l = 2 raised that crossing only to 0.78 V and left the kick at about
   10.5 mV. Deleting only the extracted capacitors between the code lines and the DAC's tail lines removed the kick
   (0.0 mV) with the gap still there. Each code line ran the array's height on metal3 between two tail lines, 0.38 and
   0.57 um away, so a falling code line pulled those tails down and their switches refilled them with a burst of
   charge from the core nodes (52 fF to its own tail and 72 fF to the others in all). The code lines now climb the
   array on metal4 and come down only at their channel track and inverter input, which leaves 16 and 28 fF and cuts
   the kick of lsb0 turning off from 11.1 to 2.7 mV (a short deck on the extracted front end at ff). With that layout
   sample 12 at ff trims to its centre code 70 with a pulse margin of 13.27 mV, and the 16 samples at ff range from
   12.46 to 14.89 mV (pulse_rx bench, extracted, commit 26ba359). Metal3 ground shields under the metal4 lines gave
   2.0 mV and were not kept, for 18 more via stacks.

Architecture budgets
--------------------

These entries hold the attempts made against the five budgets of the architecture that the design does not meet.
The pulse_rx figures of the first three entries are nominal runs of the pulse_rx bench on the front end's schematic
(signoff sim with --schematic and no mismatch samples), because each change sits inside the drawn front end and has
no layout. The ss runs include ss at 0 C. Each attempt is a copy of the project in its own folder under build/budgets/, and the
baseline is build/budgets/base (ff, ss). The baseline reads at ff: pulse_rx current 1.474 mA, h 17.71 mV, scan
range 64.67 mV, weakest pulse 75.23 mV, pulse margin 17.65 mV. At ss it reads 1.383 mA, h 20.23 mV, delay spread
60.53 ps, scan step 1.784 mV; at ss and 0 C 1.078 mA, h 17.27 mV, scan step 2.594 mV, LSB 1.696 mV. The front end's
eye at ss is 0.875 UI. The pulse_rx current is read by a 0 V source in series with the supply pins of pulse_rx and
offset_dac, a measuring aid of the copies only, at the held low state.

Pulse receiver current
   No entry of the design failures page aims at this figure. Three attempts were made. The baseline is 1.474 mA
   at ff, where the current is largest, against 0.8 mA.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures
        - Verdict
      * - cur1
        - the constant-gm reference at half size: diode w = 8, wide device w = 32, two of the four resistors,
          mirror and PMOS diode at two units; the copies keep their currents
        - 1.375 mA at ff, 1.305 mA at ss; h 17.74 / 20.48 / 17.79 mV (ff, ss, ss 0 C), spread 59.92 ps at ss,
          scan range 64.42 mV at ff, margin 17.74 mV at ff
        - not adopted: 99 µA saved, far from 0.8 mA; its mismatch samples were not run, and a smaller reference
          spread h over the samples before
      * - cur2
        - input tail, hold tail, bleed, clamp and every DAC source at 0.7 of their width, loads at 1/0.7 (top
          l = 4.31, bottom l = 7.02), same swing
        - 1.068 mA at ff; h 14.69 mV at ff, spread 88.29 ps at ss, margin 14.5 mV at ff, scan range 62.34 mV at ff,
          h 15.3 mV and scan step 2.849 mV at ss 0 C
        - not adopted: h under 15 mV at ff and the spread up by 28 ps, since the core nodes' RC grows with the loads
      * - cur3
        - as cur2 at 0.5 with the hold tail at 0.71 (w = 25.6) to keep h, loads at 1/0.6 (l = 5.26, 8.43), clamp
          w = 2.4, half-size reference as cur1
        - 0.781 mA at ff, 0.737 mA at ss; h 23.57 / 33.01 mV, set range of the weakest pulse 7.65 mV at ff, margin
          9.89 mV at ss, spread 142.1 ps at ss; the bench stops at ss 0 C ("the latch does not start the rising
          ramp ... in the opposite state")
        - meets the current and breaks the pulse margin, the spread and the cold run

   The best figure that breaks no row is 1.375 mA at ff (cur1). The budget is met only at half the tail current,
   where the core nodes' time constant doubles the delay spread. Runs: build/budgets/cur1, cur2, cur3 (ff, ss).

Offset DAC range at ff
   The entry "Hysteresis grows at the far codes at ss and 0 °C" gives this figure only for the sources as built
   (l = 3.2, range 64.9 mV at ff); its sources of l = 2.7 and 3.0 aimed at the cold-ss stop and have no ff range,
   so it counts as none. Four attempts were made. The figure is the bench's scan range at ff, 64.67 mV, against
   about 76 mV at zero offset (58 mV with a 3 sigma offset of 18 mV). The DAC was fed from the pulse receiver's
   constant-gm reference instead of the bias block's nbias: one PMOS unit from reference_pgate into a diode of
   l = 3.2 in pulse_rx, whose gate drives the DAC sources. Its current follows the tails, so the LSB rises at ff and
   falls at ss and 0 C, where the full scale was limited.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures
        - Verdict
      * - dac1
        - DAC from the reference, diode w = 9
        - scan range 75.26 mV at ff (LSB 1.316 mV), 92.27 at ss, 70.29 at ss 0 C; scan step 1.621 / 2.058 /
          1.614 mV; h 17.65 / 18.36 / 17.52 mV; spread 58.92 ps at ss; eye 0.880 UI at ss; current 1.545 mA at ff
        - not adopted: short by 0.7 mV, and 71 µA more at ff
      * - dac2
        - as dac1, diode w = 7
        - scan range 100.8 mV at ff, scan step 2.823 mV at ff; at ss h 9.76 mV, held swing 151 mVppd, margin
          9.68 mV
        - not adopted: the larger DAC current pulls the core nodes down at ss, the clamp conducts harder, and h
          and the swing collapse
      * - dac3
        - as dac1, diode w = 8
        - scan range 85.62 mV at ff, 105.6 at ss, 79.93 at ss 0 C; scan step 2.077 / 2.254 / 2.164 mV; h 17.52 /
          14.80 / 17.47 mV; swing 188.9 mVppd at ss
        - not adopted: h under 15 mV at ss
      * - dac4
        - as dac3, with 16 bleed units a side (from 14) to carry the larger DAC current
        - at ss h 21.08 mV, swing 238.4 mVppd, scan range 104 mV, scan step 2.539 mV, LSB 1.807 mV, spread
          64.14 ps, current 1.476 mA; at ss 0 C h 17.18 mV, scan step 1.963 mV; at ff scan range 84.72 mV,
          scan step 2.106 mV, LSB 1.517 mV, h 17.42 mV, current 1.591 mA
        - meets it, but the raised core common mode adds 3.6 ps to the spread at ss, a row already missed, and
          0.12 mA to the current at ff

   The best figure is 84.72 mV at ff (dac4). The best that breaks no row and moves no missed figure is 75.26 mV
   (dac1), with h at ss 1.9 mV lower. The smaller input pair of the weakest-pulse entry below also reads 76.81 mV at ff. Runs:
   build/budgets/dac1 to dac4 (ff, ss), dac1/eye_ss.

Weakest pulse at the latch input
   No entry of the design failures page aims at this figure; "A loose charge tolerance gave a wrong pulse" gives a
   weakest pulse read 5 mV high by a loose solver setting, a bench fault and not an attempt. On the schematic the
   bench reads 75.23 mV at ff against 75 mV, and on the extracted front end 74.2 mV. Three attempts were made.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures
        - Verdict
      * - wp1
        - couplers 10 x 10 um instead of 9 x 9
        - weakest pulse 79.43 mV at ff; spread 75.1 ps at ss (86.1 at ss 0 C); h and margin unchanged
        - not adopted: the spread at ss grows by 14.6 ps
      * - wp2
        - input pair w = 18 instead of 24 (2.7 um²)
        - weakest pulse 80.22 mV at ff, 99.04 at ss; h 21.85 / 23.19 / 19.44 mV; margin 21.72 / 23.14 / 19.40 mV;
          spread 27.68 ps at ff, 58.45 ps at ss; scan range 76.81 mV at ff, scan step 2.76 mV at ss 0 C; input
          tail 0.233 V at ff; eye 0.880 UI at ss
        - meets it and breaks no row at nominal; the raw offset grows with the smaller pair
      * - wp3
        - couplers 10 x 10 um with bias resistors of l = 1.99 instead of 2.8, shortened for the same R Cc
        - weakest pulse 77.83 mV at ff, 97.12 at ss; spread 29.07 ps at ff, 56.6 ps at ss, 66.83 ps at ss 0 C; h
          and margin unchanged (20.31 / 20.12 mV at ss); eye 0.880 UI at ss
        - meets it and breaks no row at nominal; the input time constant was not measured

   Four mismatch samples of wp2 at tt gave raw offsets of -2.41 to 8.25 mV, residuals under 0.41 mV and pulse
   margins of 22.93 to 25.67 mV. The sign-off rows take 16 samples, which were not run. The best figure is 80.22 mV
   at ff (wp2). wp2 and wp3 change the drawn front end, so both need the layout redrawn and the extracted front end
   run again. Runs: build/budgets/wp1, wp2, wp3 (ff, ss, eye_ss; wp2 also tt_mc).

Delay-line unit load
   The entry "Quarter rule against settling" holds two attempts aimed at this figure: fixed node loads raised until
   every unit was a quarter of its node gave a largest step of 21.9 ps, then 26.7 ps at ss against 25 ps, and cut
   the range at ff to 845 ps. It gives no ratio. Here the ratio is the capacitance a unit adds over its node's
   capacitance before the unit turns on, read at tt by a 1 GHz ac probe with the line balanced and the earlier rows
   on (benches/unitcap.sp in the copies). On the delay line as built it reads 0.333, 0.276, 0.237 and 0.208 for rows
   0 to 3 on stage 1 and 0.316, 0.265, 0.230 and 0.203 on stage 2 (6.89 to 9.07 fF on 21.83 fF). The delay_line
   bench as built reads a largest step of 18.59 ps, a spacing error of 2.77 ps and no lost edge at ss, and a range
   of 1.780 UI (890 ps) at ff (build/budgets/cpu0, delay_ss and delay_ff).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures
        - Verdict
      * - ul1
        - unit widths by row 1.35, 1.7, 2.15, 2.7 um (from 1.8, 2.0, 2.2, 2.4)
        - ratios 0.244 to 0.248 on stage 2; at ss largest step 21.97 ps, spacing 2.60 ps, no lost edge; range
          1.684 UI (842 ps) at ff
        - not adopted: range under 850 ps
      * - ul2
        - as ul1, with loads of l = 2.43 (from 2.2) and tails of w = 15.1 (from 16), so the swing stays
        - ratios 0.245 to 0.248 on stage 2, 0.255 to 0.258 on stage 1; at ss largest step 22.12 ps, spacing
          3.01 ps, no lost edge, line current 3.24 mA (3.41 as built); range 1.774 UI (887 ps) at ff; delay
          change under 60 mVpp of ripple at ss 20.38 ps at 100 MHz and 14.59 ps at 500 MHz (20.3 and 14.9 as built)
        - meets every row and the budget on stage 2, not on stage 1
      * - ul3
        - as ul2 with unit widths 1.28, 1.62, 2.04, 2.57 um, loads of l = 2.5 and tails of w = 14.8
        - ratios 0.238 to 0.245 on stage 2, 0.251 to 0.253 on stage 1, at most 0.19 on stage 16 with clk_drv as
          its load; at ss largest step 22.06 ps, spacing 3.07 ps, no lost edge, line current 3.18 mA; range
          1.726 UI (863 ps) at ff
        - meets every row, and the budget on every stage but the first
      * - ul4
        - as ul3 with stage 1's units at 1.23, 1.56, 1.96, 2.47 um
        - ratios 0.246 to 0.249 on stage 1; at ss largest step 21.67 ps, spacing 3.04 ps, no lost edge; range
          1.722 UI (861 ps) at ff, largest step 19.39 ps; delay change under 60 mVpp of ripple at ss 20.16 ps
          at 100 MHz and 15.16 ps at 500 MHz
        - meets the budget on every stage measured and every row of the bench

   The best figure is a largest ratio of 0.249 (ul4), with an 11 ps margin on the range at ff and 3.3 ps on the step
   at ss. The margin on the ratio is small, and the ratio depends on how the node's capacitance is read: this probe
   gives 0.333 and 0.276 on stage 1 of the line as built, where the pending list has 0.35 and 0.28. Runs:
   build/budgets/ul1 to ul4 (cap_tt, delay_ss, delay_ff), ul0s1, ul2s1, ul3s1 and ul4s1 for stage 1, ul0s16d and
   ul3s16d for stage 16, ripple_ss in ul2 and ul4.

CPU time
   Three entries of the design failures page aim at these figures, and each change was kept, so none is a rejected
   attempt. "Calibration run time under d_cosim" (xtrtol = 7, 15.5 against 26.6 CPU s for the first 400 ns, the
   whole pulse_rx bench then 144 to 172 CPU s), "Every finger a device of its own" (320 to 353 CPU s a pulse_rx run
   on the finger-per-device extraction, 18 against 46 CPU s for the front end's eye once merged), and "Lane
   simulation at four CPU seconds a bit" (KLU and a 20 ps step, 3.99 to 1.05 CPU s a bit on stand-ins, 2.4 on
   transistors). "A threshold taken from a sparse record" gives no CPU figure for its 5 ns step. The new attempts
   ran the pulse_rx bench on the extracted front end at ss, as the sign-off run does, and the delay_line bench at
   ss and ff. As built they take 100 CPU s (calibration 54.4 s) and 185 and 204 CPU s, the latter for the whole
   signoff sim command (build/budgets/cpu0). The machine was shared with other runs, and the same calibration deck
   took 54.4 and 69.4 CPU s in two runs, so the calibration attempts also give ngspice's count of time points.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Figures
        - Verdict
      * - cpu1
        - the d_cosim wrapper starts the code slew at 0 (code_slew START = 0), so the calibration skips the 64
          steps from code 64 to code 0
        - report at 1.482 us against 1.726 us; the calibration deck takes 14012 time points against 16688 (16%
          fewer) and 54.8 against 69.4 CPU s in a paired run; every figure equal (trim 65, h 20.85 mV, residual
          1.261 mV, spread 126.7 ps)
        - not adopted alone: 16% of the calibration deck is 9 to 11 CPU s, which leaves the bench near 90 CPU s
          and not clearly under it; the slew from 64 to 0 then runs only in the logic bench
      * - cpu2
        - fine ramps with a 2 ns largest step (from 1 ns), pulse decks with 50 ps (from 25 ps)
        - bench 94.7 CPU s (fine ramps 15.2 against 19.1); scan step 1.998 mV against 1.679, spread 124.1 ps
          against 126.7, residual 1.31 mV against 1.261
        - not adopted: 5% saved for a 0.32 mV error in the scan step
      * - cpu3
        - delay_line bench's transient at a 40 ps step (tran 40p, from 20p)
        - 154 CPU s at ss and 188 at ff; at ss largest step 20.47 ps against 18.59, spacing 3.04 ps against 2.77;
          at ff largest step 21.69 ps against 16.66, spacing 12.26 ps against 1.83, range 1.761 UI against 1.780
        - not adopted: the step and spacing errors exceed the saving
      * - cpu4
        - calibration clock at 3 ns (from 4 ns)
        - report at 1.295 us; 16023 time points against 16688; every figure equal
        - not adopted: the time points follow the clock cycles, not the period, so 4% is saved
      * - cpu5
        - calibration clock edges of 200 ps (from 80 ps)
        - 15804 time points against 16688; 74.1 and 62.2 CPU s in two runs; every figure equal
        - not adopted: 5% saved
      * - cpu6
        - cpu1 and cpu4 together
        - report at 1.112 us; 13448 time points against 16688; bench 109 CPU s in its run; every figure equal
        - not adopted: 19% fewer time points in the calibration, about 10 CPU s, not shown under 90 CPU s on the
          shared machine

   The best figure is 94.7 CPU s for the pulse_rx bench (cpu2, not adopted) against about 90, and 154 CPU s for the
   delay_line bench (cpu3, not adopted). No attempt was made on the lane bench's CPU time a bit.
