VINSCO datasheet
================

VINSCO is a spread-spectrum fractional-N clock generator for the ASAP7 predictive FinFET kit at 0.7 V.
It synthesises 4.0 to 6.0 GHz from a 250 MHz reference as a divider-based all-digital PLL. A 32-step
two-dimensional Vernier TDC compares the reference with the divided clock of a three-stage ring DCO,
and synthesised logic filters the phase error, cancels the divider's known residue and steers the
ring's band and fine capacitor banks. The logic starts, calibrates and relocks the loop by itself.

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
     - phase error under 2 LSB for 64 cycles
   * - ``lol``
     - output
     - loss of lock, held until the status register is read
   * - ``cal_err``
     - output
     - no band reaches the target; the loop stays open with the band held
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V +-5%

The register map, the start-up sequence, normalization, spread, standby and wake, the time-outs and
every clock-domain crossing are described in *Loop logic*.

Operation
---------

After reset the loop waits for the enable bit of CONTROL. It then searches the band by counting fb at
modulus 8, decides between the last two bands on 128-cycle counts, measures the fine-code gain G
from two counts, closes the loop with the control word offset by 1/8 while K (the DCO period in TDC
steps) is learnt, steps the word back and refines G. The loop then tracks with a PI filter whose input
is the phase error in DCO periods (e/K) and whose gains are divided by G, so that the bandwidth is
about 8 MHz in every band at every corner. A first-order sigma-delta dithers the fine code's fraction
at the ckr rate. With spread enabled the control word follows a triangle of 7936 reference cycles
(31.50 kHz) down to 0.50% below the nominal word.

Timing exceptions
-----------------

Two loop paths cross clock domains by timing alone and must be constrained as exceptions:

* The capture word, from ``done`` (the TDC's end of conversion) to the next rising ``ckr``. ``done``
  rises 0.83 ns (ff) to 1.59 ns (ss) after the reference edge (``tdc`` bench, schematic), and the
  settling runs print the least time from ``done`` to the next ``ckr`` edge as
  ``loop.capture_margin_ns`` (table below).
* The modulus, from ``ckr`` to the falling edge of ``fb`` that loads it, four or more DCO periods
  after ``fb`` rises.

Model against transistors
-------------------------

The loop bench compares the fitted model with two settling transients at each corner: a lock run of
74 cycles from an 8 LSB phase error, and a step run started in lock with a frequency step at its
fourth cycle. In both, the divider's own fb output stage drives the TDC's stop and the plant runs at
the band and fine code that the logic sends from reset. Every conversion's code, rebuilt from the
logic's phase error and residue, must lie within 1.5 LSB of the middle of the bin of the phase read
from the analog ref and stop edges (half a step of quantization, and one step for the stop edge and
the 5 ps time step against the TDC bench's thresholds), or the bench fails; the largest difference is
printed as ``loop.phase_check_lsb``. The step is sized on the model so that its peak phase error is 0.7 of (32 - K)/4 LSB.
Over the 24 cycles after each stimulus the bench takes, for the fb edge times and for the
integrator word, the rms difference between the run and the model, divided by the rms of the
model's own response (the model with the stimulus less the model without it). For the step run the
mean difference over the three settled cycles before the step is taken out first, so that a constant
phase offset between the transistor TDC and its fitted thresholds does not count. The larger of the
two ratios is printed as ``loop.phase_step_pct`` and ``loop.freq_step_pct``. The loop tests run the
metric on models built from the fitted tt plant. A loop gain 30% low gives 22.9% on the phase step and
30.4% on the frequency step. A loop gain 30% high gives 35.8% on the frequency step but only 18.0% on
the phase step, under the 20% bar, which stays in the tests as a listed miss. A model whose integrator
is one cycle late gives 24.6% on the frequency step, almost all of it from the integrator word (the fb
edge times move 3.5%).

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

Lock window
-----------

Lock is judged on the ring's mean frequency over 16 reference cycles, and 100 ppm over that window is
6.4 ps of phase, a third of a TDC step at ss and three fifths of one at ff. Two quantizers set the floor. Taking
their errors as white, the TDC's step (over root 12, through the closed loop and the window's
difference over 16 cycles) puts 27.7, 38.9 and 20.3 ppm rms on the window at tt, ss and ff with the
8 MHz gains. The fine code's first-order sigma-delta adds the fine step times the reference period
over root 12, through the loop's high-pass and the window. The fine bank is built from varactor units
because the earlier switched units (0.126% at ss) added 33.9 ppm rms at ss. With 0.062% it adds
about 17 ppm. Windows over 100 ppm still occur in steady lock. The model bench runs the logic around the fitted
plant for 4096 cycles after a cold start at 16.00 and at 24.00 and prints the window's rms and worst
(table below, ``model.window_rms_ppm`` and ``model.window_worst_ppm``): the worst window at ss 24.00 is
101.4 ppm. At words where K times the word's distance from an integer
comes close to a whole TDC step, the quantization error beats below the loop bandwidth and the ring
follows it, which the logic bench's record of attempts describes.

Wire loads
----------

No layout exists, so every block bench and the model bench were run again on the schematic with every
local wire load doubled (0.3 fF of cwire), and the tt settling run with them. The *Wire-load report*
gives every row's figure and margin at both loads. Every row of the specification that is met at the
normal load stays met at the doubled load. The largest moves are the ss band overlap (28.4 to 27.3%),
the ss top frequency (6.91 to 6.89 GHz, clear of 6.71 GHz), the retime flop's settling at tt and ff
(47.5 to 55.1% and 36.2 to 43.4% of 144.8 ps) and its clock to q at ss (58.1 to 64.5 ps), and the tt
cold lock (4.36 to 4.48 us). The tt settling run's lock moves from 83.7 to 20.6 ppm, which shows how far
its last 16-cycle window depends on the start's timing (see Lock window). The TDC's
step at ss moves from 20.22 to 20.24 ps, so the stretch row on the doubled wire loads is met. The
divider's rows are met at both loads. Its frequency list starts at 1.15 times the ring's top measured in
the same run, and with doubled wire loads it counts right up to 12.29, 8.33 and 17.58 GHz at tt, ss and
ff (1.21 times the ring's top at that load, the divider bench on 97c15a3 in the wire-load study), while
its fb delay moves from 43.8, 61.4 and 32.7 ps to 47.2, 67.1 and 34.9 ps. The margin at the doubled load
is thin, since the next point of the list (1.26 times the top) miscounts at every corner.

The *Crossings report* runs the dco, tdc, divider and blocks benches at slow-cold (ss, 0.665 V, -20 C),
fast-hot (ff, 0.665 V, 105 C) and with the passives at -15% at ss and +15% at ff. Every row is met at
every crossing. The TDC's step at slow-cold is 18.32 ps and its range 586.2 ps, with no code errors.

Figures
-------

Every figure below was printed by a bench of ``signoff/vinsco.toml`` through the sign-off command, one bench
at one corner. Schematic figures come from transistor netlists with junction geometry and wire loads and no
layout. Settling-run figures come from the transistor reference receiver and TDC in closed loop with the
RTL and a ring, divider and retime flop fitted at the corner. Model figures come from the RTL in Icarus
around the plant fitted to the corner's block benches. The mismatch figures come from the TDC's chains
simulated on transistors with each of 20 fixed seeds, and the comparators' offsets from first-order
device sensitivities, not from a transistor run per seed. Every figure in the table below was printed
by the clean-clone CI run on commit 48f3f6f (``signoff run``, one bench at one corner at a time). The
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
   * - lowest frequency, GHz
     - at most 3.95
     - 2.26
     - 1.32
     - 3.75
     - ``dco``, schematic
   * - highest frequency, GHz
     - at least 6.10
     - 10.19
     - 6.91
     - 14.56
     - ``dco``, schematic
   * - least band overlap, % of a band
     - at least 25
     - 45.5
     - 28.4
     - 61.0
     - ``dco``, schematic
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
   * - TDC range, ps
     - at least 300
     - 460.8
     - 647.0
     - 337.6
     - ``tdc``, schematic
   * - TDC step, ps
     - at most 25 at ss
     - 14.40
     - 20.22 (20.24 with wire loads doubled)
     - 10.55
     - ``tdc``, schematic
   * - TDC DNL / INL without mismatch, LSB
     - 0.6 / 1.0 (stretch)
     - 0.016 / 0.017
     - 0.127 / 0.107
     - 0.092 / 0.056
     - ``tdc``, schematic
   * - TDC wrap steps (codes 7 to 8, 14 to 15, 21 to 22, 28 to 29), ps
     -
     - 14.17, 14.25, 14.39, 14.57
     - 17.65, 17.77, 18.00, 18.33
     - 11.25, 11.31, 11.40, 11.53
     - ``tdc``, schematic
   * - TDC chain stage delay sigma, X / Y, LSB
     -
     - 0.034 / 0.029
     - 0.034 / 0.029
     - 0.034 / 0.029
     - ``tdc``, schematic and device sensitivities
   * - TDC end of conversion after ref, ns
     - before ref falls (2 ns)
     - 1.14
     - 1.59
     - 0.83
     - ``tdc``, schematic
   * - TDC power, mW
     -
     - 3.84
     - 3.02
     - 5.08
     - ``tdc``, schematic
   * - TDC DNL / INL, worst of 20 seeds, LSB
     - 0.6 / 1.0
     - 0.450 / 0.393
     -
     -
     - ``tdc_mismatch``, schematic
   * - divider miscounts, moduli 8 to 31 and 15/16 switching
     - 0
     - 0
     - 0
     - 0
     - ``divider``, schematic
   * - divider miscounts after two 10 us holds
     - 0
     - 0
     - 0
     - 0
     - ``divider``, schematic
   * - divider input frequency with no miscount (highest of a list from 1.15 to 1.38 times the ring's top), GHz
     -
     - at least 14.06
     - at least 9.54
     - at least 18.45
     - ``divider``, schematic
   * - retime flop clock to q, ps
     - at most 72.3 (half of 144.8)
     - 39.2
     - 58.1
     - 27.4
     - ``blocks``, schematic
   * - retime flop settling, % of 144.8 ps (6.907 GHz, the ring's top at ss)
     - at most 100
     - 47.5
     - 88.0
     - 36.2
     - ``blocks``, schematic
   * - output swing at 6.1 GHz into 100 fF, % of vdd
     - at least 90
     - 104.4
     - 103.4
     - 105.5
     - ``blocks``, schematic
   * - output rise / fall at 6.1 GHz (20 to 80%), % of the period
     - at most 20
     - 6.7 / 5.6
     - 11.2 / 8.8
     - 4.1 / 3.7
     - ``blocks``, schematic
   * - bandwidth at 16.00 / 24.00, MHz
     - 5.6 to 10.4
     - 8.12 / 7.92
     - 7.93 / 7.49
     - 8.22 / 8.17
     - ``model``, model
   * - peaking at 16.00 / 24.00, dB
     - at most 2
     - 1.05 / 1.07
     - 1.07 / 1.11
     - 1.04 / 1.05
     - ``model``, model
   * - K learnt, error against Tdco/D at 16.00, %
     -
     - -3.5
     - +0.7
     - -3.9
     - ``model``, model
   * - cold lock at 16.00 / 24.00, us
     - at most 5
     - 4.36 / 4.22
     - 4.46 / 4.79
     - 4.20 / 4.21
     - ``model``, model
   * - relock after +20 C / -20 C at 16.00, ns
     - at most 200
     - 464 / none in 1200
     - 272 / 216
     - none in 1200 / 228
     - ``model``, model
   * - relock after +20 C / -20 C at 24.00, ns
     - at most 200
     - 660 / none in 1200
     - 680 / 288
     - none in 1200 / 204
     - ``model``, model
   * - ring drift, ppm of period a kelvin
     -
     - 1488
     - 925
     - 1945
     - ``model``, schematic
   * - down-spread depth, %
     - 0.45 to 0.55
     - 0.495
     - 0.494
     - 0.494
     - ``model``, model
   * - spread profile frequency, kHz
     - 31.34 to 31.66
     - 31.502
     - 31.502
     - 31.502
     - ``model``, model
   * - highest frequency above the nominal with spread, ppm
     - at most 100
     - -27
     - -22
     - -29
     - ``model``, model
   * - rms / worst 16-cycle frequency error over 4096 cycles in lock at 16.00, ppm
     - 
     - 21.2 / 60.4
     - 33.5 / 74.4
     - 15.6 / 63.4
     - ``model``, model
   * - rms / worst 16-cycle frequency error over 4096 cycles in lock at 24.00, ppm
     - 
     - 25.2 / 76.4
     - 35.1 / 101.4
     - 23.1 / 58.0
     - ``model``, model
   * - lock: frequency error over the last 16 of 74 cycles, ppm
     - at most 100
     - 83.7
     - 121.0 (not met)
     - 50.0
     - ``loop``, settling run
   * - lock: largest phase error over the last 16 cycles, LSB
     - at most 2
     - 1.00
     - 1.00
     - 1.00
     - ``loop``, settling run
   * - model against the run, phase step of 8 LSB, %
     - at most 20
     - 1.7
     - 5.3
     - 6.0
     - ``loop``, settling run and model
   * - model against the run, frequency step, %
     - at most 20
     - 5.0
     - 4.0
     - 2.9
     - ``loop``, settling run and model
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
   * - ten transistor cycles with the right count and correction
     - 10
     - 10
     - 10
     - 10
     - ``cycles``, schematic
   * - ten cycles: first / tenth phase error, LSB
     - 2 to 4 / under 1.5
     - 3.06 / 0.89
     - 3.02 / 0.81
     - 3.06 / 0.91
     - ``cycles``, schematic
   * - ten cycles: largest difference from the model's prediction, LSB
     - at most 1
     - 0.03
     - 0.06
     - 0.07
     - ``cycles``, schematic and model
   * - settling runs: largest difference between the logic's code and the analog phase, LSB
     - at most 1.5
     - 0.53
     - 0.54
     - 0.55
     - ``loop``, settling run
   * - logic bench, failed cases of 9
     - 0
     - 4
     -
     -
     - ``logic``, RTL
   * - logic outputs unknown after reset
     - 0
     - 0
     -
     -
     - ``logic``, RTL
