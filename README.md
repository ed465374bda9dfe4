# Gabrel

Gabrel is a receiver lane for the host link of an accelerator chip, on SKY130 at 1.8 V. It takes 2 Gb/s NRZ from a
50 Ω-terminated differential pad pair over AC-coupled interconnect and delivers a 16-bit word at 125 MHz. Each pad
feeds a small on-die MIM capacitor, which turns every NRZ edge into a return-to-zero pulse. A clock-free hysteretic
CML latch (the pulse receiver, with a clamp and a current-steering offset DAC) restores NRZ, and two Cherry-Hooper
limiter stages with negative-impedance converters restore full swing. The host forwards a 1 GHz clock, which a
switched-load CML delay line places in the eye of two half-rate StrongARM samplers, each followed by a transistor
1:4 deserialiser.

```
 pad_p/n ─ term ─ couple ─ pulse_rx ─ limiter_stage ─ limiter_stage ─┬─ strongarm (clk)  ─ deser4 ◄ div4 ─ even[3:0]
                           (clamp, offset_dac)                        └─ strongarm (clkb) ─ deser4 ◄ div4 ─ odd[3:0]
 clk_pad_p/n ─ term ─ clk_rx ─ delay_line (63 units) ─ clk_drv ─ clk, clkb, clk250
```

## Results

The table below is taken from the last sign-off run; each figure names the run that made it and whether it comes
from the schematic, the model or an extracted layout.

Nothing has been measured yet.

## Setting up and testing

Two commands set up a fresh machine and run the tests, including the transistor lane at every corner:

```
bash .ci/setup
make test
```

`make test` runs the project's own tests (pytest) and then `signoff run` on each configuration in `signoff/`.
The sign-off tool `signoff` is a tool that the project needs on the machine; it is not part of the project. Only its
last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, and `make test` prints that list.

While designing, one bench runs at one corner with `make bench BENCH=channel CORNER=tt`.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the levels pulse_frontend and rx_lane |
| benches/ | ngspice decks and the lane command bench; benches/models holds the channel and pad models |
| gabrel/ | stimulus, measurements and generators (Python) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests; tests/cases holds inputs that the project writes |
| doc/ | design review table, design failures, plots |
