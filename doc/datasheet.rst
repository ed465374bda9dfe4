Gabrel receiver lane
====================

Gabrel is a receiver lane for the host link of an accelerator chip. It takes 2 Gb/s NRZ from a differential pad
pair over AC-coupled interconnect and delivers a 16-bit word at 125 MHz. It is built on SKY130 for a supply of
1.71 to 1.89 V and temperatures of 0 to 100 °C. The lane has two parts: the analog receiver rx_lane, a
transistor-level SPICE netlist, and its logic gabrel_logic, written in SystemVerilog. The logic trains the receiver,
checks PRBS7 or PRBS31 and scans the eye.

Each pad drives a small on-die MIM coupling capacitor, so every edge of the NRZ stream reaches the receiver as a
short pulse of one polarity. The pulse receiver is a clock-free CML latch with hysteresis. A pulse sets it, and it
holds its state through runs of identical bits. A clamp limits its swing, and a current-steering
offset DAC on its core nodes moves both switching thresholds, which the logic uses to trim the offset and to scan
the eye. Two Cherry-Hooper limiter stages with negative-impedance converters bring the latch output to full swing.

The host forwards a 1 GHz clock. A switched-load CML delay line of 63 thermometer units places it in the eye, and
the clock driver makes clk and clkb for two half-rate StrongARM samplers. Each sampler feeds a 1:4 deserialiser
with its own divider, so the lane delivers a 4-bit even word and a 4-bit odd word at 250 MHz together with clk250.
The logic joins two captures of both words into the 16-bit word.

The pulse front end (couplers, pulse receiver with its clamp and offset DAC, and the first limiter stage) is drawn
in Magic. The rest of the lane is schematic.

::

   pad_p/n ─ term ─ couple ─ pulse_rx ─ limiter_stage ─ limiter_stage ─┬─ strongarm (clk)  ─ deser4 ◄ div4 ─ even[3:0]
                             (clamp, offset_dac)                        └─ strongarm (clkb) ─ deser4 ◄ div4 ─ odd[3:0]
   clk_pad_p/n ─ term ─ clk_rx ─ delay_line (63 units) ─ clk_drv ─ clk, clkb, clk250

            even[3:0], odd[3:0], clk250
   rx_lane ─────────────────────────────► gabrel_logic ─► data[15:0], clk125
           ◄─────────────────────────────              ◄─► register port (clk250)
            offset_unit[14:0], offset_lsb[2:0],
            phase_unit[62:0], div_sync

Normal operation
----------------

The lane needs its supply, 20 µA into iref and the forwarded clock before the logic can run, because the logic is
clocked by clk250 from the lane's even divider. Reset_n is asserted asynchronously and released through two
flip-flops on clk250. After reset the offset code is 64 (no offset), the phase code is 0 (the shortest delay) and
div_sync is low.

Training is started with the line idle (held at one level, no transitions). The host writes start_training to the
control register. The sequencer synchronises the odd divider to the even one, then trims the pulse receiver's offset
with the latch reading its own held state. It then sets waiting_for_host in the status register and waits. The host
starts PRBS7 or PRBS31 and writes prbs_running, with the pattern bit set to match. The sequencer then steps the phase
code from 0 to 63, records a pass or a fail at each code, moves to the middle of the widest passing run, synchronises
the dividers again and checks one dwell of words at the chosen codes. When that dwell has no error it sets trained
and enters run, where the error count starts from zero.

In run the lane delivers data[15:0] on every clk125 cycle, bit 0 earliest. The word boundary is set by the
dividers, not by the data, so the framing of the host's words is left to the layer above. The error count is
meaningful only while the host sends the selected PRBS.

An eye scan is started with start_scan in idle or in run, with PRBS running. At each phase code the scan finds the
first failing offset codes above and below the trim. It then restores the trim and centre codes and returns to the
state it left. The scan's own errors stay in error_count, so the host writes clear_errors after a scan. In manual
mode the host sets the offset and phase codes through their registers. Every code change, a host write included,
moves one step a clk250 cycle.

Every write to the control register sets prbs_running, pattern and manual from its data. A write that starts
training must clear prbs_running, because the sequencer leaves wait_host at once while it is set. A write that starts
a scan must carry the present values of those bits.

Pins
----

rx_lane
~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - Pin
     - Dir
     - Level or domain
     - Description
   * - pad_p, pad_n
     - in
     - differential, AC coupled on the die
     - data from the host's channel, terminated 50 Ω a side to a centre tap decoupled to vss, then the coupling
       capacitors (the pad and its ESD are outside the lane)
   * - clk_pad_p, clk_pad_n
     - in
     - differential 1 GHz, AC coupled in clk_rx
     - forwarded clock, terminated 50 Ω a side as the data pads
   * - iref
     - in
     - 20 µA into the pin
     - reference current, sunk by an NMOS diode to vss and mirrored into nbias, which feeds the CML tails
   * - offset_unit0 to offset_unit14
     - in
     - CMOS, static or one step a clk250 cycle
     - offset DAC thermometer units, unit i on when i < code / 8
   * - offset_lsb0 to offset_lsb2
     - in
     - CMOS, as offset_unit
     - offset DAC binary bits, code mod 8
   * - phase_unit0 to phase_unit62
     - in
     - CMOS, as offset_unit
     - delay line units, unit i on when i < phase code
   * - div_sync
     - in
     - CMOS, active high
     - while high, the odd divider loads the even divider's state
   * - even0 to even3
     - out
     - CMOS, change on the rising edge of clk250
     - even sampler's word, bit 0 earliest
   * - odd0 to odd3
     - out
     - CMOS, change on the rising edge of clk250
     - odd sampler's word, each bit 500 ps after the even bit of the same index
   * - clk250
     - out
     - CMOS, 250 MHz
     - word clock, the even divider's first output, buffered
   * - vdd
     - supply
     - 1.71 to 1.89 V
     - every block of the lane
   * - vss
     - supply
     - 0 V
     - ground and the termination's centre-tap return

The code inputs are driven by gabrel_logic and are numbered as its output buses (offset_unit[i] to offset_unit\ *i*).
The benches load each word output with 5 fF and clk250 with 50 fF.

gabrel_logic
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 8 30 44

   * - Port
     - Dir
     - Level or domain
     - Description
   * - clk250
     - in
     - from rx_lane
     - clock of every flip-flop
   * - reset_n
     - in
     - asynchronous, active low
     - release synchronised to clk250 by two flip-flops
   * - even[3:0], odd[3:0]
     - in
     - clk250, captured on its falling edge
     - words from rx_lane
   * - reg_write
     - in
     - clk250 rising edge
     - one-cycle write strobe
   * - reg_address[6:0]
     - in
     - clk250 rising edge
     - register address
   * - reg_write_data[15:0]
     - in
     - clk250 rising edge
     - write data
   * - reg_read_data[15:0]
     - out
     - clk250 flip-flops
     - read data, four rising edges after its address (see Register port timing)
   * - offset_unit[14:0], offset_lsb[2:0]
     - out
     - clk250 flip-flops
     - offset code to rx_lane, 0x00ff and 0 after reset (code 64)
   * - phase_unit[62:0]
     - out
     - clk250 flip-flops
     - phase code to rx_lane, 0 after reset
   * - div_sync
     - out
     - clk250 flip-flop
     - divider sync to rx_lane, high for 8 cycles in each sync step
   * - clk125
     - out
     - clk250 flip-flop
     - clk250 divided by two, rising and falling on rising edges of clk250
   * - data[15:0]
     - out
     - clk250 flip-flops, taken on the rising edge of clk125
     - received word, which changes on the clk250 edge on which clk125 falls and holds for one clk125 period

The logic has no supply pins at register-transfer level. Its power and area come from the standard-cell flow.

Registers
---------

The register port is synchronous to clk250, and its timing is given under Register port timing. A write is taken
at the rising edge with reg_write high and acts two rising edges later. Addresses that are not listed read 0 and ignore
writes.

.. list-table::
   :header-rows: 1
   :widths: 10 18 7 9 56

   * - Address
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - control
     - rw
     - 0x0000
     - bit 0 start_training, bit 1 prbs_running, bit 2 pattern (0 PRBS7, 1 PRBS31), bit 3 start_scan, bit 4
       clear_errors, bit 5 manual (bits 0, 3 and 4 are strobes and read 0)
   * - 0x01
     - status
     - ro
     - 0x0000
     - [3:0] state, [7:4] status code, bit 8 trained, bit 9 scan_done, bit 10 waiting_for_host, bit 11 busy
   * - 0x02
     - offset_code
     - rw
     - 0x0040
     - [6:0] reads the code at the DAC, and a write sets the target in manual mode
   * - 0x03
     - phase_code
     - rw
     - 0x0000
     - [5:0] reads the code at the delay line, and a write sets the target in manual mode
   * - 0x04
     - trim_code
     - ro
     - 0x0040
     - [6:0] calibration result
   * - 0x05
     - threshold_up_code
     - ro
     - 0x0040
     - [6:0] first code that read 1 going up
   * - 0x06
     - threshold_down_code
     - ro
     - 0x0040
     - [6:0] first code that read 0 going down
   * - 0x07
     - error_count
     - ro
     - 0x0000
     - saturating PRBS error count, cleared by clear_errors and when training enters run (a scan leaves its own
       errors in it)
   * - 0x08 to 0x0b
     - pass_map
     - ro
     - 0x0000
     - centring result, 1 for a pass (bit n of register 0x08 + k is phase code 16k + n)
   * - 0x0c
     - centre_code
     - ro
     - 0x0000
     - [5:0] phase code chosen by centring
   * - 0x40 + p
     - contour
     - ro
     - 0x0000
     - eye scan at phase code p, with [6:0] the first failing offset code above the trim and [14:8] the first
       failing code below it. Bit 7 is set when no code above fails ([6:0] then reads 127), and bit 15 when no
       code below fails ([14:8] then reads 0).

Offset codes are offset binary from 0 to 127 with 64 as zero, and a higher code raises out_p of the pulse receiver.
Phase codes run from 0 (the shortest delay) to 63. Outside manual mode the manual targets follow the present codes,
so setting manual moves nothing, and writes to offset_code and phase_code are ignored. Start_training and start_scan
are ignored in manual mode. The contour reads 0 from reset, while a scan runs and after a scan that timed out.

Register port timing
~~~~~~~~~~~~~~~~~~~~

The host drives the bus from clk250 and takes read data at a rising edge of clk250. The word of an address taken at
rising edge k leaves its register at edge k + 3 and is taken by the host at edge k + 4, and a new address may be
given every cycle. A read whose address is taken two edges after a write's, or later, returns the written value.
The registers other than the contour are read as they stood after edge k, and a contour word as it stood after edge
k + 1. No scan writes the contour while it can be read, so a contour read returns one whole word. Times count from
clk250 as it reaches the logic's registers (the mean arrival of the built clock tree), and the flow times them at
the slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Signal
     - Rule
   * - reg_write, reg_address, reg_write_data
     - valid from 2.0 ns after the rising edge before the one that takes them, held until that edge
   * - reg_read_data
     - valid from edge k + 3 until edge k + 4 for an address taken at edge k, with 1.0 ns of setup at the host and
       no hold
   * - data[15:0] to a clk125 consumer
     - changes on the clk250 edge on which clk125 falls, and is taken on the rising edge of clk125 at the pins with
       1.0 ns of setup and 1.0 ns of hold

A write to offset_code or phase_code in manual mode moves the code output at the fifth rising edge after the one
that takes the write, and then one code a clk250 cycle.

Runs
----

Every figure from here on names its run by a letter and says whether it comes from the model, the schematic or
the extracted layout. Wherever a transistor run of S or E holds the pulse front end, the front end is its extracted
layout (capacitance only) and every other block is its schematic with estimated wire loads. Those figures are marked
extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - What ran
   * - S
     - The sign-off run of commit 9beb8ee: ``bash .ci/run`` in a clean clone on 2026-12-20, which runs
       signoff/gabrel.toml and signoff/frontend.toml at tt (1.80 V, 27 °C), ss (1.71 V, 100 °C, resistors and
       capacitors high) and ff (1.89 V, 0 °C, low), with 16 mismatch samples of the pulse_rx bench at tt and its
       nominal run at ss and 0 °C.
   * - E
     - ``make energy ENERGY_OUT=build/sheet/energy`` on commit 9beb8ee at tt, 2026-12-20, with spice/ and the
       extracted front end as committed. Its output is the record doc/records/energy_tt.txt.
   * - C
     - ``make crossed`` on commit c5265c5, 2026-12-20, recorded in doc/records/crossed_corners.txt. Its pulse_rx,
       model and lane benches simulate the extracted front end.
   * - T
     - The sign-off run of commit c84724f: ``bash .ci/run`` in a clean clone with an empty HOME on 2026-12-20
       (28.4 minutes on 8 cores), with 16 mismatch samples of the pulse_rx bench at tt and at ff and 8 at ss, and
       the lane_drift bench at ss. Its front end has the DAC's code lines on metal4.
   * - P
     - The pulse_rx bench alone with 16 mismatch samples at each of tt, ss and ff on the tree of commit 8c50adc,
       2026-12-20, extracted front end.
   * - P2
     - The pulse_rx bench alone on commit 26ba359 (the DAC's code lines on metal4), 2026-12-20, extracted front end,
       with 16 mismatch samples at ff and the nominal runs at tt and ss.
   * - G
     - The logic on commit 1162f67, 2026-12-21: the logic bench (``python3 -m gabrel.logic_bench``,
       build/logic_runs/t12) and the flow (``flow/run.sh bench`` with NUM_CORES=3, build/flow/bench), whose
       reports the flow bench read.

Training
--------

Each training step has a time-out and a status code. The time-outs below are the logic's default parameters
(SETTLE 8, FLUSH 4, DWELL 16, HOST_TIMEOUT 65535) at 4 ns a clk250 cycle. Where a block inside the step has its own
time-out, the shorter one ends the step. A failure returns the sequencer to idle with its status code. The codes then
go to trim_code (64 after a failed calibration) and centre_code, which keeps its old value when centring fails.

.. list-table::
   :header-rows: 1
   :widths: 6 12 40 22 20

   * - State
     - Step
     - Action
     - Time-out (clk250 cycles)
     - Status on failure
   * - 1
     - sync
     - div_sync high for 8 cycles, then waits for the codes to settle
     - 512 (2.05 µs)
     - 7
   * - 2
     - calibrate
     - offset calibration on the idle line, from code 0 up to the first 1 and down to the first 0, with the trim
       at (up + down) / 2 rounded down
     - 3520 (14.1 µs) in offset_cal, 8192 (32.8 µs) in the sequencer
     - 1, 2 or 3
   * - 3
     - wait_host
     - waits for prbs_running with waiting_for_host set
     - 65535 (262.1 µs)
     - 4
   * - 4
     - centre
     - phase codes 0 to 63, one dwell of 16 checked words each, then the middle of the widest passing run clear
       of both ends of the range (or of the widest run when none is clear)
     - 6144 (24.6 µs) in phase_centre, 16384 (65.5 µs) in the sequencer
     - 5 or 6
   * - 5
     - sync_again
     - as sync
     - 512 (2.05 µs)
     - 7
   * - 6
     - confirm
     - one dwell at the chosen codes must have no error
     - 1024 (4.10 µs)
     - 8 or 9
   * - 7
     - run
     - trained; training's entry clears the error count, a scan's return does not
     - none
     - none
   * - 8
     - scan
     - eye scan, then back to idle or run
     - 245760 (983 µs) in eye_scan, 1048575 (4.19 ms) in the sequencer
     - 10

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Status
     - Meaning
   * - 0
     - ok
   * - 1
     - calibration: the latch read 1 at code 0
   * - 2
     - calibration: the latch never read 1 up to code 127
   * - 3
     - calibration time-out
   * - 4
     - the host did not set prbs_running within HOST_TIMEOUT
   * - 5
     - centring: no phase code passed
   * - 6
     - centring time-out
   * - 7
     - sync time-out (the codes did not settle)
   * - 8
     - errors at the chosen codes after the second sync
   * - 9
     - confirm time-out (no word was checked)
   * - 10
     - eye-scan time-out

Training time
~~~~~~~~~~~~~

The model bench trains the logic on the lane model at tt, ss and ff in the sign-off run, but none of its runs prints
the training time.

The model bench of the clean-clone run of commit 67fbbb2 (2026-12-20, stopped before its end, see below) prints the
training time from the host's start_training write to trained, with the host starting PRBS 64 bits after the
sequencer asks: 18.69 µs at tt, 18.73 µs at ss and 18.77 µs at ff (model, on parameters measured from the
transistors with the extracted front end in that run). That logic registers more of its steps than the logic of
S, which is why these times are longer than the logic bench's figures below.

The logic bench of the same sign-off run prints the training time of each case. It runs on the model with seed 1
and two fixed parameter files (tt and ff), which were characterised from the schematic blocks before the front end
was drawn, so these model figures cover no corner of the sign-off run's own characterisation.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Case (parameter file)
     - clk250 cycles
     - Time
     - Source
   * - train_prbs7, start_training to run (tt)
     - 4217
     - 16.9 µs
     - S logic, model
   * - train_prbs7_ff, start_training to run (ff)
     - 4233
     - 16.9 µs
     - S logic, model
   * - late_host, host starts PRBS 3000 cycles after the wait begins (tt)
     - 7217
     - 28.9 µs
     - S logic, model
   * - eye_scan, 64 phase codes (tt)
     - 19100
     - 76.4 µs
     - S logic, model

.. figure:: plots/training_tt.png

   Offset code, phase code and sequencer state through training and an eye scan. Model, tb/train.sv with seed 1
   on the tt parameter file that the logic bench uses.

Test conditions
---------------

The lane benches drive the pads from a voltage-mode driver of 300 mVppd into 100 Ω (50 Ω a side, 60 ps edges,
0.9 V common mode) with seeded PRBS7, through the project's own model of a 10 cm package-substrate trace and a model
of the pad and its ESD. The forwarded clock comes through its own copy of the channel. The supply reaches the lane
through a package feed of 0.2 Ω and 1 nH a rail with 200 pF of on-die decoupling, which carries the switching
current of the neighbouring lanes as well. No channel of a standard is modelled and no compliance is claimed.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Channel loss, SDD21 of the trace at 1 GHz
     - 4.00
     - 4.00
     - 4.00
     - dB
     - 3.8 to 4.2
     - S channel, schematic
   * - Pad and ESD capacitance a side
     - 190.6 ff
     - 200.1
     - 210.1 ss
     - fF
     - 180 to 220
     - S channel, schematic
   * - Coupling capacitance a side
     - 145.9 ff
     - 167.4
     - 190.6 ss
     - fF
     -
     - S channel, schematic
   * - Coupling divider against a 25 fF input
     - 0.854 ff
     - 0.870
     - 0.884 ss
     -
     -
     - S channel, schematic
   * - Termination centre-tap capacitance
     - 2.32 ff
     - 2.64
     - 2.97 ss
     - pF
     -
     - S channel, schematic
   * - Weakest PRBS7 pulse at a 1 kΩ and 25 fF receiver stand-in
     - 74.7 ff
     - 79.2
     - 85.4 ss
     - mV
     -
     - S channel, schematic
   * - Supply ripple on the lane's vdd, 253 MHz
     - 66.4 ss
     - 70.9
     - 70.9 ff
     - mVpp
     - ≥ 60
     - S lane, extracted

.. figure:: plots/channel_loss.png

   SDD21 of the channel model between 50 Ω ports, an ngspice ac run by ``make plots`` (schematic). S reads the same
   4.00 dB at 1 GHz at every corner.

Electrical characteristics
--------------------------

Typ is tt. Min and max are the smallest and largest of tt, ss and ff, with the corner named. A limit is the
specification's unless the row is the project's own.

Pulse receiver and offset DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These come from the pulse_rx bench, nominal runs without mismatch unless the row says so. The bench drives the latch
through vb_in_p and vb_in_n of the front end, and the logic's own calibration trims it through d_cosim.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Half hysteresis at code 64
     - 18.06 ff
     - 19.77
     - 20.85 ss
     - mV
     - ≥ 15 (own row)
     - S pulse_rx, extracted
   * - Half hysteresis at code 64, ss and 0 °C
     -
     - 17.23
     -
     - mV
     - ≥ 15 (own row)
     - S pulse_rx, extracted
   * - Latch output swing
     - 217.0 ff
     - 222.3
     - 234.5 ss
     - mVppd
     -
     - S pulse_rx, extracted
   * - Latch output common mode
     - 1.463 ss
     - 1.579
     - 1.682 ff
     - V
     -
     - S pulse_rx, extracted
   * - Smallest tail drain-source voltage
     - 0.269 ff
     - 0.287
     - 0.305 ss
     - V
     -
     - S pulse_rx, extracted
   * - Front end supply current, latch held low
     - 3.023 ss
     - 3.024
     - 3.202 ff
     - mA
     -
     - S pulse_rx, extracted
   * - Bias block supply current
     - 0.0716 ss
     - 0.0754
     - 0.0767 ff
     - mA
     -
     - S pulse_rx, extracted
   * - Trim code found by the logic's calibration
     - 65
     - 65
     - 65
     -
     -
     - S pulse_rx, extracted
   * - Offset residual after trim
     - 1.061 ff
     - 1.248
     - 1.261 ss
     - mV
     - ≤ 10
     - S pulse_rx, extracted
   * - Offset residual after trim, 16 mismatch samples at tt
     - 0.030
     -
     - 1.955 (sample 10)
     - mV
     - ≤ 10
     - S pulse_rx, extracted
   * - Raw offset at code 64, 16 mismatch samples at tt
     - −11.96 (sample 7)
     -
     - +7.10 (sample 6)
     - mV
     -
     - S pulse_rx, extracted
   * - Threshold shift reachable from the trim code, smaller side
     - 64.7 ff
     - 77.07
     - 81.26 ss
     - mV
     - ≥ 40
     - S pulse_rx, extracted
   * - Largest threshold step between adjacent codes
     - 1.628 ff
     - 1.823
     - 1.823 tt
     - mV
     - ≤ 3
     - S pulse_rx, extracted
   * - DAC LSB, input-referred
     - 1.130 ff
     - 1.352
     - 1.395 ss
     - mV
     -
     - S pulse_rx, extracted
   * - Latch delay spread, weakest to strongest PRBS7 pulse
     - 47.36 ff
     - 103.7
     - 126.7 ss
     - ps
     - ≤ 60 at ss (own row, missed)
     - S pulse_rx, extracted

The delay spread at ss misses its own row and stands in the pending list. It is 139.7 ps at ss and 0 °C. The lane
met its eye width and bit-error rows at every corner with that spread.

Pulse margin
~~~~~~~~~~~~

The pulse margin is the smallest of the hold range and the set ranges of the weakest PRBS7 pulse of each polarity,
taken at the trim code. It is the offset that the latch can take before it loses a held state or a weakest pulse.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Figure (mV)
     - tt
     - ss
     - ff
     - Source
   * - Half hysteresis at code 64
     - 19.77
     - 20.85
     - 18.06
     - S pulse_rx, extracted
   * - Weakest PRBS7 pulse at the latch, rising and falling
     - 82.05, 85.40
     - 89.61, 89.13
     - 75.42, 74.16
     - S pulse_rx, extracted
   * - Hold range at the trim code
     - 18.54
     - 19.57
     - 17.07
     - S pulse_rx, extracted
   * - Set range of the weakest pulse, rising and falling
     - 18.25, 15.32
     - 19.85, 19.10
     - 12.97, 12.49
     - S pulse_rx, extracted
   * - Pulse margin
     - 15.32
     - 19.10
     - 12.49
     - S pulse_rx, extracted

The table above is the run S, whose set trials bracketed each set range to about 2 mV and reported its low end. The
bench now adds a second round of trials inside each bracket (about 0.5 mV), and the calibration rounds a half code
of the trim down. In P (16 mismatch samples at each corner with the same seeds, extracted) the nominal margin is
17.32 mV at tt, 20.84 mV at ss and 13.79 mV at ff, and the nominal trim is 64 at every corner, the code that the
lane is trained to on the model.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pulse margin over 16 mismatch samples (mV)
     - tt
     - ss
     - ff
   * - Worst sample
     - 15.86 (sample 16)
     - 17.52 (sample 14)
     - 11.98 (sample 12)
   * - Best sample
     - 17.81
     - 21.50
     - 14.88
   * - Mean residual after trim
     - -0.34 LSB
     - +0.07 LSB
     - +0.01 LSB

The project's own rows are at least 12 mV over 16 samples at tt and at ff and over 8 at ss. In P sample 12 at ff
missed by 0.02 mV, because its calibration read the down code two codes early: a DAC cell that turned off kicked the
latch toward 0 through the code lines' coupling into the DAC's tails. With the code lines moved to metal4 (run P2,
the pulse_rx bench alone at ff with the same 16 samples on commit 26ba359, extracted), sample 12 trims to its centre
code with 13.27 mV, and the 16 samples at ff range from 12.46 mV (sample 7) to 14.89 mV with a nominal margin of
13.80 mV. The nominal runs at tt and ss on that layout give 17.33 and 20.74 mV, with the same trim codes as P.

In T, on the same layout, every row holds: the worst of 16 samples is 15.53 mV at tt (sample 9) and 12.46 mV at ff
(sample 7), the worst of 8 at ss is 19.14 mV (sample 6), and the nominal margins are 17.33, 20.74 and 13.80 mV with
trim 64 at every corner.

Clock path
~~~~~~~~~~

These come from the delay_line bench, which steps the phase code through every code with the clock running. Its
samplers see a fixed 100 mV from ideal sources, and each deserialiser is stood in for by the clock inverters of its
eight flip-flops with their load.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Largest delay step between adjacent phase codes
     - 16.66 ff
     - 18.12
     - 18.59 ss
     - ps
     - ≤ 31.25
     - S delay_line, schematic
   * - Delay between phase codes 0 and 63
     - 1.780 ff
     - 1.977
     - 2.123 ss
     - UI
     - ≥ 1
     - S delay_line, schematic
   * - Delay from the clock pads to the clk rising edge, code 0
     - 838.1 ff
     - 994.8
     - 1164.6 ss
     - ps
     -
     - S delay_line, schematic
   * - Delay from the clock pads to the clk rising edge, code 63
     - 1735.5 ff
     - 1994.1
     - 2239.7 ss
     - ps
     -
     - S delay_line, schematic
   * - clk to clkb spacing error, every code
     - 1.83 ff
     - 2.42
     - 2.77 ss
     - ps
     - ≤ 25
     - S delay_line, schematic
   * - Divider edges lost or gained while the code steps
     - 0
     - 0
     - 0
     -
     - 0
     - S delay_line, schematic
   * - Clock path supply current (clk_rx, delay_line, clk_drv)
     - 3.405 ss
     - 3.477
     - 3.575 ff
     - mA
     -
     - S delay_line, schematic

Lane
~~~~

The lane bench runs the whole transistor lane with the driver, channel, pads, package feed and neighbouring lanes'
current, on the offset and phase codes that the logic found on the model at the same corner. The eye is taken at the
second limiter stage's output. The model figures come from the model at the same corner on parameters that the same
run measured from the transistors.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 8 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Offset code, phase code found on the model
     - 64, 21 ss
     - 64, 32
     - 64, 45 ff
     -
     -
     - S model, model
   * - PRBS7 bits compared
     - 136
     - 136
     - 144 ss
     - bits
     - ≥ 127
     - S lane, extracted
   * - Bit errors
     - 0
     - 0
     - 0
     -
     - 0
     - S lane, extracted
   * - Eye height at the limiter output
     - 715.4 ff
     - 888.3
     - 1048.9 ss
     - mVppd
     - ≥ 300
     - S lane, extracted
   * - Eye width at the limiter output
     - 0.800 ss
     - 0.840
     - 0.895 ff
     - UI
     - ≥ 0.6
     - S lane, extracted
   * - Energy per bit, clock path and 20 µA reference included
     - 7.51 ss
     - 7.99
     - 8.67 ff
     - pJ/bit
     - ≤ 25 at tt
     - S lane, extracted
   * - Eye width of the front end behind the second stage, 141 bits
     - 0.80 ss
     - 0.84
     - 0.90 ff
     - UI
     - ≥ 0.6 (own row)
     - S frontend, extracted
   * - Eye height of the front end behind the second stage
     - 720.2 ff
     - 888.1
     - 1041.3 ss
     - mVppd
     -
     - S frontend, extracted
   * - Model eye height against the transistors
     - 0.2 ss
     - 0.5
     - 1.6 ff
     - %
     - ≤ 20
     - S lane, model and extracted
   * - Model eye width against the transistors
     - 0.0 tt
     - 0.0
     - 3.8 ss
     - %
     - ≤ 20
     - S lane, model and extracted
   * - Longest run of identical bits received, 1504 bits with runs of 72
     - 73 tt
     - 73
     - 76 ss, ff
     - bits
     - ≥ 72
     - S model, model
   * - Bit errors over the long-run pattern
     - 0
     - 0
     - 0
     -
     - 0
     - S model, model

The model's ripple tolerance (a stretch row) has no figure. With 0.405 mV rms of input noise and 1.127 ps rms of
sampling jitter, its search found no error up to 360 mVpp at every corner, the largest ripple that the model accepts.

.. figure:: plots/eye_limiter_tt.png

   Eye at the limiter output at tt, transistor lane, extracted front end, from the sign-off run of f83c1c4. S, whose
   layout and netlist are the same, reads the same 888.3 mV and 0.840 UI.

.. figure:: plots/eye_limiter_ss.png

   Eye at the limiter output at ss, transistor lane, extracted front end, S.

.. figure:: plots/eye_limiter_ff.png

   Eye at the limiter output at ff, transistor lane, extracted front end, S.

Sampling point
~~~~~~~~~~~~~~

The lane bench saves both sampler clocks and measures, for every compared bit at each sampler, the time from the last
data crossing at the sampler input to the clock's mid-rail rising edge (early) and from that edge to the crossing
that ends the bit (late). The sampler's decision delay d comes from the characterisation's aperture deck, which
moves a data edge across the clock edge at the corner. The timing margin is min(early + d, late - d) over all
compared bits, and the centre of the transistor eye as the sampler sees it is where early + d equals late - d. The
figures below come from T (extracted front end, 200 to 208 bits compared, no bit error).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - Parameter
     - tt
     - ss
     - ff
     - Unit
     - Limit (own rows)
   * - Phase code trained on the model
     - 25
     - 13
     - 38
     -
     -
   * - Smallest early time, smallest late time
     - 156.3, 242.1
     - 125.8, 253.0
     - 183.3, 243.5
     - ps
     -
   * - Sampler decision delay d
     - 32
     - 56
     - 24
     - ps
     -
   * - Timing margin
     - 188.3
     - 181.8
     - 207.3
     - ps
     - ≥ 150
   * - Trained instant from the eye's centre (negative is early)
     - -10.9
     - -7.6
     - -6.1
     - ps
     -
   * - The same in delay-line steps
     - 0.68
     - 0.47
     - 0.41
     - codes
     - ≤ 1
   * - Mean data crossing at the sampler input, transistors and model
     - 274.9, 272.4
     - 303.3, 298.9
     - 243.0, 241.2
     - ps
     -
   * - Model timing error
     - 2.5
     - 4.4
     - 1.8
     - ps
     - ≤ 20

The crossing times are taken modulo the 500 ps unit interval from the driver's bit boundaries. Before the model's
latch was fitted to the transistor latch's flips on real pulses, the model's crossings lay 118.5 ps (tt) and
138.7 ps (ss) late, and training sat the instant 111 and 114 ps late of the centre, with margins of 89.6 and 76.5 ps.

Retraining
~~~~~~~~~~

The clock path gains on the data path as the die warms, so the centred instant moves late by about 0.8 ps/°C. The
lane_drift bench characterises and trains at ss and 0 °C (phase code 18) and runs the transistor lane at ss and
100 °C on those codes. In T it compared 200 bits with no error, and the instant sat 74.8 ps (4.3 steps) late of the
centre, with a timing margin of 115.5 ps (early 209.0 ps, late 171.5 ps, d = 56 ps). The host must retrain the lane
when the die temperature has moved by more than 40 °C since the last training, which keeps the margin above the
150 ps that the lane is designed to at every corner. Retraining is the training sequence above, started with the
line idle and prbs_running cleared.

Energy per bit by block
-----------------------

E runs the transistor lane at tt on offset code 64 and phase code 32, the codes that the logic found at tt in S, with
128 bits of PRBS7 and the package feed and neighbouring lanes' current of the lane bench. It runs a copy of rx_lane
in which each block instance's vdd pin is fed through its own 0 V meter, and the 20 µA reference and the code
inputs' ties are metered at the top. The energy is taken over the 104 bits after 12 ns of settling, in which the lane
compared 104 bits with no error.

.. list-table::
   :header-rows: 1
   :widths: 18 52 15 15

   * - Instance
     - Block
     - pJ/bit
     - Source
   * - xfront
     - pulse front end: couplers, pulse receiver, offset DAC, first limiter stage
     - 2.7083
     - E, extracted
   * - xdelay
     - delay line
     - 2.4077
     - E, schematic
   * - xstage2
     - second limiter stage
     - 1.5055
     - E, schematic
   * - xclk_drv
     - clock driver
     - 0.6408
     - E, schematic
   * - xclk_rx
     - clock receiver
     - 0.1503
     - E, schematic
   * - xdeser_even, xdeser_odd
     - deserialisers
     - 0.1153, 0.1272
     - E, schematic
   * - xbias
     - bias
     - 0.0675
     - E, schematic
   * - xsample_even, xsample_odd
     - StrongARM samplers
     - 0.0645, 0.0654
     - E, schematic
   * - xdiv_even, xdiv_odd
     - dividers
     - 0.0585, 0.0586
     - E, schematic
   * - (top)
     - 20 µA reference into iref
     - 0.0179
     - E
   * - (top)
     - ties of the static code inputs
     - −0.0000
     - E
   * - 
     - sum of the blocks
     - 7.988
     - E
   * - 
     - whole lane, one meter
     - 7.988
     - E, extracted

The ties draw no energy to the four decimals printed. The sum and the whole lane agree to 0.000 %, and the run
fails when they differ by more than 1 %. S read 7.99 pJ/bit for the whole lane at tt over its own, longer window.

Eye-scan contour
----------------

The eye scan holds each phase code and moves the offset away from the trim until the checker fails. The contour is
about plus and minus min(h, A − h) less the timing loss, where h is the half hysteresis and A the weakest pulse, and
it closes toward the edges of the eye.

Model
~~~~~

.. figure:: plots/contour_corners.png

   First failing offset codes above and below the trim at every phase code, model, tb/train.sv with seed 1 at tt,
   ss and ff, S (model bench).

At the chosen phase the first failing codes lie 16 codes either side of the trim at tt and ss and 15 at ff. The
trim code itself fails at 12 phase codes at tt, 22 at ss and 7 at ff.

.. figure:: plots/contour_tt.png

   Contour at tt, model, tb/train.sv with seed 1 on the tt parameter file that the logic bench uses.

Transistors
~~~~~~~~~~~

``make lane-scan`` runs the logic's eye scan, with its bisection and its dwell of 16 words, in Icarus at tt, and the
whole transistor lane answers the dwell tests at three phase codes (22, 32 and 43). Each answer is a lane run of 240
bits of PRBS7 at fixed codes on the extracted front end, judged by the logic's word stage and checker on the lane's
own words, and the model answers at the other phase codes. The record is doc/records/lane_scan_tt.txt (31 lane runs,
12783 CPU s, on the working tree of 9beb8ee with the logic as it stood at the start of the run).

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Phase code
     - Side
     - Model margin (codes)
     - Transistor margin (codes)
     - Difference (codes)
     - Difference (mV)
   * - 22
     - above, below
     - 6, 6
     - 11, 12
     - +5, +6
     - +6.4, +7.6
   * - 32 (centre)
     - above, below
     - 16, 16
     - 13, 13
     - −3, −3
     - −3.8, −3.8
   * - 43
     - above, below
     - 7, 7
     - 0, 0
     - −7, −7
     - −8.9, −8.9

The transistors' eye lies a few phase codes earlier than the model's. At code 43 the lane fails even at the trim,
where the model still holds 7 codes either side, and at code 22 it holds about twice the model's margin. At the
centre code that training chose on the model the lane keeps 13 codes (16.5 mV) either side of the trim. The model's
timing axis is therefore about 5 phase codes (some 80 ps at 15.7 ps a code, tt) late against the transistors at the eye's edges,
which its eye-width agreement at the centre does not show.

.. figure:: plots/contour_lane_tt.png

   Model contour at tt and the transistor lane runs at phase codes 22, 32 and 43 (make lane-scan, extracted front
   end, model at the other phase codes).

Crossed corners
---------------

C ran the channel, pulse_rx, limiter, delay_line, deser4, model and lane benches at the four crossings of the
supply, temperature and resistor and capacitor ranges that the three corners miss (``make crossed`` on commit c5265c5,
record doc/records/crossed_corners.txt). The pulse receiver, model and lane benches simulate the extracted front end,
the other benches the schematic blocks. Every bench ran to its end. Every row that these benches hold was met except
the pulse margin at ss_rc_low (11.05 mV against the own 12 mV), which stands in the pending list, and the ripple
stretch row, for which the model prints no figure.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (C; pulse_rx, model and lane extracted)
     - ss_cold
     - ff_hot
     - ss_rc_low
     - ff_rc_high
   * - Process, vdd, temperature, resistors and capacitors
     - ss, 1.71 V, 0 °C, high
     - ff, 1.71 V, 100 °C, low
     - ss, 1.71 V, 100 °C, low
     - ff, 1.89 V, 0 °C, high
   * - Weakest PRBS7 pulse, channel bench (mV)
     - 82.19
     - 78.05
     - 78.02
     - 82.02
   * - Half hysteresis (mV)
     - 17.23
     - 16.90
     - 22.01
     - 15.94
   * - Pulse margin (mV)
     - 17.06
     - 15.47
     - 11.05
     - 16.00
   * - Latch delay spread (ps)
     - 115.1
     - 49.52
     - 63.76
     - 86.55
   * - Offset scan range, smaller side (mV)
     - 92.43
     - 76.69
     - 71.53
     - 79.91
   * - Largest offset scan step (mV)
     - 2.486
     - 1.615
     - 1.360
     - 1.995
   * - Largest phase step (ps)
     - 20.00
     - 16.45
     - 17.51
     - 18.68
   * - Phase range (UI)
     - 2.054
     - 1.871
     - 1.868
     - 2.057
   * - clk to clkb spacing error (ps)
     - 3.06
     - 1.87
     - 1.66
     - 2.70
   * - Divider edges lost or gained
     - 0
     - 0
     - 0
     - 0
   * - deser4 bit errors, setup margin (ps)
     - 0, 436.7
     - 0, 640.4
     - 0, 465.5
     - 0, 682.4
   * - First limiter stage gain (dB), DC output swing of both stages (mV)
     - 12.73, 1112
     - 7.13, 673.6
     - 7.22, 700.8
     - 12.52, 1085.4
   * - Limiter smallest tail drain-source voltage (V)
     - 0.205
     - 0.354
     - 0.246
     - 0.321
   * - Lane bit errors, bits compared
     - 0, 208
     - 0, 208
     - 0, 208
     - 0, 200
   * - Lane phase code trained on the model
     - 18
     - 27
     - 27
     - 23
   * - Lane eye at the limiter output (mVppd, UI)
     - 1031.3, 0.755
     - 651.5, 0.880
     - 671.3, 0.860
     - 1059.2, 0.810
   * - Timing margin (ps), distance from the eye's centre (steps)
     - 177.2, 0.11
     - 201.6, 0.86
     - 197.3, 0.62
     - 195.3, 0.22
   * - Model timing error (ps)
     - 3.0
     - 2.6
     - 0.5
     - 4.6

Logic implementation
--------------------

The logic bench of G closes the logic's loops around the model: 19 cases ran and none failed. The reset test in
Icarus found no unknown output bit after reset.

The logic goes through the kit's OpenROAD flow for sky130hd (``make flow``, flow/run.sh) with the slow
ss_100C_1v60 and fast ff_n40C_1v95 Liberty views, a 5% derate, and input budgets for the words taken from the
deser4 bench's word window. The port figures come from a session for each corner alone, because with both corners
in one session clk125's latency mixes them. The flow of G took 611.8 s of wall time and 23.4 CPU minutes on three
threads, of which global routing with its timing repair took 180 s and detailed routing 276 s, and gives:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Limit
   * - Route violations after detailed routing
     - 0
     - 0
   * - Worst setup slack, slow corner
     - 0.299 ns
     - ≥ 0
   * - Worst hold slack, slow corner
     - 0.192 ns
     - ≥ 0
   * - Worst setup slack, fast corner
     - 1.537 ns
     - ≥ 0
   * - Worst hold slack, fast corner
     - 0.051 ns
     - ≥ 0
   * - Words to a clk125 consumer, setup and hold slack, slow corner
     - 2.743 ns, 2.587 ns
     -
   * - Words to a clk125 consumer, setup and hold slack, fast corner
     - 2.920 ns, 2.841 ns
     -
   * - Register read, setup and hold slack, slow corner
     - 1.620 ns, 0.999 ns
     -
   * - Register read, setup and hold slack, fast corner
     - 2.548 ns, 0.335 ns
     -
   * - Core area
     - 153,868 µm²
     -
   * - Standard-cell utilisation
     - 70 %
     -
   * - Standard cells (tap cells in, fill out)
     - 9,153
     -

The worst setup path at the slow corner runs from the pattern bit of the control register to the checker's first
quarter count, and the worst hold path at the fast corner from the host's write data to its held copy. The Design
failures page, section Logic through the flow, records the runs that led here.

Layout of the pulse front end
-----------------------------

.. figure:: plots/layout_frontend.png

   The drawn pulse front end, plotted by ``make plots`` from its GDS. The GDS that S drew measures the same
   76.83 × 86.61 µm.

In S the front end passed DRC with no violation and LVS with 137 devices and 27 ports matched, and its extraction
holds 957.1 fF of wiring capacitance and no resistors. Density rules and antenna rules were not run. The three
layout slips planted in signoff/frontend.toml were each caught by LVS.

What was not simulated
----------------------

* Noise of any kind. ngspice's devices are silent in transient, and the model adds Gaussian noise and jitter only in
  its ripple search, at the stated 0.405 mV rms and 1.127 ps rms. No flicker noise and no crosstalk are modelled.
* Mismatch of the clock path and of the samplers as the lane uses them. Mismatch ran only in the pulse_rx bench,
  16 samples at tt.
* Mismatch at ss and ff, and any mismatch in a lane run. Every lane run is nominal.
* Long error-rate runs. A transistor run compares 136 to 144 bits and the model's long run 1504 bits, which proves
  no low error rate. No error rate is claimed.
* Runs of identical bits longer than those of PRBS7 on the transistors. The 72-bit runs were simulated on the model
  only.
* Wire resistance anywhere, and the layout of every block but the pulse front end. The other blocks are schematics
  with estimated wire loads, and the front end's extraction is capacitance only.
* The logic as gates. It has run only as register-transfer level in Icarus. Its timing comes from the flow's static
  timing, and no gate-level simulation was run.
* The logic and the transistor lane in one loop. The transistor lane ran on fixed codes that the logic found on the
  model. The logic's calibration ran against the transistors only in the pulse_rx bench.
* PRBS31 and the eye scan on the transistors. Both ran on the model only.
* The crossed corners on the extracted front end. Of the crossings, the lane has run only at ss and 0 °C, recorded
  in doc/records/lane_cold_ss.txt.
* Supply ripple other than the package feed and neighbouring lanes' current of the lane bench (66.4 to 70.9 mVpp at
  253 MHz). The ripple tolerance has no figure.
* Energy by block at ss and ff.
* A supply ramp from zero. Every transistor run starts from ngspice's operating point, so the start-up of the bias
  and the dividers was not simulated.
* A forwarded clock other than 1 GHz, or a data rate other than 2 Gb/s.
* ESD events, latch-up and ageing.
