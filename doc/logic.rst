Logic
=====

The logic is synthesisable SystemVerilog in rtl/, one module a file, with gabrel_logic as its top. It runs on
clk250 from the lane, and its outputs drive the lane's offset DAC, delay line and divider sync. It forms the 16-bit
word, checks PRBS7 or PRBS31, trims the pulse receiver's offset, centres the sampling phase and scans the eye. A host
controls it through a small register port that is synchronous to clk250.

The release of reset_n is synchronised to clk250 by two flip-flops, which hold the logic in reset for two clk250
edges after reset_n rises. The outputs and the state of every block have an asynchronous reset, so every output is
known from the moment reset_n falls. Registers whose contents count only under a control that is itself reset (the
checker's history and sums, the eye scan's bracket sums and contour words, the held host bus) or that are reloaded
every cycle from reset state (the slew targets, the previous codes, the time-out counts) have no reset, and the code
slews take their reset synchronously. The slow corner's reset flip-flops take 0.74 to 1.09 ns from clock to output
against 0.61 ns without reset, which is a quarter of the clk250 period. Immediate assertions sit beside the state
that they guard and are left out of synthesis by ``ifndef SYNTHESIS``.

Ports
-----

=================  =====  ===========================================================================
Port               Dir    Description
=================  =====  ===========================================================================
clk250             in     word clock from the lane
reset_n            in     asynchronous assert, release synchronised to clk250
even[3:0]          in     even deserialiser word, captured on the falling edge of clk250
odd[3:0]           in     odd deserialiser word, captured on the falling edge of clk250
reg_write          in     one-cycle write strobe
reg_address[6:0]   in     register address
reg_write_data     in     16-bit write data
reg_read_data      out    16-bit read data, registered, of the address taken four rising edges earlier
offset_unit[14:0]  out    offset DAC thermometer units, offset_unit[i] = (i < code / 8)
offset_lsb[2:0]    out    offset DAC binary bits, code mod 8
phase_unit[62:0]   out    delay line units, phase_unit[i] = (i < code)
div_sync           out    while high, the odd divider loads the even divider's state
clk125             out    clk250 divided by two
data[15:0]         out    received word, which changes as clk125 falls, bit 0 earliest
=================  =====  ===========================================================================

Offset codes are offset-binary from 0 to 127, with 64 as zero, and a higher code raises out_p. Phase codes run from
0 (the shortest delay) to 63. The code outputs, div_sync, clk125, data and reg_read_data come straight from
flip-flops.

Modules
-------

==============  ==============================================================================================
Module          Function
==============  ==============================================================================================
word_stage      captures even and odd on the falling edge of clk250, interleaves them even bit first
                (e0 o0 e1 o1 ...) and forms data from two captures, on the clk250 edge on which clk125
                falls; bit 0 of even is the latch reading for calibration
prbs_check      self-synchronising PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) checker with a
                saturating 16-bit error count
code_slew       moves a code one step a clk250 cycle toward its target; one instance each for offset and phase
offset_encode   offset code to offset_unit and offset_lsb
phase_encode    phase code to phase_unit
offset_cal      offset calibration
phase_centre    phase centring
eye_scan        eye scan and its contour memory
dwell_test      counts the errors of a dwell of checked words at settled codes, for centring, scan and sequencer
time_out        a step's time-out count for offset_cal, phase_centre and eye_scan, a cycle behind its block
sequencer       training steps, time-outs and status
registers       register map, control bits, the manual code targets and the registered read port
gabrel_logic    top: reset release, code target selection, output registers
==============  ==============================================================================================

Every code change goes through code_slew, host writes included. In the logic, code_slew holds its target in a
register and decides each step's direction a cycle ahead, from the held target and the code that the step about to
be taken will leave, so a code follows its target two cycles late and still moves one step a cycle. By default
(AHEAD = 0, as the pulse_rx bench's calibration and the lane scan use it) it compares and steps in one cycle. The
offset target comes from the host's register in manual mode, from the eye scan while it runs, and from offset_cal
otherwise, which holds the trim code when it is idle. The phase target is chosen the same way between the host,
the eye scan and phase_centre.

The checker predicts every bit from the 31 bits before it, so it needs no word alignment. A wrong bit gives up to
three mismatches, one where it arrives and one at each tap that uses it. An all-zero stream satisfies both
polynomials, so the third all-zero word in a row, and every one after it, adds one error. After every code step or
divider sync the checker flushes FLUSH words before it counts again. A word's errors reach the count two cycles
after its check, and a word checked within a cycle of a clear is not counted.

Parameters
----------

==============  =======  ===================================================================================
Parameter       Default  Meaning
==============  =======  ===================================================================================
SETTLE          8        clk250 cycles at each calibration code before the latch is read
FLUSH           4        words skipped after a code step or a divider sync
DWELL           16       words checked for each pass or fail, two PRBS7 periods
HOST_TIMEOUT    65535    clk250 cycles that the sequencer waits for the host's PRBS
==============  =======  ===================================================================================

The other time-outs are set in each module from these values (offset_cal 320 (SETTLE + 3) cycles, phase_centre
64 (2 DWELL + 64), eye_scan 1280 (2 DWELL + 160), sequencer steps between 512 and 1048575 cycles). Each is longer than
the longest normal duration of its step. The time_out counts of offset_cal, phase_centre and eye_scan take their
restart and enable from registers, so they expire a cycle later than their blocks' own counts would.

Registers
---------

=========  ===================  ======  ===============================================================================
Address    Name                 Access  Fields
=========  ===================  ======  ===============================================================================
0x00       control              rw      bit 0 start_training, bit 1 prbs_running, bit 2 pattern (0 PRBS7, 1 PRBS31),
                                        bit 3 start_scan, bit 4 clear_errors, bit 5 manual
0x01       status               ro      [3:0] state, [7:4] status code, bit 8 trained, bit 9 scan_done,
                                        bit 10 waiting_for_host, bit 11 busy
0x02       offset_code          rw      [6:0] read: code at the DAC; write: target in manual mode
0x03       phase_code           rw      [5:0] read: code at the delay line; write: target in manual mode
0x04       trim_code            ro      [6:0] calibration result
0x05       threshold_up_code    ro      [6:0] first code that read 1 going up
0x06       threshold_down_code  ro      [6:0] first code that read 0 going down
0x07       error_count          ro      saturating PRBS error count
0x08-0x0b  pass_map             ro      centring pass (1) or fail per phase code, bit n of register k is code 16k + n
0x0c       centre_code          ro      [5:0] phase code chosen by centring
0x40+p     contour              ro      phase p: [6:0] first failing offset code above the trim, bit 7 set when no
                                        code above fails (field 127); [14:8] first failing code below the trim,
                                        bit 15 set when no code below fails (field 0)
=========  ===================  ======  ===============================================================================

Bits 0, 3 and 4 of control are self-clearing and read as 0. Start_training and start_scan are ignored in manual
mode. Outside manual mode the manual targets follow the present codes, so that setting manual moves nothing, and
writes to offset_code and phase_code are ignored. Other addresses read 0 and ignore writes. Training's entry into run
clears the error count. A scan's return to run does not.

The bus is taken at a rising edge of clk250 (edge k) into registers without decoding. A write is decoded at edge
k + 1 and acts at edge k + 2, so a read whose address is taken at edge k + 2 or later returns the written value. A
manual code write reaches the slew's held target at edge k + 2, its first step direction at k + 3, the code at
k + 4 and the output at k + 5. A read is registered four times: the address at edge k, the contour select and the other registers' word at k + 1,
the contour's group of eight words at k + 2 and the port's word at k + 3, which the host takes at edge k + 4. A new
address may come every cycle. The registers' word is the value after edge k, and the contour word the value after
edge k + 1.

The contour reads 0 from reset, while a scan runs and after a scan that timed out, and it reads the scan's words
once a scan has ended without a time-out. No scan writes a word while the contour can be read, so a read never
returns a mix of two words. Its 1024 registers therefore need no reset.

Sequencer
---------

The sequencer runs sync, offset calibration, a wait, centring, sync again and run, each with a time-out and a status
code. Calibration needs an idle line and centring needs PRBS, so after calibration the sequencer waits, with the wait
visible in the status register, until the host sets a "PRBS running" bit in the control register. Centring then
starts at code 0. The wait has its own time-out and status code. The logic bench must include a host that starts
PRBS late, after the sequencer has left calibration.

After the second sync the sequencer checks one dwell of words at the chosen codes, and sets trained only when it has
no error. A failure returns the sequencer to idle with its status code, and the codes go to trim_code (64 after a failed
calibration) and centre_code, which keeps its old value when centring fails. Start_scan is accepted in idle and in run, and the scan returns to the state
that it left.

=====  ==========  ===============================================================================
State  Name        Action
=====  ==========  ===============================================================================
0      idle        waits for start_training or start_scan
1      sync        div_sync high for 8 cycles, then waits for the codes to settle
2      calibrate   offset calibration on the idle line
3      wait_host   waits for prbs_running; waiting_for_host is set
4      centre      phase centring
5      sync_again  div_sync high for 8 cycles, then waits for the codes to settle
6      confirm     one dwell at the chosen codes must have no error
7      run         trained; training's entry clears the error count, a scan's return does not
8      scan        eye scan
=====  ==========  ===============================================================================

======  ===============================================================
Status  Meaning
======  ===============================================================
0       ok
1       calibration: the latch read 1 at code 0
2       calibration: the latch never read 1 up to code 127
3       calibration time-out
4       the host did not set prbs_running within HOST_TIMEOUT
5       centring: no phase code passed
6       centring time-out
7       sync time-out (the codes did not settle)
8       errors at the chosen codes after the second sync
9       confirm time-out (no word was checked)
10      eye-scan time-out
======  ===============================================================

Offset calibration
------------------

Calibration runs with the line idle, so the latch holds its state and every sampled bit shows it. It sets offset
code 0 (the most negative) and requires the latch to read 0, steps up one code at a time to the first code that reads
1 (threshold_up_code), then steps down to the first code that reads 0 (threshold_down_code). Each code is held for
SETTLE cycles after it reaches the DAC before the latch is read. The trim is the midpoint, (up + down) / 2, with a
half code rounded down. A DAC cell that turns off kicks the latch toward 0, two or three times as hard as one that
turns on kicks it toward 1, and every step down turns a cell off, so the down code comes out a code or two early more
often than the up code and the midpoint tends to lie high. The search never trusts the latch's starting state. It
fails, restores code 64 and reports a status when the latch reads 1 at code 0 (also on the way down) or never reads 1
at code 127. Offset_cal depends on nothing but its ports, so that the pulse_rx bench can run the same calibration
against the transistors through ngspice's d_cosim.

Phase centring
--------------

Centring steps the phase code one unit at a time from 0 to 63 with PRBS running and records a pass or a fail for each
code. It moves to the middle of the widest passing run that touches neither end of the range, the lowest-delay run
on a tie. When no passing run is clear of both ends, it takes the middle of the widest run that touches one end,
because that run's margin on each side is still at least half its visible width. With a phase range of R UI and a
closed part of g UI, this can happen only when R is at most 2 - g. The model at ff (range 1.82 UI, closed part 2
to 3 codes or 0.06 to 0.09 UI) meets that for a narrow band of skews; the model at tt (range 1.95 UI, closed part
4 to 5 codes or 0.12 to 0.15 UI) never does. The logic bench must sweep the clock-to-data skew over a whole UI.

A code passes when a dwell of DWELL words, counted after the code has settled and the checker has flushed, has no
error. The middle of a run of even length is taken on its lower-delay side. The pass map and the chosen code stay in
the registers.

Eye scan
--------

The scan visits phase codes 0 to 63 in order, one step apart. At each it finds the first failing offset code above
the trim and the first failing code below it, each as a distance from the trim. Failure grows monotonically with
the distance, so each side is a search for the first failing distance. The search starts at the previous phase's
result, steps away from it by 1, 2, 4 and so on until the outcome changes, and then bisects the bracket. Where the
contour moves little from one phase to the next, a side takes two dwells. A phase at which the trim code itself fails
records the trim on both sides. At the end the scan restores the trim and centre codes.

The contour at each phase is about plus and minus min(h, A - h) less the timing loss, where h is the latch's half
hysteresis and A the weakest pulse, and it narrows toward the edges of the eye, where the weakest pulses reach the
latch late.

Training time on the model
--------------------------

These figures come from the model, in the logic bench run ``python3 -m gabrel.logic_bench`` on commit 1162f67
(build/logic_runs/t12) with the characterised tt parameter file (tests/cases/model_tt.params) and seed 1. Nothing
here comes from transistors. The cycles are counted by the bench's polling of the status register, five cycles a
read and 100 cycles a poll during the scan.

=====================================================  ====================  ============
Step                                                   clk250 cycles         Lane time
=====================================================  ====================  ============
training on PRBS7, start_training to run               4795                  19.2 µs
training with the host 3000 cycles late                7795                  31.2 µs
eye scan, 64 phases                                    20400                 81.6 µs
=====================================================  ====================  ============

The eye_scan case, which trains, runs 512 words and scans, took 54.2 CPU seconds in Icarus, and a training case
with its 512-word run took 7.8 to 12.9 CPU seconds. The whole bench took 3.6 CPU minutes, 1.8 minutes on two
cores. With +offset_mv=300 calibration stopped with status 2 and left code 64. Trained at tt, the logic chose trim
code 64 (thresholds at codes 81 and 47) and phase code 25, with phase codes 7 to 11 and 39 to 42 failing. The
scan's contour is 80 and 48, plus and minus 16 codes, over most of both passing runs and closes to the trim next to
the closed parts.

Logic bench
-----------

The logic bench (tb/logic_bench.sv, run by ``python3 -m gabrel.logic_bench``) closes the logic's loops around the
model (model/lane_model.sv) and the host transmitter (tb/host_tx.sv), with seed 1 and one of two parameter files
generated by the characterisation: tests/cases/model_tt.params (tt) for every case but two, and
tests/cases/model_ff.params (ff) for train_prbs7_ff and skew_0, whose premise the tt file cannot meet. Each case is one Icarus run, two at a time. A case prints a verdict line and
every problem that it found, and the bench prints failures, cases and reset_unknown_outputs. A case that cannot
compile, run or print its verdict stops the bench with a non-zero exit. A monitor in every case counts any cycle in
which a code output moves by more than one step or leaves a thermometer illegal, and a second PRBS checker of the
bench's own, with no flush, checks the data word where a case asks for it.

The expected trim and eye-scan half width come from the tt file, on which latch_start_one and eye_scan run. The trim is the code, interpolated, at which
the DAC shift equals the midpoint of latch_up_v and latch_down_v. The half width is min(h, A - h) / dac_lsb_v codes,
with A the weakest PRBS7 pulse at the latch input by superposition of step_response over one UI after each edge. The
measured half width is (up - down - 1) / 2, between the last passing codes and the first failing ones, and it must lie
within 1 code plus 25% of the expectation at the centre phase and its two neighbours.

=================  ===================  ======  =====================================================================
Case               Model plusargs       File    Passes when
=================  ===================  ======  =====================================================================
train_prbs7        none                 tt      trained with status 0, centre as the centring rule gives it from the
                                                pass map, trim the midpoint of the two thresholds, no error in 512
                                                words
train_prbs7_ff     none                 ff      as train_prbs7; its pass map places skew_0
train_prbs31       none                 tt      as train_prbs7 with PRBS31
calibration_fails  +offset_mv=300       tt      not trained, status 1 to 3, offset code and trim back at 64
latch_start_one    +latch_start=1       tt      as train_prbs7, and the trim within one code of the expected trim
dead_pad           +dead=1              tt      not trained, a failing status, no phase code passes, the words all
                                                zero and the error count (from the all-zero rule) above 0
late_host          none                 tt      host starts PRBS 3000 cycles after the wait begins; the status shows
                                                the wait all along, then as train_prbs7
steps_in_traffic   none                 tt      after training, in manual mode, single phase and offset steps around
                                                the centre and trim give no error in the logic's count or the bench's
                                                own checker; a jump of 8 codes first moves the offset output at the
                                                fifth edge after the write's and then moves one code a cycle
eye_scan           none                 tt      after training, the scan ends, restores trim and centre, the half
                                                width at the centre phases matches the expectation, the contour
                                                narrows toward the edges of the centre's passing run, no failing
                                                phase is wider than the centre, and back-to-back reads of registers
                                                0x00 to 0x0c and of the 64 contour words match single reads
registers          none                 tt      every rw register reads back what was written, self-clearing bits
                                                read 0, read-only registers ignore writes, and back-to-back reads of
                                                every register but error_count, of two unused addresses and of
                                                two contour words match single reads
skew_0             +skew_ps             ff      as train_prbs7, and no passing run clear of both ends, so that the
                                                end-run rule chooses the centre
skew_1 to skew_8   +skew_ps, 8 values   tt      as train_prbs7 at eight clock-to-data skews UI / 8 apart, over a
                   UI / 8 apart                 whole UI
=================  ===================  ======  =====================================================================

The reset test (tb/reset_test.sv) asserts reset_n with no clock, releases it, and then runs 8 clocks. At each of the
three points it counts the unknown (x or z) bits of every output and of reg_read_data at all 128 addresses, each
address held for the four clocks of a read once the clock runs, and it prints their sum as reset_unknown_outputs.

Every read in the bench sets the address after a falling edge and samples the word after the fourth rising edge, half
a cycle before the host would take it. The back-to-back reads change the address every cycle and compare each word
at that same point, so a read that came a cycle early or late would return its neighbour's word.

In that run all 19 cases passed and the reset test found no unknown output bit. Skew_0 (350.6 ps, ff file) put the
closed part of the eye at phase codes 31 to 33, so that both passing runs touched an end and centring took code
15, the middle of the lower-delay one. Skew_8 (144.4 ps, tt file) put it at codes 30 to 33 and left inner runs
at codes 2 to 29 and 34 to 59.

Skew_0 is placed from train_prbs7_ff and the sweep from train_prbs7, both at no skew, each through the
clock_delay_s table of its own file. The bench takes the middle of the first closed run clear of both ends and moves
it to phase code 31.5; skew_1 to skew_8 follow that tt skew at UI / 8 steps, skew_8 at the skew itself. Skew_0 fails
unless centring had no passing run clear of both ends. With centring patched on a copy to take the first code of an
end run instead of its middle, skew_0 failed with centre 0 against the rule's 15.

The fault tests/faults/logic_centre_at_run_edge.patch makes centring take the first code of the widest inner run
instead of its middle. The logic bench catches it through the centring rule that the training cases check.
