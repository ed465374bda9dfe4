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

```
 pad_p/n ─ term ─ couple ─ pulse_rx ─ limiter_stage ─ limiter_stage ─┬─ strongarm (clk)  ─ deser4 ◄ div4 ─ even[3:0]
                           (clamp, offset_dac)                        └─ strongarm (clkb) ─ deser4 ◄ div4 ─ odd[3:0]
 clk_pad_p/n ─ term ─ clk_rx ─ delay_line (63 units) ─ clk_drv ─ clk, clkb, clk250
```

## Results

The transistor figures come from ngspice runs of the schematic (no block is drawn yet), the model figures from the
real-number model in Icarus on parameters that the same run measured from the schematic, and the logic figures from
Icarus. All come from the sign-off run of 2026-12-20 on commit c5f0f98 (`bash .ci/run` in a clean clone with an
empty HOME, as CI runs it), at tt (1.80 V, 27 C), ss (1.71 V, 100 C, resistors and capacitors high) and ff (1.89 V, 0 C, low). The worst
corner is named. The sign-off tool labels every row "on the schematic"; the rows marked model below come from the
model.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| Channel loss, SDD21 at 1 GHz | 3.8 to 4.2 dB | 4.00 dB | every corner | schematic | met |
| Pad and ESD capacitance a side | 180 to 220 fF | 210.2 fF | ss | schematic | met |
| Channel pulse against the inverse FFT of S21 | ≤ 5 % | 1.62 % | every corner | schematic | met |
| Offset residual after the logic's trim, 16 mismatch samples | ≤ 10 mV | 0.88 mV | tt, sample 2 | schematic | met |
| Offset scan range from the trim code | ≥ 40 mV | 64.7 mV | ff | schematic | met |
| Offset scan step | ≤ 3 mV | 1.90 mV | ss | schematic | met |
| Phase step | ≤ 31.25 ps | 18.6 ps | ss | schematic | met |
| Phase range | ≥ 1 UI | 1.78 UI | ff | schematic | met |
| clk to clkb spacing error | ≤ 25 ps | 2.77 ps | ss | schematic | met |
| Divider edges lost or gained while the code steps | 0 | 0 | every corner | schematic | met |
| PRBS7 bit errors, transistor lane on the logic's codes | 0 | 0 | every corner | schematic | met |
| Bits compared | ≥ 127 | 136 | tt, ff | schematic | met |
| Supply ripple on the lane's vdd | ≥ 60 mVpp | 67.0 mVpp | ss | schematic | met |
| Eye height at the limiter output | ≥ 300 mVppd | 730 mVppd | ff | schematic | met |
| Eye width at the limiter output | ≥ 0.6 UI | 0.86 UI | ss | schematic | met |
| Energy, clock path included | ≤ 25 pJ/bit | 7.99 pJ/bit | tt | schematic | met |
| Model eye height against the transistors | ≤ 20 % | 0.5 % | ff | model and schematic | met |
| Model eye width against the transistors | ≤ 20 % | 2.3 % | ss | model and schematic | met |
| Longest run of identical bits received | ≥ 72 bits | 73 bits | ss | model | met |
| Bit errors over the long-run pattern | 0 | 0 | every corner | model | met |
| Ripple tolerance (stretch) | ≥ 100 mVpp | no error up to 360 mVpp, so no figure | every corner | model estimate | pending |
| Logic bench failures | 0 | 0 of 19 cases | one run | Icarus, model | met |
| Unknown outputs after reset | 0 | 0 | one run | Icarus | met |
| Pulse receiver half hysteresis (own row) | ≥ 15 mV | 17.7 mV | ff | schematic | met |
| Pulse margin, 16 mismatch samples (own row) | ≥ 12 mV | 17.7 mV | tt, sample 15 | schematic | met |
| Half hysteresis at ss and 0 C (own row) | ≥ 15 mV | 17.4 mV | ss, 0 C | schematic | met |
| Latch delay spread at ss (own row) | ≤ 60 ps | 69.3 ps | ss | schematic | pending |

The flow rows, the layout of the pulse front end and the other open items stand in `signoff/pending`, each with its
reason and figure.

The lane is trained on the model: the logic's calibration and centring run in Icarus against the model at the
corner, and the transistor lane then runs on the offset and phase codes that they found (offset 64 at every corner,
phase 27 at tt, 17 at ss and 41 at ff, all without mismatch). The three planted slips were caught in the same run: a
DAC unit of twice the size by the offset scan step (9.1 to 11.4 mV), coupling capacitors ten times too small by the
model's long run (750 to 754 errors in 1504 bits), and centring on a run's edge by the logic bench (15 failures).
The transistor lane
compares 136 to 144 bits of PRBS7 a corner. A run this short proves no low error rate, and ngspice's devices are
silent in transient, so no noise is in these runs. The model's ripple tolerance is an estimate that assumes
0.405 mV rms of input noise and 1.127 ps rms of sampling jitter (gabrel/budget.py); its search found no error up to
360 mVpp, the largest ripple the model accepts, so it prints no figure (see the Lane model page).

![Eye at the limiter output at tt](doc/plots/eye_limiter_tt.png)

![Training trace at tt, model](doc/plots/training_tt.png)

![Eye-scan contour at tt, model](doc/plots/contour_tt.png)

![Channel loss](doc/plots/channel_loss.png)

The four crossings that the locked corners miss were run with `make -j2 crossed` (record in
`doc/records/crossed_corners.txt`, schematic). Every bench ran to its end there and every locked row held. The pulse
receiver's half hysteresis is 16.1 to 22.3 mV and its pulse margin 14.7 to 17.1 mV over the crossings; its delay
spread reaches 84.5 ps at ss and 0 C, which stands with the ss figure in the pending list.

## Setting up and testing

Two commands set up a fresh machine and run the tests, the transistor lane at every corner included:

```
bash .ci/setup
make test
```

`.ci/setup` installs the system packages and makes the project's own Python environment in `.venv`, which the
Makefile puts first on PATH. `make test` runs the project's own tests (pytest), then `signoff run` on each
configuration in `signoff/`, then `gabrel.netcheck` on the lane decks that the sign-off run wrote. The sign-off tool
`signoff` is a tool that the project needs on the machine; it is not part of the project, and neither are ngspice,
Icarus Verilog, Yosys and the SKY130 kit, which `.ci/setup` checks for. Only the last line of `signoff run`,
`SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its
reason, and `make test` prints that list first. The sign-off run above took 21 minutes on 8 cores (122 CPU minutes), the three planted slips included.

While designing, one bench runs at one corner with `make bench BENCH=channel CORNER=tt`. `make headroom` runs the
pulse_rx and limiter benches at ss with vdd at the ripple trough (1.68 V), at 100 C and at 0 C, and `make
cold-lane` runs the lane at ss and 0 C. `make design-benches` runs the deser4, delay_ripple and limiter benches at
ss, which the sign-off run does not run because no row of the specification reads them. `make -j2 crossed` runs the
channel, pulse_rx, limiter, delay_line and deser4 benches at the four crossings that the locked corners miss (ss at
0 C, ff at 100 C and 1.71 V, and resistors and capacitors at the opposite end from the transistors at ss and at ff).
Each of these targets records what it prints in `doc/records/`, failures too.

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
| lane | gabrel.lane | the model bench's steps, then the transistor lane on the logic's codes: bit errors, bits compared, ripple, eye at the limiter output, energy, model agreement, CPU time a bit |
| logic | gabrel.logic_bench | the logic's cases around the model, failures, unknown outputs after reset |

The pulse_rx bench reaches the latch through vb_in_p and vb_in_n of pulse_frontend. The logic's own offset_cal,
code_slew and offset_encode run in Icarus through d_cosim and read the latch through the first limiter stage and a
StrongARM on a 250 MHz bench clock, and the codes reach the DAC through kit inverters, so every mismatch sample is
trimmed by the calibration that trims the lane.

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
| tb/ | the host transmitter, the training run and the logic's bench and reset test |
| benches/ | ngspice decks, the d_cosim wrapper and the crossed-corner configuration; benches/models holds the channel (generated by `python3 -m gabrel.channel`) and pad models |
| gabrel/ | stimulus, measurements, generators, the link budget and the command benches (Python) |
| signoff/ | the sign-off configurations (gabrel.toml for the lane, frontend.toml for the drawn front end), the locked limits and the pending list |
| tests/ | the project's own tests; tests/cases holds inputs that the project writes, tests/faults the planted slips (patches of a copy) |
| doc/ | logic, model, design review, design failures, records and plots |
