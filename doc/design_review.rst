Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan.
Each fault below was shown with a failing case, and the plan was changed as the table says. No
requirement was eased. The last column names the test or run that covers the fault. A run marked
*to come* does not exist yet, and its item stands in ``signoff/pending``. Later reviews follow in their
own sections, and every item keeps its name.

Plan faults
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With ring stages 0.67 times typical at ss and 1.33 times at ff, a 3.1 to 8.1 GHz typical
       span tops out near 5.4 GHz at ss and bottoms near 4.1 GHz at ff.
     - high
     - Band range set from the corner spread measured on the ring itself (0.58 to 0.68 times
       typical at ss and 1.43 to 1.66 times at ff), so the typical span is 2.26 to 10.19 GHz (``dco``
       bench in the clean-clone CI run on beda599, schematic).
     - ``dco`` bench at tt, ss and ff (``dco.f_low_ghz``, ``dco.f_high_ghz``), met at every corner in
       the clean-clone CI run on beda599. The *Crossings report* runs the same DCO netlist on 1c8b596
       outside CI, where the slow-cold top is 7.83 GHz and the fast-hot bottom 2.58 GHz.
   * - R2
     - At ff near 4 GHz a band step is 2%, so a fine bank of 1.75 band steps clips on wake with
       half a band of search error, 1% drift and the 0.5% spread.
     - high
     - Fine bank of 256 units spanning about four band steps. With the varactor units that halve
       the fine step (L5) it spans 1.4 (ss) to 2.6 (ff) band steps at the worst band, and the -20 C
       wake at tt, 16.00, clips the fine code at 0.
     - ``dco`` bench prints the least band overlap. The logic bench's wakes at tt 24.00 and
       ff 16.00 check that the fine code stays inside 0 to 256, and the model bench prints the fine
       code's range after each wake. The cases with spread at its bottom and a target half a band
       off centre are still to come.
   * - R3
     - One 0.78% count at 4 GHz against 2% bands lets the binary search keep a band whose fine
       range stops short of the target.
     - high
     - Nearest-band decision between the last two bands on 128-cycle counts.
     - Logic bench, 16 words across one band step near 16.00 at ff. 14 of 16 lock within 5 us,
       and the misses stand in ``signoff/pending``.
   * - R4
     - At ss every band counted at mid fine reads below a 6 GHz target that fine code 55 of the
       top band reaches, so cal_err is set for a reachable target.
     - high
     - The end band is counted once more at its far fine code before cal_err is set.
     - Logic bench at ss: cal_err stays low at 24.00, and a word of 29.00 ends in cal_err with
       the loop open and the band held. The fitted ss ring reaches 6.91 GHz, so 25.00 is
       reachable there.
   * - R5
     - The four-cycle wake slope is fitted to clipped codes at ff 4 GHz, so relock takes about
       400 ns.
     - high
     - Divider and ring restarted aligned to ref for each measured cycle at an integer modulus.
       The divider's first division after a release is 9 edges whatever its modulus, so the logic
       adds two fixed divisions and takes the drift from the difference of two codes of one
       restart.
     - Model ``relock_ns`` at tt, ss and ff at +20 and -20 C, and the logic bench's wakes. Relock
       misses 200 ns (``signoff/pending``).
   * - R6
     - Below modulus 16 fb lasts about 0.67 ns, and at ss the falling STOP reaches Y tap 1 before
       the conversion ends.
     - high
     - The TDC's Y input stage is a pulse stretcher set by fb and cleared by the falling ref.
     - ``tdc_stop`` bench conversions with a 0.67 ns stop pulse at every corner
       (``tdc_stop.short_stop_errors``; part of the ``tdc`` bench until the two were split so that the
       fault aimed at this row runs the shorter bench), ``divider`` bench fb widths at moduli 8, 15, 16
       and 25.
   * - R7
     - With gains divided by G alone the loop gain still scales with K, so the bandwidth runs
       from about 4 to 15 MHz.
     - high
     - The PI filter takes e/K and gains divided by G, set on the sampled model with the latency.
     - Model ``bandwidth_mhz`` and ``peaking_db`` at tt, ss and ff at 16.00 and 24.00, with the K
       and G that the RTL learnt. The settling runs use the same gains.
   * - R8
     - At integer words the residue barely moves, so an LMS estimate of K learns nothing.
     - high
     - K learnt at cold start with the word offset (1/8, not the planned 1/32, because a 1/32
       sweep lies inside the loop bandwidth and slows the learning; see the design failures).
     - Model cold starts at 16.00 and 24.00 at every corner print K's error, and the logic bench
       fails a cold start whose K is more than 5% off.
   * - R9
     - At ff 4 GHz a 128-cycle count of fb at modulus 8 makes G 13 to 26% wrong.
     - medium
     - Coarse G from counts across a wide fine range, refined in closed loop.
     - ``make count-sweep``: 16 model cold starts at ff, 16.00 (the RTL in cocotb around the fitted
       ff plant) with the ring's edges moved by half a DCO period each over one fb period. Every
       start locks, the G error is at most 2.5% and the bandwidth 7.7 to 8.2 MHz. The first
       sweep found 3 starts that never locked (see the design failures, dead-lock at the step
       back).
   * - R10
     - Fine-code quantization jitter was 2.0 ps, not 1.0 ps, with 0.104% steps.
     - medium
     - 256 units, 0.07% at 6 GHz, about 1.4 ps. The units are now varactors with 0.054% (tt) to
       0.062% (ss) at 6 GHz, because the lock window needed a finer step (L5).
     - ``dco`` bench prints the fine step. The ``jitter`` bench prints the fine-code term by source,
       0.50 ps of the 1.64 ps total at tt near 6 GHz in the clean-clone CI run on beda599 (estimate).
   * - R11
     - A 64-cycle transistor loop overruns 30 minutes a corner.
     - medium
     - Split into the settling run (behavioural ring, divider and retime fitted at the corner)
       and ten transistor cycles.
     - ``loop`` and ``cycles`` benches print their time points and CPU seconds.
   * - R12
     - Matched buffers with 7:6 loads put 0.53 LSB of DNL at every row wrap, and eleven stage
       delays add up at each wrap.
     - medium
     - Load capacitors in the ratio (7D - t0):(6D - t0), chain devices sized for 1% delay sigma.
     - ``tdc`` bench prints the four wrap steps and DNL at every corner. ``tdc_mismatch``
       gives DNL and INL over 20 seeds.
   * - R13
     - A loss-of-lock threshold of 8 LSB can never fire where K exceeds 16.
     - medium
     - Threshold (32 - K)/4 LSB for 16 cycles, besides four saturated codes.
     - Logic bench: a 1% step in lock at ff 16.00 raises lol within 13 cycles.

Second review
-------------

A second reading of the plan gave six more cases. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 45 20 30

   * - Item
     - Failing case
     - Status
     - Test or run
   * - S1
     - Wake measures at an integer modulus with r held at 0. At a word of 20.5 the code reads
       7 LSB low with no drift at all, so the logic slows a correct ring by 2.4% and the loop
       closes slipping 98 ps a cycle. Restarting only the divider also leaves later codes
       showing accumulated drift.
     - Built: the wake sequence restarts the divider aligned to ref for each measurement and takes
       the drift from the difference of two codes of one restart, which the word's fraction does
       not bias.
     - RTL testbench wakes at 24.0, 16.0, 20.7 and 16.3. The wake at 16.3 does not relock and is a
       listed miss.
   * - S2
     - At 4 GHz with spread on the modulus alternates between 15 and 16. During a 15 the bypassed
       fourth cell is clocked once and left half way, so the next 16 can end after 8 periods.
     - Fixed in the divider: while bypassed, the fourth cell's clock is gated off and the cell is
       parked at the end of its count, so its modulus output stands in for it. Parking it at the
       start of its count would end the next division after 8 periods, the reported fault. p and
       ext are captured one DCO period before fb rises, so a change takes effect at a division
       boundary.
     - ``divider`` bench counts every division of the sequence 16, 15, 16, 15, 15, 16
       (``divider.count_errors``).
   * - S3
     - Warming from -20 to 105 C at 4 GHz moves the ring about 6%, more than the fine bank holds
       after search error and spread, and no band change happens after cold start.
     - Not built yet. A slow trim bank stepped in lock is needed.
     - To come: model run ramping temperature from end to end.
   * - S4
     - Refining G over about two fine codes leaves it up to 50% wrong, and a bandwidth analysed
       with ideal normalization hides it.
     - Built: G is refined from the change of the fine code averaged over 64 cycles across the
       known word step, and the bandwidth is computed with the K and G that the RTL learnt.
     - Model ``bandwidth_mhz`` at every corner.
   * - S5
     - In standby the ring and ckr stop, so ``locked`` freezes high, and a failed ring never
       sets ``lol``.
     - Built: ``locked`` is gated in the ref domain by the sequencer, and a ring that gives no
       ckr within 64 reference cycles ends in CAL_ERR with the time-out flag.
     - RTL testbench case with a ring that never starts; the logic bench's wakes pass through
       standby.
   * - S6
     - A 200 ppm step moves fb by 0.8 ps a cycle at 6 GHz, below one TDC step and one fine step,
       so the model comparison would compare quantization.
     - Built: the step run's step is sized on the model at each corner (1076 to 2476 ppm) and the
       comparison fails a model whose gain is 30% wrong (``tests/test_loop.py``).
     - ``loop.freq_step_pct`` at tt, ss and ff.

Review of the first transistor loop
-----------------------------------

The first loop, with every analog block as first-cut transistors, did not lock. Its netlists, benches
and runs were read again, the settling run's failure was reproduced on the TDC alone, and the revised
parts of the plan were reviewed once more. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The settling run dies at a 5 ps maximum step: when a tap crosses mid-rail all comparators on
       it switch in one step, the matrix turns singular and every node goes to NaN. At 2 ps it runs
       but costs about an hour.
     - high
     - The comparators' inverter outputs carried only their wire load. With junction geometry on
       every device (L2) the settling run runs at 5 ps.
     - ``loop`` bench prints its maximum step, time points and CPU seconds.
   * - L2
     - No junction geometry: the kit's cards and cell netlists give none, so a drain has only its
       overlap capacitance and small dynamic nodes and the ring are simulated fast.
     - high
     - ``asej``, ``adej``, ``psej`` and ``pdej`` on every device from one per-fin rule (stated in
       ``circuits/vinsco_analog.sp``), and the blocks re-sized where they fell short.
     - Every block bench at tt, ss and ff. How each figure moved is recorded in
       *Design failures*.
   * - L3
     - The TDC misses DNL and INL in the 20-seed run (1.45 and 1.20 LSB) from chain stage
       mismatch with 16-fin buffers.
     - high
     - Chain buffers scaled by about 12, tap loads set again for tx and ty (V1).
     - ``tdc_mismatch``: worst DNL 0.450 LSB and INL 0.393 LSB over 20 seeds, each chain's stage
       delay sigma printed.
   * - L4
     - The capture word crosses from done to ckr by timing alone.
     - medium
     - The margin is printed at each corner and stated as a timing exception.
     - ``loop`` bench prints ``capture_margin_ns`` at each corner (3.01, 2.57 and 3.19 ns at tt, ss
       and ff in the clean-clone CI run on beda599), and the datasheet states the exception. The
       flow's SDC times the path between the ``done`` and ``ckr`` clocks, and the ``flow`` bench runs it
       in CI. Its lag bounds are corrected under Y7.
   * - L5
     - A 16-cycle lock window is 64 ns, so 100 ppm is 6.4 ps, under half a TDC step, and a fine
       code toggling between two 0.07% codes can limit-cycle near the lock limit.
     - high
     - First-order sigma-delta dither of the fine code's fraction at the ckr rate, with the spread
       predicted by the fitted model. With 0.126% switched units the sigma-delta alone put about
       34 ppm rms on the window at ss, so the units are now varactors with half that step.
     - Model bench ``lock_spread_ppm`` and ``coldlock_us`` at each corner, and the ``loop``
       bench's lock rows.
   * - V1
     - Scaling the tap loads with the chain buffers breaks tx:ty, because the comparator inputs on
       each tap do not scale.
     - high
     - Load fins set again on the arrival bench, wraps checked at every corner before the seeds.
     - ``tdc`` bench wrap steps at tt, ss and ff, checked before the seeds.
   * - V2
     - Junction capacitance pulls the ss top band below 6.10 GHz, and the divider has little
       margin at ss.
     - high
     - The added capacitance is taken out of the ring's fixed load, and the divider re-sized.
     - ``dco`` bench ``f_high_ghz`` at ss; ``divider`` bench top frequency at ss.
   * - V3
     - A 56-cycle run cannot hold a settled frequency step, and an 8 LSB start leaves 86 ppm at ss
       after 40 cycles.
     - high
     - A 72-cycle lock run beside a separate step run for the model comparison.
     - ``loop`` bench: a 74-cycle lock run and a 32-cycle step run side by side at each corner.
   * - V4
     - A fixed 4000 ppm step saturates the code at ff near 4 GHz and the held integrator never
       recovers.
     - high
     - The step is sized at each corner from (32 - K)/4 LSB. Code 31 is now taken as the largest
       late error instead of a hold, so a late saturation pulls the ring back (design failures,
       dead-lock at the step back). Code 0, which fb too early and fb very late both give, still
       holds.
     - ``loop`` bench prints the step, the run's peak error and (32 - K)/4 at each corner.
   * - V5
     - A fiftieth of a DCO period is 3.3 ps at 6 GHz, and the CI time was understated.
     - medium
     - The cycles run steps at 3 ps at most, and the measured CI time is recorded.
     - ``cycles`` bench prints its maximum step; the README records the CI time.

Review of the calibrated loop at three corners
----------------------------------------------

The loop with its full logic, fitted model and three corners met 23 of its 30 binding rows. Its
netlists, benches, logic and documents were read again, and the ring's drift, the ten-cycle run's
start and the model's wake were measured on copies. A further reading of the revised wake gave X1 to
X5. No requirement was eased. The wake, the in-lock band steps and the lock detector (W1, W8, X1 to
X4, and the wake parts of W2 and W7) are built after the flow, power and jitter benches, and are
marked *later* below. Items not met stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 30

   * - Item
     - Failing case
     - Severity
     - Fix and status
     - Test or run
   * - W1
     - The ring drifts 2.4 to 3.5% of period for 20 C at tt, 1.1 to 2.3% at ss and 3.4 to 4.2% at
       ff, not the planned 1%, so the wake's restart pairs saturate and one drift direction never
       relocks.
     - high
     - Built as revised by U1 to U4: the wake reads its landing on the running ring, searches in
       whole periods, corrects through G and measures the remainder before the loop closes. Relock is
       still missed (U1).
     - ``dco`` bench prints the drift at bands 0, 16 and 31 (3.36, 2.48 and 4.02% worst at tt, ss
       and ff). ``model`` bench relock at every corner, both drift signs and four start phases
       (e4b6863, see U1).
   * - W2
     - The fine bank spans 5.2% either side of mid code at ff, short of 4.2% of drift, half a band
       step and the 0.5% spread.
     - high
     - Not built. The ``dco`` bench prints the span against the need: 4.29, 5.92 and 3.48% against
       6.82, 6.35 and 6.45% at tt, ss and ff (the worse side, worse of 6 and 4 GHz). A tracking bank
       of pmos varactors held at mid code cost about 10% of the ss top band in trial netlists,
       because the top band carries the least capacitance (*Design failures*, DCO).
     - ``dco`` bench ``fine_span_pct`` and ``fine_need_pct`` at every corner
   * - W3
     - The nmos-only band switches add drift in the upper bands, pass only the low part of the
       swing and leave their capacitor floating when off.
     - medium
     - Not built. Transmission gates break the corner tracking between the metal band capacitors
       and the varactor fine bank (ss overlap 21.5%, ff bottom 3.952 GHz in trial netlists), and a
       hold device alone moved the ss cold lock past 5 us (*Design failures*, DCO).
     - ``dco`` bench ``drift_pct_band0``, ``drift_pct_band16``, ``drift_pct_band31``
   * - W4
     - The divider's dynamic modulus capture floats while the divider is held.
     - high
     - The capture is a static master-slave flop. On the former dynamic capture the same run read
       no miscount either, although the held bits leaked to 0.64 V at ss, because the first
       capture after release comes before any cell reads its bit.
     - ``divider`` bench: two 10 us holds, then the restart and the first three divisions counted
       (``divider.hold_errors``, 0 at tt, ss and ff)
   * - W5
     - The ten-cycle run does not start in lock (8.1 LSB late at ss), runs at 24.00 and judges
       each cycle in a way that a reversed steering sign would pass.
     - high
     - The logic takes the preset band and fine code as its reset values, the ring is enabled at
       1.5 ns once its held nodes have settled, the preset is moved by the period a phase run
       measures, and the divider is released in the middle of a measured high phase. The run is at
       23.25 (moduli 23, 23, 23, 24), and each modulus is paired with the next division, as the
       waveforms show for all ten divisions. The first error is 3.06, 3.02 and 3.06 LSB at tt, ss
       and ff against the planned 3 LSB.
     - ``cycles`` bench at every corner (``cycles.first_error_lsb``); ``tests/test_cycles.py``
       with a reversed fine port, a modulus one division late and a start one period late
   * - W6
     - The settling run's stop comes from a bench inverter, its plant starts from the centre fine
       code, and its phase error is never checked against the analog waveforms.
     - medium
     - The divider's own fb output stage (its subcircuit ``dv_fbout``) drives the TDC's stop, the
       plant runs at the band and fine code the logic sends from reset, and every conversion's
       code, rebuilt from the logic's e and residue, must lie within 1.5 LSB of the phase read from
       the analog ref and stop edges. The check found the 3-fin output stage too weak for the stop
       line: at ss a comparator near its threshold settled 2.9 ps after done, and the lock window
       read 122 ppm. The stage is now 8 fins, the driver the TDC's thresholds are measured with.
       The check holds within 0.55 LSB at every corner, but the lock row at ss, met at 82.4 ppm with
       the bench inverter, now misses at 121.0 ppm (83.7 and 50.0 ppm at tt and ff): the last
       window's figure moves with the start's timing, and it stands in the pending list.
       The loop tests simulate a loop whose integrator is one cycle late (24.6% against the 20%
       bar on the tt plant).
     - ``loop`` bench at every corner (``loop.phase_check_lsb``); ``tests/test_loop.py``
   * - W7
     - The 16-cycle window carries 28, 39 and 20 ppm rms of quantization, so some windows at ss
       exceed 100 ppm in steady lock.
     - high
     - The model bench prints the window's rms and worst over 4096 cycles of steady lock at 16.00
       and 24.00. The quantization's share is cut by the 64-step plane (Y3).
     - ``model`` bench ``window_rms_ppm`` and ``window_worst_ppm``, the worse of 16.00 and 24.00:
       25.2 / 76.4, 35.1 / 101.4 and 23.1 / 63.4 ppm at tt, ss and ff in the clean-clone CI run on
       beda599
   * - W8
     - The lock detector allows about 900 ppm, and the time-outs leave the loop in RUN.
     - medium
     - The detector is built on the rows' window (U7). The time-outs' states are not built yet.
     - ``model`` bench false and missed locks; cocotb cases of the wake that cannot lock are not
       built yet
   * - W9
     - The band-capacitor fault crashed the model bench at tt, and the patches' comments claimed
       catches.
     - medium
     - A start-up fitted below zero is kept as measured and the ring starts at once, and a bench
       that cannot fit a block prints what it measured and fails. The patches say only what they
       do. A second circuit fault puts the code 17 comparator on the wrong y tap.
     - Sign-off faults check, in which the clean-clone CI run on beda599 caught both circuit faults.
       Rerun at the review after flow, power and jitter, the band-capacitor fault runs the model bench
       at every corner and misses bandwidth at ff alone (2.94 MHz), and the TDC fault fails its row.
   * - W10
     - Tests of the cycles judge were missing, pickers were tested in one order, a test skipped
       without Icarus, and constants were compared with constants.
     - medium
     - Known-answer tests with unequal values in both orders for every worst-case picker, unused
       measurement code removed, a missing tool fails, tests read the fitted plant tables, and the
       closed-loop testbench bounds its frequency error at 100 ppm.
     - pytest
   * - W11
     - Documents disagreed with each other and with the pending list, and cited files by name.
     - low
     - The loop logic manual's tables are regenerated from named runs, the plant tables are
       written by ``make plant-tables``, and documents are cited by title.
     - reading at each review
   * - W12
     - CI grew from 2718 to 5082 s over three landings.
     - medium
     - Faults are aimed at the shortest bench that shows them, and the README lists each bench's
       CPU minutes a corner.
     - ``.ci/run`` wall time in the README
   * - W13
     - The retime flop and the output buffer had no sign-off bench.
     - medium
     - The ``blocks`` bench is in the sign-off run with rows of the project's own.
     - ``blocks`` bench at every corner: clock to q, settling at 144.8 ps, output swing and edges
       at 6.1 GHz into 100 fF
   * - X1
     - The revised wake's first conversions leave the window before a modulus move can act.
     - high
     - Built as revised by U3: the landing is read two reference edges after the enable, and a
       saturated landing is searched in whole periods on the running ring.
     - model wakes at every corner, both drift signs, four start phases (e4b6863, see U1)
   * - X2
     - Unwrapping the wake's codes without the residue and with a stale K tilts the slope.
     - high
     - Built in part: the wake measures in an integer word and restores the word's fraction before
       its second measurement, and each move is counted in periods of the drifted ring (K + rate / N).
       At a fractional word the second measurement is still biased (U1).
     - model wake at 20.45 with spread at its bottom (e4b6863: 240 to 1200 ns)
   * - X3
     - A band step in lock known only from 128-cycle counts is a 4000 to 8000 ppm hit.
     - high
     - *Later*: in-lock band steps made as on wake, with the measured step stored.
     - model temperature ramp in lock; cocotb band-step case
   * - X4
     - The 6.5% fine span assumes the fine code near mid at standby.
     - medium
     - *Later*: re-centring at standby entry. The span itself is open (W2).
     - ``dco`` bench fine span; model wakes after a ramp
   * - X5
     - A rule on the sign of every fine-code change fails a correct loop and passes a fine port of
       inverted polarity.
     - high
     - The phase error is read from the fb and ref edges and must follow the model's prediction of
       the same start within 1 LSB a cycle, fall in every cycle from the third (the first
       correction reaches the ring just before the second fb), and end under 1.5 LSB; the
       integrator's increment must have the error's sign wherever the error is 1 LSB or more, since
       below that the TDC's rounding sets the sign of e. A copy with the steering reversed in the
       logic scored 2 of 10 (the old judge gave it 6).
     - ``cycles`` bench, ``cycles.model_diff_lsb`` (row ``cycles_model``, 0.03, 0.06 and 0.07 LSB
       at tt, ss and ff); pytest cases with a reversed fine polarity and a late modulus

Wire loads and crossings
------------------------

With no layout, every block bench and the model were run with cwire doubled, and the block benches
at slow-cold, fast-hot and both passive crossings (the wire-load report and the crossings report).
These runs found the following. Their items were first named L1 to L4, which the review of the
first transistor loop already uses, and are now C1 to C4.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 30

   * - Item
     - Failing case
     - Severity
     - Fix and status
     - Test or run
   * - C1
     - With doubled wire loads the divider gave no fb at 1.15 times the ring's top, and at ss its
       first clock after release was a runt, so the restart after the 10 us holds counted one edge
       more.
     - high
     - Cell 2's m path is sized up, and the release flop drives the clock gate directly. The
       divider counts right to 1.21 times the ring's top at every corner with doubled loads.
     - ``divider`` bench at both loads (wire-load report)
   * - C2
     - The divider's frequency list was set per corner, so it missed at fast-hot.
     - medium
     - The bench measures the ring's top at its own condition and starts at 1.15 times it.
     - ``divider`` bench at every crossing (crossings report)
   * - C3
     - The TDC bench lost its operating point at slow-cold.
     - medium
     - The Sparse solver failed on the whole TDC, not a floating node; the deck uses KLU, and every
       TDC figure at tt, ss and ff moved by 0.013% at most.
     - ``tdc`` bench at slow-cold (crossings report)
   * - C4
     - The divider's output-stage flops dip for up to 40 ps after each ck1 edge at ss with doubled
       loads, and stronger clock gates gave extra fb pulses at single frequencies.
     - medium
     - Open. The committed divider counts right at every frequency run.
     - ``divider`` bench at both loads; listed in ``signoff/pending``

Flow, power and jitter
----------------------

The flow, power and jitter benches found the following.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 30

   * - Item
     - Failing case
     - Severity
     - Fix and status
     - Test or run
   * - F1
     - The fine register is loaded at every ``ckr`` edge from the capture word through the encoder,
       the phase error, the PI filter, the 1/G scaling and the sigma-delta, about 8.7 ns at the slow
       corner against a 4 ns cycle, and the restart modulus misses the fb fall by 1.3 ns.
     - high
     - Open, and replaced by Y1. A trial copy with a phase register after the capture word and a
       tune register ahead of the 1/G product routed at -0.46 ns (slow) and -0.003 ns (fast), but its
       two added cycles of loop delay put windows over 100 ppm at ss. Listed in ``signoff/pending``
       with its attempts.
     - ``flow`` bench (``flow.setup_slack_ns``, -6.33 ns at slow, -1.96 ns at fast)
   * - F2
     - An RTL activity file annotates only the ports of a flat netlist, which gave 89 mW for the
       logic.
     - medium
     - The power run simulates the routed netlist beside the RTL and checks that 99% of the pins take
       their activity from the VCD.
     - ``power`` bench (``power.logic_mw``); ``tests/test_flow.py``
   * - F3
     - Output noise over the output slope at a DC switching bias counted noise that no edge sees, and
       gave 3.9 ps for each TDC chain buffer.
     - medium
     - The input-referred density is weighted by the small-signal gain over the edge's gain.
     - ``jitter`` bench (``jitter.refrx_tdc_thermal_ps``); ``tests/test_jitter.py``

Review after flow, power and jitter
-----------------------------------

In the clean-clone CI run on beda599 the loop with its flow, power and jitter benches left relock, lock at
ss, the logic bench and the flow's setup slack open, and three of its four faults were catches. The logic's
critical path, the lock window and the learnt gain were then worked through on the RTL, the synthesized
netlist and the fitted plants. The ten-cycle run with a reversed fine polarity and with a reversed phase
error scored 2 and 0 of 10, and a new clone passed ``make test`` with an empty HOME. A further reading of the
revised parts gave Z1 to Z3, and the model bench's cocotb runs after the CI run on 608d3c2 gave Z4. No
requirement was eased. The failing cases' figures come from model runs on
the fitted plants, the RTL and a synthesized trial of the logic made for the review, outside CI.

The fixes are built in the registered loop core, merged at commit 74a6206, unless the status says
otherwise. Each row names the run that covers it. Runs named for the former core predate the registered
one, and a status that points to the row table takes its figures from the whole CI run that the table
names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 18 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - Y1
     - The fine register is loaded from the capture word through the encoder, e, the 1/K product, two
       PI products, the 1/G product, the sigma-delta, the clamp and the thermometer in one path of
       about 8.7 ns at the slow corner, against about 2.3 ns from the capture register to the next
       ``ckr`` edge (setup -6.33 ns slow and -1.96 ns fast in the clean-clone CI run on beda599). Two
       registers close it within 0.5 ns but
       add two cycles of loop delay, which put 0.3% of the 16-cycle windows at ss over 100 ppm and
       limit-cycle at integer words (9.2% of windows at 16.00).
     - high
     - One product a cycle. e, the hold and the restart alignment are registered at the first ``ckr``
       edge after ``done``, and the filter and the fine code act one edge later, two reference cycles of
       loop delay in all. The filter works in fine codes (integ += ci e, steer = integ + cs e), with
       ci = KI/(K G) and cs = (KP + KI)/(K G) held in a two-stage coefficient pipeline. The word ahead
       of the accumulator, the restart moduli, the spread's word and step, the accumulator's dither
       enable, the wake mode, the sequencer's gain divider operands and the fine distance are
       registered. KP 7563 and KI 152 (Q0.16) give 8.0 MHz and 1.15 dB on the sampled loop
       L(z) = (kp + ki z/(z - 1)) z^-2/(z - 1).
     - Synthesized estimate at the slow corner with the flow's SDC and 5% derate (synth step and
       OpenSTA, ideal clocks, no wires, on the loop core's branch): done to ckr +857 ps, ckr to ckr
       +690 ps, ref to ckr +310 ps, ckr to fb +46 ps, ref to ref +880 ps, and q at done -35 ps under its
       unchanged constraint. The RTL against the bit-exact model on the loop vectors. Model bandwidth
       7.82 to 8.14, 8.17 to 8.47 and 7.94 to 8.11 MHz and peaking at most 1.16, 1.14 and 1.16 dB at tt,
       ss and ff (model bench on 74a6206). ``flow`` bench slack at slow and fast.
     - Built. Met: setup +0.0066 ns slow and +0.0179 ns fast, hold +0.050 and +0.020 ns, no
       violation (flow bench, clean-clone CI run on ec3d117). The slow corner's margin is on the divider
       codes after the falling fb, whose select now takes a pair of flops for each output bit (+0.9 ps
       on 608d3c2 with one shared pair, -3.1 ps on 74e93ad).
   * - Y2
     - The lock run at ss ends before its start has settled. The loop's slow pole (0.972 a cycle at
       ss) leaves 44 to 78 ppm of the 8 LSB start in the window that ends at cycle 72, even with ideal
       quantizers. The row's figure moved from 82.4 ppm with the former stop driver to 121.0 ppm in
       the clean-clone CI run on beda599, and 11% of model starts exceed 100 ppm.
     - high
     - The integrator is preset (``vinsco_loop`` parameter ``INTEG_RESET``, held while the loop is open)
       to its settled value on the bit-exact model, moved by the offset that leaves the 8 LSB start
       nothing in the slow closed-loop pole. The lock run is the shortest, from 40 to 160 cycles, after
       which every later window holds under 10 ppm of the start on the sampled loop with perfect
       quantizers. The bench prints ``loop.lock_cycles``, ``loop.start_share_ppm`` and
       ``loop.start_share_free_ppm`` (the share without the preset).
     - ``loop`` bench at tt and ss on the former core (lock row's record of attempts, attempt 6):
       54 cycles and 50.2 ppm at tt (share 9.9 ppm, 71.7 without the preset), 57 cycles and 67.4 ppm at
       ss (share 9.1 ppm, 107.7 without), about 15 s of CPU a cycle. The registered core's runs are in
       the row table.
     - Built. Met at every corner: 15.0, 7.2 and 31.3 ppm over 55, 57 and 53 cycles at tt, ss and ff
       (loop bench, clean-clone CI runs on 608d3c2 and ec3d117).
   * - Y3
     - With one added cycle of delay the 32-step plane leaves 2.4% of windows over 100 ppm at ss 16.00
       (worst 132 ppm). A faster fine-code dither alone leaves 0.055%, and a second-order dither at
       the ``ckr`` rate is worse at every corner. Found on the registered core: in a cocotb cold start
       at ss 24.00, 47 of 2296 windows exceed 100 ppm (none with the former core), so no point of the
       model's 14.43 us cold-start run at ss is followed only by windows under 100 ppm and ``cold_lock``
       is missed at ss (model bench on 74a6206, steady windows up to 140.8 ppm).
     - high
     - The 64-step plane, with half the step over the same range. On the fitted plants no window
       exceeds 100 ppm at 16.00, 16.30, 20.45, 23.70 or 24.00 at any corner (worst 98 ppm at ss). A
       bandwidth of 6.5 MHz (KP 6568, KI 114) left 1 of the 2296 windows over (101 ppm) but is not
       taken, because it leaves the loop 0.9 MHz from the 5.6 MHz lower limit and departs from the
       specification's 8 MHz.
     - ``model`` bench window distribution at those words and every corner, and cold lock at ss
     - Built. The 64-step plane is the product's TDC (tdc bench on 44f9943: 7.24, 9.97 and 5.27 ps
       steps over 463, 638 and 337 ps at tt, ss and ff). The model bench prints the rms, the worst and
       the share over 100 ppm of the 4096-cycle steady windows at every corner at the five words and at
       the two words of Y5. No window exceeds 100 ppm at 16.00, 16.30, 20.45, 23.70 or 24.00 at any
       corner, the worst being 60.2, 76.7 and 39.4 ppm at tt, ss and ff (model bench on 2c81e67, where
       the 32-step plane gave 78.4, 110.7 and 69.8 ppm with 0.074% of the ss windows at 23.70 over).
   * - Y4
     - K is learnt at the word plus 1/8, so r takes eight values. At ss K/8 is 1.03, every sample
       lands at nearly the same quantization phase, and the learnt K is off by -2.9 to +15.5% with
       the fb phase. The logic bench's cold start at ss 24.00 fails at 6.4% against 5%. The TDC's
       uneven wraps, which the record of attempts blamed, add only 0.4%.
     - medium
     - The learning offset is 33/256 (1/8 + 1/256), added when the word's fraction is under 1/2 and
       subtracted otherwise and at 30 and above, so r does not repeat within the 128 learning cycles
       and the samples cover every quantization phase of the TDC. The LMS step is 1/2 for the first
       64 learning cycles and 1/8 for the rest, and G is refined as 512/33 times the change of the two
       64-cycle fine-code sums. A dither of the reference phase through the accumulator was built and
       rejected: the divider moves fb only in whole DCO periods, so e carries K times the offset, and
       cocotb cold starts around the ss plant learnt K -42 to +4% off.
     - Learnt K within 1.98, 3.61 and 1.83% of Tdco/D over four fb phases and both words at tt, ss
       and ff (``k_error_pct_max``, model bench on 74a6206). ``logic`` bench cold start at ss 24.00:
       K 8.0977 against 8.243 (-1.76%), its K check met (74a6206).
     - Closed
   * - Y5
     - Within about 0.05 of an integer word the fb phase moves nearly one TDC step a cycle, so the
       quantization error becomes a 5 to 6 MHz sawtooth inside the loop. At ff 15.9587 and 16.0413
       the windows reach 110 to 134 ppm, and no bandwidth inside the specification moves the beat
       out.
     - high
     - The 64-step plane halves the sawtooth.
     - ``logic`` bench sweep words at ff (one word near 16.00 never locks on 74a6206); model windows at
       both words
     - Built with the 64-step plane. At ff the windows at 15.9587 and 16.0413 fall to 59.9 and 46.7 ppm
       worst (100.9 ppm and 0.025% over on the 32-step plane). At ss the finer plane's own beat lands on
       the same two words (K about 24.5), with 114.8 and 111.6 ppm worst and 0.049% of windows over
       (118.5 and 118.6 ppm, 0.69 and 0.22% on the 32-step plane). Model bench on 2c81e67 and ef484c4.
       The ss beat is open on the pending list (beat-words).
   * - Y6
     - The power bench routes the logic again for its share (53.6 minutes) beside the flow bench
       (48.6 minutes) in the clean-clone CI run on beda599, while the power row names the
       synthesized logic.
     - medium
     - The logic's power comes from the synthesized netlist of the flow's synth step, with the
       switching activity of a locked run simulated at zero delay beside the RTL. It leaves out the
       clock tree and any wire parasitics beyond the synthesis netlist's. The flow runs once in CI.
     - ``power`` bench on 27338c2 (former core): 6.26 mW in all at tt, logic 0.744 mW against 1.22 mW
       from the routed netlist on beda599, 9.9 minutes against 53.6
     - Closed
   * - Y7
     - Documents ran ahead of the runs. The pending lock row quoted 79 ppm a fine code where the
       varactor bank gives about 38, and the relock row's figures predated the last CI run. The
       datasheet said that the logic relocks by itself and that the bandwidth is 8 MHz in every band,
       from two words. The SDC takes a ``ckr`` lag of 40 ps and ``done`` at 1.0 ns where the benches
       give 27 ps and 0.83 ns at ff. The README's results were a paragraph without a table, R1, R10
       and L4 still said their parts were to come, and L1 to L4 were used twice.
     - low
     - The pending rows are corrected from the beda599 run, the README opens with a results table that
       the datasheet's generator writes, stale items are closed, and the second L1 to L4 are now C1 to
       C4. The SDC takes ``ckr`` from 27 ps (clock to q at ff, 27.35 ps) to 309 ps (one 4 GHz period
       plus the clock to q at ss, 58.11 ps), ``done`` from 490 ps (code 0 at ff, 0.497 ns) to 1600 ps
       (top code at ss, 1.589 ns), and ``fb`` late at 650 ps (top threshold 648.6 ps at ss).
     - ``blocks`` bench at ff and ss and ``tdc`` bench at ff and ss on 1d2d49b, whose circuits are
       those of beda599; reading at each review; ``tests/test_datasheet.py`` holds the README's table
       to the datasheet's row table
     - Built, except the figures that follow the next whole CI run
   * - Z1
     - The learning offset is a word step of 0.13 DCO period a cycle, 8060 ppm at 16.00 and 5370 ppm
       at 24.00. Without a fed-forward fine code its peak phase error is about 0.96 of a DCO period,
       23 to 26 LSB at ff near 4 GHz against a window of 2.5 to 4.1 LSB either side, so the code
       saturates, the integrator is held and cold lock fails. The step is the same at 1/8 + 1/256, and
       the added cycle moves the cycle at which a feed-forward must act.
     - high
     - The step back is fed forward: the fine centre moves by the coarse 33/(256 G) codes two cycles
       after the word (localparam ``FORWARD_STEP``), because the core registers the word ahead of its
       accumulator and the divider takes a new modulus one division after the accumulator. The dither
       of r is rejected (Y4).
     - Cocotb cold starts at 16.0 and 24.0 around the fitted plants on the registered core with the
       1/8 offset: peak ``|e|`` 0.79 to 1.38 LSB over the 24 cycles after the step back, against 1.79
       to 3.05 LSB one cycle after the word and 1.00 to 3.95 LSB three cycles after it. ``logic``
       bench cold starts at tt 24.00 and ff 16.00 met on 74a6206.
     - Closed
   * - Z2
     - With two cycles of loop delay the wake's 4x proportional gear leaves about 20 degrees of phase
       margin (15 with the logic's nanosecond) and 12.5 to 15 dB of peaking, and the loop is unstable
       from 4.9 to 5.2x, so a gain 22% high at 4x oscillates. From a landing residual of 0.5 LSB a
       cycle and 0.5 LSB at ss, 92 of 220 starts fail the relock read at cycle 50 (worst 232 ppm).
     - high
     - The learning gear is KP x1.5 and KI x2 (15.3 MHz, 1.21 dB) and the wake's pull-in KP x1.5
       without KI (14.1 MHz, 0 dB). With the loop gain 30% off the gear peaks by at most 1.45 dB and
       the pull-in by 0.31 dB (sampled model).
     - Loop tests of every raised-gain mode's peaking over a 30% gain error; model wakes at every
       corner
     - Built, and replaced by the wake's gears of U2.
   * - Z3
     - The settled lock run needs about 149 cycles at ss with the new loop (155 at -10% gain), 65
       minutes at 26 s a cycle. The 64-step plane adds about 500 devices (about 1.4 times the cost of
       a cycle), and at a 5 ps step ``done`` moves 1.7 ps, a quarter of the finer step against the
       plan's eighth. At 2 ps the run would take 3 hours a corner, over CI's limit.
     - medium
     - The integrator preset of Y2, so that only the fast modes remain. The settled value alone did
       not help (124, 136 and 113 cycles at tt, ss and ff against 124, 129 and 123 with no preset,
       linear model on the plant tables), because the phase start itself excites the slow pole. The
       time step and cost are measured on the new plane before CI is planned.
     - ``loop`` bench at tt and ss on the former core (attempt 6): 54 and 57 cycles, about 15 s of CPU
       a cycle; ``.ci/run`` wall time
     - Built. On the 64-step plane (reproducer of the settling run's receiver, TDC and fb stage, eight
       conversions against a 1 ps run) done moves 1.00 ps at tt and 0.79 ps at ff at 5 ps, over the
       eighth of the finer step (0.90 and 0.66 ps), and 0.35 and 0.40 ps at 3 ps, at 24.5 and 37.7 s a
       cycle at tt. The tt loop bench run again at 3 ps gave the same code and integrator word in every
       conversion of the lock and step runs as at 5 ps (lock 14.2355 against 14.2314 ppm, phase error
       0.672 LSB in both, phase check 0.596 against 0.592 LSB) for 16% more iterations, so the
       settling run stays at 5 ps. Lock runs of 50 and 52 cycles at tt and ss (start's share 9.3 and
       9.6 ppm), 53.1 and 42.4 ngspice CPU minutes (loop bench on the 64-step plane, tree of
       cd4f9ce, and the settling step's record of attempts).
   * - Z4
     - Found after the clean-clone CI run on 608d3c2, in the cocotb runs of the model bench. At a whole
       word the accumulator stands still, so K r is a constant set by whatever residue it holds, and
       the loop rests toggling between two TDC codes at a duty set by that residue (e alternates
       +0.62 and -0.38 LSB at ss 16.00). With two edges of delay each crossing of a step's edge also
       draws three proportional kicks of (KP + KI) LSB, about 0.35 LSB, where one brings the phase
       back. The steady windows at ss reach 129.8 and 140.8 ppm at 16.00 and 24.00, and cold lock at
       ss is missed. Bandwidths of 6.5 and 5.7 MHz and damping 2.0 at 8 MHz leave the worst window at
       24.00 at 136 to 141 ppm.
     - high
     - At a whole word the phase error's offset is rounded to a whole LSB, so the loop rests in the
       middle of a step, and the accumulator's dither is off, so the residue does not walk the rounded
       offset across a step (a held half-LSB trim instead left e 0.004 to 0.016 LSB off a whole
       value and failed). A one-LSB error of the sign of a kick sent in the last two edges as the
       loop left rest keeps its integral step and loses its kick. Blanking every repeated one-LSB
       error slowed the RTL testbench's wake at 16.0 from 200 to 320 ns, so a persisting error keeps
       its gain.
     - Model bench at tt, ss and ff on 74e93ad: cold lock 4.26 to 4.46, 4.25 to 4.36 and 4.21 us;
       steady windows' worst 37.7 and 55.9, 69.2 and 94.9, 27.5 and 30.2 ppm at 16.00 and 24.00.
       ``logic`` bench on 74e93ad: the ss 24.00 cold start passes (4.478 us). RTL against the
       bit-exact model at rest (``tests/test_rtl.py``); the variants in the cold-lock row's record of
       attempts.
     - Built. cold_lock met at every corner (clean-clone CI run on ec3d117, see the row table)

Review after the loop core and the 64-step plane
------------------------------------------------

With the registered core and the 64-step plane, 38 of 40 rows were met, and relock and the logic bench's
two wakes were open. The wake was worked through on the fitted plants of the 64-step plane and against
the divider as built, and one reading of the plan broke the wake, the tracking and the lock detector
(U3 to U7). No requirement was eased. The wake, its gears and the lock detector are built at commit
e4b6863. The in-lock band steps, the time-outs and the temperature ramp (U5, U9) come next.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 18 10

   * - Item
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - U1
     - The one-conversion wake with a linear correction through G over one reference cycle misses 200 ns
       in 8 of 12 corner, word and sign cases on the fitted plants (worst 396 ns at tt 24.00 after +20 C),
       because the landing's offset builds over the start-up delay and the held periods, and the fine
       curve bends away from one G.
     - high
     - The drift is taken over the landing's age, with the moves counted in periods of the drifted ring,
       then measured again on the running ring at the word (U4).
     - ``model`` bench relock at every corner: four start phases of +-20 C and +- the largest drift at
       16.00, 24.00 and 20.45 with spread at its bottom, and a word half a band off centre
     - Open. e4b6863: tt 184 to 320, ss 168 to 304, ff 220 to 424 ns at 16.00 and 24.00; up to 1200 ns
       at 20.45 and off centre. Attempts 5 to 7 in the relock record
   * - U2
     - The gear of KP x2.5 and KI x12 for 12 cycles is too short for the remainder of the first
       correction and slows a clean start.
     - medium
     - The wake closes at KP x1.5 with KI x4 for 12 cycles, then KP x1.25 with KI x2 for 12 (16.3 MHz and
       2.39 dB, 11.7 MHz and 1.56 dB on the sampled model with two cycles of delay). Without the gears
       the worst relock at the six corner and word cases grew from 424 to 528 ns.
     - ``model`` bench ``wake_first_*`` and ``wake_second_*`` bandwidth and peaking
     - Built
   * - U3
     - Step 1 cannot land one cycle after the release: the divider ends its first division 9 edges after
       a release, so the conversion reads 0 and the wake runs into its time-out.
     - high
     - The divider's hold is let go while the ring is stopped, so the ring's first edge releases it, and
       the landing is read at the third fb, two reference edges after the enable. A saturated landing is
       searched in whole periods on the running ring, each tile of the search placed so that no drift
       slips between two tiles. The moves go through the modulus register, which takes up to seven a
       fall of fb, and the moves inside each fb edge travel with its conversion, because a move sent
       through the accumulator was taken twice when two falls came in one reference cycle.
     - ``logic`` bench wakes at ff 16.00 at both signs; RTL testbench wakes at 3.4 and 4.0%;
       ``tb_modulus`` moves
     - Built. Relock open (U1)
   * - U4
     - A band step taken during the wake is never measured, so windows stay at 689 to 2100 ppm for 70 to
       120 cycles.
     - high
     - A second measurement of at least five conversions at the word after the first correction, its
       slope by least squares, or from differences with a fresh intercept after each move; the remainder
       is loaded into the held integrator with its fraction, and the band step's measured size is stored.
     - ``logic`` bench wake that needs a band step (tt 16.00 +20 C, band 16 to 15); model wake half a
       band off centre
     - Built. The band-step wake relocks in 216 ns (e4b6863)
   * - U5
     - The in-lock band step measures over 8 cycles with the integrator held, so 17 to 49% of steps raise
       lol.
     - high
     - Drift from the first conversions after the step, loop closed at once at the gears.
     - model temperature ramp; ``logic`` bench band step in lock
     - Not built yet (signoff/pending, trim-bank)
   * - U6
     - A wake can end with the fine code near a tracking limit, and its correction's error and the spread
       start an in-lock band step before the relock read.
     - medium
     - The first correction steps the band while the fine code would leave 72 to 184, 40 codes inside
       the tracking limits.
     - ``model`` bench and ``logic`` bench print the fine code at the relock read
     - Built in part. Fine code at the relock read over the model bench's whole-word cases (e4b6863):
       89 to 185 at tt, 50 to 184 at ss, 112 to 178 at ff. At ss one band step (141 to 175 codes) is
       wider than 72 to 184, so a stepped band can leave the code outside it
   * - U7
     - The lock detector needs 64 cycles under 2 LSB, so locked rises 256 ns after the wake at the
       soonest.
     - medium
     - ``locked`` judges the rows' window: every phase error of the last 17 edges under 2 LSB, no code 0
       or 63, and the phase change over 16 cycles within 0.0016 N K LSB (100 ppm).
     - ``tb_lock_detect`` and the bit-exact model; ``model`` bench ``false_locks``, ``missed_locks`` and
       locked's time beside each relock
     - Built. False and missed locks over the model's steady runs and wakes (e4b6863): 4 and 125 at tt,
       125 and 103 at ss, 0 and 82 at ff; the window's frequency test reads e to a sixteenth of an LSB,
       against TDC steps that a 100 ppm window holds only 0.6 to 1.2 of
   * - U8
     - The model's wake held the TDC's thresholds while the ring drifted, though both chains are
       inverters.
     - medium
     - The fit takes the thresholds at the corner's temperature and +-20 C from the arrival transient,
       and the plant uses those of the present warming. K is not rescaled.
     - ``model`` bench ``tdc_step_minus20_ps`` and ``tdc_step_plus20_ps``: 7.147 / 7.310 ps at tt,
       9.975 / 9.944 ps at ss, 5.166 / 5.362 ps at ff (e4b6863)
     - Built
   * - U9
     - The planned temperature ramp of 60 C each way leaves the specification's range at ss and ff, and
       the trim-bank item asks for a run that nothing makes.
     - low
     - The ramp spans -20 to 105 C at each corner's process and supply.
     - ``model.ramp_lol``
     - Not built yet (signoff/pending, trim-bank)

