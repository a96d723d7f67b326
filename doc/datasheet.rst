VINSCO datasheet
================

VINSCO is a spread-spectrum fractional-N clock generator for the ASAP7 predictive FinFET kit at 0.7 V.
It synthesises 4.0 to 6.0 GHz from a 250 MHz reference as a divider-based all-digital PLL. A 64-step
two-dimensional Vernier TDC compares the reference with the divided clock of a three-stage ring DCO,
and synthesised logic filters the phase error, cancels the divider's known residue and steers the
ring's band and fine capacitor banks. The logic starts and calibrates the loop by itself. A wake from
standby measures the ring's drift on the running ring and relocks in 164 to 700 ns at whole words on
the model, but not yet within the specification's 200 ns in every case, and some wakes at a fractional
word or half a band off centre do not relock within the model's 1200 ns run (row ``relock``).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ``ref_in``
     - input
     - 250 MHz reference, driven through 50 ohm
   * - ``clk_out``
     - output
     - 4.0 to 6.0 GHz clock into a 100 fF spine
   * - ``rst_n``
     - input
     - asynchronous reset, active low, released in step with the reference
   * - ``standby``
     - input
     - high requests standby (ring stopped, codes held), low requests wake
   * - ``reg_sel``, ``reg_we``, ``reg_addr[3:0]``, ``reg_wdata[31:0]``, ``reg_rdata[31:0]``
     - mixed
     - register port on the reference clock
   * - ``locked``
     - output
     - over the last 16 cycles, every phase error under 2 LSB and the frequency within 100 ppm
   * - ``lol``
     - output
     - loss of lock, held until the status register is read
   * - ``cal_err``
     - output
     - no band reaches the target; the loop stays open with the band held
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V +-5%

Registers
---------

The register port runs on the reference clock. *Loop logic* (Register port) gives every field, its reset
value and its format, and the timing of an access.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Contents
   * - 0x0
     - CONTROL
     - read/write
     - enable, spread enable, dither enable
   * - 0x1
     - WORD
     - read/write
     - frequency control word, integer part (24:20) and fraction in units of 2^-20 (19:0)
   * - 0x2
     - STATUS
     - read, a read clears lol
     - sequencer state, locked, lol, cal_err, time-out
   * - 0x3
     - CODES
     - read
     - band, fine code, fine centre
   * - 0x4
     - K
     - read
     - K (the DCO period in TDC steps) and 1/K
   * - 0x5
     - G
     - read
     - 1/G (fine codes a DCO period a reference cycle)
   * - 0x6
     - INTEG
     - read
     - PI integrator
   * - 0x7
     - COUNT
     - read
     - last frequency count
   * - 0x8 to 0xF
     - none
     - read
     - 0

Modes
-----

A write of 1 to the enable bit of CONTROL starts a cold start. The loop searches the band by counting fb
at modulus 8, decides between the last two bands on 128-cycle counts and measures the fine-code gain G
from two counts. It then closes the loop with the control word offset by 33/256 (1/8 + 1/256) and learns
K by LMS over 128 cycles, with a step of 1/2 for the first 64 and 1/8 for the rest. The offset is added
when the word's fraction is under 1/2 and subtracted otherwise and at words of 30 and above, so the
residue r does not repeat within the learning cycles and its samples cover every quantization phase of
the TDC. The word then steps back, the fine centre follows two cycles later by the change that the
coarse 1/G predicts, and G is refined as 512/33 times the change of two 64-cycle sums of the fine code.

In lock the loop tracks with a PI filter that works in fine codes. The phase error e is registered at
the first ``ckr`` edge after the TDC's ``done``, and the filter and the fine code act one edge later, so
the loop has two reference cycles of delay. The filter's coefficients are KI/(K G) and (KP + KI)/(K G),
which normalize the loop gain for the ring's band and corner. KP is 7563 and KI 152 in Q0.16, set on the
sampled loop with its delay for 8.0 MHz and 1.15 dB of peaking. The first 16 cycles of learning run in
a gear of KP x1.5 and KI x2 (15.3 MHz, 1.21 dB), and a wake closes in KP x1.5 with KI x4 for 12 cycles
(16.3 MHz, 2.39 dB), then KP x1.25 with KI x2 for 12 (11.7 MHz, 1.56 dB). With the loop gain 30% off,
the learning gear peaks by at most 1.45 dB and the wake's first gear by 2.73 dB. These gain figures come from the sampled model at the design K and G. The model
bench measures the bandwidth at 16.00 and 24.00 at every corner (row ``bandwidth`` and Other figures),
and no other word or band is run. A first-order sigma-delta dithers the fine code's fraction at the
ckr rate.

With spread enabled the control word follows a triangle of 7936 reference cycles (31.50 kHz) down to
0.50% below the nominal word. In standby the ring is stopped with its band, integrator, K and 1/G held,
after its landing (the third fb after a start at the held codes) has been read four times. A wake
starts the ring at the held codes, reads the landing two reference cycles later, searches in whole DCO
periods where it saturates, corrects the fine code, and the band where needed, from the drift over the
landing's age, measures the remainder on the running ring at the word, and closes the loop at raised
gears with its phase aligned. ``clk_out`` runs from the start of the wake, at the held codes until the
first correction. *Loop logic* (Standby and wake) gives the steps and their cycles, and Other figures
the model's relock case by case.

.. list-table::
   :header-rows: 1

   * - Mode
     - Entered by
     - Sequencer states
     - Pins and STATUS bits
   * - idle
     - ``rst_n`` asserted, or 0 written to the enable bit
     - IDLE (0)
     - ``locked`` low, ring stopped
   * - cold start
     - 1 written to the enable bit
     - START, SEARCH, NEAREST, END_BAND, GAIN, LEARN, REFINE (1 to 7)
     - ``locked`` rises at the end of the first 16-cycle window with every ``|e|`` under 2 LSB and the
       frequency within 100 ppm. Without lock 2048 cycles after the enable write, the timeout bit is
       set and the loop is left running.
   * - calibration error
     - no band reaches the word, or no ``ckr`` within 64 cycles of the enable write or 7 of a wake
     - CAL_ERR (12)
     - ``cal_err`` pin and bit set, and timeout as well when the ring did not start. The loop stays open
       with the band held until the enable bit is cleared or ``rst_n`` is asserted.
   * - lock
     - end of the cold start or of a wake
     - RUN (8)
     - ``locked`` high. Four codes of 0 or 63 in a row, or 16 cycles with ``|e|`` over (64 - K)/4 LSB,
       drop ``locked`` and set ``lol`` until STATUS is read.
   * - spread on and off
     - spread enable bit set or cleared in RUN
     - RUN (8)
     - No pin or bit of its own. The profile finishes its period when the bit is cleared. ``locked``
       stayed high without ``lol`` through the profile in the closed-loop testbench (*Loop logic*,
       Closed-loop results).
   * - standby
     - ``standby`` high, taken in RUN (a request during a cold start waits for RUN)
     - SLEEP (9), STANDBY (10), and WAKE (11) for the four landing reads, about 44 cycles in all before
       the ring rests
     - ``locked`` low without ``lol``, since the lock detector is disarmed as the integrator freezes
   * - wake
     - ``standby`` low
     - WAKE (11), then RUN
     - ``lol`` masked until the loop closes. ``locked`` rises as in a cold start. Without lock 256 cycles
       after the release, the timeout bit is set and the loop is left running.

*Loop logic* (Cold start, Standby and wake, Time-outs) gives the states' lengths and actions.

TDC
---

The TDC is a two-dimensional Vernier plane of NAND set-reset comparators. The reference starts an X
chain of 15 buffers and the divided clock (fb, stretched until the reference falls) a Y chain of 8, with
stage delays tx = 8D and ty = 7D set by gate loads on each tap. The comparator of code k = j + 8c
(row j = 1 to 8, column c = 0 to 7) sits at X tap j + c and Y tap j and trips at (j + 8c) D, so 64
comparators cover codes 1 to 64 and dummy latches fill the other 56 points of the 15 x 8 plane, giving
every X tap 8 comparator loads and every Y tap 15. The word q[63:0] is a pseudo-thermometer code (bit
k - 1 high when the reference led by more than the threshold of code k). The logic counts its ones into
a 6-bit code, saturated at 63, and reads a word with its two lowest bits low and its two highest high as
code 0. ``done`` comes from a loaded element one Y stage after the last Y tap and clocks the capture
register.

.. list-table:: TDC on the schematic (tdc and tdc_mismatch benches on commit 44f9943)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - step D, ps
     - 7.24
     - 9.97
     - 5.27
   * - range 64 D, ps
     - 463.2
     - 638.1
     - 337.3
   * - tx / ty, ps
     - 57.91 / 50.67
     - 79.81 / 69.88
     - 42.20 / 36.97
   * - DNL / INL without mismatch, LSB
     - 0.011 / 0.015
     - 0.041 / 0.042
     - 0.061 / 0.059
   * - DNL / INL, worst of 20 mismatch seeds, LSB
     - 0.342 / 0.347
     -
     -

The chain buffers and comparator inputs are sized from the mismatch run's device sensitivities. A wrap
from code 8c to 8c + 1 sums 6 X and 7 Y stage delays, and each stage's delay sigma is 0.029 LSB (X) and
0.026 LSB (Y) at tt. The comparator's offset sigma is 0.43 ps (0.060 LSB), set by its 128-fin input
devices. The finer step keeps the range of the former 32-step plane (tx = 7D, ty = 6D, 14.40 ps at tt)
and halves the TDC's share of the lock window and of the jitter.

Timing exceptions
-----------------

The logic's constraints are in ``flow/vinsco_logic.sdc``, which the flow bench reads. Every clock runs
at 250 MHz. The edges that the constraints bound lie at these times after the reference edge, and the
SDC takes each range as measured, rounded outwards.

.. list-table::
   :header-rows: 1

   * - Edge
     - Earliest
     - Latest
     - In the SDC
     - From
   * - ``ckr`` rise
     - 27.35 ps (ff)
     - 308.11 ps (ss)
     - 27 to 309 ps
     - the retime flop's clock to q at ff, and at ss one 4 GHz period plus its clock to q of 58.11 ps
       (``blocks`` bench)
   * - ``done`` rise
     - 0.405 ns (ff, code 0)
     - 1.406 ns (ss, top code; 1.411 ns with wire loads doubled)
     - 400 to 1600 ps
     - ``tdc`` bench, 44f9943
   * - ``fb`` rise in lock
     - 0
     - 642.8 ps (ss, top threshold)
     - 0 to 650 ps
     - ``tdc`` bench, 75cf2d8
   * - ``fb`` fall after its rise
     - 667 ps
     -
     - 667 ps
     - four DCO periods at 6 GHz

The blocks figures come from that bench's runs at ff and ss on commit 1d2d49b (schematic), whose
circuits are those of beda599, and the tdc figures from the 64-step plane's runs at ff and ss on commit
44f9943 (schematic). When ref falls in the retime flop's aperture, its q resolves within
127.4 ps at ss, inside the ``ckr`` bound. The SDC gives each range as a clock uncertainty between the
clock pairs, so the flow times every crossing over the whole measured range. The constraints before
commit 27338c2 took 40 ps as the earliest ``ckr`` edge and 1.0 ns as the earliest ``done`` edge, and the
clean-clone CI run on beda599 was timed with them. Two loop paths cross clock domains by timing alone:

* The capture word, from ``done`` (the TDC's end of conversion) to the next rising ``ckr``, where the
  ones count and one subtraction form e into its register. The settling runs print the least time
  from ``done`` to the next ``ckr`` edge as ``loop.capture_margin_ns`` (see Other figures).
* The modulus, from ``ckr`` to the falling edge of ``fb`` that loads it, four or more DCO periods
  after ``fb`` rises.

Both are timed in the SDC as paths between clocks of one period with those lags. The two-flop
synchronisers and the asynchronous resets of the *Loop logic* crossings table are false paths, and so
are the first restart modulus to ``p`` and ``ext`` (static while the divider is held) and the capture
register's reset from ``ckr``. Each exception carries its reason beside it in the SDC.

Specification rows
------------------

The table below holds every row of the specification and the project's own rows, as the sign-off
command judged them in the run that its first line names. It is generated by ``python3 -m
vinsco.datasheet`` from that run's folder. A margin is the distance inside the limit in the row's unit,
positive when the row is met and negative when it is not, and for a row with both limits it is the
distance to the nearer one. The README's results table is generated from the same run by the same
command. Where a bench prints a row more than once at a corner (once a word or a
wake case), the figure is the value nearest its limit or furthest past it. A blank cell is a corner at
which the row does not bind. A row with no figure in the run says so, with its reason from the pending
list. Stretch rows are printed and gate nothing.

The source is one of these:

* schematic: transistor netlists with junction geometry and wire loads, no layout
* settling run: the transistor reference receiver and TDC in closed loop with the RTL and a ring,
  divider and retime flop fitted at the corner
* model: the RTL in Icarus around the plant fitted to the corner's block benches
* estimate: device noise and simulated sensitivities, not a noise simulation
* routed logic: the logic through the kit's stock OpenROAD flow
* RTL: the logic bench and reset test in Icarus

.. include:: rows.rst

Lock window
-----------

Lock is judged on the ring's mean frequency over 16 reference cycles, and 100 ppm over that window is
6.4 ps of phase, under two thirds of a TDC step at ss and 1.2 steps at ff. Two quantizers set the floor:
the TDC's step, through the closed loop and the window's difference over 16 cycles, and the fine code's
first-order sigma-delta, the fine step times the reference period through the loop's high-pass. The fine
bank is built from varactor units because the earlier switched units (0.126% at ss) added 33.9 ppm rms
at ss, where the 0.062% step adds about 17 ppm.

The model bench runs the logic around the fitted plant for 4096 cycles after a cold start at each of
seven words and prints the rms, the worst and the share over 100 ppm of the 16-cycle windows over those
cycles (``model.window_rms_ppm_WORD``, ``model.window_worst_ppm_WORD`` and
``model.window_over_pct_WORD``, and the largest of the words without the suffix). The words are the
whole words 16.00 and 24.00, the fractional words 16.30, 20.45 and 23.70, and 15.9587 and 16.0413, where
the logic bench's ff sweep found the fb phase moving nearly one step of the former 32-step plane a
cycle.

At a whole word the accumulator stands still, and the core rounds the phase error's offset to a whole
LSB, turns the accumulator's dither off and blanks the proportional kick of a one-LSB error that repeats
one sent as the loop left rest (*Loop logic*, Loop core), so the loop rests in the middle of a step. A
fractional word keeps the exact offset and the dither. Near a whole word, where K times the word's
distance from it comes close to one TDC step, the quantization error beats below the loop bandwidth and
the ring follows it. The 64-step plane halves the step at every corner, which moves those words and
halves the beat in ps, but at ss the words 15.9587 and 16.0413 fall on the finer plane's beat (K about
24.5, so 0.041 of a period is one step), and 0.049% of their windows still exceed 100 ppm. No row binds
these words, and the item stays on the pending list.

.. list-table:: Steady 16-cycle windows over 4096 cycles: rms / worst ppm / share over 100 ppm in %, and in brackets the worst and the share with the 32-step plane (model)
   :header-rows: 1

   * - Word
     - tt
     - ss
     - ff
   * - 16.00
     - 11.3 / 35.1 / 0 (37.7, 0)
     - 13.4 / 43.0 / 0 (69.2, 0)
     - 8.7 / 26.3 / 0 (27.5, 0)
   * - 16.30
     - 12.1 / 42.1 / 0 (73.8, 0)
     - 16.8 / 35.7 / 0 (95.8, 0)
     - 10.9 / 37.2 / 0 (69.8, 0)
   * - 20.45
     - 16.4 / 49.9 / 0 (78.4, 0)
     - 24.9 / 67.0 / 0 (86.4, 0)
     - 13.8 / 39.4 / 0 (58.5, 0)
   * - 23.70
     - 24.7 / 60.2 / 0 (72.8, 0)
     - 26.2 / 76.7 / 0 (110.7, 0.074)
     - 13.7 / 34.6 / 0 (50.2, 0)
   * - 24.00
     - 14.7 / 40.4 / 0 (55.9, 0)
     - 19.8 / 62.1 / 0 (94.9, 0)
     - 7.7 / 28.5 / 0 (30.2, 0)
   * - 15.9587
     - 13.5 / 44.8 / 0 (65.4, 0)
     - 40.4 / 114.8 / 0.049 (118.5, 0.686)
     - 19.5 / 59.9 / 0 (95.6, 0)
   * - 16.0413
     - 12.4 / 49.9 / 0 (53.9, 0)
     - 40.7 / 111.6 / 0.049 (118.6, 0.221)
     - 17.0 / 46.7 / 0 (100.9, 0.025)

The 64-step figures come from the model bench with ``signoff sim`` on commit 2c81e67, whose plant is
fitted to that run's own block benches. The 32-step figures come from the same bench on commit ef484c4
with the plants fitted in the clean-clone CI run on 608d3c2 (``--plant``), with the loop logic as it was before its
widths and LSB thresholds followed the 64-step plane. The settling run's lock figures, one window at the end of a lock run at
23.70, are in the row table (rows ``lock`` and ``lock_phase``).

Model against transistors
-------------------------

The loop bench compares the fitted model with two settling transients at each corner: a lock run from
an 8 LSB phase error, and a step run started in lock with a frequency step at its fourth cycle. In both,
the divider's own fb output stage drives the TDC's stop and the plant runs at the band and fine code
that the logic sends from reset. Every conversion's code, rebuilt from the logic's phase error and
residue, must lie within 1.5 LSB of the middle of the bin of the phase read from the analog ref and stop
edges (half a step of quantization, and one step for the stop edge and the 5 ps time step against the
TDC bench's thresholds), or the bench fails; the largest difference is printed as
``loop.phase_check_lsb``. The step is sized on the model so that its peak phase error is 0.7 of
(32 - K)/4 LSB.

In the lock run the integrator is preset (``vinsco_loop`` parameter ``INTEG_RESET``, held while the loop
is open) to its settled value on the bit-exact model, moved by the offset that leaves the start nothing
in the loop's slow closed-loop pole. The settled value alone does not shorten the run, because the
phase start itself excites the slow pole. The run is the shortest, from 40 to 160 cycles, after which
every later window holds under 10 ppm of the start on the sampled loop with perfect quantizers. The
bench prints its length as ``loop.lock_cycles``, the start's share as ``loop.start_share_ppm`` and the
share without the preset as ``loop.start_share_free_ppm``. On the former core this gave 54 cycles at tt
(share 9.9 ppm, 71.7 ppm without the preset) and 57 at ss (9.1 ppm against 107.7), at about 15 s of CPU
a cycle (lock row's record of attempts, attempt 6).

Over the 24 cycles after each stimulus the bench takes, for the fb edge times and for the integrator
word, the rms difference between the run and the model, divided by the rms of the model's own response
(the model with the stimulus less the model without it). For the step run the mean difference over the
three settled cycles before the step is taken out first, so that a constant phase offset between the
transistor TDC and its fitted thresholds does not count. The larger of the two ratios is printed as
``loop.phase_step_pct`` and ``loop.freq_step_pct``. The loop tests run the metric on models built from
the fitted tt plant with the core's two cycles of delay. A loop gain 30% high or low fails the
phase-step comparison. A loop gain 30% low moves the frequency-step comparison by 19.7%, under the 20%
bar, which stays in the tests as a listed miss. A model whose integrator is one cycle late fails the
frequency-step comparison, and its integrator word alone exceeds the bar.

Ten transistor cycles
---------------------

The cycles bench runs every analog block on transistors with the logic in d_cosim for ten reference
cycles at 23.25 (moduli 23, 23, 23, 24), started 3 LSB late. The logic takes the preset band and fine
code as its reset values, a first phase run measures the ring's period and moves the preset fine code
to the word's period, the ring is enabled at 1.5 ns once its held nodes have settled, and the divider
is released in the middle of a measured high phase. Each cycle must count the modulus loaded at the fb
fall one division earlier, its phase error read from the fb and ref edges must lie within 1 LSB of the
model's prediction of the same start and fall in every cycle from the third, and the integrator's
increment must have the error's sign wherever the error is 1 LSB or more. The first error must lie
within 1 LSB of 3 LSB and the tenth under 1.5 LSB. ``cycles.correct`` counts the cycles that pass, and
``cycles.model_diff_lsb`` is the largest difference from the model.

Wire loads
----------

No layout exists, so every block bench and the model bench were run again on the schematic with every
local wire load doubled (0.3 fF of cwire), and the tt settling run with them. The *Wire-load report*
gives every row's figure and margin at both loads and lists each run with its commit, and the figures
of this section come from those runs, on the 64-step plane: the tdc, divider, blocks, model and tt loop
runs on 9a62067 and the dco runs on b55cb55, whose dco bench is the same. Every row of the
specification that is met at the normal load stays met at the doubled load, and relock, missed at both,
stays pending. The largest moves are the ss band overlap (28.36 to 27.29%), the ss top frequency (6.907
to 6.889 GHz, clear of 6.71 GHz), the retime flop's settling at tt and ff (47.5 to 55.1% and 36.2 to
43.4% of its period) and its clock to q at ss (58.1 to 64.5 ps). The tt settling run's lock moves from
14.2 to 12.9 ppm and its phase error from 0.67 to 0.99 LSB, and the tt cold lock from 4.43 to 4.21 us.
The TDC's step at ss moves from 9.971 to 9.977 ps, so the stretch row on the doubled wire loads is met.
The divider's rows are met at both loads. Its frequency list starts at 1.15 times the ring's top
measured in the same run, and with doubled wire loads it counts right up to 12.29, 8.33 and 17.58 GHz
at tt, ss and ff (1.21 times the ring's top at that load), while its fb delay moves from 43.8, 61.4
and 32.7 ps to 47.2, 67.1 and 34.9 ps. The margin at the doubled load is thin, since the next point of
the list (1.26 times the top) miscounts at every corner.

The *Crossings report* runs the dco, tdc, divider and blocks benches at slow-cold (ss, 0.665 V, -20 C),
fast-hot (ff, 0.665 V, 105 C) and with the passives at -15% at ss and +15% at ff, on the schematic,
and lists each run with its commit. Every row is met at every crossing. Its tdc runs are of the
32-step plane (step at slow-cold 18.32 ps, range 586.2 ps, no code errors), and the 64-step plane has
not been run at the crossings yet, which the pending list holds.

Random jitter
-------------

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. The jitter bench runs at tt near 6 GHz at the settling run's word 23.7
(5.925 GHz), since an integer word leaves no residue for a K error to act on. The ring's phase noise
comes from its impulse sensitivity, read from 45 small charge kicks in one transient, and from the
.noise of its devices at 16 bias points of its cycle (*Ring phase noise*). The TDC's quantization is
white at the reference rate with the tdc bench's step, and the reference receiver's and the TDC's first
chain stages' thermal noise comes from .noise at their switching bias. The residue term applies the
difference between the K that the logic learnt in a cold start around the fitted plant and the fitted
ring's own K to the accumulator's residue pattern, and the fine-code term is the first-order
sigma-delta at the ckr rate on the measured fine step. Each source is shaped by the loop transfer of
the model fitted at tt with the K and G that the logic learnt (8.09 MHz, 1.15 dB), and the sources are
added as uncorrelated. The TDC's stretch stage, the comparators and the divider's output stage are not
in the thermal term. The bench prints each share beside ``jitter.rj_ps`` (table below, jitter bench with
``signoff sim`` at tt on commit 4413adb, the registered loop core on the 64-step plane).

.. list-table:: Integrated jitter from 10 kHz to 100 MHz at tt, 5.925 GHz, spread off (estimate)
   :header-rows: 1

   * - Source
     - ps rms
   * - ring devices, white noise
     - 0.87
   * - TDC quantization (7.24 ps step)
     - 0.64
   * - fine-code sigma-delta (527 ppm step)
     - 0.50
   * - band switches
     - 0.34
   * - ring devices, flicker noise
     - 0.31
   * - ring enable devices
     - 0.20
   * - reference receiver and TDC thermal noise
     - 0.01
   * - residue of the learnt K's 0.19% error
     - 0.01
   * - fine varactors, output buffer
     - under 0.01
   * - total (limit 5)
     - 1.29

The free-running ring alone gives -87.1 dBc/Hz at 1 MHz at 6.02 GHz. The loop's high-pass leaves the
ring's own white noise as the largest share. The 64-step plane halved the TDC's quantization share
(1.28 ps with the 32-step plane's 14.40 ps step, jitter bench in the clean-clone CI run on beda599).

Power
-----

The power bench runs every analog block on transistors at tt in lock at 24.00 (6.0 GHz), started as the
cycles run starts, with the logic in d_cosim steering the codes and each block on its own supply. Power
is the supply's mean over four whole reference cycles after the loop has closed. The row binds tt alone,
and the bench runs nothing at ss and ff.

The logic's share comes from its synthesized netlist, the output of the flow's synth step, with the
switching activity of a locked cold start at 24.00 simulated at zero delay beside the RTL and OpenROAD's
power report at the typical corner. That netlist has no clock tree and no repair buffers, and no wire
parasitics are read, so each net carries only its pin loads. The zero-delay activity also leaves out
glitch power. The flow bench is the only run that routes the logic, and the flow runs once in CI.

.. list-table:: Power at 6 GHz at tt, mW
   :header-rows: 1

   * - Block
     - mW
   * - TDC (its tap-load buffers draw about 25 mA for 0.8 ns after each reference edge)
     - 3.85
   * - DCO
     - 1.11
   * - output buffer into 100 fF
     - 0.51
   * - divider
     - 0.05
   * - retime flop and reference receiver
     - 0.01
   * - logic (synthesized netlist, activity of a locked run)
     - 0.744
   * - total (limit 30)
     - 6.26

The blocks' figures come from the power bench at tt in the clean-clone CI run on beda599 (schematic).
The logic's figure and the total come from the power bench's run on commit 27338c2, whose circuits and
RTL are those of beda599, and that bench took 9.9 minutes against 53.6 when it routed the logic again.
The routed netlist on beda599 gave 1.22 mW for the logic and 6.74 mW in all. Every figure of this
section predates the registered loop core.

Logic flow
----------

The flow bench takes the loop logic through the kit's stock OpenROAD flow on the asap7 platform with
``flow/config.mk`` and the SDC, synthesised at the slow corner and repaired at the slow and the fast
one. It then times the final database at each corner alone with a 5% derate. Routed figures of the
registered loop core (violations, setup and hold slack, area): see the row table.

With the wake's logic the flow's synthesis leaves out yosys's generic ABC pass (``SYNTH_ARGS =
-noabc``), which took 18 of 19 minutes on the wake's multipliers and left their paths slower. The
modulus register keeps the divider code of the next modulus less each move of -7 to 7 in a table
loaded on the rising reference edge, so that the fall of fb only selects an entry (*Loop logic*, clock
domains). On commit afbc876 the flow bench, run alone with ``signoff sim`` outside CI, routed 44,260
cells in a 10,780 um2 core with no routing, DRC or antenna violation and met setup by 0.037 ns at slow
(the divider output p[2]; the search's step into the tile's lag has 0.073 ns) and 0.034 ns at fast,
and hold by 0.050 ns and 0.021 ns, in 54.6 minutes on 4 threads (160 CPU minutes).

The loop core registers e, the hold and the restart alignment at the first ``ckr`` edge after ``done``,
and the filter and fine code act one edge later, with one product in each path (*Loop logic*, Loop
core). The word ahead of the accumulator, the restart moduli, the spread's word and step, the
accumulator's dither enable, the wake mode, the sequencer's gain divider operands and the fine distance
are registered as well. A synthesized estimate of that core at the slow corner, made on the loop core's
branch before its merge with the flow's synth step and OpenSTA, the flow's SDC and a 5% derate, with
ideal clocks and no wires, gave these worst slacks.

.. list-table:: Synthesized estimate at the slow corner (not routed)
   :header-rows: 1

   * - Launch to capture
     - Slack, ps
   * - ``done`` to ``ckr``
     - +857
   * - ``ckr`` to ``ckr``
     - +690
   * - ``ref_clk`` to ``ckr``
     - +310
   * - ``ckr`` to ``fb``
     - +46
   * - ``ref_clk`` to ``ref_clk``
     - +880
   * - TDC word input ``q`` at ``done``
     - -35

The constraint on ``q`` is unchanged and takes the word as settled when ``done`` rises.

The former core, routed in the clean-clone CI run on beda599, loaded the fine register at every ``ckr``
edge from the capture word through the encoder, the phase error, the PI filter, the 1/G scaling and the
fine-code sigma-delta in one path of about 8.7 ns at the slow corner. It missed setup by 6.33 ns at slow
and 1.96 ns at fast and met hold (+0.052 ns and +0.021 ns), with 27,890 cells in a 6314 um2 core, no DRC
or antenna violation, and 48.6 minutes on 2 cores. ``TNS_END_PERCENT`` and ``SKIP_INCREMENTAL_REPAIR``
were set in ``flow/config.mk`` for that path and are kept until the flow's run on the registered core
has been judged.

Other figures
-------------

The benches print these figures beside their rows. They bind no row, or they give a row's figure word
by word or case by case. The model bench's bandwidth, peaking, learnt K and cold lock come from its
runs with ``signoff sim`` on commit 74e93ad, the registered loop core with its whole-word rest.
Every other figure was printed by
the clean-clone CI run on commit beda599 (``signoff run``, one bench at one corner at a time), which ran
the former core, and the sources are those of the row table. The relock figures come from the model
bench in the clean-clone CI run on commit bd44523 (``signoff run``), whose wake logic is the one this
datasheet describes. The mismatch figures (the rows ``tdc_dnl`` and ``tdc_inl`` and the chains' stage
sigma below) come from the TDC's chains simulated on transistors with each of 20 fixed seeds, and the
comparators' offsets from first-order device sensitivities, not from a transistor run per seed. The
settling runs take a 5 ps largest step (95,132 time points and 1868 CPU seconds for the tt lock and
step runs together) and printed no "time reversal". No layout exists, so no figure comes from an
extracted netlist and the project has no layout fault.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Bench, source
   * - fine step near 6 GHz, %
     -
     - 0.054
     - 0.062
     - 0.041
     - ``dco``, schematic
   * - fine step near 4 GHz, %
     - 
     - 0.037
     - 0.050
     - 0.028
     - ``dco``, schematic
   * - ring drift for 20 C at bands 0 / 16 / 31, %
     - 
     - 2.35 / 2.93 / 3.36
     - 1.31 / 1.85 / 2.48 (20 C colder)
     - 2.98 / 3.71 / 4.02
     - ``dco``, schematic
   * - fine span either side of mid code, worse side of 6 and 4 GHz / need, %
     - 6.5 (design review)
     - 4.29 / 6.82
     - 5.92 / 6.35
     - 3.48 / 6.45
     - ``dco``, schematic
   * - DCO power near 6 GHz, mW
     -
     - 1.11
     - 0.65
     - 1.84
     - ``dco``, schematic
   * - TDC step, ps (64-step plane, 44f9943)
     - at most 25 at ss
     - 7.24
     - 9.97 (9.98 with wire loads doubled)
     - 5.27
     - ``tdc``, schematic
   * - TDC range, ps (44f9943)
     - at least 300
     - 463.2
     - 638.1
     - 337.3
     - ``tdc``, schematic
   * - TDC wrap steps (codes 8 to 9, 16 to 17, ... 56 to 57), ps (44f9943)
     -
     - 7.32, 7.28, 7.25, 7.22, 7.20, 7.19, 7.18
     - 10.38, 10.33, 10.29, 10.26, 10.24, 10.24, 10.24
     - 5.59, 5.55, 5.52, 5.50, 5.48, 5.47, 5.48
     - ``tdc``, schematic
   * - TDC chain stage delay sigma, X / Y, LSB (44f9943)
     -
     - 0.029 / 0.026
     -
     -
     - ``tdc_mismatch``, schematic and device sensitivities
   * - TDC comparator offset sigma, ps / LSB (44f9943)
     -
     - 0.43 / 0.060
     -
     -
     - ``tdc_mismatch``, schematic and device sensitivities
   * - TDC done after the stop at the top code, ps (44f9943)
     -
     - 548
     - 758
     - 401
     - ``tdc``, schematic
   * - TDC end of conversion after ref at the top code, ns (44f9943)
     - before ref falls (2 ns)
     - 1.02
     - 1.41
     - 0.74
     - ``tdc``, schematic
   * - TDC done margin, the least time from the last q crossing to done, ps (44f9943)
     - above 0
     - 50.3
     - 71.2
     - 37.8
     - ``tdc``, schematic
   * - TDC power, mW (44f9943)
     -
     - 3.66
     - 2.89
     - 4.78
     - ``tdc``, schematic
   * - divider input frequency with no miscount (highest of a list from 1.15 to 1.38 times the ring's top), GHz
     -
     - at least 14.06
     - at least 9.54
     - at least 18.45
     - ``divider``, schematic
   * - bandwidth at 16.00 and 24.00, MHz
     - 5.6 to 10.4
     - 7.78 to 8.13
     - 8.09 to 8.45
     - 7.95 to 8.11
     - ``model``, model, 74e93ad
   * - peaking at 16.00 and 24.00, the larger, dB
     - at most 2
     - 1.17
     - 1.15
     - 1.16
     - ``model``, model, 74e93ad
   * - K learnt, largest error against Tdco/D over four fb start phases at 16.00 and 24.00, %
     -
     - 1.98
     - 3.61
     - 1.83
     - ``model``, model, 74e93ad (``k_error_pct_max``)
   * - cold lock at 16.00 and 24.00, us
     - at most 5
     - 4.26 to 4.46
     - 4.25 to 4.36
     - 4.21
     - ``model``, model, 74e93ad
   * - relock at 16.00 and 24.00, +-20 C and +- the largest drift, four start phases each, ns
     - at most 200
     - 188 to 352
     - 164 to 368
     - 216 to 700
     - ``model``, model, bd44523
   * - relock at 20.45 with spread at its bottom, the same cases, ns (1200: none in the run)
     - at most 200
     - 368 to 1200
     - 396 to 820
     - 240 to 1200
     - ``model``, model, bd44523
   * - relock half a band off centre, +-20 C and +- the largest drift, ns
     - at most 200
     - 388 to 692
     - 208 to 1200
     - 452 to 1200
     - ``model``, model, bd44523
   * - TDC step at -20 C / +20 C from the corner's temperature, ps
     -
     - 7.147 / 7.310
     - 9.975 / 9.944
     - 5.166 / 5.362
     - ``model``, schematic, e4b6863
   * - lock detector's false / missed locks over the model's steady runs and wakes
     -
     - 4 / 125
     - 125 / 103
     - 0 / 82
     - ``model``, model, e4b6863
   * - ring drift, ppm of period a kelvin
     -
     - 1488
     - 925
     - 1945
     - ``model``, schematic
   * - frequency step / its peak phase error / (32 - K)/4, ppm / LSB / LSB
     -
     - 1512 / 3.18 / 5.07
     - 2476 / 3.50 / 5.91
     - 1000 / 3.00 / 4.00
     - ``loop``, settling run
   * - capture margin, done to the next ckr edge, ns
     -
     - 3.01
     - 2.57
     - 3.19
     - ``loop``, settling run
   * - ten cycles: first / tenth phase error, LSB
     - 2 to 4 / under 1.5
     - 3.06 / 0.89
     - 3.02 / 0.81
     - 3.06 / 0.91
     - ``cycles``, schematic

Plots
-----

.. list-table::
   :header-rows: 1

   * - Plot
     - Shows
     - Run, source
   * - ``plots/dco_tuning_tt.png``
     - frequency of bands 0 to 31 at fine codes 0, 64, 128, 192 and 256, at tt
     - ``make plots`` (``vinsco.dco --plot``, its own ngspice runs) on commit 98e8102, schematic. The
       DCO's netlist is the same on beda599.
   * - ``plots/lock_transient_tt.png``
     - phase error and fine code at each conversion of the tt lock run, from an 8 LSB start error
     - ``vinsco.plots`` on the log of the loop bench's tt lock run in the clean-clone CI run on beda599,
       settling run
   * - ``plots/wire_load_margins.png``
     - margin of each row of the block benches, the model and the tt settling run at 0.15 and 0.3 fF
       of cwire, in percent of its nearer limit (rows whose limit is zero are in the report alone)
     - ``make wireloads``, from the runs that the *Wire-load report* lists with their commits (b55cb55
       and 9a62067), schematic, model and settling run
   * - ``plots/dco_tuning_wire_loads.png``
     - band ends of every band at tt at 0.15 and 0.3 fF of cwire
     - ``make wireloads``, from the dco bench's tt runs at both loads on commit b55cb55, schematic
   * - ``plots/phase_noise_tt.png``
     - L(f) of each source and the total after the loop, 10 kHz to 100 MHz, at tt, 5.925 GHz
     - ``make plots`` (``vinsco.jitter --plot``) on commit 53be19e, estimate from the schematic and the
       model

Area
----

No layout of the analog blocks exists. The logic's routed core is reported by the row ``area`` and not
bound (see the row table). The former core routed to 6314 um2 (27,890 cells at 45% utilisation, flow
bench in the clean-clone CI run on beda599).
