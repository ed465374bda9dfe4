# Gabrel

Gabrel is a receiver lane for the host link of an accelerator chip, on SKY130 at 1.8 V. It takes 2 Gb/s NRZ from a
50 Ω-terminated differential pad pair over AC-coupled interconnect and delivers 4-bit even and odd words at
250 MHz, which the lane's logic forms into a 16-bit word at 125 MHz. Each pad feeds a small on-die MIM capacitor
(167 fF), which turns every NRZ edge into a return-to-zero pulse. A clock-free hysteretic CML latch (the pulse
receiver, with a clamp and a current-steering offset DAC) restores NRZ, long runs included, and two Cherry-Hooper
limiter stages with negative-impedance converters restore full swing. The host forwards a 1 GHz clock, which a
switched-load CML delay line of 63 thermometer units places in the eye of two half-rate StrongARM samplers. Each
sampler stream is deserialised 1:4 in transistors with its own divider.

```
 pad_p/n ─ term ─ couple ─ pulse_rx ─ limiter_stage ─ limiter_stage ─┬─ strongarm (clk)  ─ deser4 ◄ div4 ─ even[3:0]
                           (clamp, offset_dac)                        └─ strongarm (clkb) ─ deser4 ◄ div4 ─ odd[3:0]
 clk_pad_p/n ─ term ─ clk_rx ─ delay_line (63 units) ─ clk_drv ─ clk, clkb, clk250
```

## Results

Every figure below comes from ngspice runs of the schematic (no block is drawn yet), in the sign-off run of
2026-12-20 (`signoff run signoff/gabrel.toml` in a clean clone, as CI runs it), at tt (1.80 V, 27 C), ss (1.71 V,
100 C, resistors and capacitors high) and ff (1.89 V, 0 C, low). The worst corner is named. Nothing comes from the model or an extracted
layout yet.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Channel loss, SDD21 at 1 GHz | 3.8 to 4.2 dB | 4.00 dB | every corner | met |
| Pad and ESD capacitance a side | 180 to 220 fF | 210.2 fF | ss | met |
| Channel pulse against the inverse FFT of S21 | ≤ 5 % | 1.62 % | every corner | met |
| Offset residual after trim, 16 mismatch samples | ≤ 10 mV | 1.17 mV | tt, sample 14 | met |
| Offset scan range from the trim code | ≥ 40 mV | 81.1 mV | ff | met |
| Offset scan step | ≤ 3 mV | 2.38 mV | ss | met |
| Phase step | ≤ 31.25 ps | 18.6 ps | ss | met |
| Phase range | ≥ 1 UI | 1.77 UI (886 ps) | ff | met |
| clk to clkb spacing error | ≤ 25 ps | 2.8 ps | ss | met |
| Divider edges lost or gained while the code steps | 0 | 0 | every corner | met |
| PRBS7 bit errors, transistor lane | 0 | 0 | every corner | met |
| Bits compared | ≥ 127 | 144 | every corner | met |
| Supply ripple on the lane's vdd | ≥ 60 mVpp | 64.3 mVpp | tt | met |
| Eye height at the limiter output | ≥ 300 mVppd | 742 mVppd | ff | met |
| Eye width at the limiter output | ≥ 0.6 UI | 0.79 UI | ss | met |
| Energy, clock path included | ≤ 25 pJ/bit | 7.50 pJ/bit | tt | met |

The model, logic and flow rows, the model agreement rows and the layout of the pulse front end are not built yet.
They stand in `signoff/pending`, with every other open item and its reason.

The transistor lane compares 144 bits of PRBS7 a corner. A run this short proves no low error rate, and
ngspice's devices are silent in transient, so no noise is in these runs. The lane runs with offset code 64 and a
phase code that its bench picks from its own measurements (see below): 55 at tt, 15 at ss and 0 at ff. The lane run
costs 2.8 to 3.1 CPU seconds a bit in the sign-off run, where other benches share the machine.

![Eye at the limiter output at tt](doc/plots/eye_limiter_tt.png)

![Channel loss](doc/plots/channel_loss.png)

## Setting up and testing

Two commands set up a fresh machine and run the tests, the transistor lane at every corner included:

```
bash .ci/setup
make test
```

`make test` runs the project's own tests (pytest) and then `signoff run` on each configuration in `signoff/`.
The sign-off tool `signoff` is a tool that the project needs on the machine; it is not part of the project. Only its
last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, and `make test` prints that list first. A whole run took 14 minutes on 8
cores.

While designing, one bench runs at one corner with `make bench BENCH=channel CORNER=tt`. `make headroom` runs the
pulse_rx and limiter benches at ss with vdd at the ripple trough (1.68 V), at 100 C and at 0 C, and `make
cold-lane` runs the lane at ss and 0 C. `make design-benches` runs the deser4, delay_ripple and limiter benches at
ss, which the sign-off run does not run because no row of the specification reads them. All three record what they
print in `doc/records/`, failures too.

## Benches

| Bench | Deck or command | What it prints |
|---|---|---|
| channel | benches/channel.sp, then gabrel.pulse_check | loss, pad capacitance, pulse error, weakest PRBS7 pulse at the latch input, coupling divider |
| pulse_rx | benches/pulse_rx.sp | thresholds by slow ramps on vb_in_p and vb_in_n, the calibration sequence, trim code, residual offset, scan range and step, LSB, swing, common mode, tail headroom |
| limiter | benches/limiter.sp | gain, bandwidth, limited swing, common mode, tail headroom, step overshoot, eye of two stages |
| delay_line | benches/delay_line.sp, then gabrel.delay_post | delay of both clock edges at every code while the code steps with the clock running, largest step, range, clk to clkb spacing, divider edges |
| delay_ripple | benches/delay_ripple.sp, then gabrel.delay_post | clock-path delay change under 60 mVpp of supply ripple |
| deser4 | benches/deser4.sp, then gabrel.deser_post | bit errors of both half-rate paths, setup margin, word valid window, sampler delay |
| lane | gabrel.lane | bit errors, bits compared, ripple, eye at the limiter output, energy, CPU time a bit |

The lane bench first runs the whole lane on a quiet supply while it steps the phase code through 0, 21, 42 and 63.
From that run it takes the centre of the eye at the limiter output and the delay from the forwarded clock at the
driver to clk at each code, and picks the code that puts the clk edge nearest the eye centre. It then runs the lane
with the driver (300 mVppd into 100 Ω, 50 Ω a side, 60 ps edges, seeded PRBS7), the forwarded clock through its
own copy of the channel, the package feed (0.2 Ω and 1 nH a rail, 200 pF of on-die decap) and the neighbouring
lanes' switching current. The words are read on the falling edge of clk250, interleaved even bit first, and aligned
with the pattern sent. The energy counts the lane's own supply current and the 20 µA reference, and not the
neighbours' current.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the levels pulse_frontend and rx_lane |
| benches/ | ngspice decks; benches/models holds the channel (generated by `python3 -m gabrel.channel`) and pad models |
| gabrel/ | stimulus, measurements, generators and the lane bench (Python) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests; tests/cases holds inputs that the project writes |
| doc/ | design review, design failures, records and plots |
