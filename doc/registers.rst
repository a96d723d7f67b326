Loop logic
==========

The loop logic (``vinsco_logic``) is synchronous logic in four clock domains. The reference domain
(``ref_clk``) holds the reset synchroniser, the register block, the sequencer and the standby control.
The retimed clock ``ckr`` holds the loop core (encoder, phase error, coefficients, PI filter,
fine-code sigma-delta, accumulator), the learning of K, the spread profile and the lock detector.
``done`` clocks the 64-bit capture register, and ``fb`` clocks the modulus register and the frequency
counter. The modulus register's table, the divider code of the next modulus less each move of -7 to 7
for the accumulator's modulus and the second restart modulus, is loaded on the rising ``ref_clk`` edge
from the values that those moduli take at the ``ckr`` edge that follows it, 27 to 309 ps later, and a
fall of fb only selects an entry by its move. A fall after ``ckr``, as every fall in lock is, takes the
registered moduli; a fall between the two edges, which comes only while the loop is not locked, takes
the coming ones. ``ckr`` runs only while the ring runs, so every sequence is controlled from the
reference domain.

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
     - One-LSB accumulator dither (off at a whole word) and fine-code sigma-delta.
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
     - 13:0
     - k_gain
     - 8192
     - K, the DCO period in TDC steps, Q6.8 (32.0 at reset).
   * - K
     - 31:16
     - k_inv
     - 2048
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
     - PI integrator bits 36:5, fine codes in Q9.22.
   * - COUNT
     - 11:0
     - count
     - 0
     - fb edges in the last count window.

The fields read back from the ``ckr`` domain (CODES, K, INTEG) are static while the ring is stopped.

Pins
----

``locked`` is the lock detector, forced low while the loop is open. ``lol`` is the STATUS bit.
``cal_err`` is set when no band reaches the word or the ring does not start, and stays set, with the
loop open and the band held, until the enable bit is cleared or ``rst_n`` is asserted. ``dco_en`` low
stops the ring. ``div_rst`` holds the divider and is released on a rising ``ckr`` edge, that is on the
first ring edge after a reference edge.

Loop core
---------

The capture word is encoded at the first ``ckr`` edge after ``done``, and the phase error
e = code - setpoint - K r is registered there with its hold and restart-alignment decisions. K r comes
from a register loaded one edge ahead, so only the ones count and one subtraction lie between the
capture register and that edge. At the next edge the PI filter acts on the registered e, and the
fine code, after the first-order sigma-delta, the clamp to 0 to 256 and the thermometer decode, is
registered. The fine code for an fb edge is therefore loaded at the second ``ckr`` edge after it, two
reference cycles of loop delay, and the loop gain is L(z) = (kp + ki z/(z - 1)) z^-2/(z - 1).

The capture word q[63:0] comes from the 64-step TDC plane, bit k - 1 from the comparator of code k. Its
rows wrap every eight codes, so a comparator near its threshold can leave a bubble, and the encoder
counts the word's ones instead of looking for its top bit. The count saturates at 63. No time difference sets the top
comparators while the bottom two stay clear, so a word with bits 1:0 low and bits 63:62 high reads as
code 0, a saturated code that holds the integrator. The setpoint is (64 - K)/2, which centres the residue's swing of K LSB in the 64 codes, and
codes 0 and 63 are the saturated ends that hold the integrator (0) or act as the largest late error
(63).

The filter holds its integrator in fine codes. With ci = KI/(K G) and cs = (KP + KI)/(K G),

* integ += ci e,
* steer = integ + cs e, taken from the integrator before its update,
* fine code = fine centre - steer.

cs e is the proportional term plus this cycle's integral step, so one product lies in the path from e
to the fine code. A held conversion (code 0, a restart or ``freeze``) keeps the integrator and drops
the proportional term, so the steer is the integrator alone. While the loop is open the fine code is
the fine centre and the integrator is loaded with its reset value.

At a whole word (the word's 20 fraction bits all 0) the core rests differently, because there the
accumulator does not move and K r is a constant set by whatever residue the accumulator holds:

* The offset setpoint + K r is rounded to a whole LSB (a half rounds up), so the loop rests in the
  middle of a TDC step instead of toggling between two codes at a duty set by that residue.
* The accumulator's dither is off. It has no fraction to spread there, and its mean of half an LSB
  a cycle would walk the residue, and with it the rounded offset, across a whole TDC step about once a
  millisecond.
* Repeat blanking. When e is one LSB after an edge at 0, the loop has just left rest, and its
  proportional kick reaches the phase three conversions later (two edges of loop delay and the ring's
  own integration). A one-LSB e of the same sign at the next two edges was converted before the kick
  arrived, so it keeps its integral step and loses its kick (the steer is integ + ci e, the
  integrator's own sum). Without it each crossing of a TDC step's edge gave three kicks, about 0.35
  LSB, where one brings the phase back. An error that stays at one LSB without leaving rest, as after
  a wake while the ring drifts, is never blanked, nor is any error over one LSB.

A fractional word keeps the exact offset and the dither, since there K r moves each edge and cancels
the residue's swing; there e is a whole LSB only where K r happens to land on one. In cocotb cold starts
around the plants fitted at tt, ss and ff (model bench runs on commit 74e93ad), the steady 16-cycle
windows over 4096 cycles at 16.00 and 24.00 fell from an rms of 21.8 and 41.7, 49.6 and 52.0, and
26.4 and 13.1 ppm to 11.8 and 15.4, 13.7 and 25.3, and 9.6 and 7.4 ppm, and their worst from 82.4 and
91.4, 129.8 and 140.8, and 62.1 and 51.6 ppm to 37.7 and 55.9, 69.2 and 94.9, and 27.5 and 30.2 ppm.
The earlier figures are the clean-clone CI run on 608d3c2; the block benches gave the same plants in both. The record of
attempts at the cold-lock row holds the variants that were tried.

ci and cs are computed from ``k_inv``, ``g_inv``, ``kp`` and ``ki`` by a free-running pipeline of two
``ckr`` stages, one product each: k_inv g_inv, then the two gains times that product. g_inv arrives on
the falling ``ref_clk`` edge, so the first product is formed as two 16 by 8 products over its bytes
and summed in the second stage. A change of any input reaches the filter two edges later. K changes at
most every 17 edges and G once a calibration, and the raised-gain modes last 8 cycles or more.

.. list-table:: Number formats of the loop core
   :header-rows: 1

   * - Quantity
     - Format
     - Unit
   * - e
     - Q7.8, signed
     - TDC LSB
   * - ``k_inv``
     - Q0.16
     - DCO periods a TDC LSB
   * - ``g_inv``
     - Q9.7
     - fine codes a DCO period a reference cycle
   * - ``kp``, ``ki``
     - Q0.16
     - gains of the normalized loop
   * - k_inv g_inv
     - Q9.23
     - fine codes a TDC LSB
   * - ci
     - Q9.19, rounded
     - fine codes a TDC LSB
   * - cs
     - Q10.19, rounded
     - fine codes a TDC LSB
   * - integrator
     - Q9.27, signed, saturating at 512 codes either side
     - fine codes
   * - steer
     - Q18.27, signed
     - fine codes
   * - sigma-delta residual
     - 10 fraction bits
     - fine codes

At K 54 and 1/G 80, the smallest values in use, ci is 0.0034 codes a LSB, held to 2.8e-4 of its
value, and cs to 6e-6. The products ci e and cs e are exact in Q.27, so the integrator neither loses
nor biases a step, and neither rounding moves the bandwidth or the peaking by a visible amount.

The word is registered ahead of the accumulator, and the two restart moduli and their select are
registered beside it from the same input, so a new word reaches the accumulator, and its modulus the
divider, one edge after it reaches the core. The accumulator also takes the dither enable one edge
late, and the spread profile registers the word and then its step (word x 5412), so its ramp moves by
the word of two edges before. ``vinsco_logic`` passes the wake mode's setpoint of 32 and K of 0 to
the core from a ``ckr`` copy of the mode, one edge after the word. Each of these inputs is launched
on the falling ``ref_clk`` edge, and the registers keep the sums and products behind them out of that
half cycle.

.. list-table:: Parameters of ``vinsco_loop``
   :header-rows: 1

   * - Parameter
     - Default
     - Meaning
   * - ``FINE_RESET``
     - 128
     - fine code from reset
   * - ``BAND_RESET``
     - 16
     - band from reset
   * - ``INTEG_RESET``
     - 0
     - integrator from reset and while the loop is open, Q9.27 fine codes
   * - ``FCW_RESET``
     - 0
     - held word from reset, Q5.20, so that a core run straight from reset takes its word at the first edge

``vinsco_logic`` drives the gains as constants selected by mode, formed by a shift and an add. They
were set on the sampled loop with its two cycles of delay. With that delay a proportional gain of x4
alone peaks by 11 dB on the model, so every raised mode is held near the normal loop's peaking. The
figures are those of the z-domain model at the design K and G.

.. list-table:: Loop gains (Q0.16)
   :header-rows: 1

   * - Mode
     - KP
     - KI
     - Bandwidth
     - Peaking
   * - normal
     - 7563
     - 152
     - 8.0 MHz
     - 1.15 dB
   * - learning gear (KP x1.5, KI x2)
     - 11344
     - 304
     - 15.3 MHz
     - 1.21 dB
   * - wake, first 12 cycles (KP x1.5, KI x4)
     - 11344
     - 608
     - 16.3 MHz
     - 2.39 dB
   * - wake, next 12 cycles (KP x1.25, KI x2)
     - 9453
     - 304
     - 11.7 MHz
     - 1.56 dB

In the learning gear, KI x2 is the shift nearest the x2.25 that would keep the normal loop's damping,
and it leaves the peaking at 1.21 dB. The wake's first gear takes up the remainder of the second
measurement faster at the cost of its peaking (2.58 dB with the loop gain 30% high, 2.73 dB 30% low);
without the gears the worst relock of the six corner and word cases of the model's plants grew from
424 to 528 ns. The gear is selected by ``gear_mode`` from the sequencer.

Divider restart
---------------

The transistor divider ends its first division 9 ring edges after ``div_rst`` falls, whatever modulus
it holds, and fb follows the ring edge by 47 ps at tt and 68 ps at ss. A release on a ``ckr`` edge
therefore puts the first fb about ten ring periods after ref, well outside the TDC window. The modulus
register supplies two fixed divisions after every release that follows a hold of the sequencer's. The
release at the end of reset follows none and keeps the accumulator's moduli, as the settling and cycles
runs start their divider preset and running. The first fixed division goes straight to the divider
while it is held, and the first fall of fb loads the second. With the 9 edges they make up twice the
word, rounded, so the third fb after the release lands one ring phase (0 to 1 DCO period) plus the
divider delay after ref. The accumulator's modulus of the first ``ckr`` edge after the release sets
the fourth division, which keeps the residue's three-edge delay.

.. list-table:: Restart divisions (N is the word's integer part)
   :header-rows: 1

   * - Word
     - First
     - Second
   * - under 13
     - accumulator
     - accumulator
   * - 13 to 15
     - 8
     - round(2 word) - 17
   * - 16 and above
     - N - 8
     - round(2 word) - 9 - (N - 8)

The conversions while the divider is held and the six after its release hold the integrator and add no
proportional term. The third conversion after the release is the first from an fb that the accumulator
times. Its phase error in DCO periods (e/K, formed from the registered e) is subtracted from the
accumulator once at the next edge, its whole periods through the carry into the modulus, so the loop
closes with no phase step whatever the ring's phase at the release. When that conversion is saturated
while the loop is closed and not frozen, the divider is held for one cycle and released again, at
another ring phase. The release that follows reset is neither held nor aligned, so ``vinsco_loop`` run
straight from reset (``div_hold`` tied low) keeps its start.

A code of 0 holds the integrator and also drops the proportional term. Code 0 reads alike for an
fb up to 2 ns early and for one more than about 1.3 ns late (its ``done`` comes after ref falls and
captures a cleared word), so a proportional kick on it can push the phase further out. In a cocotb
trace of the tt cold start around the fitted plant without this rule, the proportional term on code 0
raised the fine code by 9 while fb was 1.6 ns late, so the phase moved further out. Code 63 is always
late and is taken as the largest late error, with both terms. A hold there left a slow ring slow while
fb drifted further out, and the loop did not come back.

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
     - Ring stopped, loop open, divider held, K at 32.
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
     - 320
   * - 6
     - LEARN
     - Divider restarted and aligned, loop closed with the word offset by 33/256, 32 cycles of
       settling (the first 16 in the learning gear), then K learnt over 128 cycles. The fine code is
       summed over the last 64.
     - 162
   * - 7
     - REFINE
     - Word stepped back and, two cycles later, the fine centre moved by 33/(256 G) codes. The fine code
       is summed over 64 cycles from 32 cycles after the step. The lock detector is armed at the step
       back.
     - 97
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
     - Ring stopped. Band, integrator, K and 1/G held. Left after 2 cycles for each landing read at
       standby entry, then when standby falls.
     - 2, then until wake
   * - 11
     - WAKE
     - Ring restarted at the held codes: a landing read at standby entry, or the wake's landing, search,
       two corrections and close (Standby and wake).
     - 4 for a landing read, about 24 to 40 for a wake
   * - 12
     - CAL_ERR
     - Loop open, band held, ring running.
     - until enable is cleared

The frequency count compares the count over 2^L cycles at modulus 8 with the word times 2^L / 8.
1/G follows from the counts c16 and c240 at fine codes 16 and 240 as
112 (c16 + c240) / (word (c16 - c240)), and the fine centre is interpolated between them in period,
which is near linear in the fine capacitance while the frequency is not:
fine = 16 + 224 (c16 - T) c240 / (T (c16 - c240)), with T = 16 word, where word is the learning word
(the word plus or minus 33/256). Without this preset the ring is left up to half a band from the word,
the phase runs through the TDC window in a few cycles, and the integrator is held on every saturated
code. In the closed-loop testbench with the fine centre left at 128, the cold starts at 24.0, at 20.5
and at 24.0 on the slow ring did not lock within 6 us, and the one at 16.0 did.

The fine code settles to a change of 33/(256 G) codes across the word step back, so 1/G is refined as
512/33 times the change of the two 64-cycle sums (a multiply by 1016801 in Q.16). The fine code is
averaged rather than the integrator, because at an integer word the integrator crawls through the TDC's dead zone for well over the 32
settling cycles while the fine code has settled. A refined value more than a factor of 2 from the
coarse one is discarded. The offset is added when the word's fraction is under 1/2 and subtracted
otherwise, so the learning word's fraction stays 33/256 or more from an integer and r keeps sweeping
(at 15.8762, an upward offset gave a learning word of 16.0051 and K stayed at 16.7 against 23.9 at ff).
At words of 30 and above it is subtracted, because the accumulator cannot take the carry above
modulus 31. The step back also moves the fine centre by the coarse 33/(256 G) codes, so the loop makes up only the error of the coarse G. Without it the 0.8% step at ff and 16.0
(3 LSB a cycle against a window of about 4 LSB either side) saturated the code at once and the loop
never came back. The fine centre moves two cycles after the word, because the core registers the word
ahead of its accumulator and the divider takes a new modulus one division after the accumulator.
Moved in the same cycle, the ring stepped one division early and fb came K/8 LSB late (about 3 LSB at
ff). In cocotb cold starts around the fitted plants at 16.0 and 24.0, with the former offset of 1/8, the
largest ``|e|`` in the 24 cycles from the step back was 0.79 to 1.38 LSB with the move two cycles after
the word, against 1.79 to 3.05 LSB one cycle after it and 1.00 to 3.95 LSB three cycles after it. The
cycle is the localparam ``FORWARD_STEP`` of the sequencer, and it must follow any register added between
the fine centre and the ring or between the word and the modulus.

The offset is near 1/8 rather than 1/32, so r sweeps about every 8 cycles and the K r error is a
31 MHz sawtooth, four times the loop bandwidth. At 1/32 (7.8 MHz) the loop follows most of the error,
which leaves the LMS a small gradient. The offset is 33/256 and not 1/8 itself, because with 1/8 r
takes only eight values, and where K/8 lies near a whole TDC step (1.03 at ss) every sample falls at
nearly the same quantization phase of the TDC and the LMS learns that phase's local slope. With 33/256,
r does not repeat within the 128 learning cycles and each sweep starts 1/32 of a DCO period later than the one before, so the samples
cover the TDC step at every K. The step back is the same 0.13 DCO period a cycle as with 1/8.

A dither of the reference phase (a random offset added to the accumulator and cancelled through r)
cannot take the place of the word offset. The divider moves fb only in whole DCO periods, so an offset
added to the accumulator moves r by its fraction while fb stays, and e carries K times the offset. In
cocotb cold starts around the ss plant table with such a dither, the learnt K stood -42 to +4% from
Tdco/D.

Normalization
-------------

K is learnt by LMS correlation of e against r - 1/2, with a step of 1/2 for the first 64 cycles of
learning, 1/8 for the remaining 64, and 1/64 when tracking. The smaller step averages the TDC's
quantization over the last 64 cycles, once K has left its start value. In RUN, K is updated only
while the word's fraction is more than 1/64 from an integer. K stays within 8 to 60 and is held in any cycle whose code is 0 or 63 (the integrator only on 0). 1/K is
recomputed by a sequential divider every 17 ``ckr`` cycles, and the setpoint is (64 - K)/2. The PI
gains are kp = 0.1154 and ki = 0.002319 (7563 and 152 in Q0.16, see Loop core). During the first 16
cycles of learning and after a wake they are raised as described there and under Standby and wake.

Spread profile
--------------

The spread profile is a triangle on the word, 7936 reference cycles a period (31.50 kHz), from the
nominal word down by 0.50% (3968 steps of word x 5412 / 2^32 each). It runs while the spread enable bit
is set and the loop runs, finishes its period when the bit is cleared, and is frozen in standby and
during the wake measurement.

Lock detection
--------------

``locked`` judges the window of the relock row: it is set at the edge whose last 17 conversions (16
reference cycles) all have ``|e|`` under 2 LSB and no code of 0 or 63, and whose phase change
``|e[n] - e[n-16]|`` is at most 0.0016 N K LSB, which is 100 ppm over 64 ns (one LSB is 4 ns / (N K)).
The threshold follows the word and K three edges late, in sixteenths of an LSB, and the history
holds e to a sixteenth of an LSB. The lock is lost after 4 consecutive codes of 0 or 63, or 16
consecutive cycles with ``|e|`` over (64 - K)/4 LSB, which sets lol. A 100 ppm window is 0.6 to 1.2 TDC
steps, so the frequency test sees the TDC's quantization: over the model bench's steady runs and wakes
(commit e4b6863) it gave 4, 125 and 0 false locks and 125, 103 and 82 missed locks at tt, ss and ff.

Standby and wake
----------------

``standby`` is synchronised to ``ref_clk`` and taken in RUN; during a cold start the request waits until
RUN. The integrator is frozen, the divider held and the spread profile frozen, and 4 cycles later
``dco_en`` falls. Before the ring rests the logic reads its landing four times at the held codes: the
ring is stopped, started again on a rising reference edge with the word set to its nearest integer N,
r held at 0 and the setpoint at 32, and the third fb after the divider's restart is converted two
reference cycles after the start. The mean of the four codes, less the 2 K (N - word) that the word's
fraction adds over those two cycles, is the held landing. This takes about 44 reference cycles, and
the ring then rests until ``standby`` falls. The landing is read at every standby entry, so that it
belongs to the codes held through that standby.

The wake repeats the start at the held codes and goes through these steps (``sequencer.wake_step``):

.. list-table:: Wake steps
   :header-rows: 1

   * - Step
     - Action
     - Reference cycles
   * - 1, landing
     - The ring starts on a rising reference edge. The divider's hold is released while the ring is
       stopped, so the ring's first edge releases it, and the landing is read 4 cycles after the start.
     - 4
   * - 2, search
     - A saturated landing (code 0 or 63) gives the drift's sign and its least size. Each following cycle
       moves later divisions by whole DCO periods so that the conversion 5 cycles later covers the next
       range of drift, each range's low edge under the high edge of the one before. The moves go through
       the modulus register, which takes up to 7 a fall of fb off the next modulus, and the moves inside
       each fb edge travel with its conversion (``code_moves``).
     - 0 when the landing is inside the window, about 6 to 12 at tt and ff
   * - 3, first correction
     - The drift is the first valid conversion's lag less the held landing, with its moves counted back
       in periods of the drifted ring (K + rate / N LSB each), over its age. Less the word fraction's own
       drift, it goes through 1/K and 1/G into the fine centre. Where the fine code would leave 72 to 184,
       40 codes inside the tracking limits, the band is stepped once or twice at its cold-start size
       (224 times the nearest-band counts' step over the counts' change across the fine range). The core
       returns to the word, and one move brings fb near mid code once the ring runs at it.
     - 4 to 5
   * - 4, second measurement
     - From the third cycle after the correction, at least five conversions at the word give the
       remaining slope, by least squares where all are valid and no move lies between them, else from
       differences of neighbouring conversions with a fresh intercept after each move (up to 12 reads).
       The last read places fb near mid code. The remainder goes through 1/K and 1/G into the held
       integrator with its fraction, and corrects the stored band step's size.
     - 11 to 13
   * - 5, close
     - One cycle after the second correction the core aligns its accumulator on the conversion then
       read, holds the filter for the conversions before the shift reaches them, and the loop closes at
       the wake's gears with the fine-code dither on.
     - 24 at the gears
   * - relock
     - ``locked`` rises at the end of the first window that meets the relock row.
     -

The ring runs from step 1 on, so ``clk_out`` never stops during a wake, and it runs at the held codes
until the first correction, then within the measured drift's remainder; ``locked`` tells the system when
the clock meets the row. lol stays masked until the loop closes. The wake's relock still misses 200 ns:
see the relock row in ``signoff/pending`` and its record of attempts.

Time-outs
---------

.. list-table:: Time-outs
   :header-rows: 1

   * - Sequence
     - Limit (reference cycles)
     - End state
   * - ring start after enable (no ``ckr``)
     - 64
     - CAL_ERR with cal_err and timeout set and the ring left enabled
   * - ring start on wake (no ``ckr`` 7 cycles after the start)
     - 7
     - CAL_ERR with cal_err and timeout set and the ring left enabled
   * - cold start from enable to lock
     - 2048
     - timeout set, loop left running in RUN
   * - wake from the standby release to lock
     - 256
     - timeout set, loop left running in RUN
   * - every other state
     - fixed length, at most 320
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
     - wake moves (``moves_sent_late``)
     - Timing alone, and only while the wake's frozen loop sends moves. The count is copied on the
       falling ``ckr`` edge, so it has most of a reference cycle to reach the next fall of fb. A count
       caught at a fall before it settles delays its moves by one division, and the moves inside each
       fb edge travel with its conversion, so the controller reads where they landed.
   * - ckr
     - fb
     - modulus, restart moduli
     - Timing alone. Loaded on the falling edge of fb, four or more DCO periods after its rise and after
       the ``ckr`` edge that set it. The restart moduli come from ``ckr`` registers through a select.
       The first reaches the divider directly; it is static while the divider is held and changes at
       most at the releasing edge, 9 ring edges before the divider takes it.

The timing-alone crossings are timing exceptions for the flow's constraints. The ref-to-ckr and
ckr-to-ref paths are constrained as paths between two clocks of one period with the retime delay
plus one DCO period of skew (0.45 ns at 4 GHz and ss), and the done and fb paths as in the
constraints of the loop core.

Closed-loop results
-------------------

These figures come from the RTL in Icarus around the behavioural plant of the closed-loop testbench
(``tests/rtl/tb_logic_plant.sv``), not from the fitted model or from transistors. The plant has a
capacitor-tuned ring (band 0 at mid fine code 9.2 GHz, 31 bands over a period ratio of 3.1, the fine
bank 4 band steps wide), a retime flop, a divider that ends its first division 9 edges after a release
and then takes its modulus at each division boundary, with 47 ps from the ring edge to fb, and a 7 ps
TDC of 64 codes. Scale stretches every ring period (1.55 stands in for a slow ring, 0.75 for a fast
one). Cold lock is the time from the enable write to the ``locked`` pin. Relock is the time from the
standby release to the start of 16 cycles under 2 LSB. A wake's drift is 3.4% or 4.0% of the period,
about the largest 20 C drifts of the dco bench at tt and ff. K and 1/G are compared with the plant's own values at the locked codes. 64 cycles
after lock the ring's mean frequency over 256 reference cycles, timed over whole ring periods, must lie
within 100 ppm of the word. It lay within 3.1 ppm in every case that locked. The table gives the runs
of the testbench on the logic of the commit that adds this table.

.. list-table:: Closed-loop testbench results
   :header-rows: 1

   * - Case
     - Result
   * - cold start at 16.0, 20.5, 24.0
     - locked in 4272 ns each, within 2.3 ppm of the word 64 cycles later
   * - cold start at 24.0, ring scaled by 1.55 (no band reaches the word at mid fine code)
     - band 0 kept, locked in 4272 ns, cal_err low
   * - cold start at 16.0, 16.1333, 16.2667 and 16.4, ring scaled by 0.75
     - band 30 up to 16.2667 and band 29 at 16.4, locked in 4272 ns each
   * - 10.0, and 31.0 with the ring scaled by 1.55 (out of reach)
     - cal_err set, band 31 and band 0 held
   * - ring never starts
     - CAL_ERR with cal_err and timeout
   * - wake at 16.0 after a 3.4% and a 4.0% slow-down, and after the same speed-ups
     - relock in 140 and 224 ns (miss), and 160 and 168 ns
   * - wake at 24.0 after a 3.4% and a 4.0% slow-down, and after the same speed-ups
     - relock in 132 and 208 ns (miss), and 196 and 172 ns
   * - wake at 16.3 and 20.7 after a 3.4% and a 4.0% slow-down
     - relock in 916, 464, 692 and 692 ns (misses)
   * - wake at 16.3 and 20.7 after a 3.4% and a 4.0% speed-up
     - none within 400 cycles at 16.3, 576 and 700 ns at 20.7 (misses)
   * - 3% frequency step in lock at 24.0
     - lol set, cleared by one STATUS read
   * - spread on at 24.0, 36 windows of 256 cycles
     - locked throughout without lol, depth 0.472% between the extreme windows

At the fractional words the second measurement is made with the core at the word, where e reads the
residue through K, and its slope is either saturated or tilted, so the loop closes with a remainder
that its integrator takes hundreds of nanoseconds to remove (relock record, attempt 6).

The spread profile alone gives 0.49999% at words 16 and 24, with its peak at cycle 3968 and the
nominal word again at cycle 7936. The 256-cycle windows of the closed-loop case blunt the apex.

Logic bench results
-------------------

The logic bench (``python3 -m vinsco.logic``) runs the RTL in Icarus under cocotb around the plant
fitted to the transistor block benches at tt, ss and ff (``tests/cases``). It checks lock to 100 ppm
within 5 us, K within 5% of Tdco/D, relock to 100 ppm and 2 LSB within 200 ns and the fine code at the
relock read inside 72 to 184. A case that misses fails its cocotb test too, after its record is saved.
The table lists each case as the bench printed it in the run ``signoff sim signoff/vinsco.toml logic`` on
commit e4b6863, in which 5 of the 12 cases failed, all wakes. The figures come from the RTL around the
fitted plants, not from the model's z-domain analysis or from transistors.

.. list-table:: Logic bench cases (RTL, fitted plants, commit e4b6863)
   :header-rows: 1

   * - Case
     - Outcome
     - Figures
   * - cold start tt 24.00
     - pass
     - lock 4.294 us, K 22.602 against 23.02 (-1.8%)
   * - cold start ss 24.00
     - pass
     - lock 4.326 us, K 16.523 against 16.715 (-1.1%)
   * - cold start ff 16.00
     - pass
     - lock 4.294 us, K 46.859 against 47.429 (-1.2%)
   * - band search sweep ff, words 15.794 to 16.206
     - pass
     - slowest lock 4.51 us
   * - wake ff 16.00, +20 and -20 C (4.20% and -3.99%)
     - fail
     - relock in 232 and 424 ns
   * - wake tt 24.00, +20 and -20 C (2.70% and -2.60%)
     - fail
     - relock in 196 and 204 ns
   * - wake ff 16.00 +20 C, from a cold start
     - fail
     - relock in 232 ns
   * - wake ff 16.00 -20 C, from a cold start
     - fail
     - relock in 260 ns
   * - wake tt 16.00 +20 C, which needs a band step
     - fail
     - relock in 216 ns, band 16 to 15, fine code 130 at the relock read
   * - unreachable ss 29.00
     - pass
     - cal_err after 547 cycles
   * - spread on and off tt 24.00
     - pass
     - 0.494%, 31.502 kHz, top -27.2 ppm
   * - loss of lock ff 16.00
     - pass
     - lol after 14 cycles

On the 32-step plane (commit 74e93ad) one word of the ff sweep near 16.00 never locked, because there
the fb phase moves nearly one TDC step a cycle and the quantization error beats inside the loop
bandwidth. With the 64-step plane every word of the sweep locks. The wake misses are set out in the
relock row's record of attempts.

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
     - Q6.8, Q0.16, Q6.8
   * - ``g_inv``
     - ref
     - Q9.7
   * - ``integ``
     - ckr
     - Q9.27 fine codes, signed
   * - ``fine_code``, ``fine_center``
     - ckr, ref
     - 0 to 256
   * - ``code``, ``e``, ``r``
     - ckr
     - 0 to 63, Q7.8 signed, Q1.20 (the residue behind e)
   * - ``fcw``, ``modulus``, ``spread_offset``
     - ckr
     - Q5.20, 8 to 31, Q5.20
   * - ``locked_ckr``, ``lost_ckr``
     - ckr
     - lock detector output and one-cycle loss pulse
   * - ``sequencer.phase``, ``sequencer.step``
     - ref
     - sub-state and cycle count within a state
   * - ``sequencer.wake_step``, ``sequencer.wake_phase``
     - ref
     - wake step (0 none, 1 landing, 2 search, 3 first correction, 4 second measurement, 5 gears) and
       sub-state
   * - ``sequencer.landing_ref``, ``sequencer.rate``, ``sequencer.moves_issued``
     - ref
     - held landing (Q.8 LSB), the lag's rate (Q.8 LSB a cycle) and the whole periods sent
   * - ``code_moves``
     - ckr
     - whole periods of the wake's moves inside the converted fb edge
