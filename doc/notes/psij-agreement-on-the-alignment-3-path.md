# PSIJ agreement on the alignment-3 path at ss

With four read toggles and LARGEST_ALIGNMENT 3, training at ss centres alignment 3 at coarse low
and fine code 57, a closed run. The trained strobe path grows from 1.72 ns (code 8, the clipped run
of alignment 2) to 2.265 ns on the rise edge and 2.254 ns on the fall edge, so f·T_p0 at 300 MHz
rises from 0.52 to 0.68. `signoff sim signoff/slice.toml psij --corner ss` at commit 4d74665
(extracted line) gave error_pct 22.12 %, so psij_agreement (at most 20 %) misses at ss, where it was
met at 11.97 % on the old path.

| edge | f (MHz) | eq. 8 (ps/mV) | per stage (ps/mV) | TIE (ps/mV) | error eq. 8 (%) | error per stage (%) |
|---|---|---|---|---|---|---|
| rise | 10 | −4.2843 − 0.2946j | −4.2842 − 0.2965j | −4.3119 − 0.3066j | 0.7 | 0.7 |
| rise | 100 | −3.0486 − 2.4986j | −3.0395 − 2.5128j | −2.7617 − 2.7508j | 9.8 | 9.4 |
| rise | 300 | 0.7952 − 1.4926j | 0.8108 − 1.4972j | 1.2035 − 1.4363j | 22.0 | 21.2 |
| fall | 10 | −4.2325 − 0.2900j | −4.2323 − 0.2919j | −4.2313 − 0.3158j | 0.6 | 0.6 |
| fall | 100 | −3.0205 − 2.4633j | −3.0038 − 2.4719j | −2.7228 − 2.7240j | 10.3 | 9.8 |
| fall | 300 | 0.7844 − 1.4985j | 0.7812 − 1.4600j | 1.1955 − 1.4435j | 22.1 | 22.1 |

## Cause

The dc part holds, since both edges agree within 0.7 % at 10 MHz. The error grows with frequency
and misses only at 300 MHz, on both edges alike. There eq. 8 gives 0.90 of the TIE's magnitude and
its phase trails the TIE's by 12° (−62.0° against −50.0° on the rise edge), as if the supply acted
about 110 ps later along the chain than eq. 8 assumes. The per-stage form does not help, because
it changes neither of the two assumptions that set this error:

- A stage's delay depends on the supply near its output crossing, not evenly over its switching
  window. Eq. 8 spreads every term over the whole chain delay, and the per-stage form over each
  stage's own window, so both put the sensitivity too early and smear it too widely.
- Eq. 6 gives the dc change of each falling stage (about a fifth of S(0) here) to the rising stage
  before it. The falling stage's delay follows the level of its input during its own transition,
  one stage later.

At f·T_p0 of 0.52 on the old path the same errors stayed within the row.

## Check

The bench's own functions recomputed the sensitivity from this run's PSRR tables, dc test waveform
and stage delays, in three further forms, against the TIE that the run printed. No simulation was
added or rerun for this.

| form | rise 300 MHz (%) | fall 300 MHz (%) | largest over both edges and all frequencies (%) |
|---|---|---|---|
| eq. 8 | 22.0 | 22.1 | 22.1 |
| per stage | 21.2 | 22.1 | 22.1 |
| each eq. 6 pair as a point at its rising stage's output crossing | 14.3 | 15.1 | 15.1 |
| each stage's own dc change over its own window | 16.7 | 17.1 | 17.1 |
| each stage's own dc change as a point at its output crossing | 12.1 | 11.7 | 12.1 |

In the last two forms a falling stage takes the normalised PSRR of the rising stage before it,
whose output is the falling stage's input.

## Fix

Not made. The row judges eq. 8, whose single sinc of the chain delay is one of the four parts that
the specification names, so a change of the judged form is a change of the specification and not
of the bench. Two ways would bring the row back:

- A model form that keeps each stage's own dc change at its own output crossing (12.1 % on this
  run), judged by psij_agreement in place of eq. 8 once the specification allows it.
- A shorter trained path at ss. A code-0 delay about 220 ps earlier would let training centre
  alignment 2 on a closed run again (design review finding RS2), near the 1.7 ns where eq. 8 met
  the row.
