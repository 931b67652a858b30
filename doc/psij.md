# Supply-induced jitter of the read strobe path

The read strobe path (rx_dqs_receiver, then dqs_delay_line at the centring code) runs from VDD,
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
- Centring code. DQ and DQS arrive edge-aligned, so the eye centres lie UI/2 + n UI after a DQS
  crossing. Read centring takes the earliest closed alignment, so the bench takes the earliest
  centre that the line reaches and finds the code whose strobe delay (mean of both edges) is
  nearest to it, by secant steps on short transistor runs (6.45 ns each, 10 ps largest step). The
  first code tried takes the delay as growing in proportion to the code. The growth a code is
  interpolated from the code-0 delay between the values of the sixteen-stage line at the three
  corners (0.674 % at ff, 0.711 % at tt and 0.852 % at ss), so the search ends after three runs,
  on two adjacent codes either side of the centre. Until the logic's trained code is available,
  this stands in for it.
- Stages are found from the netlists: the gate-to-drain path from dqs_t to the receiver output
  and from the line input to clk_rise and clk_fall, keeping the nodes that sit within 15 % of a
  rail in both static states.
- dc test: one transient with VDD stepped from nominal to +60 mV and then −60 mV (1 ns ramps),
  each held for seven DQS periods, at a 10 ps largest step. Each stage delay is the mean over four
  launches of each edge (one cycle of the divide-by-4), from one period after the level is reached.
  Every node is crossed at half the nominal supply.
- PSRR: .op and .ac from 1 MHz to 1 GHz with DQS held high, then held low.
- TIE: one transient per ripple frequency with 50 mV on the VDD source, 100 ns at 10 MHz and
  20 ns at 100 and 300 MHz after 5 ns of settling, at a largest step of 20 ps at 10 and 100 MHz
  and 10 ps at 300 MHz. Against 10 ps at tt, a 20 ps step moved the 10 and 100 MHz TIE by 0.5 %
  or less, but moved error_pct by 3 % through the 300 MHz TIE (and by 1.2 % in the dc test, which
  stays at 10 ps). The 10 MHz fit needs the whole ripple period: over 75 ns it reads 8 % low.

The bench prints its own CPU time (`cpu time`, with the centring, PSRR, dc and ripple parts). It
took 890 s at tt at commit 9e0abad on a loaded machine, and 709 to 1,016 s a corner in the
clean-clone runs of 8103f72 and 73abf8e, most of it in the 10 MHz run (see the design note on the
PSIJ bench's run time).

The extractor finds the rising and falling threshold crossings by linear interpolation, pairs
each strobe edge with its DQS edge through the chain delay, takes the TIE against an ideal clock
of the DQS period and fits a cos + b sin + offset + drift at the DQS edge times, for the TIE and
for the VDD ripple at the path. S is the ratio of the two phasors.

## Results

Schematic (transistors with kit junction models and estimated wire loads), `psij` bench run by
`signoff sim signoff/slice.toml psij --corner CORNER`.

| corner | code-0 delay (ps) | centring code | T_p0 rise / fall (ps) | S(0) rise / fall (ps/mV) | error_pct (%) | strobe_peak_ps_per_mv |
|---|---|---|---|---|---|---|
| tt (1.20 V, 27 °C) | 519 | 68 | 938 / 942 | −1.64 / −1.62 | 18.3 | 1.64 |
| ss (1.14 V, 105 °C) | 727 | 24 | 938 / 935 | −1.80 / −1.77 | 17.2 | 1.80 |
| ff (1.26 V, −40 °C) | 379 | 127 | 911 / 909 | −1.44 / −1.42 | 15.3 | 1.44 |

All three corners ran on the delay line of commit acda751 and the sampler of commit f48ecf9. The tt
and ss rows are from the bench as described above; the ff row is from the bench before its run-time
cut (10 ps step in every run, dc levels held eight periods), which moved no tt or ss figure by more
than 0.5 % (see the design note on the PSIJ bench's run time).
At ff the line does not reach the 937.5 ps centre, so the bench takes code 127, 27 ps short.

S(f) at tt against the TIE, in ps/mV:

| edge | f (MHz) | model | TIE | error (%) |
|---|---|---|---|---|
| rise | 10 | −1.635 − 0.044j | −1.617 − 0.045j | 1.1 |
| rise | 100 | −1.553 − 0.430j | −1.482 − 0.521j | 7.4 |
| rise | 300 | −0.981 − 1.031j | −0.784 − 1.206j | 18.3 |
| fall | 10 | −1.617 − 0.045j | −1.599 − 0.048j | 1.2 |
| fall | 100 | −1.533 − 0.435j | −1.471 − 0.527j | 7.1 |
| fall | 300 | −0.950 − 1.039j | −0.755 − 1.207j | 18.1 |

error_pct is the largest |S_model − S_TIE| / |S_TIE| over the three frequencies and both edges
(the specification's row psij_agreement, at most 20 %). strobe_peak_ps_per_mv is the largest
|S_model| from 1 to 300 MHz (the stretch row psij_strobe, at most 1 ps/mV, which the
specification states on the extracted layout; these figures are from the schematic).

![|S| over frequency](img/psij.png)

The figure is written by the bench when `KAWDDR_PLOTS=1` is set.

### Per-stage form

Beside eq. 8 the bench prints a second form, in which each stage's term of the signed sum is taken
at its own centre time c_k (half its delay τ_k after the stages before it) instead of one average
over the chain:

    S_stage(f) = −Σ_k a_k(ω) exp(jωc_k) sinc(ωτ_k/2)

With equal stage delays and equal terms it equals eq. 8. It is printed as `stage_error_pct` and
in the table of each edge; error_pct and the row psij_agreement keep judging eq. 8. At tt (schematic,
`psij` bench, commit 8e5cb3d, 468 s of CPU):

| edge | f (MHz) | eq. 8 | per stage | TIE | error eq. 8 (%) | error per stage (%) |
|---|---|---|---|---|---|---|
| rise | 10 | −1.635 − 0.044j | −1.635 − 0.046j | −1.617 − 0.045j | 1.1 | 1.1 |
| rise | 100 | −1.553 − 0.430j | −1.550 − 0.444j | −1.482 − 0.521j | 7.4 | 6.6 |
| rise | 300 | −0.981 − 1.031j | −0.961 − 1.062j | −0.784 − 1.206j | 18.3 | 15.8 |
| fall | 10 | −1.617 − 0.045j | −1.617 − 0.046j | −1.599 − 0.048j | 1.2 | 1.2 |
| fall | 100 | −1.533 − 0.435j | −1.530 − 0.442j | −1.471 − 0.527j | 7.1 | 6.6 |
| fall | 300 | −0.950 − 1.039j | −0.924 − 1.043j | −0.755 − 1.207j | 18.1 | 16.5 |

The per-stage form takes 1.7 points off the largest error (16.55 % against 18.28 %) but keeps most
of the phase difference. Weighted by each stage's dc change, the stage centres average 494 ps on
both edges against T_p0/2 of 469 and 471 ps, so the per-stage form moves the response only about
25 ps later (2.7° at 300 MHz).

## What the figures show

- The dc parts agree within 2 % at every corner. The error grows with frequency and is mostly a
  phase error: at 300 MHz the TIE leads the model by about 10°, which leaves 2 to 5 points of
  margin to the 20 % row. The sensitivity of each stage sits late in its own
  transition (the output crossing depends most on the supply near the crossing), while eq. 8
  averages the ripple evenly over the whole chain delay. The PSRR roll-off of the loaded line
  nodes adds 1 to 5° of lag per stage to the model, which the TIE does not show.
- The rising stages carry the dc change. The falling stages show 0.02 to 0.09 ps/mV of their own,
  and their PSRR in the low state is about 0.01 at 300 MHz.
- The code-0 strobe delay is 519 ps at tt (379 ps at ff, 727 ps at ss), more than UI/2, so the
  earliest reachable eye centre is at 937.5 ps and the chain is about 0.94 ns long. Its dc sensitivity is
  then 1.4 to 1.8 ps/mV over the corners, above the 1 ps/mV stretch row. A code-0 delay below UI/2
  would centre at 312.5 ps and cut the path and its sensitivity to about a third (design review
  finding DR1).

## Not done

- The extracted delay line is not in this bench yet. The figures are from the schematic.
- The DQ and DQS launch paths and the two-slope differential form (Section III-C, eq. 11) are not
  built yet.
- The code is the bench's own centring code, not the code trained by the logic.
