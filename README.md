# Gabrel

Gabrel is a receiver lane for the host link of an accelerator chip, on SKY130 at 1.8 V. It takes 2 Gb/s NRZ from a
50 Ω-terminated differential pad pair over AC-coupled interconnect and delivers 4-bit even and odd words at
250 MHz, which the lane's logic forms into a 16-bit word at 125 MHz. Each pad feeds a small on-die MIM capacitor
(167 fF), which turns every NRZ edge into a return-to-zero pulse. A clock-free hysteretic CML latch (the pulse
receiver, with a clamp and a current-steering offset DAC on its core nodes) restores NRZ, long runs included, and two Cherry-Hooper
limiter stages with negative-impedance converters restore full swing. The host forwards a 1 GHz clock, which a
switched-load CML delay line of 63 thermometer units places in the eye of two half-rate StrongARM samplers. Each
sampler stream is deserialised 1:4 in transistors with its own divider. The logic (SystemVerilog) forms the 16-bit
word, checks PRBS7 or PRBS31, trims the pulse receiver's offset, centres the sampling phase and scans the eye, and
a real-number model of the lane lets it train in Icarus on parameters measured from the transistors at each corner.
The pulse front end (couplers, pulse receiver, offset DAC and first limiter stage) is drawn in Magic, and every
transistor run simulates its extracted layout.

```
 pad_p/n ─ term ─ couple ─ pulse_rx ─ limiter_stage ─ limiter_stage ─┬─ strongarm (clk)  ─ deser4 ◄ div4 ─ even[3:0]
                           (clamp, offset_dac)                        └─ strongarm (clkb) ─ deser4 ◄ div4 ─ odd[3:0]
 clk_pad_p/n ─ term ─ clk_rx ─ delay_line (63 units) ─ clk_drv ─ clk, clkb, clk250
```

## Results

The transistor figures come from ngspice runs in which the pulse front end is its extracted layout (capacitance
only) and every other block its schematic, the model figures from the real-number model in Icarus on parameters
that the same run measured from those transistors, and the logic figures from Icarus. All come from the sign-off
run of 2026-12-20 on commit f83c1c4 (`bash .ci/run` in a clean clone with an empty HOME, as CI runs it), at tt
(1.80 V, 27 C), ss (1.71 V, 100 C, resistors and capacitors high) and ff (1.89 V, 0 C, low). The worst corner is
named. The sign-off tool labels every row of signoff/gabrel.toml "on the schematic"; the front end in those runs is
nevertheless the extracted one (see the layout section), and the rows marked model below come from the model.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Channel loss, SDD21 at 1 GHz | 3.8 to 4.2 dB | 4.00 dB | every corner | schematic | met |
| Pad and ESD capacitance a side | 180 to 220 fF | 210.2 fF | ss | schematic | met |
| Channel pulse against the inverse FFT of S21 | ≤ 5 % | 1.62 % | every corner | schematic | met |
| Offset residual after the logic's trim, 16 mismatch samples | ≤ 10 mV | 1.96 mV | tt, sample 10 | extracted | met |
| Offset scan range from the trim code | ≥ 40 mV | 64.7 mV | ff | extracted | met |
| Offset scan step | ≤ 3 mV | 1.82 mV | tt | extracted | met |
| Phase step | ≤ 31.25 ps | 18.6 ps | ss | schematic | met |
| Phase range | ≥ 1 UI | 1.78 UI | ff | schematic | met |
| clk to clkb spacing error | ≤ 25 ps | 2.77 ps | ss | schematic | met |
| Divider edges lost or gained while the code steps | 0 | 0 | every corner | schematic | met |
| PRBS7 bit errors, transistor lane on the logic's codes | 0 | 0 | every corner | extracted | met |
| Bits compared | ≥ 127 | 136 | tt, ff | extracted | met |
| Supply ripple on the lane's vdd | ≥ 60 mVpp | 66.4 mVpp | ss | extracted | met |
| Eye height at the limiter output | ≥ 300 mVppd | 715 mVppd | ff | extracted | met |
| Eye width at the limiter output | ≥ 0.6 UI | 0.80 UI | ss | extracted | met |
| Energy, clock path included | ≤ 25 pJ/bit | 7.99 pJ/bit | tt | extracted | met |
| Model eye height against the transistors | ≤ 20 % | 1.6 % | ff | model and extracted | met |
| Model eye width against the transistors | ≤ 20 % | 3.8 % | ss | model and extracted | met |
| Longest run of identical bits received | ≥ 72 bits | 73 bits | tt | model | met |
| Bit errors over the long-run pattern | 0 | 0 | every corner | model | met |
| Ripple tolerance (stretch) | ≥ 100 mVpp | no error up to 360 mVpp, so no figure | every corner | model estimate | pending |
| Logic bench failures | 0 | 0 of 19 cases | one run | Icarus, model | met |
| Unknown outputs after reset | 0 | 0 | one run | Icarus | met |
| Pulse receiver half hysteresis (own row) | ≥ 15 mV | 18.1 mV | ff | extracted | met |
| Pulse margin, 16 mismatch samples at tt (own row) | ≥ 12 mV | 15.2 mV | tt, sample 11 | extracted | met |
| Half hysteresis at ss and 0 C (own row) | ≥ 15 mV | 17.2 mV | ss, 0 C | extracted | met |
| Latch delay spread at ss (own row) | ≤ 60 ps | 126.7 ps | ss | extracted | pending |
| Front end's eye width behind the second stage (signoff/frontend.toml) | ≥ 0.6 UI | 0.80 UI | ss | extracted | met |

The logic's checker on the transistor lane's words and the flow came after that run. The lane bench with the
checker, run alone on working trees before commit c29e59e (`signoff sim signoff/gabrel.toml lane`, extracted front
end; at tt with 216 bits and the checker before its timing changes, at ss with 232 bits as committed), found 0 checker errors over 128 and 144 bits, agreeing with its own comparison (0
errors over 192 and 208 bits), with 0 checked words differing from the bench's record. The flow run on commit 1162f67
(run G in the datasheet, build/flow/bench, three threads, 612 s) routed with no violation and met setup and hold at
both corners: setup slack 0.299 ns at the slow corner and 1.537 ns at the fast one, hold slack 0.192 and 0.051 ns.
The open items stand in `signoff/pending`, each with its reason and figure. The pulse
margin row is judged on its mismatch samples at tt; at ff the nominal run's margin is 12.49 mV, the set range of the
weakest pulse (74.2 mV) being the smaller side, and no mismatch was simulated at ff.

The sampling point was measured on the transistor lane after the model's latch was fitted to the transistor latch's
flips on real pulses. In the sign-off run of commit c84724f (`bash .ci/run` in a clean clone, 28.4 minutes on 8
cores, extracted front end, 200 to 208 bits a corner, no error) the trained instant sits 10.9, 7.6 and 6.1 ps early
of the centre of the transistor eye as the sampler sees it at tt, ss and ff (0.41 to 0.68 delay-line steps), the
timing margin min(early + d, late - d) is 188.3, 181.8 and 207.3 ps against the own row of 150 ps, and the model's
mean data crossing at the sampler input lies within 4.4 ps of the transistors'. Before that fit the model placed its
crossings 118.5 ps (tt) and 138.7 ps (ss) late, and training left 76.5 ps of margin at ss. The lane_drift bench of
the same run, trained at ss and 0 °C and run at 100 °C, compared 200 bits with no error and 115.5 ps of margin, with
the instant 4.3 steps late (the datasheet's section Retraining). The pulse margin rows hold over 16 mismatch samples
at tt and ff and 8 at ss (worst 15.53, 12.46 and 19.14 mV).

The lane is trained on the model: the logic's calibration and centring run in Icarus against the model at the
corner, and the transistor lane then runs on the offset and phase codes that they found (offset 64 at every corner,
phase 32 at tt, 21 at ss and 45 at ff, all without mismatch). The layout slips planted in signoff/frontend.toml
(a missing via on the p input, a DAC unit wired twice, couplers drawn too short) were caught by LVS in the same
run, and the logic slip (centring on a run's edge) by the logic bench. In the clean-clone sign-off run of df85188
the delay-line slip (unit 50's capacitors at 24 um) was caught by phase_step at every corner, and the hold-pair slip
(l = 1.5 in place of 0.15, drawn and entered) by long_run_errors at ss and ff. The transistor lane compares 136 to
144 bits of PRBS7 a corner. A run this short proves no low error rate, and ngspice's devices are silent in transient, so no
noise is in these runs. The model's ripple tolerance is an estimate that assumes 0.405 mV rms of input noise and
1.127 ps rms of sampling jitter (gabrel/budget.py); its search found no error up to 360 mVpp, the largest ripple
the model accepts, so it prints no figure (see the Lane model page).

![Eye at the limiter output at tt](doc/plots/eye_limiter_tt.png)

![Training trace at tt, model](doc/plots/training_tt.png)

![Eye-scan contour at tt, model](doc/plots/contour_tt.png)

![Channel loss](doc/plots/channel_loss.png)

The four crossings that the locked corners miss were run with `make crossed` on commit c5265c5 (record in
`doc/records/crossed_corners.txt`, extracted front end). The lane made no error at any of them (200 to 208 bits),
with a timing margin of 177.2 to 201.6 ps, the trained instant within 0.86 delay-line steps of the eye's centre and
the model's mean crossing within 4.6 ps of the transistors'. The model bench ran to its end at every crossing, the
long run held, and its ripple search found no edge below 360 mVpp (no figure). The pulse receiver's half hysteresis
is 15.9 to 22.0 mV and its pulse margin 11.05 to 17.06 mV, the lowest at slow transistors with low resistors and
capacitors, which stands in the pending list. Its delay spread reaches 115.1 ps at ss and 0 C.

## Layout of the pulse front end

The pulse front end (the couplers, the pulse receiver with its clamp and offset DAC, and the first limiter stage) is
the one block drawn so far. `layout/pulse_frontend.tcl` places the kit's own device generators in Magic and draws
every wire between them as an explicit shape; `make layout` writes `build/layout/pulse_frontend.gds`. The block is
76.8 × 86.6 µm (6654 µm²).

![Pulse front end layout](doc/plots/layout_frontend.png)

The offset DAC fills the lower half. Its 128 unit-source fingers (l = 3.2 µm) form an 8 × 8 array of two-finger
islands with dummies around it, and each thermometer unit takes four islands placed symmetrically about the array's
centre. Its switches sit in two groups, one under each output bus, so that the buses neither cross nor run side by
side. The code lines climb the array on metal4, away from the tail lines on metal3, because their coupling into the
tails kicked the latch as a cell turned off. The latch is above it inside a p-tap guard ring. Its input pair is
interdigitated (b a a b b a) and its hold pair common-centroid (a b b a), both in two-finger units that share one
drain strip, with dummies at the ends and the two sides mirrored. The couplers sit to the latch's left with their
bottom plates on the pad side, and the first limiter stage to its right. The ports are labelled on metal in the top
cell: the pads, vb_in_p and vb_in_n and nbias on the left edge, the codes on the bottom edge, the outputs on the
right edge.

`signoff/frontend.toml` checks the block alone: DRC in Magic's full rules and the kit's KLayout deck, LVS against
`spice/pulse_frontend.spice` and its blocks, and the eye-width row at tt, ss and ff with PRBS7 through the channel
into the extracted front end and the second limiter stage. Three slips in the layout script are planted there and
caught by LVS (tests/faults): a missing via on the p input, a DAC unit wired twice, and couplers drawn too short.

Every transistor run of the sign-off simulates the extracted front end, capacitance only. `make extracted` takes
Magic's extraction from `signoff extract` and writes each group of parallel fingers as one device with the kit's
multiplier (441 fingers as 121 devices, every capacitor kept), which leaves the front end's eye unchanged and cuts
its CPU time by 2.5. The extraction carries 957 fF of wiring, 24.9 and 26.4 fF of it on the latch's core nodes
(trim_p, trim_n) and 2.3 fF between them. That wiring slows the latch.

| Figure (front end extracted against schematic) | Schematic | Extracted |
|---|---|---|
| Front end's eye width behind the second stage, tt / ss / ff | 0.91 / 0.875 / 0.94 UI | 0.84 / 0.80 / 0.90 UI |
| Lane eye width, tt / ss / ff | 0.90 / 0.86 / 0.93 UI | 0.84 / 0.80 / 0.895 UI |
| Latch delay spread at ss | 69.3 ps | 126.7 ps |
| Half hysteresis, tt / ss / ff | 19.6 / 20.2 / 17.7 mV | 19.8 / 20.9 / 18.1 mV |
| Pulse margin, worst of 16 samples at tt | 17.7 mV | 15.2 mV |
| Offset scan range, worst corner | 64.7 mV (ff) | 64.7 mV (ff) |

The schematic column is the sign-off run of c5f0f98 (wire estimates inside pulse_frontend) and, for the front end's
eye, `signoff sim signoff/frontend.toml frontend --schematic` at each corner on f83c1c4 (no wire estimates inside
the front end); the extracted column is the sign-off run of f83c1c4. On the schematic without those estimates the
delay spread at ss is 60.5 ps (pulse_rx bench, nominal run). The first assembly of the layout was slower still (39.4 fF on each core node, 0.78 UI at tt, one error in
144 bits at ss); the Design failures page gives the three changes that followed.

## Setting up and testing

Two commands set up a fresh machine and run the tests, the transistor lane at every corner included:

```
bash .ci/setup
make test
```

`.ci/setup` installs the system packages and makes the project's own Python environment in `.venv`, which the
Makefile puts first on PATH. `make test` draws the front end (`make layout`) and writes its netlist (`make
extracted`), then runs `signoff run` on each configuration in `signoff/` with the project's own tests (pytest)
beside them, then `gabrel.netcheck` on the lane decks that the sign-off run wrote. The sign-off tool `signoff` is a tool that the
project needs on the machine; it is not part of the project, and neither are ngspice, Icarus Verilog, Yosys, Magic,
Netgen, KLayout and the SKY130 kit, which `.ci/setup` checks for. Only the last line of `signoff run`,
`SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its
reason, and `make test` prints that list first. A clean-clone `.ci/run` of commit df85188 took 27.3 minutes on 8 cores (1640 s, of which 1326 s in the sign-off's bench runs and 290 s in its planted slips).

While designing, one bench runs at one corner with `make bench BENCH=channel CORNER=tt`, and `make frontend CORNER=ss` runs the front end's own bench on its extraction (`SCHEMATIC=1` on its schematic). `make headroom` runs the
pulse_rx and limiter benches at ss with vdd at the ripple trough (1.68 V), at 100 C and at 0 C, and `make
cold-lane` runs the lane at ss and 0 C. `make design-benches` runs the deser4, delay_ripple and limiter benches at
ss, which the sign-off run does not run because no row of the specification reads them. `make -j2 crossed` runs the
channel, pulse_rx, limiter, delay_line, deser4, model and lane benches at the four crossings that the locked corners miss (ss at
0 C, ff at 100 C and 1.71 V, and resistors and capacitors at the opposite end from the transistors at ss and at ff).
`make lane-scan` runs the logic's eye scan in Icarus with transistor lane runs answering its dwell tests at three
phase codes and the model at the rest (about two hours on two cores), and `make energy` runs the lane at tt with each
block's supply through its own meter. `make flow` runs the logic through the kit's OpenROAD flow alone, as the flow
bench does. Each of these targets records what it prints in `doc/records/`, failures too.

The datasheet (`doc/datasheet.rst`) gives the pins, registers, training sequence and electrical figures for an
integrator.

## Benches

| Bench | Deck or command | What it prints |
|---|---|---|
| channel | benches/channel.sp, then gabrel.pulse_check | loss, pad capacitance, pulse error, weakest PRBS7 pulse at the latch input, coupling divider |
| frontend | gabrel.frontend_bench (signoff/frontend.toml) | eye width and height at the second limiter stage's output behind the extracted front end, PRBS7 through the channel and pads, bits folded |
| pulse_rx | gabrel.pulse_rx_bench (short decks, d_cosim with Icarus) | thresholds by slow ramps on vb_in_p and vb_in_n, h, the logic's calibration (trim code and status), residual offset, scan range and step, LSB, hold range, set range of the weakest pulse of each polarity, pulse margin, delay spread, swing, common mode, tail headroom |
| limiter | benches/limiter.sp | gain, bandwidth, limited swing, common mode, tail headroom, step overshoot, eye of two stages |
| delay_line | benches/delay_line.sp, then gabrel.delay_post | delay of both clock edges at every code while the code steps with the clock running, largest step, range, clk to clkb spacing, divider edges (stand-ins: the samplers' data is a fixed 100 mV from ideal sources, and each deserialiser is the clock inverters of its eight flops with their load) |
| delay_ripple | benches/delay_ripple.sp, then gabrel.delay_post | clock-path delay change under 60 mVpp of supply ripple (the same stand-ins as delay_line) |
| deser4 | benches/deser4.sp, then gabrel.deser_post | bit errors of both half-rate paths, setup margin, word valid window, sampler delay |
| model | gabrel.model_bench | block measurements, training on the model, codes found, long run, eye at the limiter output, ripple tolerance |
| lane | gabrel.lane | the model bench's steps, then the transistor lane on the logic's codes: bit errors, bits compared, the logic's checker count on the lane's words beside the count that the bench's own comparison predicts, ripple, eye at the limiter output, energy, model agreement on the eye and on the mean data crossing, early and late times at both samplers, the sampler's decision delay, timing margin and the trained instant's distance from the eye's centre, CPU time a bit |
| lane_drift | gabrel.lane --train-temp 0 | the lane bench's figures with the characterisation and training at 0 C and the transistor lane at the corner's temperature (ss, 100 C), without the model agreement |
| logic | gabrel.logic_bench | the logic's cases around the model, failures, unknown outputs after reset |
| flow | gabrel.flow_bench (flow/run.sh) | the kit's OpenROAD flow on the logic: route violations, setup and hold slack at the slow and fast corners, area, cell count |

The pulse_rx bench reaches the latch through vb_in_p and vb_in_n of pulse_frontend. The logic's own offset_cal,
code_slew and offset_encode run in Icarus through d_cosim and read the latch through the first limiter stage and a
StrongARM on a 250 MHz bench clock, and the codes reach the DAC through kit inverters, so every mismatch sample is
trimmed by the calibration that trims the lane.

The lane bench also replays the lane's word outputs, digitised at mid-rail with their own timing, through the
logic's word stage and PRBS7 checker in Icarus (tb/lane_check.sv). Each checked word is placed in the bench's own
record by the clk250 edge that captured it, where its bits must equal the bench's, and the checker's count must
equal the count that the bench's error stream gives through the PRBS7 recurrence. The bench stops with an error
when either differs or when the checker judged fewer than eight words.

The model and lane benches first measure the blocks at their corner with short decks (gabrel/characterise.py): the
step response at the latch input through the channel, pads, term and couple, the latch's thresholds, hold, DAC steps
and delay against overdrive, the limiter's delay, swing and edge, the clock path's delay at five phase codes with
clkb's spacing, the sampler's aperture and the supply sensitivities. They write the model's parameters and run the
logic on the model (tb/train.sv): calibration on an idle line, centring with PRBS7 running, a long run with runs of
72 identical bits, and the eye scan. The lane bench then runs the lane with the driver (300 mVppd into 100 Ω, 50 Ω a
side, 60 ps edges, seeded PRBS7), the forwarded clock through its own copy of the channel, the package feed (0.2 Ω
and 1 nH a rail, 200 pF of on-die decap) and the neighbouring lanes' switching current, on the trim and centre codes
that the logic found. The words are read on the falling edge of clk250, interleaved even bit first, and aligned with
the pattern sent. The energy counts the lane's own supply current and the 20 µA reference, and not the neighbours'
current. The model's eye is then taken at the same codes and the ripple that the lane measured, and compared with
the transistors'.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the levels pulse_frontend and rx_lane |
| layout/ | the Magic script that draws pulse_frontend (`make layout` writes build/layout/pulse_frontend.gds) |
| rtl/ | the logic, one SystemVerilog module a file, top gabrel_logic |
| model/ | the real-number model, one module a block, top lane_model |
| tb/ | the host transmitter, the training run, the logic's bench and reset test, the lane's word replay and the eye scan on transistor verdicts |
| flow/ | the OpenROAD flow's design configuration, constraints and scripts for the logic |
| benches/ | ngspice decks, the d_cosim wrapper and the crossed-corner configuration; benches/models holds the channel (generated by `python3 -m gabrel.channel`) and pad models |
| gabrel/ | stimulus, measurements, generators, the link budget and the command benches (Python) |
| signoff/ | the sign-off configurations (gabrel.toml for the lane, frontend.toml for the drawn front end), the locked limits and the pending list |
| tests/ | the project's own tests; tests/cases holds inputs that the project writes, tests/faults the planted slips (patches of a copy) |
| doc/ | datasheet, logic, model, design review, design failures, records and plots |
