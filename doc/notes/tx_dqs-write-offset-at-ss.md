# tx_dqs: write strobe offset past 0.1 UI at ss

The lane at ss put a write DQS crossing 0.1054 UI from the DQ eye centre at the DRAM pad (signoff sim at
c8449bb, schematic), against 0.1 UI. tt and ff gave about 0.08 UI.

## What we looked for

The DQS launch is two copies of tx_dq on the same codes, so we first checked whether the two launches had
drifted apart. A write-only deck run by hand (tx_dq and tx_dqs with the lane's clocks and PRBS7 words, the
PDN, the three channels and the DRAM terminations, no neighbours) gives 0.1048 UI at ss at 661ab13, close to
the lane. In that run the DQS serialiser edges sit UI/2 after the DQ edges within 0.6 ps at every corner,
and at the near-end pad at ss the DQS crossings sit within 1 ps of the DQ transitions that follow a single
bit. The two launches track, and the seventh finger's delay is on both.

## Cause

The offset is set by the write path's own ISI and duty cycle at the far end. The strobe toggles every UI, so
its crossings fall where DQ's transitions after a single bit fall. Its first edge follows the static
preamble and falls where DQ's transitions after long runs fall. The DQ eye centre lies midway between the
latest rising and the earliest falling transition. The first crossing therefore sits about half the falling
ISI late, the second about half the rising ISI early, and no shift of the strobe can bring both under
0.1 UI once the larger ISI passes 0.2 UI.

At ss the pre-driver's interlock leaves 213 ps between release and engage on a rising edge and 186 ps on a
falling one (tx_predriver bench), so a rising pad moves on the termination alone for most of that time.
Rising edges reach the far-end threshold about 19 ps late against falling ones, against 1 ps at tt.
Single-bit high pulses come out narrow, and the falling ISI grows to 136 ps against 118 ps rising, which
puts the first crossing at +65.5 ps and the second at -61.1 ps.

## Fix

We sped up the interlock and moved the pull-down release earlier, on the shared pre-driver, so DQ and DQS
keep the same cells, codes and loads.

| gate | before | after | reason |
|---|---|---|---|
| xnd7 | 8u/2.5u | 12u/5u | pd_g7 also carries the 22u upgo input |
| xnu7 | 5u/4u | 7u/6u | pu_g7 also carries the 15u dngo_b input |
| xnorup | 12u/6u | 16u/6u | upgo rises through a series PMOS into fifteen NAND inputs |
| xnorx | 6u/2u | 8u/3u | x carries the wider xnorup |
| xinvn | 1.5u/0.75u | 3u/1.5u | the pull-down release comes about 20 ps sooner at ss |

In the same deck at 7b14601 the rising and falling ISI at ss are 111 and 112 ps, and the largest offset is
0.0888 UI at ss, 0.0785 UI at tt and 0.0816 UI at ff. The far-end write eye widens at every corner. Rising
edges now reach the threshold 16 to 18 ps before falling ones at tt and ff, so ff gives up 1 ps of its
margin. The lane on this pre-driver gives 0.0790, 0.0876 and 0.0791 UI at tt, ss and ff, for about
0.3 pJ/bit more write energy.
