# Supply-induced jitter of the read strobe path

The read strobe path (rx_dqs_receiver, then dqs_delay_line at the coarse setting and fine code that
the logic trains) runs from VDD,
and every millivolt of VDD ripple moves the strobe edges at the samplers. We budget this jitter as
a complex sensitivity S(f) in ps/mV, built from four parts as in Sun, Lee and Hwang, A Generalized
Power Supply Induced Jitter Model Based on Power Supply Rejection Ratio Response (Section II,
eq. 4, and Section III-B, eqs. 5 to 8):

- the dc delay change of every stage between the supply extremes (VDD ± 60 mV),
- the .ac PSRR of every stage in each of its two static states (DQS high and DQS low),
- a signed sum over the chain, separately for rising and falling edges,
- the time average of the ripple over the chain delay, a sinc of the propagation delay.

S(f) is then checked against the TIE of the transistors under 50 mV of sinusoidal ripple on VDD
at 10, 100 and 300 MHz, edge by edge. The model code is `kawddr/psij.py`, the TIE extractor
`kawddr/tie.py`, and the `psij` bench (`benches/psij.py`) makes every figure below.

## Sign convention

The paper's TIE is ideal minus actual edge time, so a higher supply gives a positive TIE. Our TIE
is actual minus ideal (positive when late), so our S(f) is the negative of every expression in
the paper, and a strobe path that speeds up with VDD has a negative real part at low frequency.
S(f) is the TIE phasor over the ripple phasor, both with the ripple referred to the time of the
DQS edge that launched each strobe edge. Referring it to the strobe edge itself would add a factor
exp(-jωT), which at 300 MHz and T = 0.9 ns is a rotation of about 100°.

## Model

For an edge of the chain (rise: DQS rising to clk_rise rising, fall: DQS falling to clk_fall
rising) stage k has a delay τ_k, and its output either rises or falls. The dc delay change of the
stage, measured at half the nominal supply, is

    ΔT_k = (T_pd,max − T_pd,min) / (V_dd,max − V_dd,min)        (eqs. 3 and 7)

A falling stage has no PSRR at dc, so the delay change it shows comes from the level of its input,
which the rising stage before it sets. As eq. 6 does for stages #1 to #7 of the paper, the falling
stage's change goes to that rising stage, and the pair shares one dc part:

    (PSRR_p / Slope)_k = ΔT_k + ΔT_k+1      for a rising stage k followed by a falling one

A falling first stage (the receiver's internal node on the rise edge) keeps its own change, with
its own rising-state PSRR as the frequency shape. The normalised PSRR of each stage is its .ac
output ripple over the VDD ripple, divided by its dc value in the state where the output is high:

    PSRR'_rise,k(ω) = PSRR_k(ω, output high) / PSRR_p,k
    PSRR'_fall,k(ω) = PSRR_k(ω, output low) / PSRR_p,k

The signed sum (eq. 5) adds a rising stage and subtracts a falling one:

    A(ω) = Σ_rising (PSRR_p/Slope)_k PSRR'_rise,k(ω) − Σ_falling (PSRR_p/Slope)_k PSRR'_fall,k(ω)

and the chain's sensitivity (eq. 8 with eq. 4's time average over the chain delay T_p0) is, in
our late-positive sign,

    S(f) = −A(ω) exp(jωT_p0/2) sinc(ωT_p0/2),    sinc(x) = sin(x)/x

numpy's `np.sinc` is normalised, so the code writes the time average as
`np.exp(1j*np.pi*f*T) * np.sinc(f*T)`.

## Bench

The testbench is the rx_dqs level (receiver, delay line, divider and the strobe wire loads) with
eight rx_sampler on each strobe output and 40 fF on each divider output.

- VDD of the path comes through 0.5 Ω from a source that carries the ripple. The enable, reset
  and the delay code come from the logic on the same VDD, through 1 kΩ.
- DQS is the Thevenin equivalent of a 40 Ω DRAM driver against 60 Ω of ODT (24 Ω, 0.4 VDDQ to
  VDDQ), differential, 800 MHz, 40 ps edges, with 200 fF of pad on each leg. VDDQ is clean.
- Codes. The bench takes the coarse setting and the fine code from the logic's read training on
  its loop models at the corner (`kawddr/training.py`), as the lane takes them, so the path is the
  one that the lane samples with. The training's block runs are part of the bench's CPU time.
- Stages are found from the netlists: the gate-to-drain path from dqs_t through the receiver and
  the flush stage (dqs_flush, which ends the receiver) and from the line input to clk_rise and clk_fall, through the gated chain of dqs_delay_coarse
  when the coarse setting is high and through its bypass when it is low, keeping the nodes that
  sit within 15 % of a rail in both static states.
- State run. The byte's latch loads have no defined dc state, so every later deck starts from a
  .nodeset of a settled state: one transient without an operating point (uic) ramps VDD up from
  zero, then holds DQS high and low for 8 ns each at a 50 ps largest step. A PSRR deck whose
  operating point still fails is run once more with ngspice's transient operating point and the
  supplies ramped (optran, at most 6 ns), and the bench stops if that fails too. The state run also
  gives the path delay, which sets how long the dc test holds each level.
- dc test: one transient with VDD stepped from nominal to +60 mV and then −60 mV (1 ns ramps),
  each held for seven DQS periods (more where the path is longer than 1.75 periods), at a 10 ps
  largest step. Each stage delay is the mean over four launches of each edge (one cycle of the
  divide-by-4), from one period after the level is reached. Every node is crossed at half the
  nominal supply.
- PSRR: .op and .ac from 1 MHz to 1 GHz with DQS held high, then held low.
- TIE: one transient per ripple frequency with 50 mV on the VDD source, after 5 ns of settling,
  over the fewest whole ripple cycles that hold eight DQS cycles: 100 ns at 10 MHz, 10 ns at 100
  and 300 MHz. The largest step is 20 ps at 10 and 100 MHz and 10 ps at 300 MHz. The 10 MHz fit
  takes a drift term and needs its whole period. The 100 and 300 MHz fits take none, because over
  one or three cycles a drift term trades off against the sine (see the design note on the PSIJ
  bench's run time).
- Side by side. Once the state run has settled, the decks that follow need nothing from each
  other. The two PSRR decks run side by side, and then the dc test and the three ripple runs, at
  most three ngspice runs at once (`WORKERS`), each of one thread and in its own folder under the
  run folder. Each deck is the same as when they ran one after the other, so no figure moves and
  only the wall time falls. Where a PSRR deck fails outright, both are run again one after the
  other with the fallback above, because a failed batch does not say which deck failed.

The extractor finds the rising and falling threshold crossings by linear interpolation, pairs
each strobe edge with its DQS edge through the chain delay, takes the TIE against an ideal clock
of the DQS period and fits a cos + b sin + offset (+ drift at 10 MHz) at the DQS edge times, for
the TIE and for the VDD ripple at the path. S is the ratio of the two phasors.

## Results

With the extracted delay line (capacitance only) in place of its schematic, the bench gave the figures
below. tt and ff come from the clean-clone run of 9671df1 and ss from `signoff sim` at 9effa22, each at
the coarse setting and fine code that training gives on the extracted line.

| corner | coarse, fine code | T_p0 rise / fall (ps) | S(0) rise / fall (ps/mV) | error_pct (%) | stage_error_pct (%) | strobe_peak_ps_per_mv | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt, extracted line | 0, 70 | 1635.8 / 1637.7 | −2.880 / −2.863 | 16.09 | 14.88 | 2.88 | 1,701 |
| ss, extracted line | 0, 8 | 1726.5 / 1721.0 | −3.303 / −3.276 | 12.32 | 10.95 | 3.304 | 1,589 |
| ff, extracted line | 0, 41 | 1000.2 / 998.6 | −1.566 / −1.551 | 8.596 | 6.78 | 1.566 | 1,744 |

The clean-clone `.ci/run` of 9ab6f79, the last whole run, adds the flush stage (dqs_flush) to the
path, which the chain finder lists after the receiver.

| corner | coarse, fine code | error_pct (%) | stage_error_pct (%) | strobe_peak_ps_per_mv | CPU (s) |
|---|---|---|---|---|---|
| tt, extracted line, flush stage | 0, 68 | 15.46 | 14.27 | 2.866 | 1,843 |
| ss, extracted line, flush stage | 0, 8 | 11.97 | 10.88 | 3.324 | 1,608 |
| ff, extracted line, flush stage | 0, 40 | 8.475 | 6.699 | 1.568 | 1,799 |

With four read toggles and LARGEST_ALIGNMENT 3 the logic trains alignment 3 at ss, a closed run at
coarse low and fine code 57, and the path grows by about 0.54 ns. `signoff sim signoff/slice.toml
psij --corner ss` at 4d74665, extracted line, gave the row below. psij_agreement misses at this
path, at 300 MHz on both edges, where f·T_p0 is 0.68 (see the design note on PSIJ agreement on the
alignment-3 path). With the six read toggles used since, training at ss gives the same alignment 3,
coarse low and code 57 (lane at f7d3715), so the path and this figure stand.

| corner | coarse, fine code | T_p0 rise / fall (ps) | S(0) rise / fall (ps/mV) | error_pct (%) | stage_error_pct (%) | strobe_peak_ps_per_mv | CPU (s) | wall time (s) |
|---|---|---|---|---|---|---|---|---|
| ss, extracted line, alignment 3 | 0, 57 | 2265.4 / 2253.6 | −4.298 / −4.246 | 22.12 | 22.12 | 4.298 | 1,592 | 1,224 |

s_tie_rise_10mhz_ps_per_mv and s_tie_fall_10mhz_ps_per_mv were 4.323 and 4.243, and the
stretch row psij_strobe misses by a factor of 4.3.

### Decks side by side

The same run, on two cores (three workers pinned to them) of a machine that other simulations kept
at a load of about 10:

| part | decks | wall time (s) | CPU (s) |
|---|---|---|---|
| training on the loop models | one after the other | 545 | 561 |
| state run | one | 38 | |
| PSRR, DQS high and low | side by side | 13 | 61 with the state run |
| dc test and ripple runs at 10, 100 and 300 MHz | side by side | 616 | 960 |

Within the last batch the 10 MHz run took 617 s from start to end, the dc test 397 s, the 100 MHz
run 149 s and the 300 MHz run 185 s, which started when the 100 MHz run ended. Run one after the
other the batch would have taken its 960 s of CPU. With a core for each worker the 10 MHz run, the
longest deck, sets the batch's time. Every deck is the one that ran before, except that each writes
its waveforms into its own folder, so no figure moves.

The same bench on a copy of commit 7a8f061, before the logic's alignment 3, trained coarse low and
code 8 at ss and gave error_pct 11.97, stage_error_pct 10.88 and strobe_peak_ps_per_mv 3.324, the
figures of the clean-clone run of 9ab6f79, whose decks ran one after the other. It took 1,328 s of
CPU and 1,042 s of wall time, 560 s of it in the batch of the dc test and ripple runs, on the same
two cores.

The schematic runs that follow came before the line was drawn.


Schematic (transistors with kit junction models and estimated wire loads), `psij` bench run by
`signoff sim signoff/slice.toml psij -j 1 --corner CORNER` on a machine shared with six other runs.
The tt run is the reference of the ripple-run cut at commit 0200c25, with 20 ns at 100 and 300 MHz
fitted with a drift term. The same waveforms refitted over the cut's 10 ns windows give error_pct
10.213 and stage_error_pct 8.261 (see the design note on the PSIJ bench's run time). The ss and ff
runs are at commit 460bee2, with the cut.

| corner | coarse, fine code | T_p0 rise / fall (ps) | S(0) rise / fall (ps/mV) | error_pct (%) | stage_error_pct (%) | strobe_peak_ps_per_mv | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 °C) | 1, 41 | 1512.9 / 1520.4 | −2.600 / −2.586 | 10.18 | 8.25 | 2.601 | 1,594 |
| ss (1.14 V, 105 °C) | 0, 34 | 1498.2 / 1502.5 | −2.844 / −2.827 | 15.32 | 12.82 | 2.844 | 1,191 |
| ff (1.26 V, −40 °C) | 0, 72 | 901.8 / 901.9 | −1.419 / −1.399 | 10.26 | 8.17 | 1.419 | 1,649 |

The coarse setting and fine code are those of the logic's training at the corner, which also
gives the lane its codes. error_pct is the largest |S_model − S_TIE| / |S_TIE| over the three
frequencies and both edges (the specification's row psij_agreement, at most 20 %).
strobe_peak_ps_per_mv is the largest |S_model| from 1 to 300 MHz (the stretch row psij_strobe, at
most 1 ps/mV, which the specification states on the extracted layout; these figures are from the
schematic). The bench then printed its CPU time with the training, state run and PSRR, dc test and
ripple parts, and it now prints the dc test and ripple runs as one part, beside its wall time. At tt they were 408, 48, 222 and 916 s, at ss 370, 41, 199 and 580 s, and at ff
506, 51, 244 and 847 s. The three corners took 4,434 s together, against the 1,500 s that the plan
allows the bench over three corners, so the run time stands in the open items.

S(f) at tt against the TIE, in ps/mV:

| edge | f (MHz) | eq. 8 | per stage | TIE | error eq. 8 (%) | error per stage (%) |
|---|---|---|---|---|---|---|
| rise | 10 | −2.597 − 0.120j | −2.597 − 0.122j | −2.612 − 0.117j | 0.6 | 0.6 |
| rise | 100 | −2.240 − 1.118j | −2.233 − 1.136j | −2.183 − 1.201j | 4.0 | 3.3 |
| rise | 300 | −0.325 − 1.772j | −0.290 − 1.790j | −0.155 − 1.766j | 9.6 | 7.7 |
| fall | 10 | −2.583 − 0.120j | −2.583 − 0.122j | −2.618 − 0.115j | 1.4 | 1.4 |
| fall | 100 | −2.223 − 1.118j | −2.216 − 1.136j | −2.156 − 1.196j | 4.2 | 3.5 |
| fall | 300 | −0.307 − 1.759j | −0.272 − 1.776j | −0.127 − 1.759j | 10.2 | 8.2 |

![|S| over frequency](img/psij.png)

The figure is written by the bench when `KAWDDR_PLOTS=1` is set. The committed one is from an
earlier run on the bench's own centring code at coarse low and has not been redrawn.

### Per-stage form

Beside eq. 8 the bench prints a second form, in which each stage's term of the signed sum is taken
at its own centre time c_k (half its delay τ_k after the stages before it) instead of one average
over the chain:

    S_stage(f) = −Σ_k a_k(ω) exp(jωc_k) sinc(ωτ_k/2)

With equal stage delays and equal terms it equals eq. 8. It is printed as `stage_error_pct` and
in the table of each edge; error_pct and the row psij_agreement keep judging eq. 8. On the trained
path, where f·T_p0 reaches 0.45 at 300 MHz, it takes 2 to 2.5 points off the largest error at tt
and ss (8.25 % against 10.18 % at tt, 12.82 % against 15.32 % at ss) and none at ss_cold (12.07 %
against 12.09 %).

## What the figures show

- At 10 MHz eq. 8 and the TIE agree within 3 % at every corner run. The error grows with
  frequency and is mostly a phase error: at 300 MHz the TIE leads eq. 8 by 5 to 9°. The sensitivity of each stage
  sits late in its own transition (the output crossing depends most on the supply near the
  crossing), while eq. 8 averages the ripple evenly over the whole chain delay.
- The trained path is 1.5 ns long at tt and ss. At tt the logic trains coarse high with fine code
  41, because the code-0 delay (865 ps in training) lies inside the eye one UI after the crossing,
  and at ss coarse low with code 34. Both end near the eye centre 2.5 UI after the crossing, so
  the dc sensitivity is 2.6 to 2.8 ps/mV, against 1.6 to 1.8 ps/mV on the 0.94 ns path that the
  bench searched for itself before. At ff the logic trains alignment 1 with code 72, a 0.9 ns path
  at 1.42 ps/mV. The stretch row psij_strobe misses by a factor of 1.4 to 2.8.
  A code-0 delay below UI/2 would centre at 312.5 ps and cut the path and its sensitivity to about
  a fifth (design review finding DR1).
- The rising stages carry the dc change. The falling stages show 0.02 to 0.07 ps/mV of their own,
  and their PSRR in the low state is about 0.01 at 300 MHz.
- On the alignment-3 path at ss the falling stages carry about a fifth of S(0) (up to 0.11 ps/mV
  each), and eq. 8 misses the TIE at 300 MHz by 22 %.

## Not done

- The delay line is extracted (capacitance only). Every other block of the path is still its schematic.
- The DQ and DQS launch paths and the two-slope differential form (Section III-C, eq. 11) are not
  built yet.
