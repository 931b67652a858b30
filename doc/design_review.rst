Design review
=============

The plan of the slice was reviewed before design work started, by reviewers who had no part in it and worked
concrete cases through it by hand. A second review of the plan added cases R1 to R5. Every finding is kept
below with its failing case, its severity, the fix that the design carries (or the reason for none) and the
test or run that covers it. "Pending" means the part that the run needs is not built yet, and the case stands
in ``signoff/pending`` under a key without a colon.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - At ss the code-0 strobe delay (up to 250 ps) already lies past the first eye's left edge, while the whole
       second eye fits inside the sweep, so a longest-run search picks the second eye and reads one UI late.
     - blocks the lane at ss
     - Compare at a fixed latency once per bit alignment (0 and 1 UI), accept only runs closed by failing codes
       at both ends, take the earliest closed alignment.
     - ``logic`` bench: ``read_code0_inside_tt``, ``read_code0_before_ff`` and ``read_code0_past_eye_ss`` centre
       at the earliest closed alignment. The lane rows at ss are pending.
   * - DR2
     - With four of six pull-ups on for ODT, the other two slices' base legs stay on and ODT reads 40 to 48 ohm.
     - breaks odt_ohm
     - ``pu_on`` and ``pd_on`` of ``tx_predriver`` switch the base leg too.
     - ``zq`` bench: ``odt_ohm`` at every corner and ``off_leak_ua`` of a slice switched off.
   * - DR3
     - An open or high ZQ reference flips the comparator at the first compare, so calibration ends at code 0
       with no time-out.
     - breaks logic_timeout
     - A change counts only after a step. Starting in the end state, or no change by the last code, raises
       ``zq_timeout`` and keeps the reset codes.
     - ``logic`` bench: open and shorted references, 1 kohm with the ss legs and 100 ohm with the ff legs
       each raise the time-out and keep the reset codes (``logic_timeout``).
   * - DR4
     - Trimming the pull-down on the pad node with the 240 ohm reference still attached never reaches VDDQ/2.
     - breaks pulldown_ohm
     - Second replica on an inner node, pull-up copy at the found code against the pull-down under trim.
     - ``zq`` bench ``pulldown_ohm`` at every corner, and the ``logic`` bench's ZQ cases on the two-node model
       with the ss and ff leg tables.
   * - DR5
     - rsil and the transistors together move a leg by up to 2.26 : 1 over corners, more than a base plus five
       fingers can trim, so ZQ times out at ss.
     - breaks the impedance rows at ss
     - Six binary fingers, span of at least 2.3 : 1, LSB of 2 % or less at ff. With binary fingers the span is
       1 + 63w for a first step w, so a span of 2.3 : 1 needs w of at least 2.06 %. The fingers are 2.15 %, and
       the step at the calibrated code is 1.9 % at ff (``zq`` bench, schematic).
     - ``zq`` bench ``span_ratio`` and ``lsb_pct`` at every corner, then the impedance rows.
   * - DR6
     - Delay-line caps behind series switches charge only to VDD - Vt, so rise and fall delays drift apart by
       95 to 230 ps at ss.
     - breaks read_eye at some codes
     - Switch on the bottom plate to VSS, top plate on the node, consecutive codes on alternate nodes.
     - ``delay`` bench: rise and fall delay at every code and ``rise_fall_max_diff_ps``; the ``model`` bench's
       DCD term takes the rise and fall delay at the centring code.
   * - DR7
     - The last read word never leaves the demultiplexers, because ck4 stops with the strobe.
     - blocks the lane
     - The DRAM bench runs DQS and data one more word (8 UI) after bit 62; the first 63 bits are compared.
     - ``lane`` bench ``bits_read``. R4's flush edges took the place of the extra word.
   * - DR8
     - The rise demultiplexer's first rank closes on the same edge that fires its sampler, so at ff a fast and a
       slow decision land in different bits.
     - blocks the lane at ff
     - Each demultiplexer's first rank is clocked from the opposite strobe edge.
     - ``demux`` bench with a 10 mV and a full-swing decision; the lane rows.
   * - DR9
     - The paper's TIE is ideal minus actual, ours actual minus ideal, so the equations taken as they stand
       give the wrong sign (200 % error). Fitting TIE at output edge times adds a phase of e^(-jwT).
     - breaks psij_agreement
     - Our S(f) is the negative of the paper's expressions, and the ripple is referenced at input edge times.
     - TIE extractor tests (sign, edge, factor of 2, phase) and the ``psij`` bench.
   * - DR10
     - Reads draw 0 to 91 mA of ODT current from VDDQ, which rings at 318 MHz with 1 nF and 0.25 nH to
       63 to 112 mV pk-pk.
     - degrades read margin
     - At least 2 nF on-die with about 0.25 ohm effective series resistance.
     - ``pdn`` bench with eight DQ reading PRBS, printing VDDQ and VDD pk-pk; the ``model`` bench's read
       budget carries the VDDQ-to-threshold term.
   * - DR11
     - A missing or garbled parameter file leaves model reals at 0.0, so read_eye passes on no simulation.
     - breaks rows silently
     - The loader checks every file and value and stops non-zero; the block script checks ngspice's exit and
       every measure.
     - ``tests/test_parameters.py`` (a missing file, a garbled value, a missing item, an implausible value, a
       good file) and ``tests/test_write_model.py`` (the SystemVerilog reader alone on a garbled and a
       missing item); the ``model`` bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - After a write, the read preamble (1.25 to 2.5 ns, after an unknown flight time) must see the receiver
       enabled and the divider reset released, with the driver off and ODT on. The controller runs at 5 ns and
       has no such outputs, so the release lands early (noise clocks the dividers) or late (edges are missed) and
       the bytes rotate by two or more bits, beyond the 0 and 1 UI that training searches.
     - blocks reads at some flight times
     - The controller gets outputs for direction, ODT, receiver enable and divider reset. The release is set in
       steps of one DQS cycle, trained before centring, and tested at several flight times.
     - ``logic`` bench: gate cases at three flight times and twelve delay settings, and every read of the
       training cases, open the gate in the static preamble with the divider released; its read-path model
       counts termination and preamps off over a gate and a driver on over a data gate. read_gate times odt_en,
       preamp_en, rcv_en, div_rst and flush_en in UI from ck800, and the ``lane`` bench takes every one of them,
       and drive_en's fall, from the logic's training run at the corner, placed after the lane's own read command
       (lane at tt, signoff sim at 8addf9a: 0 errors, 64 bits written and 63 read).
   * - R2
     - With an edge-aligned strobe at ff and tt, the sweep starts inside the first eye and ends inside the
       second, so neither alignment has a run closed at both ends and no centre is found.
     - blocks centring at tt and ff
     - When no alignment has a closed run, centre the widest clipped run with the end code as its missing edge.
       Run centring at every corner with the extracted delays.
     - ``logic`` bench: ``read_both_clipped``.
   * - R3
     - ODT legs are NANDs of data and enable, so ODT switches off whenever the serialiser sends a 0, and one of
       DQS_t and DQS_c is never terminated.
     - breaks odt_ohm in use
     - ``tx_predriver`` has an ``odt`` input that turns the enabled pull-up legs on and the pull-down side off,
       whatever the data.
     - ``zq`` bench measures ODT with the data toggling (``odt_dmod_pct``); the lane reads with ODT from ``odt``.
   * - R4
     - When the DRAM stops DQS after the postamble, the last byte stays in the demultiplexer, because the edges
       that would move it on never come.
     - loses the last byte of every read
     - Flush edges generated on chip after the postamble, downstream of the receiver, and a bench DQS that ends
       at a normal postamble.
     - dqs_flush, the receiver's output stage, joins flush_en (latched while ck800 is low) and ck800 into the
       strobe ahead of the delay line, and read_gate flushes 6 UI (three pulses). The ``flush`` bench ends a
       burst at a normal postamble and reads the last word with 0 errors at coarse low code 0 and coarse high
       code 127 (tt, ss and ff, signoff sim at 9798f80, 4386e7f and 01d1704); the ``logic`` bench's read path
       gets all ten words; the ``lane`` bench's DRAM sends the logic's burst and ends at a normal postamble.
   * - R5
     - A Gray-pointer FIFO read as soon as data shows can change latency by one clk_ser period during the delay
       sweep, so the fixed-latency compare fails at every later code and makes a false eye edge.
     - wrong centre or none
     - Start FIFO reads at a fixed clk_ser count after the read command, late enough for the slowest first byte
       and within the FIFO depth. Sweep the flight time over a clk_ser period in the logic bench.
     - ``logic`` bench: ``read_flight_0`` to ``read_flight_4900``.

Review of the first lane
------------------------

The first lane's netlists, benches and waveforms were read by a further review, and the plan was revised
after it (input preamplifier, coarse delay setting, read gate ahead of the delay line, ZQ code margin, VSSQ
network, write DQS check, run time). The cases below are the ones it found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RV1
     - The lane's strobe sweep deck ends at 7.8 ns. At ss the third ``clk_rise`` edge of code 127 comes at
       about 8.05 ns, so the sweep stops with too few edges.
     - blocks the lane at ss
     - Run the sweep past the last pad edge plus the longest delay, and report a lost or shrunk pulse on its
       own.
     - The sweep runs past the last pad edge plus 0.9 ns of flight and 3.0 ns of delay, and counts lost and
       shrunk ``clk_rise`` pulses on their own (rows ``strobe_pulse_loss`` and ``strobe_pulse_shrink``). In
       the clean-clone run of 8103f72 tt and ff lost and shrank none. At ss it stopped on the first 2.5 ns allowance (code
       127 takes 2,543 ps on the sixteen-stage line); with 3.0 ns ``signoff sim`` at c8449bb lost and shrank
       none.
   * - RV2
     - ``bits_written`` and ``bits_read`` printed constants, and two block figures were list lengths, so the
       rows on them could not fail.
     - rows that cannot fail
     - Every count is the number of bits decided and compared.
     - ``lane`` (``bits_written``, ``bits_read``), ``tx_dq`` (``bits_compared``) and ``demux``
       (``demux_bits_compared``).
   * - RV3
     - ``clk_rise`` and ``clk_fall`` carry one DQ's samplers in the lane, none in its sweep, and the divider
       outputs and Vref lack the byte's loads.
     - codes trained on the wrong load
     - Put the whole byte's loads on every shared net in the lane and the block benches.
     - The lane carries the seven other DQ's preamps, samplers, demultiplexers and Vref decoupling as m=7
       cells on the strobe, divider and Vref nets, and its strobe sweep carries eight DQ's samplers and
       demultiplexers (``lane``). The delay, psij and demux benches carry eight demultiplexers on each divider
       output and eight samplers on each strobe clock, and the sampler bench eight preamps on the DAC.
   * - RV4
     - Sampler offset sigma is about 4.1 mV and seven of 20 ss samples take more than 500 ps.
     - blocks sampler_resolve
     - ``rx_preamp`` ahead of smaller samplers.
     - ``rx_preamp`` ahead of smaller samplers. ``sampler`` at ss, 20 mismatch samples: 362.7 to 422.9 ps in
       the clean-clone run of 8103f72, so ``sampler_resolve`` is met. The plan's 350 ps target is still missed.
   * - RV5
     - The first sampler edge after idle kicks the pad 18 mV below Vref, which is the demux bench's wrong bit at
       ff.
     - blocks demux_decisions
     - ``rx_preamp`` isolates the pad.
     - ``demux`` bench case with +10 mV on the first edge after idle, preamp in front: 0 wrong of 72 bits at tt,
       ss and ff in the clean-clone run of 8103f72.
   * - RV6
     - Each sampler steps Vref down by 3.3 to 4.9 mV for the whole burst, so the sampler bench's plus and minus
       10 mV are not symmetric.
     - wrong figure
     - Measure about the Vref present while clocking, with eight DQ on the DAC.
     - ``sampler`` bench centres the pad on the Vref measured while clocking, with eight preamps on the DAC.
       Kickback of one sampler 0.017 to 0.030 mV in the clean-clone run of 8103f72.
   * - RV7
     - At ff the line covers 386 to 915 ps and misses the eye centres at 312 and 938 ps.
     - blocks prbs_corners at ff
     - Coarse setting trained as an outer loop (DR12).
     - Own row ``delay_centre_margin`` (``delay`` bench): 302.5, 417.3 and 200.2 ps at tt, ss and ff in
       the clean-clone run of 8103f72, at coarse settings 1, 1 and 0. The lane ties the coarse setting low
       and reads with 0 errors at tt, ss and ff in the clean-clone run of 73abf8e.
   * - RV8
     - At ss the first read preamble pulse behind the channel leaves code 127 as a runt, and the delay bench,
       which drives ideal pulses, cannot see it.
     - blocks reads at ss top codes
     - Limit the load a node, and add a delay-bench case with the channel and the preamble.
     - Sixteen stages of eight cells a node. ``delay`` bench read-preamble case behind the channel at code 0
       and at code 127 with both coarse settings. The first pulse's height at each line node at code 127 bounds
       every code (Read strobe path, Preamble pulse at every code): 1147 mV or more at every node and a
       narrowest first pulse of 532.7 ps at ss (``signoff sim`` at 4ece3d0). The lane's sweep at ss lost no
       pulse (``signoff sim`` at c8449bb).
   * - RV9
     - ZQ codes at ss are 61 and 62 of 63, so about one sigma of comparator offset times out a good reference.
     - impedance rows under mismatch
     - Four codes of margin at every corner: a seventh binary finger puts the ss codes at 61 and 62 of 127 and
       keeps the ff codes at 7 and 11, with the LSB unchanged. The zq bench searches the replica and its
       comparator as the logic will.
     - ``zq`` bench ``code_margin`` (row ``zq_code_margin``) at tt, ss and ff, and at the crossed corners
       (``make crossed``); replica mismatch samples at ss and ff (``make zq-mismatch``). The zq, pdn and lane
       benches and the model's driver block take the codes of the logic's search on the replica model; the
       psij bench still searches its own centring code.
   * - RV10
     - VSSQ is ideal ground, and the neighbours have no pre-drivers and keep writing while the lane reads.
     - optimistic supply noise
     - VSSQ package network, neighbour pre-drivers, neighbours switched to ODT reads.
     - VSSQ package network in ``spice/pdn.sp``, neighbour pre-drivers as transistors, neighbours switch to
       ODT reads at the lane's turnaround. ``pdn`` at ss: VDDQ 29.61 mV, VDD 9.05 mV in the clean-clone run of 8103f72.
   * - RV11
     - Nothing checks the write DQS crossing against the DQ eye centre at the DRAM pad.
     - unchecked write timing
     - The lane prints the offset.
     - Own row ``write_dqs_offset`` (``lane``): 0.079 UI at tt and 0.077 UI at ff in the clean-clone run of 8103f72,
       0.1054 UI at ss with ``signoff sim`` at c8449bb and in the clean-clone run of 73abf8e. After the
       pre-driver's interlock was resized, 0.0790, 0.0876 and 0.0791 UI at tt, ss and ff with ``signoff sim``
       on the pre-driver of 7b14601.
   * - RV12
     - With signoff's numdgt=10, wrdata writes repeated time stamps after some breakpoints, and the waveform
       reader stops the bench.
     - a bench can stop with no figure
     - ``set numdgt=15`` in every deck that writes waveforms.
     - Every bench that writes waveforms.
   * - DR12
     - Centres repeat every UI, so a 100 ps margin on a single line needs 825 ps at ff and a step near 29 ps at
       ss, and a coarse stage folded into the fine code is not monotonic.
     - blocks the centre margin or monotonicity
     - Coarse setting trained as an outer loop, each fine sweep monotonic.
     - The logic trains the coarse setting as an outer loop (``logic`` bench ``read_late_eye_coarse1``). The
       ``delay`` bench runs each fine sweep at both coarse settings and prints the margin row (RV7). The lane
       runs at the coarse setting that the logic trains (high at tt, low at ss in ``signoff sim`` at the
       merge of the training into the lane).
   * - DR13
     - The lane took 18 CPU seconds a bit, ten times the first estimate.
     - CI time
     - Grouped slices, T-line channel, breakpoint-free neighbour sources, chgtol=1e-12 with a reference run at
       the default, KLU, codes from the model.
     - ``lane`` prints ``cpu_s`` and ``cpu_ngspice_s``: 1,487 s at tt and 1,569 s at ff in the clean-clone run of 8103f72,
       1,615 s at ss with ``signoff sim`` at c8449bb. All are above the plan's ten and fifteen minutes and
       stand in ``signoff/pending`` (``lane_run_time``). With the neighbours in two groups and the codes
       from the logic's training, 1,580 s at tt with ``signoff sim`` on a loaded machine; the transient
       alone takes about 1,000 s at ss.
   * - DR14
     - ZQ compares on a sampler whose offset is 1.4 to 3.8 % of resistance at one sigma.
     - breaks the impedance rows under mismatch
     - Chopped search in the logic or a full-size ZQ comparator.
     - ``zq_comparator``, a full-size comparator with the chop swap, in ``zq_replica``, and ``zq_cal`` chops. The
       ``zq`` bench runs both chop states, ``make zq-mismatch`` samples the replica with its comparator at ss and
       ff, and the ``logic`` bench case ``zq_offset_chopped`` keeps the chopped codes within one code of the
       crossing with a 10 mV offset.
   * - DR15
     - A read gate trained once on the delayed strobe moves with the sweep, so words start a cycle early at
       high codes.
     - blocks centring at tt and ss
     - The gate is the receiver enable, trained on the undelayed preamble, and the divider reset is released
       while the gate is closed.
     - ``logic`` bench: gate cases at three flight times with reads at twelve delay settings, and the model's
       gate check on every read of the training cases. The lane releases the divider reset two UI before the
       receiver enable, as ``phy_ctrl`` does, from bench sources. ``delay`` bench: no clock edge while the
       gate is closed.
   * - DR16
     - Eight preamps turning on and half the pads falling draw about 170 fC from Vref, 13 mV on 13.5 pF.
     - wrong figure, read margin
     - Local decoupling at each preamp's Vref input, enable at the turnaround.
     - Each DQ carries 13.5 pF of its own Vref decoupling. Own row ``vref_burst_shift`` (``sampler``): 1.90 mV
       at ss in the clean-clone run of 8103f72 (2.44 mV at tt and 3.41 mV at ff, where no row applies).

Review of the slice at three corners
------------------------------------

The slice that trains itself on its model and carries PRBS7 at tt, ss and ff was read again, with its
netlists, logic, benches and the waveforms of a clean-clone run, and the revised plan was read once more.
Cases RC1 to RC16 follow. Runs named by commit are ``signoff sim`` runs of one bench at one corner on the
schematic, unless a clean-clone run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RC1
     - zq_comparator un-swaps its own output, and zq_cal and the loop model swapped it again, so at ss the
       chopped pull-up pass read "above" at code 0 and timed out on a good reference.
     - breaks calibration
     - One convention: zq_cmp is high while the selected node lies above VDDQ/2 in either chop state. zq_cal
       takes it as the cell gives it, and the loop model trips at the cell's own trip point in each chop
       state at the corner.
     - Own row ``zq_loop_codes`` (``zq_loop``, zq_cal in Verilator through d_cosim against the transistor
       replica): 1 code at ss and 0 at ff (d774112). ``logic`` bench ZQ cases on the cell's convention, and the
       fault ``zq_chop_inverted_twice``, which puts the second swap back (22 failed checks on a patched copy).
   * - RC2
     - zq_cal compared 80 ns after a code step against 439 to 696 ns of comparator settling, and read
       centring read at once after a Vref step while the DAC settles for tens of microseconds.
     - biases calibration and centring
     - zq_cal waits 150 clk_word cycles (8-bit counter), so each code is decided 1,490 ns after its step.
       read_centring waits 7500 cycles after a jump and 3000 after a row step. Training measures both
       settling times at its corner and stops where a wait covers less than 1.25 times the settling. Both
       loop models settle as the blocks' own runs at the corner do.
     - Own row ``zq_comparator_settling`` (``zq``): 461, 481 and 382 ns at tt, ss and ff at 0.7 mV past the
       trip point (66fa128), 702 ns at ss_cold. ``logic`` cases ``zq_slow_comparator`` and
       ``read_vref_slow_settling``. Vref settling at ss 49.3 us and 19.0 us with thirteen decoupling units a DQ.
   * - RC3
     - Training, the model and the delay bench placed the read eye at the pad, 60 to 155 ps ahead of the
       samplers.
     - costs most of the read margin at ss
     - The DQ path's pad-to-sampler delay through rx_preamp, with both samplers as load, is measured at the
       corner and added to the eye edges in training, the model and the delay bench.
     - ``delay.dq_path_delay_ps`` and ``model.dq_path_delay_ps``; training gives 112.5, 134.6 and 92.0 ps at
       tt, ss and ff. Own row ``read_centre_offset`` (``lane``) at every corner.
   * - RC4
     - The lane compared read bits at the best of four alignments and written bits at the better of two.
     - rows that cannot fail
     - Read bits 64 to 126 compared at the logic's trained alignment only, the scan printed beside. Written
       bits decided at the far-end DQS crossings.
     - ``tests/test_read_figures.py`` (streams one UI late and early must fail). ``lane`` at tt, ss and ff.
   * - RC5
     - Every logic-bench read case centred at 0.70 VDDQ, where Vref's reset code already sits.
     - a case that cannot fail
     - Read cases centred at 0.60 and 0.82 VDDQ, checked to two codes.
     - ``logic`` bench, and the fault ``vref_load_dropped`` (24 failed checks on a patched copy).
   * - RC6
     - The read budget took a fixed aperture and the sampler's offset before the preamp, and its supply
       noise was the model's own.
     - a model row blind to the receiver
     - Aperture and input-referred offset come from the model bench's own rx_preamp and rx_sampler runs at
       the corner. The VDD load turns on as in the pdn bench. The VDDQ noise stays the model's own, which
       the README states.
     - ``model`` at ss: read_eye 0.565 UI (495696d). A preamp pair at half width, run once on a copy, moved
       it to 0.5615 UI (doc/model.md).
   * - RC7
     - The psij bench measured a path at coarse low while the lane trains coarse high at tt, and ngspice
       read the coarse nodes c[0] to c[13] as vector indices.
     - a claim untrue
     - Coarse nodes renamed c0 to c13. psij runs at the logic's trained coarse setting and code.
     - ``psij`` at tt, ss and ff.
   * - RC8
     - The PSRR operating point at ss_cold ended in NaN, because the byte's latch loads had no defined
       state.
     - breaks a crossed corner
     - Operating points seeded from a settled state run, with a bounded fallback.
     - ``psij`` at ss_cold (``make crossed``), doc/corners.md.
   * - RC9
     - test_read_budget accepted a doubled crossing spread.
     - a test that cannot fail
     - ISI checked within 0.1 ps against two closed-form answers (5.0 and 21.25 ps). Q at 1e-12 comes from
       scipy.stats.
     - ``tests/test_read_budget.py``.
   * - RC10
     - Datasheet sections contradicted the run they cited.
     - claims untrue
     - Tables and plots from named runs.
     - The README names the run behind each figure; doc/channel.md's PDN part and doc/model.md were redrawn
       from the ss runs they name.
   * - RC11
     - The write eye's definition was not written down, and the mask a DRAM's receiver applies was hidden.
     - margin hidden
     - doc/lane.md states the definition. The lane prints the opening of a 0.55 UI box and the width of a
       200 mV box about each bit's far-end DQS crossing.
     - Stretch row ``write_eye_mask`` (``lane``): 99.5 mV and 0.315 UI at ss (065570d), printed as unmet.
   * - RC12
     - CI took 56 minutes and 18,371 CPU s in its benches, with no room for the layout and the flow.
     - blocks the layout and the flow
     - Demux and sampler samples at a 10 ps largest step beside 2 ps reference runs, runs that end at their
       last measured pulse, no pdn write burst, no borrowed resolve decks in the model, own rows ordered so
       their benches start first. One strobe cycle a code in the delay sweep moved the odd codes' delays by up
       to 6.4 ps at ss, so the sweep keeps two or three cycles a code.
     - Each bench's ``cpu_s``. Demux 164 to 187 s a corner (7826467), the 20 sampler samples 717 s (8bf2cf0).
       The lane, delay, psij and model benches stay above their budgets (``signoff/pending``).
   * - RC13
     - The read preamble had one strobe edge a bit after its static part, so at alignment 2 the first two
       bits of a burst had no sampling edge.
     - a burst loses bits
     - Four UI static, then as many toggles as the largest trainable alignment (two). Training, the loop
       model and the lane use the same preamble.
     - ``logic`` case ``read_alignment_2_ss`` and its check that every bit is sampled once. ``lane`` at every
       corner.
   * - RC14
     - A 3-hour budget could not hold the layout, the flow and the launch paths.
     - blocks the layout and the flow
     - One allocation table of 4.1 CPU hours and 45 minutes for the whole run.
     - .ci/run's printed time and each bench's ``cpu_s``.
   * - RC15
     - A loosened step judged by 1 % of a figure near zero cannot be met.
     - blocks the lane budget
     - Judge by 1 % of the figure or of its row's limit, whichever is larger, with the largest step set
       explicitly.
     - The lane's largest step is 20 ps in its tran line. A 40 ps step cut the iterations by 5 % and moved the
       write eye by 3.5 and 6.4 %, so nothing was loosened (doc/notes/lane-run-time.md).
   * - RC16
     - At ss a small overdrive decides late, so a wait of 700 ns read one code later than a model decided at
       dc.
     - own row fails
     - The wait is defined at 0.7 mV past the trip point, the model decides after the same wait, and its
       pull-down search runs against the transistor loop's pull-up code.
     - ``zq_loop`` at ss and ff.

The drawn delay line
--------------------

The delay line was drawn in Magic, checked by signoff on its own configuration and put back into the slice
as its extracted netlist. The cases met on the way follow. The line bench is the short bench of that
configuration (the line at codes 0 and 127 behind the receiver, with the byte's loads).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DL1
     - The largest step at ss sat where row 0 fills (code 15 to 16, 19.74 of 20 ps), and 16.5 ps where row 1
       fills. A cell of the filling row reaches ground through two 1.5 um switches in series and, once the
       row is full, through the next-row switch alone. The code change itself had settled.
     - own row at its limit
     - Row, column and next-row switches 4.5 um.
     - ``benches/delay_settle.py`` (first cycle against a held code within 0.2 ps). ``delay`` at ss (3f6b6f3,
       schematic): largest step 14.67 ps.
   * - DL2
     - On the first drawn line each off cell's bottom plate coupled about 0.7 fF to the code bus and the
       supplies, which loaded every off cell and left 449.7 ps of range at ff against 500 ps.
     - own row fails
     - A Metal4 shield under each bottom plate, tied to the node, so most of the plate's wiring adds to its
       own cap.
     - Line bench at ff on the extracted line: 551.6 ps (5106915). The 2.6 um cap tried against the
       estimated wiring was dropped, because it raised the rise-fall difference to 18.69 ps at ss on the
       schematic.
   * - DL3
     - A full-height TopMetal1 node strip coupled 11 fF to each neighbouring node, which switches the other
       way.
     - slows the line at every code
     - TopMetal1 only over each cap, the caps of a node joined by a Metal4 spine.
     - Line bench at ff: insertion 870.3 to 826.7 ps.
   * - DL4
     - The psij chain finder blocked the idle coarse branch by its schematic name (xcoarse.c0); on the flat
       extracted netlist the name is xcoarse_c0, and at coarse high it would have measured the bypass.
     - wrong figure
     - Inner nets are read from the simulated netlist (``kawddr.netlist.inner_net``); a net missing in both
       forms fails the bench. The delay bench reads n1 to n16 the same way.
     - ``tests/test_psij.py`` on a hand-made netlist in both forms. ``psij`` at tt on the extracted line
       (86ff2b5): 16.09 % at coarse low and code 70.
   * - DL5
     - The psij state run did not settle on the extracted line (49.7 mV), because the middle nodes of off
       units recharge through the 0.3 um hold-high PMOS.
     - bench stops
     - Each DQS level is held 8 ns in the state run.
     - ``psij`` at tt on the extracted line (86ff2b5).
   * - DL6
     - On the extracted line at ss the slowest codes keep their falling edge in the line past the third
       strobe cycle, so the delay bench's window of three cycles would stop it.
     - bench stops
     - Each code holds for as many cycles as its estimated delay needs (four for the slowest codes at ss),
       and the span and coarse runs hold four and five.
     - ``delay`` at ss in the clean-clone run of the merged line.
   * - DL7
     - The stage and driver schematics carried capa.sym estimated wire loads, which LVS refuses as ideal
       elements.
     - LVS fails
     - The estimates came off when the line was drawn; the extraction gives the wiring.
     - ``signoff run signoff/dqs_delay_line.toml``: 996 devices and 30 ports match.

The read burst whole at every corner
------------------------------------

The drawn and routed slice was read again (the clean-clone run of 78711d3 among its inputs), and then the
revised plan and its work order. The cases below are those that concern the read burst, the FIFO, the
gate and the run's order. Runs named by commit are ``signoff sim`` runs of one bench at one corner on the
schematic cells with the extracted delay line, unless the whole run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - RS1
     - A whole clean-clone run took 64 min 54 s alone and 105 min beside other simulations, with the flow
       started 38th of 47 runs and the delay bench's code groups, the model's blocks and psij's ripple runs
       one after the other.
     - slows every landing
     - Locked rows longest bench first and the own rows in the same order; the line's configuration runs
       beside the slice's in ``make check``; the independent decks of the delay, model and psij benches run
       side by side as one-thread ngspice runs (``kawddr.spice.run_side_by_side``). No deck changed.
     - Delay at ss (a1d9f8f): 1,647 s of wall time for 3,227 s of CPU, every figure as in the run of
       9ab6f79. psij at ss before the logic change (7a8f061): error_pct 11.97 % as in 9ab6f79. The
       clean-clone run of a466666 took 72 min 1 s on 8 cores with nothing else running, against the 65
       minutes of the plan; it ran the longer lane read and the line's configuration beside the slice's.
   * - RS2
     - At ss the last trained alignment (2) lies before the extracted line's code 0, so training centred a
       run clipped at code 0 and the lane read 0.1029 UI from the eye centre.
     - a row missed at ss
     - LARGEST_ALIGNMENT 3 with an even toggle count. With four toggles the lane at ss gave 0.1003 UI,
       because bit 0 met the first falling edge after the static preamble, which leaves the channel about
       100 ps early (design note on the first falling edge at alignment 3); READ_TOGGLES is 6, so bit 0
       meets edge 6 - a, the fourth or later.
     - Logic bench case ``read_alignment_3_ss`` (closed run, code 57). Lane at f7d3715: read_centre_offset
       0.05329, 0.04079 and 0.009604 UI at ss, tt and ff (alignments 3, 2 and 1). psij at the new ss path
       (4d74665): 22.12 % against 20 %, listed with its cause in ``signoff/pending``.
   * - RS3
     - delay_centre_margin searched every alignment that the sweeps span, so it passed at ss on an
       alignment that the logic did not train.
     - a row that can't fail for its case
     - The search takes alignments 0 to LARGEST_ALIGNMENT, read from the RTL, and picks as read_centring's
       CANDIDATE state does (``kawddr.strobe_delay.trained_pick``).
     - ``tests/test_strobe_delay.py``. Delay at ss: 42.22 ps with the alignments ending at 2 (1bff208),
       667.2 ps at alignment 3 (a1d9f8f); 366.1 and 200.5 ps at tt and ff.
   * - RS4
     - No row read the flush bench and the lane ended before the flush edges; rd_clk rose on the edges that
       change the fall demultiplexer's outputs, so the FIFO wrote a stale word and never the last one cleanly.
     - a word lost, a part unjudged
     - rd_fifo writes on rd_clk's falling edge and skips the first write of a burst; the loop model writes at
       the divider's phase. The lane runs until the last word is in the FIFO and a word longer, takes each
       word at its write edge and compares all 80 bits; own rows read_fifo_words, read_fifo_setup and
       read_fifo_hold. The flush bench runs outside CI (``make flush``).
     - Lane at f7d3715, ss, tt and ff: 0 errors in 64 written and 80 read bits, 11 words, FIFO setup 2,151,
       2,252 and 2,326 ps and hold 2,216, 2,182 and 2,044 ps.
   * - RS7
     - Gate training opened the gate 1 to 2 UI before the first edge, and the lane placed the enables at
       ideal times, while the routed round trip is about 1.2 ns.
     - a gate that opens late on silicon
     - The gate opens three UI ahead (GATE_AHEAD); the loop model and the lane place rcv_en one round-trip
       bound (1.0 ns) late; the bench DRAM's postamble is 3 UI and its drivers then let go of the bus. The
       bound stands as ``gate_round_trip`` in ``signoff/pending`` until the flow prints and holds it.
     - Logic bench cases ``gate_flight_300_round_trip``, ``gate_flight_2200_round_trip`` and
       ``gate_flight_4400_round_trip`` beside the same flights at zero round trip. Own rows
       read_gate_open_margin and read_gate_close_margin: 341.5 to 343 ps at every corner in the clean-clone
       run of a466666.
   * - RP1
     - Three toggles make the window odd and break gate training; every gate span was a rising flop and its
       falling copy of even length.
     - breaks gate training
     - An even toggle count, and each output built from its rising and falling copies by the parity of both
       its ends (read_gate's ``interval``).
     - Logic bench at 3a127d6 and f7d3715, 39 cases, 0 failures; a copy with the single-copy select failed
       12 of 12 gates in two gate cases.
   * - RP2
     - A bound on the gate ports fixes nothing while the lane opens and closes the gate at ideal times.
     - a late gate unseen
     - As RS7. A noiseless transient can't show a late close as extra edges, because the receiver holds its
       state when both DQS legs settle to the termination (design note on a late gate close).
     - Rows read_gate_open_margin and read_gate_close_margin (clean-clone run of a466666).
   * - RP3
     - Neither the lane nor the checkers compared the burst's last word, and a FIFO row over the writes that
       happen can't see a missing one.
     - the lost word passes
     - The lane requires exactly eleven words after the skipped write, not the ten of the plan: with the
       toggles ahead of bit 0 the 80 data bits need an eleventh word, and the flush gives six pulses so that
       it is written (design note on the eleventh word).
     - Lane rows read_fifo_words (11 at ss, tt and ff, f7d3715); a logic-bench copy with a three-pulse flush
       wrote ten words.
   * - RP4
     - A gate of 55 minutes for this work could not be met.
     - gates that can't be met as written
     - The whole run alone on 8 cores, against 65 minutes.
     - Clean-clone run of a466666 alone: 72 min 1 s, SIGNOFF OPEN. Over the gate, listed as ci_run_time.
