Logic
=====

The logic is synthesisable SystemVerilog on clk250 and clk125 and is not built yet. This page holds the rules that
its design must follow, so that they are in place when it is written. Each rule has a case in the pending list until
the logic bench covers it.

Phase centring
--------------

Centring steps the phase code one unit at a time from 0 to 63 with PRBS running and records a pass or a fail for each
code. It moves to the middle of the widest passing run that touches neither end of the range, the lowest-delay run
on a tie. When no passing run is clear of both ends, it takes the middle of the widest run that touches one end,
because that run's margin on each side is still at least half its visible width. This happens at ff, where the eye
is wider than 0.7 UI against an 850 ps range, for about one skew in eight. The logic bench must sweep the
clock-to-data skew over a whole UI.

Sequencer
---------

The sequencer runs sync, offset calibration, a wait, centring, sync again and run, each with a time-out and a status
code. Calibration needs an idle line and centring needs PRBS, so after calibration the sequencer waits, with the wait
visible in the status register, until the host sets a "PRBS running" bit in the control register. Centring then
starts at code 0. The wait has its own time-out and status code. The logic bench must include a host that starts
PRBS late, after the sequencer has left calibration.
