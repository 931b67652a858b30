# DQ0 lane

The lane is DQ0 of the byte slice with both DQS directions, every block as transistors. `slice_lane`
(hand-written SPICE) holds `tx_dq`, `tx_dqs`, `rx_dq`, `rx_dqs` and `rx_vref_dac`, and takes its core
and VDDQ supplies from the board through `pdn_vdd` and `pdn_vddq`, whose on-die decoupling is made of
`decap_unit`. The DQ pad and both DQS pads reach the DRAM end through one `dq_channel` each. The
testbench `lane` writes 64 bits of PRBS7 through the pads and the channel, turns the bus around and
reads the next 63 bits of the same period back.

## Ports of slice_lane

| group | ports |
|---|---|
| pads | `dq_pad`, `dqs_pad_t`, `dqs_pad_c` |
| write words | `d0`..`d7` (DQ0), `dt0`..`dt7`, `dc0`..`dc7` (DQS true and complement), `d0` leaves first |
| bench clocks | `ck200`, `ck400`, `ck800` and complements for DQ, `dqs_ck200` .. `dqs_ck800b` for DQS at +UI/2 |
| enables | `odt5`..`odt0`, `pu_on5`..`pu_on0`, `pd_on5`..`pd_on0` for DQ and the same with `dqs_` for DQS, `rcv_en`, `div_rst` |
| codes | `pu_code5`..`pu_code0`, `pd_code5`..`pd_code0`, `vref_code5`..`vref_code0`, `row7`..`row0`, `col15`..`col0` |
| read outputs | `qr3`..`qr0`, `qf3`..`qf0`, `ck4_rise`, `ck4_fall` |
| supplies | `vddq_die` (on-die VDDQ, for the neighbour loads), `vdd`, `vss`, `vddq`, `vssq` (board side) |

Each launch path (`tx_dq`, `tx_dqs`) has its own branch of the on-die grid (`Rgrid_*`, an estimated
50 to 100 mOhm), so the testbench reads the current that each one draws.

## Testbench

The testbench first finds the codes, then runs the lane once.

| figure | from |
|---|---|
| `zq_pu_code`, `zq_pd_code` | one `tx_slice` against 240 ohm, all 64 codes, code nearest 240 ohm at the operating point |
| `vref_code` | `rx_vref_dac`, all 64 codes, tap nearest the middle of VDDQ and the read low level (four ODT slices at `zq_pu_code` against the DRAM's 40 ohm) |
| `delay_code` | `rx_dqs` behind the channel at codes 0, 42, 85 and 127, interpolated to put `clk_rise` half a UI (or 1.5 UI) after the strobe crossing at the pad |

These sweeps stand in for the logic, whose ZQ calibration and read centring on the model are not
written yet. The codes are printed with the figures of the run.

Bench clocks and the DRAM drive nodes are tanh edges of 40 ps (10 to 90 %) behind 50 ohm, and the
codes and enables are static levels behind 1 kOhm. Smooth edges matter for run time: a PWL corner at
every UI boundary cuts the time step, which roughly doubled the time points a nanosecond. Seven
`neighbour_dq` loads switch their own phases of PRBS7 on the on-die VDDQ for the whole run.

### Sequence

Times are at the serialiser inputs (ck200 edges) or at the DRAM pins, at every corner.

| time | event |
|---|---|
| 0 | supplies on, `div_rst` high, receiver off, DQ driver on sending ones, DQS driven low |
| 0.3 ns | first ck200, ck400 and ck800 rising edge (DQS clocks 312.5 ps later) |
| 0.3 ns | word 0 latched: the write preamble (DQS low) |
| 5.3 to 40.3 ns | words 1 to 8 latched: bits 0 to 63 of PRBS7, DQS toggling at the centre of each bit |
| 11.55 ns | bit 0 leaves the serialiser (10 UI after its ck200 edge) |
| 45.3 ns | word 9 latched: postamble (DQS low, DQ ones) |
| 52.8 ns | turnaround: DQ and DQS drivers off, four slices of each pad to ODT |
| 53.74 ns | DRAM termination fades out and its 40 ohm driver fades in (200 ps) |
| 54.05 ns | DRAM read preamble, DQS_t low for 4 UI |
| 56.55 ns | DRAM read bit 0 (bit 64 of the period), DQS rising with it |
| preamble + flight + 1 UI | `rcv_en` high |
| preamble + flight + 2.5 UI | `div_rst` released, before the first strobe edge reaches the pad |
| 56.55 ns + 71 UI | DRAM stops after 63 bits and one more word (8 UI), DQS low |
| + 4 UI | end of the run |

### Figures

Written bits are decided at the far-end pad at the eye centre by the write-eye measurement, which
folds the far-end waveform over the 64 written bits. The nominal start of bit 0 is the first falling
crossing at the far end, and the alignment (0 or 1 UI from it) with the fewer errors is kept. Read bits
are taken from `qr0 qf0 qr1 qf1 qr2 qf2 qr3 qf3` at every fourth `clk_rise` edge from the eighth after
the divider release, which is mid-word for both demultiplexers. They are compared with the read
stream at alignment 0 or 1 UI, whichever gives the fewer errors. Alignment 1 means that the strobe
samples one UI late, which the strobe delay at code 0 forces (see the results).

| figure | meaning |
|---|---|
| `bit_errors` | written plus read errors |
| `write_bit_errors`, `read_bit_errors` | each on its own |
| `bits_written`, `bits_read` | bits compared (64 and 63) |
| `read_alignment_ui` | alignment of the read compare |
| `write_eye_height_mv`, `write_eye_width_ui` | far-end pad, folded over the 64 written bits |
| `write_energy_pj` | energy a written bit from the slice's own VDD and VDDQ: `tx_dq`, plus `tx_dqs` over eight |

The write energy takes the supply current of `tx_dq` and `tx_dqs` over the 64 written bits. The DRAM
termination and the neighbours are outside it. The bench clock sources charge the clock pins of the
serialisers themselves, so that part of the clock power is not in the figure.

`KAWDDR_PLOTS=1` makes the testbench draw the write eye into `doc/img/write_eye.png`.

## Results

All figures below come from the schematics (transistors with the kit's junction models and estimated
wire loads) and one run of the `lane` testbench at tt with the corner header that signoff writes. The
delay line is not drawn yet, so the run uses its schematic. It simulates 104 ns: 64 bits written and
compared at the far end, 71 bits driven by the DRAM and 63 of them compared after the
demultiplexers. A run this short proves no error rate, and ngspice adds no device noise in transient.

| figure | tt | specification |
|---|---|---|
| `zq_pu_code`, `zq_pd_code` | 30, 30 | |
| `vref_code` | 28 (833 mV, read low level 465 mV) | |
| `delay_code` | 62 (clk_rise at 1.5 UI) | |
| `bit_errors` | 0 (0 written, 0 read) | 0 |
| `bits_written`, `bits_read` | 64, 63 | 64, 63 |
| `read_alignment_ui` | 1 | |
| `write_eye_height_mv` | 398 | at least 200 at ss |
| `write_eye_width_ui` | 0.79 | at least 0.55 at ss |
| `write_energy_pj` | 1.32 | at most 15 |

![Write eye at the far-end pad, tt](img/write_eye.png)

The eye is drawn from the same run over the 64 written bits. Its threshold is the middle of the
opening at the best phase (849 mV).

The run used the first cuts of the blocks. The delay line has been resized since (larger unit caps
and stage PMOS), which moves its delay at every code: at tt the strobe delay now reads 528, 781, 1065
and 1368 ps at codes 0, 42, 85 and 127, so the sweep lands near code 66 for the same 1.5 UI. The lane
has not been rerun to the end on the resized line.

### Run time

The run took 44 minutes of CPU at tt (2650 s, of which the lane transient was 2500 s and the code
sweeps about 150 s), against the plan's estimate of two to three minutes. The transient took 14,300
time points (2,800 of them rejected) and 51,000 Newton iterations at about 36 ms each, for about
6,000 PSP devices. This is above the 40 minutes that the configuration allows the testbench, and
`signoff sim` at tt on the resized delay line stopped the testbench at 40 minutes, after the code
sweeps (codes 30, 30, 28 and 66) and most of the lane transient, so it has no lane figures. Smooth gate
sources in `neighbour_dq` would take out most of the remaining breakpoints (see the time-step note).

### Not run

- ss and ff were not run, so the write eye rows (stated at ss) and the PRBS row at every corner have
  no lane figure yet.
- The model comparison (`eye_height_error_pct`, `eye_width_error_pct`) is not printed, because the
  model is not written.
- The codes come from the transistor sweeps above, not from the logic.
