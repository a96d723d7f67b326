Loop logic
==========

The loop logic (``vinsco_logic``) is synchronous logic in four clock domains. The reference domain
(``ref_clk``) holds the reset synchroniser, the register block, the sequencer and the standby control.
The retimed clock ``ckr`` holds the loop core (encoder, phase error, PI filter, fine-code sigma-delta,
accumulator), the learning of K, the spread profile and the lock detector. ``done`` clocks the 32-bit
capture register, and ``fb`` clocks the modulus register and the frequency counter. ``ckr`` runs only
while the ring runs, so every sequence is controlled from the reference domain.

Register port
-------------

A register access is a strobe on ``reg_sel`` sampled on the rising edge of ``ref_clk``, with
``reg_we`` high for a write. ``reg_rdata`` is registered: the data of a read appears after the same
rising edge that samples the strobe and holds until the next read. Writes to read-only or unused
addresses are ignored, and unused addresses read 0.

.. list-table:: Register map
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
     - frequency control word
   * - 0x2
     - STATUS
     - read, clears lol
     - sequencer state, locked, lol, cal_err, time-out
   * - 0x3
     - CODES
     - read
     - band, fine code, fine centre
   * - 0x4
     - K
     - read
     - K and 1/K
   * - 0x5
     - G
     - read
     - 1/G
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

.. list-table:: Register fields
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Reset
     - Meaning
   * - CONTROL
     - 0
     - enable
     - 0
     - A write of 1 starts a cold start. Writing 0 stops the ring and returns the sequencer to IDLE.
   * - CONTROL
     - 1
     - spread_en
     - 0
     - Spread profile on while the loop runs.
   * - CONTROL
     - 2
     - dither_en
     - 1
     - One-LSB accumulator dither and fine-code sigma-delta.
   * - WORD
     - 24:20
     - integer
     - 24
     - Divide ratio, integer part.
   * - WORD
     - 19:0
     - fraction
     - 0
     - Divide ratio, fraction in units of 2^-20 (238 Hz).
   * - STATUS
     - 3:0
     - state
     - 0
     - Sequencer state, see the state table.
   * - STATUS
     - 4
     - locked
     - 0
     - Lock detector, as on the ``locked`` pin.
   * - STATUS
     - 5
     - lol
     - 0
     - Loss of lock since the last STATUS read. A read of STATUS clears it, except a loss in the cycle of
       the read, which stays set.
   * - STATUS
     - 6
     - cal_err
     - 0
     - Calibration failed, as on the ``cal_err`` pin.
   * - STATUS
     - 7
     - timeout
     - 0
     - A sequence ran out of time. Cleared by the next cold start.
   * - CODES
     - 4:0
     - band
     - 16
     - DCO band in use.
   * - CODES
     - 16:8
     - fine_code
     - 128
     - Fine code in use, 0 to 256.
   * - CODES
     - 28:20
     - fine_center
     - 128
     - Fine code the PI filter steers around.
   * - K
     - 12:0
     - k_gain
     - 4096
     - K, the DCO period in TDC steps, Q5.8 (16.0 at reset).
   * - K
     - 31:16
     - k_inv
     - 4096
     - 1/K, Q0.16.
   * - G
     - 15:0
     - g_inv
     - 8192
     - 1/G, fine codes a DCO period a reference cycle, Q9.7 (64.0 at reset).
   * - INTEG
     - 31:0
     - integ
     - 0
     - PI integrator bits 36:5, DCO periods a reference cycle in Q4.27.
   * - COUNT
     - 11:0
     - count
     - 0
     - fb edges in the last count window.

The fields read back from the ``ckr`` domain (CODES, K, INTEG) are static while the ring is stopped.

Pins
----

``locked`` is the lock detector, forced low while the loop is open. ``lol`` is the STATUS bit. ``cal_err``
is set when no band reaches the word or the ring does not start, and stays set, with the loop open and
the band held, until the enable bit is cleared or ``rst_n`` is asserted. ``dco_en`` low stops the ring. ``div_rst`` holds the
divider and is released on a rising ``ckr`` edge, so the divider restarts on the first ring edge after
a reference edge.

Cold start
----------

A cold start begins when the enable bit is written to 1 with ``rst_n`` released. The table lists the
sequencer states in order, with their lengths in reference cycles as run in the closed-loop testbench.

.. list-table:: Sequencer states
   :header-rows: 1

   * - State
     - Name
     - Action
     - Length
   * - 0
     - IDLE
     - Ring stopped, loop open, divider held, K at 16.
     - until enable
   * - 1
     - START
     - Ring enabled at band 16 and fine code 128. Once ``ckr`` is seen, the divider runs at modulus 8
       for 8 cycles.
     - 14
   * - 2
     - SEARCH
     - Five-step binary band search. Each step counts fb at modulus 8 over 8, 16, 32, 64 and 64 cycles
       and keeps the trial band bit when the ring is faster than the word.
     - 249
   * - 3
     - NEAREST
     - The last band found and the next slower band are counted over 128 cycles, and the nearer to the
       word is kept.
     - 281
   * - 4
     - END_BAND
     - Only when the word lies beyond band 31 or band 0 at mid fine code: that band is counted again with
       the fine code at its far end (256 or 0). If the word is still out of reach, cal_err is set.
     - 141
   * - 5
     - GAIN
     - Counts at fine codes 16 and 240 give 1/G and the fine centre for the word.
     - 318
   * - 6
     - LEARN
     - Divider restarted aligned to ref, loop closed with the word offset by 1/32, K learnt over 128
       cycles after 32 cycles of settling.
     - 162
   * - 7
     - REFINE
     - Fine code averaged over 64 cycles at the offset word and over 64 cycles at the word, 32 cycles
       after the step back. The lock detector is armed at the step back.
     - 161
   * - 8
     - RUN
     - Loop closed at the word, spread as enabled, K tracked.
     - until standby
   * - 9
     - SLEEP
     - Integrator frozen and divider held before the ring stops.
     - 4
   * - 10
     - STANDBY
     - Ring stopped. Band, integrator, K and 1/G held.
     - until wake
   * - 11
     - WAKE
     - Ring restarted, four divider restarts measure the drift, the fine code is corrected once, and the
       loop closes.
     - 26 and the ring start
   * - 12
     - CAL_ERR
     - Loop open, band held, ring running.
     - until enable is cleared

The frequency count compares the count over 2^L cycles at modulus 8 with the word times 2^L / 8.
1/G follows from the counts c16 and c240 at fine codes 16 and 240 as 112 (c16 + c240) / (word (c16 - c240)),
and the fine centre is interpolated between them in period, which is near linear in the fine
capacitance while the frequency is not: fine = 16 + 224 (c16 - T) c240 / (T (c16 - c240)), with T = 16
word. Without this preset the ring is left up to half a band from the word, the phase runs through the
TDC window in a few cycles, and the integrator is held on every saturated code. In the closed-loop
testbench with the fine centre left at 128, the cold starts at 24.0, at 20.5 and at 24.0 on the slow
ring did not lock within 6 us, and the one at 16.0 did.

The fine code settles to a change of 1/(32 G) codes across the 1/32 word step, so 1/G is refined as
64 times the change of the two 64-cycle sums. The fine code is averaged rather than the integrator,
because at an integer word the integrator crawls through the TDC's dead zone for well over the 32
settling cycles while the fine code has settled. A refined value more than a factor of 2 from the
coarse one is discarded. At words of 30 and above the offset is -1/32, because the accumulator cannot
take the carry above modulus 31.

Normalization
-------------

K is learnt by LMS correlation of e against r - 1/2, with a step of 1/4 while learning and 1/64 when
tracking. In RUN, K is updated only while the word's fraction is more than 1/64 from an integer. K
stays within 4 to 30 and is held in any cycle whose code is 0 or 31, as is the integrator. 1/K is
recomputed by a sequential divider every 17 ``ckr`` cycles, and the setpoint is (32 - K)/2. The PI
gains are kp = 0.1332 and ki = 0.003079 (8729 and 202 in Q0.16). After a wake they change as described
under Standby and wake.

Spread profile
--------------

The spread profile is a triangle on the word, 7936 reference cycles a period (31.50 kHz), from the
nominal word down by 0.50% (3968 steps of word x 5412 / 2^32 each). It runs while the spread enable bit
is set and the loop runs, finishes its period when the bit is cleared, and is frozen in standby and
during the wake measurement.

Lock detection
--------------

``locked`` is set after 64 consecutive cycles with |e| under 2 LSB. The lock is lost after 4
consecutive codes of 0 or 31, or 16 consecutive cycles with |e| over (32 - K)/4 LSB, which sets lol.

Standby and wake
----------------

``standby`` is synchronised to ``ref_clk`` and taken in RUN. During a cold start the request waits
until RUN. The integrator is frozen and the divider held for 4 cycles, then ``dco_en`` falls. On wake
the ring is restarted, the word is set to its nearest integer N with the dither off, r is held at 0
and the setpoint at 16. The divider is released in cycles 0, 4, 8 and 12 and runs two divisions each
time. The ring's phase at the release (0 to 1 DCO period) enters both codes of a pair alike, so their
difference is one cycle of drift plus K (N - word), and pairs with a code of 0 or 31 are discarded. The
mean drift corrects the fine centre once through 1/K and 1/G, the divider is restarted aligned to ref
and the loop closes. For the first 8 cycles the proportional gain is doubled and the integral gain is 0,
then both are doubled for 16 cycles before the normal gains. The restart leaves a phase error of up to
half a DCO period against the accumulator's residue. With both gains doubled from the first cycle the
integrator took up that error and then unwound it with the time constant of the PI zero (kp/ki, about
43 cycles), and relock after a 1% speed-up at 16.3 took 296 ns. With the proportional pull-in first it
took 164 ns. A single code against the setpoint of 16 was not used, because the ring phase at the
release moves it by up to K LSB, more than a 1% drift (about 3 LSB).

Time-outs
---------

.. list-table:: Time-outs
   :header-rows: 1

   * - Sequence
     - Limit (reference cycles)
     - End state
   * - ring start after enable or wake (no ``ckr``)
     - 64
     - CAL_ERR with cal_err and timeout set and the ring left enabled
   * - cold start from enable to lock
     - 2048
     - timeout set, loop left running in RUN
   * - wake from the standby release to lock
     - 256
     - timeout set, loop left running in RUN
   * - every other state
     - fixed length, at most 318
     - the next state in the table

Clock-domain crossings
----------------------

.. list-table:: Crossings
   :header-rows: 1

   * - From
     - To
     - Signals
     - Method
   * - ``rst_n``
     - ref
     - reset
     - Asserted asynchronously, released through two flops on ``ref_clk``.
   * - ref
     - ckr
     - reset
     - Asserted asynchronously, released through two flops on ``ckr``.
   * - ``standby``
     - ref
     - standby
     - Two-flop synchroniser.
   * - ckr
     - ref
     - ring activity toggle, locked, loss-of-lock toggle
     - Two-flop synchronisers.
   * - ref
     - fb
     - count window
     - Two-flop synchroniser on ``fb``. The counter's clear is asynchronous and is released while the
       window is low, so the counter holds 0 across the release.
   * - fb
     - ref
     - count
     - Read 6 reference cycles after the window has closed, when the count has been still for at least
       two fb edges (fb periods up to 8 ns).
   * - ref
     - ckr
     - word, band, fine centre, 1/G, loop and wake controls
     - Timing alone. Launched on the falling ``ref_clk`` edge, taken on the next rising ``ckr`` edge, which
       follows the rising ``ref_clk`` edge by at most one DCO period plus the retime delay. Setup margin
       is about 2 ns less that delay, hold margin about 2 ns.
   * - ckr
     - ref
     - code, e, fine code, integrator, K, 1/K, spread offset, read-back fields
     - Timing alone. Launched on ``ckr`` within one DCO period plus the retime delay after a rising
       ``ref_clk`` edge, taken on the next rising ``ref_clk`` edge. Static while the ring is stopped.
   * - done
     - ckr
     - capture word
     - Timing alone. ``done`` rises 1 to 1.7 ns after ref, and the next ``ckr`` edge comes about 2.5 ns
       later.
   * - ckr
     - fb
     - modulus
     - Timing alone. Loaded on the falling edge of fb, four or more DCO periods after its rise and after
       the ``ckr`` edge that set it.

The timing-alone crossings are timing exceptions for the flow's constraints. The ref-to-ckr and
ckr-to-ref paths are constrained as paths between two clocks of one period with the retime delay
plus one DCO period of skew (0.45 ns at 4 GHz and ss), and the done and fb paths as in the
constraints of the loop core.

Closed-loop results
-------------------

These figures come from the RTL in Icarus around the behavioural plant of the closed-loop testbench
(``tests/rtl/tb_logic_plant.sv``), not from the fitted model or from transistors. The plant has a
capacitor-tuned ring (band 0 at mid fine code 9.2 GHz, 31 bands over a period ratio of 3.1, the fine
bank 4 band steps wide), a retime flop, a divider with 140 ps of delay taking its modulus at each
division boundary, and a 14 ps TDC. Scale stretches every ring period (1.55 stands in for a slow ring,
0.75 for a fast one). Cold lock is the time from the enable write to the ``locked`` pin, which needs
64 cycles under 2 LSB. Relock is the time from the standby release to the start of 16 cycles under
2 LSB. Each ring drift is 1% of the period. K and 1/G are compared with the plant's own values at the
locked codes.

.. list-table:: Closed-loop testbench results
   :header-rows: 1

   * - Case
     - Result
   * - cold start at 16.0, 20.5, 24.0
     - locked in 4784, 4792, 4744 ns. K error -0.5%, +1.4%, +4.3%. 1/G error +6.6%, +6.7%, -0.4%.
   * - cold start at 24.0, ring scaled by 1.55 (no band reaches the word at mid fine code)
     - band 0 kept, locked in 4760 ns, cal_err low
   * - cold start at 16.0 to 16.4 in 16 steps, ring scaled by 0.75
     - band 30 up to 16.24 and band 29 from 16.27, locked in 4792 to 4848 ns
   * - 10.0, and 31.0 with the ring scaled by 1.55 (out of reach)
     - cal_err set at 2156 ns, band 31 and band 0 held
   * - ring never starts
     - CAL_ERR with cal_err and timeout at 288 ns
   * - wake at 24.0 and 16.0 after a 1% slow-down, at 16.3 and 20.7 after a 1% speed-up
     - relock in 164, 160, 164, 160 ns, ``locked`` at 432 ns
   * - 3% frequency step in lock at 24.0
     - lol set, cleared by one STATUS read
   * - spread on at 24.0, 36 windows of 256 cycles
     - locked throughout without lol, depth 0.472% between the extreme windows

The spread profile alone gives 0.49999% at words 16 and 24, with its peak at cycle 3968 and the
nominal word again at cycle 7936. The 256-cycle windows of the closed-loop case blunt the apex.
Cold lock sits within 160 ns of the 5 us budget. The five band-search counts take about 1 us, and the
128-cycle count pairs of the nearest-band decision and of the coarse G about 1.1 and 1.3 us.

Verification signals
--------------------

A testbench can read these signals by hierarchy under the ``vinsco_logic`` instance.

.. list-table:: Internal signals
   :header-rows: 1

   * - Signal
     - Domain
     - Format
   * - ``state``
     - ref
     - sequencer state, as in the state table
   * - ``k_gain``, ``k_inv``, ``setpoint``
     - ckr
     - Q5.8, Q0.16, Q5.8
   * - ``g_inv``
     - ref
     - Q9.7
   * - ``integ``
     - ckr
     - Q4.32, signed
   * - ``fine_code``, ``fine_center``
     - ckr, ref
     - 0 to 256
   * - ``code``, ``e``, ``r``
     - ckr
     - 0 to 31, Q6.8 signed, Q1.20 (the residue behind e)
   * - ``fcw``, ``modulus``, ``spread_offset``
     - ckr
     - Q5.20, 8 to 31, Q5.20
   * - ``locked_ckr``, ``lost_ckr``
     - ckr
     - lock detector output and one-cycle loss pulse
   * - ``sequencer.phase``, ``sequencer.step``
     - ref
     - sub-state and cycle count within a state
   * - ``sequencer.wake_drift``, ``sequencer.wake_valid``
     - ref
     - measured drift a cycle (Q.8 LSB) and the pairs used
