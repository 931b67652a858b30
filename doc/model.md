# Real-number model and read budget

The model stands beside the transistor benches. It gives the write eye of the byte from a few short
block simulations, the supply noise of eight DQ reading, and a read timing eye at a bit error ratio
of 1e-12, which no transistor bench can reach. Every figure it prints is an estimate on the
assumptions listed below, not a simulation of the whole slice.

## Parts

The `model` bench (`benches/model.py`) runs in four steps at the corner that signoff gives it.

1. Block simulations through the corner's models and the leaf netlists, each a short ngspice deck.
2. One parameter file a block in the run folder, written only after ngspice has exited cleanly and
   every measure that a parameter comes from is present and finite.
3. The loader (`kawddr/parameters.py`) reads each file back and stops the bench unless every item is
   present, read as a number, finite and inside its plausible range. The SystemVerilog reader stops
   on a missing item or a word that is not a number as well, so a real never falls back to 0.0.
4. The real-number model (`model/`, built by Verilator with two compile jobs) and the numpy budget
   (`kawddr/read_budget.py`).

| block | deck | parameters |
|---|---|---|
| driver | ZQ codes of the logic on the replica model with the zq bench's slice sweep, six slices at those codes, then the last ser_latch_mux with six pre-driver and slice pairs into 50 ohm and 200 fF on a fixed 24-bit pattern | codes, pull-up and pull-down resistance, 20-80 % rise and fall at the pad, launch delay of even and odd slots for each direction |
| channel | dq_channel driven by a 10 ps edge through the driver's mean resistance, DRAM termination of 60 ohm to VDDQ, 8 ns at 1 ps | pulse response of one UI, the levels with the source low and high, the channel's dc resistance |
| strobe | centring search of the psij bench, PSRR in both static states and the dc test at ±60 mV | centring code, code-0 delay, rise and fall delay at the code, code step, T_p0, peak PSIJ sensitivity by both forms |
| sampler | Vref DAC transfer and the sampler bench's resolve deck at ±10 mV | resolve time, DAC kickback, Vref fraction at the bench's code, Vref LSB |
| pdn | .ac of the VDDQ and VDD networks and of each decap bank alone | decap C and ESR, package L and R fitted to the die impedance from 10 MHz to 1 GHz, ODT and DRAM driver resistance, the pdn bench's estimated VDD load |

The lane builds the same write model in its own run folder: `write_blocks(folder, vdd, vddq,
codes=...)` of the model bench writes the driver, channel and supply files at the lane's ZQ codes
(without codes the driver block runs the ZQ search), `kawddr.write_model.write_eye(folder)` returns the
eight DQ eyes (DQ0 first, on the lane's 64 bits) with the model's other figures, and
`eye_error_pct(model, transistors)` gives the difference in percent of the transistor figure.

## Equations

### Write path

Slot n of the serialiser leaves on ck800, even slots on one edge and odd slots on the other. An edge
into slot n reaches the pad at

    t_n = n UI + d(n mod 2, direction)

with the four launch delays d from the driver deck. A 20-80 % pad edge of t_2080 is taken as a
linear edge of T = t_2080 / 0.6.

The channel's pulse response p(t) is the far end less its low level for one UI of source pulse. Its
step response is the pulse repeated every UI,

    s(t) = Σ_m≥0 p(t − m UI) / (V_high − V_low)

and the driver's edge is s averaged over T about the edge's middle,

    s_T(t) = (1/T) ∫ s(t − u) du,  u from −T/2 to T/2

The DRAM termination sets the levels. A one sits at VDDQ, because the termination goes to VDDQ, and a
zero at

    V_0 = VDDQ (R_pd + R_dc) / (R_pd + R_dc + R_term)

The far end of a DQ is the first bit's level plus one shifted response for each edge,

    v(t) = V_0 + (VDDQ − V_0) [b_0 + Σ_j ±s_T(t − t_j)]

with + for a rising edge and − for a falling one. The model plays 16 ones, 64 bits of PRBS7 and
16 ones on each DQ, DQ k from PRBS7 bit 18k, as the pdn bench does. DQ0 plays the lane's 64 bits,
and its eye is folded by the same code as the lane's (`kawddr/eye.py`).

### Supply networks

Each supply is the board source behind package R and L, with the decap C and its ESR on the die:

    L di/dt = V_board − R i − v_die
    C dv_C/dt = i − i_load
    v_die = v_C + ESR (i − i_load)

stepped at 1 ps. On VDDQ the load is the ODT current of eight DQ reading PRBS7,
Σ_k (v_die − v_pad,k)/R_odt, where v_pad,k follows the same channel response with the DRAM driver's
40 ohm and a 50 ps edge. On VDD it is the pdn bench's estimate of the read path's current with its
±30 % triangle at the UI rate.

### Strobe PSIJ

The single average of eq. 8 of Sun, Lee and Hwang weights the signed sum of every stage's part with
one time average over the chain,

    S(f) = −A(ω) exp(jωT_p0/2) sinc(ωT_p0/2)

Where f·T_p0 passes about 0.25 that average lags the transistors, so the model also takes each
stage's term a_k(ω) at its own centre time c_k, half its delay τ_k after the stages before it,

    S_stage(f) = −Σ_k a_k(ω) exp(jωc_k) sinc(ωτ_k/2)

With equal stage delays and equal terms the two forms agree. The psij bench prints both against the
TIE of the transistors, and psij_agreement keeps judging eq. 8.

### Read budget

The read eye at the sampler is one UI less the deterministic terms and the dual-Dirac closure of the
random jitter,

    eye = UI − Σ D_i − 2 Q(BER) σ_rj,    Q(1e-12) = 7.034, so 2Q = 14.07

| term | how it is found |
|---|---|
| channel ISI | spread of the mid-level crossings, each from its nearest UI boundary, over PRBS7 built from the channel pulse with a 50 ps DRAM edge |
| strobe PSIJ | the larger peak sensitivity of the two forms times the model's VDD noise pk-pk |
| strobe DCD | rise and fall strobe delay apart at the centring code |
| sampler aperture | 2 × 10 mV over the data slew at the threshold |
| sampler offset | 2 × 3σ over the data slew |
| delay step | one code step |
| Vref step | one DAC LSB over the data slew |
| VDDQ to threshold | (Vref fraction − (R_dram + R_dc)/(R_dram + R_dc + R_odt)) × the model's VDDQ noise pk-pk over the data slew |
| DQS random jitter | 14.07 × 10 ps rms |

## Assumptions

- DQS carries 10 ps rms of Gaussian random jitter from the DRAM, and no other term is random.
- The read crosses the write channel backwards. The DRAM driver is taken as 40 ohm with a 50 ps edge,
  which is the bench's DRAM model, not a simulation of a DRAM.
- The sampler offset σ is 4.1 mV, from the 20-seed mismatch runs at ss of the sampler before the
  preamp was added (the note on the sampler's offset). With the preamp the design runs give about
  0.9 mV σ for the preamp alone, but no bench measures the input-referred offset yet, so the older
  figure is kept as a bound. The worst of the byte's sixteen samplers is taken at 3σ.
- The ISI is that of PRBS7, not a worst-case pattern.
- Vref is its DAC's fraction of die VDDQ, and on a read the pad follows die VDDQ by the share of
  the DRAM side in the divider with the ODT (about 0.41), so 0.29 of the VDDQ noise moves the
  threshold against the signal.
- The VDD current is the pdn bench's estimate from the 1.0 pJ/bit clock and serialiser budget.
- The write model has one resistance for both edges in the channel deck (the mean of pull-up and
  pull-down), and no supply noise on the driver.

## Results

Schematic, `signoff sim signoff/slice.toml model --corner X`, tt and ss at commit b9dda11 and ff
at commit 2396400 (which takes the code step from the nearest code run, the same two adjacent codes
at tt and ss). A last ss run on the merged branch (commit b2c9f41) printed the same figures in 292 s.
All model figures are estimates.

| figure | tt (1.20 V, 27 °C) | ss (1.14 V, 105 °C) | ff (1.26 V, −40 °C) |
|---|---|---|---|
| write eye height at the far-end pad, DQ0 (mV) | 388.9 | 355.9 | 430.3 |
| write eye width, DQ0 (UI) | 0.879 | 0.868 | 0.880 |
| write eye height, worst of eight DQ (mV) | 387.2 | 355.1 | 428.0 |
| write eye width, worst of eight DQ (UI) | 0.879 | 0.868 | 0.880 |
| VDDQ noise, eight DQ reading (mV pk-pk) | 19.3 | 19.1 | 19.4 |
| VDD noise, estimated load (mV pk-pk) | 6.7 | 7.3 | 6.1 |
| peak strobe PSIJ, eq. 8 and per stage (ps/mV) | 1.636, 1.636 | 1.795, 1.795 | 1.436, 1.436 |
| read eye at 1e-12 (UI) | 0.568 | 0.558 | 0.580 |
| CPU time of the bench (s) | 292 | 285 | 351 |

These runs were on the blocks before the preamp, the seventh trim finger, the ZQ comparator and the
sixteen-stage delay line came in. After them, one ss run (`signoff sim`, commit 31e70bf, schematic)
printed a DQ0 write eye of 334.8 mV and 0.835 UI (334.3 mV and 0.835 UI worst of eight), VDDQ and VDD
noise of 23.6 and 7.3 mV, a peak strobe PSIJ of 2.979 ps/mV in both forms, and a read eye of 0.540 UI.
tt and ff were not run on the merged blocks.

Read budget, in ps:

| term | tt | ss | ff |
|---|---|---|---|
| channel ISI (PRBS7) | 68.7 | 68.7 | 68.7 |
| strobe PSIJ | 10.9 | 13.1 | 8.8 |
| strobe DCD | 4.6 | 2.9 | 2.0 |
| sampler aperture | 13.3 | 14.0 | 12.7 |
| sampler offset | 16.4 | 17.2 | 15.6 |
| delay step | 6.3 | 10.2 | 4.6 |
| Vref step | 5.6 | 5.5 | 5.6 |
| VDDQ to threshold | 3.7 | 3.8 | 3.6 |
| DQS random jitter | 140.7 | 140.7 | 140.7 |
| total | 270.2 | 276.0 | 262.2 |

The data slew at the threshold is 1.50 mV/ps at tt, 1.43 mV/ps at ss and 1.58 mV/ps at ff. The block parameters that
the bench printed:

| parameter | tt | ss | ff |
|---|---|---|---|
| pull-up and pull-down codes | 30, 29 | 61, 62 | 6, 10 |
| pull-up and pull-down resistance (ohm) | 40.2, 40.4 | 39.9, 39.8 | 40.4, 40.2 |
| pad rise and fall, 20-80 % into 50 ohm and 200 fF (ps) | 167, 107 | 197, 119 | 133, 100 |
| launch delay, even slots rise and fall (ps) | 626, 647 | 848, 873 | 479, 482 |
| launch delay, odd slots rise and fall (ps) | 621, 644 | 839, 864 | 475, 481 |
| centring code | 68 | 24 | 127 |
| strobe delay at code 0 (ps) | 519 | 727 | 379 |
| strobe rise and fall delay at the centring code (ps) | 938, 942 | 938, 935 | 911, 909 |
| code step at the centring code (ps) | 6.3 | 10.2 | 4.6 (codes 125 to 127) |
| sampler resolve time at ±10 mV, nominal (ps) | 328 | 472 | not printed |
| Vref fraction at the bench's code, LSB (mV) | 0.701, 8.3 | 0.701, 7.9 | not printed |

The supply networks fit to 0.251 nH and 50 mohm (VDDQ) and 0.498 nH and 100 mohm (VDD) at every
corner, within 0.4 % rms of the die impedance. At ff the line does not reach the eye centre, so the
centring code is 127, 27 ps short of it, as in the psij bench.

The ss read eye of 0.558 UI is 349 ps open, against the plan's estimate of 284 ps. Random jitter
takes half of the 276 ps of closure. The ISI is lower than the plan's 110 ps, and the sampler
terms (31 ps) are above its 20 ps, because the sampler's offset sigma is above its 3 mV target.

The model's supply noise reads low against the `pdn` bench on the transistors at ss (24.3 mV of
VDDQ and 9.1 mV of VDD pk-pk in the results run of the project overview, against 19.1 and 7.3 mV
here). The model has one C and one ESR for each decap bank, taken at 20 and 300 MHz, and its ODT
currents come from ideal levels, not from the slices. We have not yet run which of these makes
the difference.
With the bench's 9.1 mV of VDD noise the PSIJ term at ss would be 16.3 ps instead of 13.1 ps, and
the read eye 0.553 UI.

The lane now prints the comparison at its own codes. With `signoff sim` at 7438e1f the model's eye
of DQ0 was 5.6 % higher and 7.6 % wider than the transistors' at tt, and 5.5 % higher and 12.1 % wider
at ss, and 7.8 % higher and 6.6 % wider at ff (see the lane's results).

## Planted fault

`tests/faults/channel_board_span.patch` types the impedance of one 50 ps board span as 5 ohm
instead of 50 ohm. With it the model bench at ss (bench of commit c07cd96) prints a read eye of 0.115 UI (row read_eye at
least 0.2 UI) and a DQ0 write eye of 93 mV and 0.49 UI. A loss tangent of 0.2 instead of 0.02 was
tried first and left 0.334 UI, so it is not the entry.

On the merged blocks (a copy of commit ed5fdca with the patch applied, `signoff sim` at ss) the read eye
falls to 0.094 UI and the DQ0 write eye to 74.7 mV and 0.465 UI, so the row still catches it.
