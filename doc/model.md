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
4. The real-number model (`model/`, built by Verilator with two compile jobs) and the numpy and
   scipy budget (`kawddr/read_budget.py`).

| block | deck | parameters |
|---|---|---|
| driver | ZQ codes of the logic on the replica model with the zq bench's slice sweep, six slices at those codes, then the last ser_latch_mux with six pre-driver and slice pairs into 50 ohm and 200 fF on a fixed 24-bit pattern | codes, pull-up and pull-down resistance, 20-80 % rise and fall at the pad, launch delay of even and odd slots for each direction |
| channel | dq_channel driven by a 10 ps edge through the driver's mean resistance, DRAM termination of 60 ohm to VDDQ, 8 ns at 1 ps | pulse response of one UI, the levels with the source low and high, the channel's dc resistance |
| strobe | centring search of the psij bench, PSRR in both static states and the dc test at ±60 mV | centring code, code-0 delay, rise and fall delay at the code, code step, T_p0, peak PSIJ sensitivity by both forms |
| receiver | rx_vref_dac operating points at codes 0, 29 and 63 and with 1 µA into vref; the rise sampler behind its rx_preamp, the demultiplexers' first rank as load, with the pad alternating ±10 and ±5 mV about vref, the byte's other seven DQ on the same strobes and vref; eight DQ under the kit's mismatch with their pads ramping through vref | resolve time at each overdrive, the aperture voltage, input-referred offset mean and sigma over sixteen samplers, Vref fraction at code 29, Vref LSB, the DAC's output resistance |
| pdn | .ac of the VDDQ and VDD networks and of each decap bank alone | decap C and ESR, package L and R fitted to the die impedance from 10 MHz to 1 GHz, ODT and DRAM driver resistance, the pdn bench's estimated VDD load |

The decks run in the order of their dependencies. The short ones that others wait for come first,
one after the other: the ZQ codes and the six slices' resistance at them, the pdn impedance and the
Vref DAC's operating points. The strobe block's centring search and state run follow, because each
of their runs takes the last one's result. The two PSRR decks then run side by side, and the dc
test, the longest deck, runs beside the offset, resolve, driver and channel decks. At most three
ngspice runs go at once (`WORKERS`), each of one thread and in its own folder under the run folder,
and every deck is the same as when they ran one after the other, so no figure moves.

The lane builds the same write model in its own run folder: `write_blocks(folder, vdd, vddq,
codes=...)` of the model bench writes the driver, channel and supply files at the lane's ZQ codes
(without codes the driver block runs the ZQ search) with the driver and channel decks side by side,
`kawddr.write_model.write_eye(folder)` returns the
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
40 ohm and a 50 ps edge. On VDD it is the pdn bench's estimate of the read path's current, which turns on
with a 200 ps edge at the burst and then runs a ±30 % triangle at the UI rate. VDD pk-pk is taken
from 1 ns after the turn-on, as in the pdn bench.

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

with Q from the inverse normal tail of scipy.stats.

| term | how it is found |
|---|---|
| channel ISI | spread of the mid-level crossings, each from its nearest UI boundary, over PRBS7 built from the channel pulse with a 50 ps DRAM edge |
| strobe PSIJ | the larger peak sensitivity of the two forms times the model's VDD noise pk-pk |
| strobe DCD | rise and fall strobe delay apart at the centring code |
| sampler aperture | 2 × V_ap over the data slew at the threshold, V_ap from the receiver's resolve times (below) |
| sampler offset | 2 × (\|mean\| + 3σ) of the receiver's input-referred offsets over the data slew |
| delay step | one code step |
| Vref step | one DAC LSB over the data slew |
| VDDQ to threshold | (Vref fraction − (R_dram + R_dc)/(R_dram + R_dc + R_odt)) × the model's VDDQ noise pk-pk over the data slew |
| DQS random jitter | 14.07 × 10 ps rms |

The resolve time of a regenerative latch behind a linear gain falls with the log of its input,

    t(V) = t0 − τ ln V

which the bench fits through its resolve times at 10 and 5 mV. The aperture voltage V_ap is the
overdrive at which t(V_ap) is the specification's 500 ps. A data edge that crosses the threshold
closer than V_ap/slew to the sampling instant on either side leaves the sampler too little input.

Each sampler's offset is read from a pad that ramps from 8 mV below vref to 8 mV above at 0.4 mV a
UI, so one sampler decides every 0.8 mV. Its threshold is taken midway between the last pad level
that it decided low and the first that it decided high, both taken at its own strobe edge, and the
bench stops if they lie more than 1.6 mV apart or if a sampler decides only one way.

## Assumptions

- DQS carries 10 ps rms of Gaussian random jitter from the DRAM, and no other term is random.
- The read crosses the write channel backwards. The DRAM driver is taken as 40 ohm with a 50 ps edge,
  which is the bench's DRAM model, not a simulation of a DRAM.
- The receiver's offset comes from one fixed-seed draw of the kit's mismatch over the byte's
  sixteen samplers, each behind its own preamp, at the corner. Sixteen samples fix sigma only to
  about 18 % (one sigma), and the worst of the byte is taken at |mean| + 3σ. Resistor and capacitor
  mismatch are not drawn.
- The aperture holds the decision to the specification's 500 ps, not to the demultiplexer's own
  set-up time one UI after the sampler fires.
- The supply noise is the model's own, from its supply networks with eight DQ reading PRBS7. Its VDD
  noise agrees with the pdn bench on transistors, while its VDDQ noise reads lower (see the
  results).
- The ISI is that of PRBS7, not a worst-case pattern.
- Vref is its DAC's fraction of die VDDQ, and on a read the pad follows die VDDQ by the share of
  the DRAM side in the divider with the ODT (about 0.41), so 0.29 of the VDDQ noise moves the
  threshold against the signal.
- The VDD current is the pdn bench's estimate from the 1.0 pJ/bit clock and serialiser budget.
- The write model has one resistance for both edges in the channel deck (the mean of pull-up and
  pull-down), and no supply noise on the driver.

## Results

The read_eye row holds at ss only, so CI runs this bench at ss. All model figures are estimates.

`signoff sim signoff/slice.toml model --corner ss` at 4d74665 ran the extracted delay line and the
schematic of every other block, with the decks side by side. It gave a read eye of 0.523 UI, the
figure of the clean-clone run of 9ab6f79, whose decks ran one after the other.

| figure (ss, 1.14 V, 105 °C) | value |
|---|---|
| write eye at the far-end pad, DQ0, height and width | 344.2 mV, 0.858 UI |
| write eye, worst of eight DQ, height and width | 343.6 mV, 0.858 UI |
| VDDQ noise, eight DQ reading (pk-pk) | 23.74 mV |
| VDD noise, estimated load (pk-pk) | 9.00 mV |
| peak strobe PSIJ, eq. 8 and per stage | 4.169, 4.169 ps/mV |
| centring code, strobe rise and fall delay there, code step | 50; 2194, 2173 ps; 10.45 ps |
| read eye at 1e-12 | 0.523 UI |
| CPU time of the bench | 848 s |
| wall time of the bench | 707 s |

The read budget closed 298.1 ps of the UI. Against the older run below, the strobe PSIJ term is
37.5 ps (4.169 ps/mV × 9.0 mV) and the strobe DCD 20.6 ps. Code 0 of the extracted line lands
at 1,657 ps, past the eye centre 2.5 UI after the crossing, so the centring search ends on the
centre 3.5 UI after it (code 50 at 2,183 ps) on a longer path. The other terms moved by 0.1 ps or
less.

The run went on two cores (three workers pinned to them) beside other simulations:

| part | decks | wall time (s) | CPU (s) |
|---|---|---|---|
| ZQ codes and slices, pdn impedance, Vref DAC | one after the other | 94 | 116 |
| centring search, codes 0, 38, 51 and 50 | one after the other | 280 | 278 |
| state run and PSRR, DQS high and low | state run, then the PSRR decks side by side | 47 | 48 |
| dc test beside the offset, resolve, driver and channel decks | side by side | 236 | 348 |
| real-number model, read budget and DQ path deck | one after the other | 50 | 58 |

In the last batch the dc test took 236 s, the offset deck 130 s, the driver deck 45 s, the resolve
deck 36 s and the channel deck 1 s, so the dc test sets its time.

Schematic, `signoff sim signoff/slice.toml model --corner ss -j 1` at 495696d, before the line was
extracted and the logic trained alignment 3:

| figure (ss, 1.14 V, 105 °C) | value |
|---|---|
| write eye at the far-end pad, DQ0, height and width | 343.2 mV, 0.858 UI |
| write eye, worst of eight DQ, height and width | 342.6 mV, 0.858 UI |
| VDDQ noise, eight DQ reading (pk-pk) | 23.6 mV |
| VDD noise, estimated load (pk-pk) | 9.0 mV |
| peak strobe PSIJ, eq. 8 and per stage | 2.979, 2.979 ps/mV |
| read eye at 1e-12 | 0.565 UI |
| CPU time of the bench | 862 s |

The read budget at ss, with a data slew of 1.43 mV/ps at the threshold:

| term | ps |
|---|---|
| channel ISI (PRBS7) | 68.7 |
| strobe PSIJ (2.979 ps/mV × 9.0 mV) | 26.8 |
| strobe DCD | 4.7 |
| sampler aperture (2 × 1.55 mV) | 2.2 |
| sampler offset (2 × (0.08 + 3 × 1.85) mV) | 7.8 |
| delay step | 10.5 |
| Vref step | 5.5 |
| VDDQ to threshold | 4.8 |
| DQS random jitter | 140.7 |
| total | 271.6 |

The block parameters that the bench printed:

| parameter | ss |
|---|---|
| pull-up and pull-down codes, resistance | 61, 62; 39.9, 39.8 ohm |
| pad rise and fall, 20-80 % into 50 ohm and 200 fF | 215, 151 ps |
| launch delay, even slots rise and fall | 894, 933 ps |
| launch delay, odd slots rise and fall | 885, 924 ps |
| strobe delay at code 0 | 1165 ps |
| centring code, strobe rise and fall delay there, code step | 40; 1563, 1558 ps; 10.5 ps |
| resolve time behind the preamp at 10 and 5 mV | 399.3, 436.7 ps |
| regeneration constant τ, aperture voltage at 500 ps | 54.0 ps, 1.55 mV |
| input-referred offset over sixteen samplers, mean and sigma | −0.08, 1.85 mV |
| Vref fraction at code 29, LSB, DAC output resistance | 0.701, 7.92 mV, 24.0 kohm |
| VDDQ network (package; decap) | 0.498 nH, 99.6 mohm; 2.10 nF, 0.274 ohm |
| VDD network (package; decap) | 0.498 nH, 99.6 mohm; 0.515 nF, 1.115 ohm |

The sixteen offsets were −0.29, −1.86, +1.31, +2.10, −1.08, −1.08, +2.90 and +2.10 mV for the rise
samplers of DQ0 to DQ7, and −2.27, −1.47, −0.68, +3.30, −0.68, −1.47, +0.11 and −2.27 mV for the
fall samplers. The VDDQ network fit holds both package paths in series (two times 0.25 nH and
50 mohm), because the ODT current returns through die VSSQ.

The read eyes at 1e-12 lie 136 to 489 ps and 761 to 1114 ps after the DQS crossing, and code 0 of the
strobe delay already lands at 1165 ps, so the psij bench's centring search, which the model runs,
settles in a later eye (code 40 at 1561 ps).

### Supply noise against the pdn bench

The model's VDD noise is 9.0 mV at ss against 9.05 mV from the pdn bench on transistors (ss run at
495696d), because both turn the read path's current on at the burst (see the design note on the
model's VDD turn-on). Its VDDQ noise is 23.6 mV against 29.6 mV there, and the cause is not found
yet. The read budget uses the model's own figures. With the pdn bench's 29.6 mV the VDDQ-to-threshold
term would be 6.0 ps instead of 4.8 ps, and the read eye 0.563 UI.

The lane compares the model's write eye with the transistors' at its own codes (see the lane's
results).

## A slip in the receiver

To show that the read eye follows the receiver, the model bench was run once by hand at ss on a copy
of 495696d whose rx_preamp input pair was drawn at half width (Minp and Minn 32 um in four fingers
instead of 64 um in eight). The preamp's gain falls and its pair's mismatch grows, so both the
pair and the samplers behind it add more offset at the input.

| figure (ss) | as drawn | pair at half width |
|---|---|---|
| resolve time at 10 and 5 mV | 399.3, 436.7 ps | 404.5, 439.9 ps |
| aperture voltage | 1.55 mV | 1.54 mV |
| offset mean and sigma, sixteen samplers | −0.08, 1.85 mV | −0.25, 2.37 mV |
| sampler offset term | 7.8 ps | 10.3 ps |
| read eye at 1e-12 | 0.5654 UI | 0.5615 UI |

Both runs draw the same seed. Ten of the sixteen offsets move away from zero by one step of the
ramp (0.8 mV, the largest from +3.30 to +4.14 mV), the other six by 0.04 mV or less, and read_eye
falls by 2.4 ps. The aperture hardly moves, because the regeneration constant of the sampler sets
it and the preamp still gives the latch several times its input. The copy's run took 836 s of CPU. This run is not a fault entry and is not repeated by CI.

## Planted fault

`tests/faults/channel_board_span.patch` types the impedance of one 50 ps board span as 5 ohm
instead of 50 ohm. On a copy of 495696d with the patch applied, `signoff sim` at ss printed a read eye
of 0.184 UI, so read_eye (at least 0.2 UI) misses, and a DQ0 write eye of 83.4 mV and 0.491 UI. The
channel ISI grows from 68.7 to 270.1 ps and the data slew falls from 1.43 to 0.49 mV/ps, which
triples every voltage term. The run took 879 s of CPU.

The faulty eye is wider than it was with the older budget's fixed receiver terms (0.094 UI), because
the measured offset and aperture terms are about 21 ps smaller at the nominal slew, so the row
catches the fault by 0.016 UI. A loss tangent of 0.2 instead of 0.02 was tried first, on an
older budget, and left 0.334 UI, so it is not the entry.
