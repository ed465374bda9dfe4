Design review
=============

The plan was reviewed against the specification before any design work, by reviewers who had no part in it. They
worked concrete cases through it by hand and reported only faults that they could show. A second review of the plan
added three cases (S1 to S3). The first transistor lane was then reviewed by reading its netlists, benches,
waveforms, measurement code and sign-off run, which gave findings R1 to R12. The trained lane was reviewed in the
same way, with lane runs whose clocks were saved and whose phase code was forced after training, which gave findings
R13 to R21. The table keeps each finding with its fix
and the test or run that covers it. Where that test or run is not built yet, the row says so, and the item stands in
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 12 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Calibration that starts from the latch's present state records the threshold it is already past and trims to
       half of the other one, 17 to 20 mV off at tt. At ss the weakest pulse then no longer sets the latch.
     - blocks offset and PRBS rows
     - Start at code 0 and require a 0, step up to the first 1, down to the first 0, trim to the midpoint; fail with a
       status and code 64 when either end reads wrong.
     - The pulse_rx bench trims every mismatch sample with the logic's own calibration through d_cosim. The logic
       bench's case latch_start_one starts the model latch at 1, and the model latch starts in a random state.
   * - 2
     - The latch output common mode is too low for the limiter's input pair at ss at the ripple trough (0.81 V with
       standard PMOS loads), and a clock at 0.9 V common mode has the same fault in clk_rx.
     - blocks eye and PRBS rows
     - lvt cross-coupled PMOS loads, lvt limiter input pair, latch common mode at least 0.95 V and every tail at least
       0.2 V from drain to source at ss at the trough; the clock is AC coupled into a self-biased CML buffer.
     - The pulse_rx and limiter benches print the output common mode and the smallest tail drain-source voltage at
       their corner; ``make headroom`` runs them at ss with vdd at 1.68 V, at 100 C and at 0 C. The pulse receiver
       reaches the common-mode budget with poly loads and a tail-fed NMOS hold pair instead of lvt PMOS loads (see
       the design failures).
   * - 3
     - An NMOS-switched capacitor on a CMOS clock node loads the rising edge several times more than the falling
       one, so one unit moves the odd sample 70 to 280 ps at ss.
     - blocks PRBS at ss
     - CML delay line, each unit a matched pair on both outputs of one stage, CMOS only after clk_drv.
     - delay_line bench: both edges at every code, and the clock_spacing row.
   * - 4
     - A CMOS clock path of 1 to 2.3 ns turns 60 mVpp of supply ripple into 72 to 166 ps pp of sampling wander.
     - risks PRBS at every corner
     - CML clock receiver and delay line, at most 30 ps pp delay change under 60 mVpp at ss.
     - Lane runs with the supply feed. The delay_ripple bench prints the clock-path delay change under 60 mVpp at
       ss; ``make design-benches`` runs it and records the result, and the sign-off run does not.
   * - 5
     - A binary carry in the DAC or the delay code glitches the latch or cuts a clock edge, and a runt edge adds a
       divider count that breaks even and odd alignment for good.
     - risks PRBS, centring and eye scan
     - Thermometer delay units no larger than a quarter of their node, a segmented DAC, one step per clk250 cycle,
       div_sync again after centring.
     - delay_line bench steps every code with the clock running and counts divider edges (clock_edges row). The logic
       bench's case steps_in_traffic steps the phase and offset codes one unit at a time while PRBS runs.
   * - 6
     - With 75 fF against 25 fF of input capacitance the weakest PRBS7 pulse is 62 to 72 mV, leaving 12 to 22 mV of
       overdrive over a 50 mV corner threshold.
     - risks PRBS and eye width at ss and ff
     - Coupling capacitor sized toward 150 fF, input time constant 130 to 220 ps, thresholds of 25 to 41 mV.
     - The channel bench prints the weakest pulse at the latch input; the pulse_rx bench prints the thresholds.
   * - 7
     - A phase range of 550 ps at ff splits an eye that sits just after code 0 into two half runs.
     - risks PRBS at ff
     - Range of at least 850 ps at ff, centring on the widest run that touches neither end.
     - delay_line bench (phase_range row). The logic bench sweeps the clock-to-data skew over a whole UI (cases
       skew_0 to skew_7).
   * - 8
     - A word register clocked from the divider output races its own shift register at ss and swaps word pairs.
     - blocks PRBS at some corners
     - Word register on the bit clock with a load enable decoded from the divider state; clk250 buffered, dummy load
       on the odd divider.
     - The deser4 bench prints the setup margin at ss; ``make design-benches`` runs it and records the result, and
       the sign-off run does not. The lane compares every bit at every corner.
   * - 9
     - An all-zero stream satisfies the self-synchronising checker, so a dead pad reads as a clean link.
     - minor
     - Three all-zero words in a row count as an error.
     - The logic bench's case dead_pad: the all-zero rule counts errors and training ends with a failing status.
   * - 10
     - The latch thresholds cannot be reached on the drawn block, whose latch input is an inner net.
     - risks offset rows after layout
     - vb_in_p and vb_in_n are ports of pulse_frontend.
     - The pulse_rx bench ramps vb_in_p and vb_in_n of the drawn block; the sign-off run simulates the extracted
       front end (capacitance only) at every corner.
   * - 11
     - Wire-load estimates inside the drawn block would fail its LVS.
     - minor
     - Estimates sit in the level above and are deleted from a level when it is drawn.
     - LVS in the front end's analog configuration (signoff/frontend.toml). The estimates inside pulse_frontend
       are gone, and the 4 fF of each output wire to the second stage sits in rx_lane.
   * - 12
     - The offset sigma budget is short with a 1 um² input pair and standard loads (7.5 to 9 mV against 6).
     - minor
     - Input pair of at least 2 um², lvt loads of at least 8 um²; DAC range from max(h + 3 sigma, 3 sigma + 40 mV).
     - The 16 mismatch samples of the pulse_rx bench print the raw offset and the residual. The hold pair is NMOS
       and the loads are poly, so the lvt load area does not apply; the input pair is 3.6 um².
   * - 13
     - Planted faults rerun their rows at every corner, so slow benches would push CI past its time.
     - minor
     - CPU budgets a corner; circuit faults aimed at the short benches.
     - CI run time recorded with each run.
   * - S1
     - With an eye wider than 0.7 UI at ff and an 850 ps range, both passing runs can touch an end, so centring
       rejects both and training fails on a healthy link (about 12% of skews).
     - risks training at ff
     - When no passing run is clear of both ends, take the middle of the widest run that touches one.
     - The rule is in the Logic page, section Phase centring. The logic bench's case skew_0 places the eye so that no
       passing run is clear of both ends.
   * - S2
     - Headroom was budgeted at ss and 100 C, but thresholds rise as the die cools, so ss at 1.71 V and 0 C leaves the
       limiter tail near 0.1 V.
     - risks eye and PRBS rows at cold ss
     - Hold the headroom, threshold and swing budgets at ss, 1.71 V and 0 C too.
     - ``make headroom`` runs the pulse_rx and limiter benches at ss with vdd at 1.68 V, at 100 C and at 0 C. At 0 C
       the latch output common mode is 1.25 V with its smallest tail at 0.30 V, and the limiter's smallest tail is
       0.20 V with a 0.95 V input common mode (0.24 V at 100 C). ``make cold-lane`` ran the lane at ss and 0 C: no
       bit error in 144 bits, eye 1050 mV and 0.83 UI. Its record ends with 'failed' only because the model rows
       print nothing yet.
   * - S3
     - Centring can start before the host has changed the line from idle to PRBS, so codes seen on the idle line are
       recorded as failures and a half eye can be chosen.
     - risks centring
     - A wait state after calibration, visible in the status register; centring starts at code 0 only after the host
       sets a "PRBS running" bit, with a time-out.
     - The rule is in the Logic page, section Sequencer. The logic bench's case late_host.
   * - R1
     - With h of 9 to 15 mV, an offset beyond h leaves the latch unable to hold one state, so the eye scan's vertical
       contour reads h and not the pulse, and a fall of the weakest pulse from 75 to 30 mV would not show.
     - risks the eye scan's use and the noise margin
     - h raised as far as the weakest pulse allows; pulse margin min(h, A - h) less the residual offset of at least
       12 mV; the model's latch fails in both ways.
     - The pulse_rx bench prints h, the hold range, the set range of each polarity and the pulse margin; the
       project's own rows pulse_rx_half_hysteresis and pulse_rx_pulse_margin hold them. The logic bench's
       eye_scan case compares the contour with the model's known h and A.
   * - R2
     - A hold loop gain near 1.6 lets h fall to 4 or 5 mV with resistors low and transistors slow, a crossing the
       three corners miss.
     - risks long run, PRBS and eye width at the crossings
     - Hold loop gain of at least 2.5; the tails come from a constant-gm reference on the loads' poly, so gm R
       tracks the load resistor.
     - ``make crossed`` runs each block's shortest bench at the crossings and records it in doc/records; h is an own
       row at every corner.
   * - R3
     - The control-language pulse_rx bench printed met-looking figures after a failed search, and a failed
       calibration silently trimmed to code 64.
     - risks the three offset rows
     - A Python bench of short decks; every missed search and failed calibration exits non-zero; the logic's own
       calibration trims each mismatch sample through d_cosim.
     - pulse_rx bench and its tests (tests/test_pulse_rx_bench.py).
   * - R4
     - The channel pulse check compared only where the two records overlap, so a transient cut at 0.5 ns passed.
     - risks channel_pulse_agreement
     - The whole window is required.
     - tests/test_pulse_check.py, with a cut-short record.
   * - R5
     - A reversed supply meter gave -9 pJ/bit, which met the energy row.
     - risks the energy row
     - A negative energy fails.
     - tests/test_supply.py, with the current reversed.
   * - R6
     - The divider edge count returned 8 for two gained edges, some tests could not fail, and two worsts were tested
       in one order.
     - minor
     - Edges are counted; the tests are tightened and every worst is tested in both orders.
     - tests/test_delay_post.py, tests/test_deser_post.py, tests/test_eye_bits.py.
   * - R7
     - The netcheck accepted any wire-estimate element and any name with the kit's prefix, read spice/ rather than
       the deck that ran, and kept the last of duplicate definitions.
     - risks the claim that the lane is all transistors
     - It reads the deck of the run, the kit's own device list, wire estimates only as capacitors to ground within a
       bound, and the first definition.
     - tests/test_netcheck.py with planted cases in tests/cases/netcheck.
   * - R8
     - The set-up failed on a stock machine, README and pending figures differed from the run, and the delay_line
       bench's ideal bias and loads were not listed.
     - minor
     - Set-up in a virtual environment with numpy 2; figures from the sign-off run; the delay_line bench's stand-ins
       replaced or listed.
     - Clean-clone CI.
   * - R9
     - The first revision's h of 25 to 41 mV cannot be set by the weakest pulse within the eye width.
     - would block the PRBS rows
     - h from a sweep against the weakest pulse, at least 15 mV; the input tail may reach 300 ps.
     - pulse_rx bench (h, set range, delay spread) at every corner; the lane rows.
   * - R10
     - A model latch with a fixed delay would show about 0.97 UI at ss against the transistors' 0.79 UI.
     - risks model_eye_width
     - The model latch's delay is a function of overdrive, fitted at the corner by the characterisation.
     - model_eye_height and model_eye_width rows of the lane bench at every corner.
   * - R11
     - A single-ended bridge on the latch output reads a constant at one corner, and ideal code sources with 1 ns
       ramps drive the DAC.
     - blocks the d_cosim calibration
     - The latch is read through the real limiter stage and a StrongARM on a bench clock, the codes go through kit
       inverters, and the bridges' delays are set.
     - pulse_rx bench at every corner.
   * - R12
     - An eye scan of 64 phases by 56 offsets by one PRBS7 period is about 380k bits a corner, too slow for a fixed
       step model in Icarus.
     - risks the 30-minute CI
     - Event-driven model; bisection from the previous phase's contour.
     - CPU time of the model bench, recorded with the sign-off run.
   * - R13
     - Training placed the sampling instant late in the transistor eye. The model put the data crossings at the
       sampler input 119 ps (tt) and 139 ps (ss) later than the transistors, and the eye agreement rows compare only
       height and width. The trained code sat 71 to 74 ps late at the clock edge.
     - blocks the PRBS rows under any stress
     - The characterisation measures the data path's latency to the sampler input and the sampler's decision
       instant, and the model's latch is fitted to the transistor latch's flips on real pulses.
     - Lane bench rows timing_margin, sampling_centre and model_timing_error at every corner; tests/test_timing.py
       and tests/test_characterise.py.
   * - R14
     - A lane trained at ss and 0 C and run at 100 C kept 3 to 7 ps beyond the sampler's decision delay.
     - risks the PRBS rows over temperature
     - The sampling instant is centred (R13), and the datasheet states when the host must retrain.
     - Bench lane_drift (rows lane_drift_errors and lane_drift_bits at ss); tests/test_lane.py for its header.
   * - R15
     - The characterisation stopped at ff, 1.71 V and 100 C because a search window opened at a fixed offset, and
       the characterised clkb spacing at ss read 544 ps against 500 to 502 ps in the lane.
     - blocks every figure at that crossing
     - Every search window is found from the signal, and the clock path is read in settled windows.
     - ``make crossed`` runs the model and lane benches at the four crossings on the extracted front end
       (doc/records/crossed_corners.txt).
   * - R16
     - A decision made before div_sync fell reached the first compared word and was counted as a lane error.
     - minor
     - The comparison starts at the first word whose bits were all decided after div_sync fell, found from the
       deserialiser's latency.
     - tests/test_lane.py (compare window) and tests/test_lane_check.py.
   * - R17
     - The thinnest pulse margin, at ff, had no mismatch samples, and the trim (up + down + 1) / 2 rounded every
       half code up.
     - risks the pulse margin row
     - Mismatch samples at ss and ff as well as tt; the calibration rounds a half code down; the DAC's code lines
       run on metal4, away from its tail lines, whose coupling kicked the latch as a cell turned off.
     - Rows pulse_rx_pulse_margin (16 samples at tt), pulse_rx_pulse_margin_ss (8) and pulse_rx_pulse_margin_ff
       (16); tests/test_logic_bench.py for the rounding.
   * - R18
     - The specification's two circuit slips are missing, since both earlier circuit slips became layout slips.
     - blocks the specification's fault count
     - delay_unit_width_slip enters the capacitors of delay-line unit 50 at 24 um in place of 2.4 um.
       hold_pair_length_slip draws and enters the pulse receiver's hold pair at l = 1.5 in place of 0.15, and the
       characterisation now reads the latch's hold over 80 bits, so that the model sees a latch that loses its state,
       and measures a latch too slow for its delay deck's steps again with longer ones.
     - Faults in the sign-off run: phase_step catches the delay-line slip at every corner (76.3, 75.5 and 76.3 ps
       against 31.25 ps). long_run_errors catches the hold-pair slip at ss and ff (111 and 54 errors, no run of 72
       bits held) and holds at tt (0 errors, 76 bits), in the clean-clone sign-off run of df85188; the delay deck's
       second run with longer steps measures the slow latch at ss.
   * - R19
     - Setup at the slow corner fails on 22 endpoints in four groups, worst -0.325 ns, with every register a reset
       flop.
     - blocks flow_setup_slow
     - Registers that count only under a reset control, or are reloaded every cycle, have no reset. Time-out counts
       are split and driven from registered controls, the slews decide each step a cycle ahead, the checker adds a
       word's errors over two cycles, and host writes decode from a held bus.
     - Flow bench rows flow_routing, flow_setup_slow, flow_hold_slow, flow_setup_fast and flow_hold_fast.
   * - R20
     - The register read uses 5.89 of its two periods at ss with no host setup, while the datasheet calls it
       combinational, and clk125 is not constrained.
     - risks an integrator's read and word capture
     - The read is registered: the word of an address taken at edge k is taken by the host at edge k + 4 with 1 ns
       of setup. A contour word is selected only once a scan has ended without a time-out, so a read returns one
       whole word. clk125 is a generated clock on its port, and a word changes on the clk250 edge on which clk125
       falls, so a consumer on clk125's rising edge has 1 ns of setup and hold.
     - Flow bench figures for the words and the read at both corners, each timed with one corner loaded; the logic
       bench's back-to-back reads at the earliest allowed edge in its registers and eye_scan cases.
   * - R21
     - The own row pulse_rx_delay_spread names prose in out_of_reach, where the files of three attempts' records
       are expected, so the row reports an error.
     - blocks a clean release
     - The row names three record files under doc/records/, one for each group of attempts (the pulse deck, the
       schematic and the drawn block).
     - Sign-off run: the row stands unmet and out of reach with its figure, and in the pending list.
