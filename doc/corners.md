# Crossed corners

The locked corners pair slow transistors with the hot end, the low supply and the slow passives, and fast
transistors with the cold end, the high supply and the fast passives. The specification's ranges allow
other pairings, so we run each block's shortest bench at four crossed corners as well. They are defined
in corners/crossed.toml, which includes signoff/slice.toml with its benches and the locked limits and adds
the four corners. CI runs only the configurations in signoff/, so it does not run these.

| corner | process | VDD, VDDQ | temperature | res, cap | what it crosses |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs | slow transistors at the cold end |
| ff_hot | ff | 1.14 V | 105 C | bcs | fast transistors hot at the low supply |
| ss_bcs | ss | 1.14 V | 105 C | bcs | the passives against slow transistors |
| ff_wcs | ff | 1.26 V | -40 C | wcs | the passives against fast transistors |

## Running

`make crossed` runs every bench of CROSSED_BENCHES at each crossed corner, one corner at a time with
`signoff sim corners/crossed.toml BENCH -j 1 --samples 0 --corner NAME`. The sampler runs nominal, without
the twenty mismatch samples of its resolve row. A failing corner does not stop the others, and the target
fails at the end if any run failed.

With `--corner`, signoff sim judges every row of a bench at the corner it is given, in place of the
corners that the row names. We therefore read a row that names only ss as holding at ss_cold and ss_bcs,
and a row that names only ff as holding at ff_hot and ff_wcs. A verdict that signoff sim prints for an
ss row at an ff corner, or the reverse, is given below but is not counted as a miss, because the locked
corners do not hold that row there either.

## Results

Every figure below was printed by `signoff sim corners/crossed.toml BENCH -j 1 --samples 0 --corner NAME`
on 2026-12-20 at commit f0b5152, whose circuits and benches are those of 661ab13. They come from the
schematics with the kit's junction models and estimated wire loads. The machine was shared with other
simulations throughout. CPU times are the user and system time of each run and its children.

### Summary

| bench | ss_cold | ff_hot | ss_bcs | ff_wcs | rows it feeds | run |
|---|---|---|---|---|---|---|
| channel | met | met | met | met | channel_loss | f0b5152, 2026-12-20 |
| zq | met | met | met | met | pullup_ohm, pulldown_ohm, odt_ohm, zq_trim_span, zq_code_margin, zq_slice_off_leakage, odt_with_data | f0b5152, 2026-12-20 |
| tx_predriver | no row | no row | no row | no row | none | f0b5152, 2026-12-20 |
| sampler | met | met (ss row printed as missed) | met (missed with ten decoupling units a DQ) | met (ss row printed as missed) | vref_kickback, vref_burst_shift (ss), sampler_resolve (ss, 20 samples) | f0b5152, 2026-12-20; ss_bcs 8bf2cf0, 2026-12-21 |
| demux | met | met | met | met | demux_decisions | f0b5152, 2026-12-20 |
| tx_dq | no row | no row | no row | no row | none | f0b5152, 2026-12-20 |
| pdn | met | met | met | missed: pdn_vddq_noise (an ss row) | pdn_vddq_noise, pdn_vddq_noise_aligned (stretch), pdn_vdd_noise, all ss | 495696d, 2026-12-21 |
| delay | missed: strobe_insertion (as at ss); delay_rise_fall_skew met on the extracted line | met (ss row printed as missed) | met but strobe_insertion (as at ss) | met (ss row printed as missed) | delay_range (ff), delay_step (ss), delay_monotonic, delay_rise_fall_skew (ss), strobe_insertion (ss), delay_centre_margin | f0b5152, 2026-12-20; ss_bcs, ff_wcs 0d60833, 2026-12-21; ss_cold extracted 577c8b4, 2026-12-21 |
| psij | met (stretch row missed as at ss) | met (stretch row missed as at ff) | met (stretch row missed as at ss) | met (stretch row missed as at ff) | psij_agreement, psij_strobe (stretch) | ss_cold, ff_hot 460bee2, 2026-12-21; ss_bcs f0b5152, 2026-12-20; ff_wcs 0d60833, 2026-12-21 |

### Channel

The channel is the project's own model of plain R, L, C and T-line elements with no kit device, so it
prints the same at every corner. The runs took 2 s of CPU each.

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | row, limit |
|---|---|---|---|---|---|
| loss_db | 5.273 | 5.273 | 5.273 | 5.273 | channel_loss, 5.0 to 5.5 dB, met |
| pulse_peak_v, pulse_peak_ps | 0.3968, 1339 | 0.3968, 1339 | 0.3968, 1339 | 0.3968, 1339 | |

### ZQ

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | row, limit |
|---|---|---|---|---|---|
| pullup_ohm | 39.98 | 39.90 | 39.60 | 39.69 | pullup_ohm, 36 to 44 ohm, met |
| pulldown_ohm | 39.85 | 39.58 | 39.34 | 39.59 | pulldown_ohm, 36 to 44 ohm, met |
| odt_ohm | 59.97 | 59.84 | 59.41 | 59.54 | odt_ohm, 54 to 66 ohm, met |
| span_ratio | 3.705 | 3.734 | 3.723 | 3.733 | zq_trim_span, at least 2.3, met |
| code_margin (pu_code, pd_code) | 39 (39, 42) | 28 (28, 37) | 52 (52, 56) | 14 (14, 17) | zq_code_margin, at least 4 codes, met |
| off_leak_ua | 0.0000004 | 0.1875 | 0.0043 | 0.0003 | zq_slice_off_leakage, at most 10 uA, met |
| odt_dmod_pct | 0.0004 | 0.0016 | 0.0006 | 0.0004 | odt_with_data, at most 1 %, met |
| cmp_offset_mv, chop low / high | 0.094 / -0.090 | 0.621 / -0.623 | 0.476 / -0.471 | 0.218 / -0.214 | |
| cmp_settle_ns | 696.4 | 403.6 | 385.0 | 505.2 | |
| CPU (s) | 349 | 146 | 174 | 207 | |

These repeat the zq figures of the datasheet's write-path section to every digit printed there.

### Pre-driver

The tx_predriver bench has no row. It drives six pre-drivers and slices at the calibrated codes into
50 ohm to VDDQ and 200 fF.

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | tt (78ee19b) |
|---|---|---|---|---|---|
| rise_delay_ps | 491.2 | 377.1 | 506.4 | 325.8 | 400 |
| fall_delay_ps | 544.5 | 369.5 | 542.3 | 315.9 | 418 |
| gap_rising_ps | 203.4 | 137.9 | 212.2 | 108.5 | 151 |
| gap_falling_ps | 179.8 | 123.0 | 186.1 | 97.5 | 134 |
| CPU (s) | 386 | 151 | 166 | 174 | |

Both gaps stay positive, so neither side engages before the other lets go at any crossed corner.

### Sampler

Nominal runs, without mismatch samples. sampler_resolve names ss with twenty samples, so
`--samples 0` leaves it out and resolve_ps is held to its 500 ps here by hand.

| figure | ss_cold | ff_hot | ss_bcs, ten units | ss_bcs, thirteen units | ff_wcs | row, limit |
|---|---|---|---|---|---|---|
| resolve_ps | 352.3 | 254.1 | 381.1 | 381.0 | 193.5 | sampler_resolve, at most 500 ps at ss, met at ss_cold and ss_bcs |
| dac_kickback_mv | 0.018 | 0.025 | 0.020 | 0.016 | 0.025 | vref_kickback, at most 2 mV, met |
| vref_burst_shift_mv | 1.638 | 3.545 | 2.297 | 1.817 | 2.892 | vref_burst_shift, at most 2 mV at ss, met at ss_cold and at ss_bcs with thirteen units |
| vref_burst_end_mv | -1.537 | -3.341 | -2.170 | -1.721 | -2.665 | |
| preamp_gain_code0 / code29 / code63 | 4.90 / 4.98 / 4.90 | 3.80 / 3.71 / 0.41 | 3.40 / 3.45 / 2.64 | 3.40 / 3.45 / 2.64 | 5.97 / 5.79 / 0.64 | |
| preamp_bw_code0 / code29 (GHz) | 1.40 / 1.50 | 1.83 / 1.99 | 1.77 / 1.88 | 1.76 / 1.88 | 1.51 / 1.66 | |
| clk_cap_ff | 18.4 | 20.0 | 18.5 | 18.5 | 20.2 | |
| CPU (s) | 229 | 211 | 206 | 239 | 194 | |

Each DQ now carries thirteen cap_cmim units on vref in rx_dq in place of ten (17.6 pF, nine to VDDQ
and four to VSSQ). The column for thirteen units comes from
`signoff sim corners/crossed.toml sampler -j 1 --corner ss_bcs --samples 0` at commit 8bf2cf0 on
2026-12-21, whose bench also ends its resolve transients at the last measured pulse. The other columns
are the runs of f0b5152 with ten units, which were not repeated. The burst-start shift scales with the
decoupling, so the ss_cold, ff_hot and ff_wcs shifts should fall by about a fifth as well. The same
change gives 1.50 mV at ss (1.90 mV with ten units).

At ff_hot and ff_wcs signoff sim prints vref_burst_shift as missed, since `--corner` judges the ss row
there too. The nominal ff corner gives 3.41 mV, which the row does not hold either. At the top of the
DAC range (code 63, 93.75 % of VDDQ) the preamp gain falls to 0.41 at ff_hot and 0.64 at ff_wcs, against
1.01 at ff. No row reads it, and the read level sits near code 29.

### Demultiplexer

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | row, limit |
|---|---|---|---|---|---|
| demux_errors (of demux_bits_compared) | 0 (72) | 0 (72) | 0 (72) | 0 (72) | demux_decisions, 0 bits, met |
| demux_rise_word_ps | 1081 | 700.1 | 1094 | 564.6 | |
| demux_fall_word_ps | 934.5 | 621.5 | 954.8 | 497.7 | |
| CPU (s) | 393 | 383 | 416 | 411 | |

These runs took the demux bench's former 2 ps largest step and were not repeated. The bench now runs at
a 10 ps largest step, checked against 2 ps reference runs at ss and ff in the read path document, and
took 164 to 187 s a corner at tt, ss and ff at commit 7826467.

### Write slice

The tx_dq bench has no row. It calibrates the codes on its replica, then writes 40 bits into 50 ohm to
VDDQ and 200 fF.

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | tt (78ee19b) |
|---|---|---|---|---|---|
| pu_code, pd_code | 39, 42 | 28, 37 | 52, 56 | 14, 17 | 31, 31 |
| bit_errors (of bits_compared) | 0 (40) | 0 (40) | 0 (40) | 0 (40) | 0 (40) |
| latency_ui | 11.46 | 11.01 | 11.48 | 10.84 | 11.11 |
| eye_height_mv | 644.5 | 633.6 | 644.1 | 701.1 | 673 |
| eye_width_ui | 0.883 | 0.977 | 0.921 | 0.986 | 0.951 |
| energy_pj | 1.052 | 1.149 | 1.068 | 1.353 | 1.23 |
| CPU (s) | 450 | 272 | 293 | 310 | 312 |


### Supply networks

DQ0 reads PRBS7 through the channel into four slices in ODT, with seven neighbour DQ reading beside it,
and then again with all seven on DQ0's phase. These runs are newer than the rest of this section:
`signoff sim corners/crossed.toml pdn -j 1 --samples 0 --corner NAME` on 2026-12-21, with the bench and
circuits of 495696d (write burst removed, aligned neighbours grouped), one run at a time on a machine
shared with other simulations. The ss column is `signoff sim signoff/slice.toml pdn --corner ss` at
495696d.

| figure | ss_cold | ff_hot | ss_bcs | ff_wcs | ss | row, limit |
|---|---|---|---|---|---|---|
| vddq_pkpk_mv | 28.37 | 28.08 | 28.50 | 31.75 | 29.61 | pdn_vddq_noise, at most 30 mV at ss |
| vdd_pkpk_mv | 9.041 | 8.811 | 8.838 | 9.026 | 9.051 | pdn_vdd_noise, at most 30 mV at ss |
| vddq_aligned_pkpk_mv | 61.88 | 65.33 | 66.73 | 68.42 | 64.57 | pdn_vddq_noise_aligned, stretch, at most 30 mV at ss |
| vssq_pkpk_mv | 34.07 | 33.57 | 33.97 | 37.44 | 34.62 | |
| vddq_current_ma, vddq_current_pkpk_ma | 43.03, 41.62 | 44.51, 43.78 | 43.64, 43.58 | 49.23, 47.56 | 43.77, 43.14 | |
| vddq_decap_nf, vdd_decap_nf | 2.149, 0.528 | 2.258, 0.554 | 2.103, 0.516 | 2.319, 0.569 | 2.099, 0.515 | |
| vddq_decap_esr_ohm, vdd_decap_esr_ohm | 0.272, 1.108 | 0.229, 0.934 | 0.229, 0.934 | 0.272, 1.108 | 0.274, 1.115 | |
| vddq_z_peak_ohm (MHz) | 0.732 (158.5) | 0.762 (151.4) | 0.813 (158.5) | 0.686 (151.4) | 0.745 (158.5) | |
| odt_code, odt_ohm | 39, 59.97 | 28, 59.85 | 52, 59.41 | 14, 59.54 | 61, 59.91 | |
| CPU (s) | 496 | 375 | 463 | 530 | 527 | |

VDDQ and VDD stay inside 30 mV at ss_cold, ff_hot and ss_bcs. At ff_wcs VDDQ reads 31.75 mV. That
corner runs VDDQ at 1.26 V, so the ODT current and its swing are about 10 % larger than at 1.14 V
(49.2 mA mean and 47.6 mA pk-pk against 43.8 and 43.1 mA at ss), and 29.61 mV at ss scaled by
1.26/1.14 gives 32.7 mV. The wcs passives leave the decap's series resistance at 0.27 ohm. The row
names only ss, but the noise is above the plan's 30 mV target at a corner inside the specification's
range, so it is listed. The nominal ff corner also runs VDDQ at 1.26 V and was not run, because no row
holds this bench there. The stretch row misses at every corner, as it does at ss.

### Delay line

All 128 codes at coarse low, the coarse sweep ends and the read-preamble case behind the channel.

| figure | ss_cold | ff_hot | ss (8103f72) | ff (8103f72) | row, limit |
|---|---|---|---|---|---|
| range_ps | 1339 | 650.4 | 1339 | 530 | delay_range, at least 500 ps at ff, met at ff_hot |
| max_step_ps | 18.86 | 9.328 | 19.7 | 7.4 | delay_step, at most 20 ps at ss, met at ss_cold |
| min_step_ps | 4.654 | 1.957 | 4.6 | 2.0 | delay_monotonic, above 0, met |
| rise_fall_max_diff_ps | 19.64 | 5.229 | 14.7 | 5.1 | delay_rise_fall_skew, at most 15 ps at ss, missed at ss_cold |
| insertion_ps | 1105 | 769.8 | 1165 | 609 | strobe_insertion, at most 250 ps at ss, missed at ss_cold as at ss |
| centre_margin_ps (coarse, alignment) | 494.8 (1, 3) | 242.6 (1, 2) | 417.3 | 200.2 | delay_centre_margin, at least 100 ps, met |
| coarse_step_ps | 587.6 | 389.9 | | | |
| preamble_pulse_ps (codes judged) | 531.2 (6) | 583.2 (6) | | | no pulse lost |
| gate_closed_edges | 0 | 0 | | | |
| CPU (s) | 2084 | 1854 | | | |

The ss and ff columns are the README's, from the clean-clone run of 8103f72. At ff_hot signoff sim
also prints strobe_insertion as missed, an ss row that the nominal ff corner would miss too.

The delay bench ran at ss_bcs and ff_wcs with `signoff sim corners/crossed.toml delay -j 1 --corner NAME
--samples 0` at commit 0d60833 on 2026-12-21, on the schematic with the 1.5 um unit switches and the
estimated wire loads, before the line was drawn.

| figure | ss_bcs (0d60833) | ff_wcs (0d60833) | row, limit |
|---|---|---|---|
| range_ps | 1119 | 634.5 | delay_range, at least 500 ps at ff, met at ff_wcs |
| max_step_ps | 15.15 | 9.41 | delay_step, at most 20 ps at ss, met at ss_bcs |
| min_step_ps | 4.482 | 2.209 | delay_monotonic, above 0, met |
| rise_fall_max_diff_ps | 9.13 | 5.377 | delay_rise_fall_skew, at most 15 ps at ss, met at ss_bcs |
| insertion_ps | 1165 | 609.1 | strobe_insertion, at most 250 ps at ss, missed at ss_bcs as at ss |
| centre_margin_ps (coarse, alignment) | 537.4 (1, 3) | 206.1 (0, 1) | delay_centre_margin, at least 100 ps, met |
| preamble_pulse_ps (codes judged) | 539.2 (256) | 580.4 (256) | no pulse lost |
| gate_closed_edges | 0 | 0 | |
| CPU (s) | 3359 | 2646 | |

The delay bench then ran at ss_cold on the extracted line (`signoff sim corners/crossed.toml delay -j 1
--corner ss_cold --samples 0` at commit 577c8b4 on 2026-12-21, the line's extracted netlist with the
4.5 um switches, the receiver, divider and loads on the schematic).

| figure | ss_cold, extracted line (577c8b4) | row, limit |
|---|---|---|
| range_ps | 1376 | delay_range, at least 500 ps at ff |
| max_step_ps | 14.36 | delay_step, at most 20 ps at ss, met at ss_cold |
| min_step_ps | 7.536 | delay_monotonic, above 0, met |
| rise_fall_max_diff_ps | 10.59 | delay_rise_fall_skew, at most 15 ps at ss, met at ss_cold |
| insertion_ps | 1569 | strobe_insertion, at most 250 ps at ss, missed at ss_cold as at ss |
| centre_margin_ps (coarse, alignment) | 655.4 (1, 4) | delay_centre_margin, at least 100 ps, met |
| preamble_pulse_ps (codes judged) | 534.7 (256) | no pulse lost |
| gate_closed_edges | 0 | |
| CPU (s) | 3815 | |

The rise-fall difference at ss_cold, 19.64 ps on the schematic of f0b5152, is 10.59 ps on the extracted
line, whose 4.5 um row and column switches took the row-end effect out. The centre margin is taken at
alignment 4, which the logic does not train (it trains alignments 0 to 2), so it describes the line and not
the trained read. The other crossed corners have not been run on the extracted line.

### Strobe PSIJ

The psij bench now runs on the strobe path at the coarse setting and fine code that the logic trains
at the corner, and seeds every operating point from a settled state run, so it no longer stops at
ss_cold. The ss_cold and ff_hot runs are `signoff sim corners/crossed.toml psij -j 1 --corner NAME
--samples 0` at commit 460bee2 on 2026-12-21 (schematic). The ss_bcs column is the earlier run of
f0b5152 on the bench's own centring code at coarse low, and is not comparable. The ff_wcs run is
`signoff sim corners/crossed.toml psij -j 1 --corner ff_wcs --samples 0` at 0d60833 (schematic, before
the line was drawn); its CPU time split as 837 s of training, 55 s of PSRR, 245 s of dc test and 856 s
of ripple runs.

| figure | ss_cold (460bee2) | ff_hot (460bee2) | ss_bcs (f0b5152) | ff_wcs (0d60833) | row, limit |
|---|---|---|---|---|---|
| coarse, fine code | 0, 39 | 1, 72 | 0, 47 (own search) | 0, 80 | |
| T_p0 rise / fall (ps) | 1501.9 / 1494.5 | 1514.1 / 1518.7 | | 1001.0 / 997.6 | |
| error_pct | 12.09 | 13.84 | 15.86 | 11.41 | psij_agreement, at most 20 %, met |
| stage_error_pct | 12.07 | 9.503 | 13.53 | 9.204 | |
| strobe_peak_ps_per_mv | 3.602 | 2.374 | 2.984 | 1.599 | psij_strobe, stretch, at most 1 ps/mV, missed as at ss and ff |
| s_tie_rise_10mhz_ps_per_mv, fall | 3.617, 3.541 | 2.398, 2.385 | | 1.611, 1.596 | |
| CPU (s) | 1446 | 1120 | 1040 | 1992 | |

At both corners the PSRR operating points converged from the nodeset of the state run, with no
fallback. The largest error is at 300 MHz, where the TIE leads eq. 8 by about 7° at ss_cold (rise
−0.220 − 2.477j against −0.508 − 2.455j ps/mV) and 8° at ff_hot. At ff_hot the logic trains coarse
high with code 72, where ff takes coarse low with code 72 and alignment 1, so the path is 1.5 ns
long as at tt and the per-stage form comes closer to the TIE (9.5 % against 13.8 %). The CPU time
split into training, state run and PSRR, dc test and ripple runs as 456, 47, 214 and 728 s at
ss_cold and 333, 50, 162 and 575 s at ff_hot.

## Misses

The delay bench's miss at ss_cold (delay_rise_fall_skew, 19.64 ps on the schematic of f0b5152) is
gone on the extracted line (10.59 ps at 577c8b4), and its open item crossed_delay_ss_cold is closed.
The sampler's miss at ss_bcs is mended (see below the table). The psij bench, which stopped at ss_cold at f0b5152 for want of an operating point, now runs
there and meets psij_agreement (see the design note on the PSIJ bench's operating point). The pdn
bench's VDDQ noise exceeds the plan's 30 mV at ff_wcs, where the row (an ss row) does not hold it, and
it stands as crossed_pdn_ff_wcs.

| bench, corner | row | figure | at ss (8103f72) | cause |
|---|---|---|---|---|
| pdn, ff_wcs | pdn_vddq_noise, at most 30 mV at ss | 31.75 mV | 29.61 mV | VDDQ at 1.26 V drives about 10 % more ODT current swing |

- The sampler missed vref_burst_shift at ss_bcs with 2.297 mV and ten decoupling units a DQ. The
  shift is the 230 fC that eight preamp inputs draw at a burst start over the vref decoupling, so it
  scales with the capacitor corner (1.90 mV times 1.1 / 0.9 gives 2.32 mV). Thirteen units a DQ give
  1.817 mV at ss_bcs and 1.50 mV at ss, at the cost of a 30 % longer DAC settling time.
- On the schematic of f0b5152 the rise-fall difference swung over every row, with row 0 reaching
  19.6 ps at code 14. The drawn line's wider row and column switches brought it to 10.59 ps at
  ss_cold (extracted, 577c8b4).
- strobe_insertion misses at ss_cold with 1105 ps on the schematic and 1569 ps on the extracted line,
  as it does at ss, and is already an open row.
- VDDQ noise scales with the ODT current, so the high supply of ff_wcs takes it over 30 mV. More
  decap_unit or a lower series resistance would lower it, and each changes the lane's and the
  model's supply networks as well, so it was not done here.

signoff sim also prints vref_burst_shift as missed at ff_hot (3.545 mV) and ff_wcs (2.892 mV),
strobe_insertion at ff_hot (769.8 ps), the stretch row psij_strobe at ss_bcs, and the stretch row
pdn_vddq_noise_aligned at all four crossed corners. The first two are ss rows, and the nominal ff corner prints 3.41 mV and 609 ps for them. The
stretch rows gate nothing and miss at ss too. None of these is listed.

## Not run

These were not run. Each delay run takes 25 to 37 minutes of wall time and each psij run 20 to 30 on
the shared machine, two runs at a time, and no run of these was started after 19:00 UTC on
2026-12-20.

| bench | corners not run |
|---|---|
| delay | ff_hot, ss_bcs, ff_wcs on the extracted line |
| psij | ff_wcs |

The psij runs of 2026-12-21 ran one at a time, 21 to 29 minutes of wall time each, after tt, ss and
ff. The run at ff_wcs (460bee2) was stopped during its 10 MHz ripple run, so it printed no figure.
Up to there the logic had trained coarse low, fine code 60 and alignment 1, both PSRR operating
points had converged from the nodeset, and the dc test gave T_p0 of 896.7 and 897.8 ps and S(0) of
−1.414 and −1.404 ps/mV on the rise and fall edges.

Of these, the delay runs at ff_wcs and ss_bcs matter most, because the architecture asks for the
eye-centre margin at the crossed corners too. The pdn bench has since run at all four crossed
corners (see the supply networks above).

The first sampler runs at ss_cold and ff_hot were stopped after five of twenty mismatch samples, because
signoff sim takes the resolve row's samples unless `--samples 0` is given. The Makefile now passes it.
