Ring phase noise
================

The free-running ring's phase noise is estimated from its impulse sensitivity function (ISF) and from the
noise of its devices at frozen bias points of its cycle, in the cyclostationary form of Hajimiri and Lee
(A general theory of phase noise in electrical oscillators, IEEE Journal of Solid-State Circuits, 1998).
ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on this
page is an estimate from simulated sensitivities and device noise, not a simulated noise transient.
``vinsco.ring_noise.ring_spectra`` makes the estimate at given band and fine codes and returns the
one-sided density S_phi in rad^2/Hz of each noise source at the output carrier, so L(f) = S_phi(f)/2. The
jitter bench shapes these spectra with the loop.

Method
------

Three ngspice runs are made at the corner, one thread each. The DCO runs free with static codes and the
dco bench's loads (2 fF and the wire load on ``out`` and ``outb``), not the divider, retime flop and
output buffer that the analog top level hangs on ``ring``. The ring nodes are reached from the testbench
through their flattened names (``xdco.n1``), and every source that touches them sits in the testbench.

.. list-table::
   :header-rows: 1

   * - Run
     - Deck
     - What it gives
   * - free run
     - ``benches/ring_kicks.sp`` without kicks, trap, 1 ps steps, 5 ns
     - carrier frequency f0, node swings, the node voltages at 16 phases of the last full cycle
   * - bias points
     - ``benches/ring_bias.sp``
     - each device's noise into each node, and each node's capacitance, at the 16 phases
   * - kicks
     - ``benches/ring_kicks.sp`` with kicks, trap, 200 steps a cycle
     - the ISF of each node at 15 phases, a linearity check and a check of the ISF's dc value

Phase 0 is the rising crossing of n1 through vdd/2. In the bias deck the three ring nodes are held at
their voltages of one phase, and each node's current is read through a zero-volt source and a 1 ohm
transresistance. ``.noise`` runs from 10 kHz to 10 GHz at 5 points a decade with a summary at every point,
which lists every noise generator of every BSIM-CMG device (``onoise_n.xdco.nn2_1overf``,
``onoise_n.xdco.nn2_id`` and so on) besides the device total (``onoise_n.xdco.nn2``). A device's white
part is its total less its ``1overf`` part, taken at f0. The 1/f part is taken at each offset frequency.
The deck uses the default sparse solver, because KLU breaks ``.noise``. An AC analysis at 1 GHz with each
node driven in turn gives the node capacitance, and q_max is the mean capacitance over the 16 phases
times the node's swing.

In the kick run, each kick is a current trapezoid of 0.5 ps ramps and a 1 ps top, far shorter than the
stage delay of about 28 ps, that carries 1% of the node's q_max. Kicks land four periods apart, first on
n1, then n2, then n3, so each node gets 15 kicks at phases spread over the cycle. Four more kicks of 2%
follow on n2. A kick's shift is the change in the mean offset of all six edge classes (rising and falling
crossings of the three nodes) from a grid of the unkicked period, between the stretch after the kick,
from 1.5 periods on, and the stretch before it. Crossings that come earlier give a positive shift. The
ISF is the shift times q_max over the kick's charge. After the kicks, a steady current of 1% of q_max a
period is pushed into each node in turn for ten periods, and the frequency change gives the ISF's dc value
a second way, from dw = Gamma_dc I / q_max.

The ISF and the noise densities are interpolated linearly over a 256-point phase grid. For a device
whose noise enters a node with white density S_w(x) and 1/f density S_f(x, f) at phase x, with h(x) the
node's phase shift per injected charge (Gamma(x)/q_max):

* white: S_phi(f) = mean of h(x)^2 S_w(x), over (2 pi f)^2
* 1/f: S_phi(f) = (mean of h(x) sqrt(S_f(x, f)))^2, over (2 pi f)^2

A device's shares on the three nodes add as if uncorrelated. The devices are grouped into the sources in
the table below.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - ring thermal
     - white part of the six ring inverter devices (``Np1`` to ``Nn3``)
   * - ring flicker
     - 1/f part of the same devices
   * - band switches
     - the 15 band switches of the three band banks
   * - fine varactors
     - the 256 pmos varactors of the fine bank
   * - enable devices
     - ``Np1en`` and ``Nn1en`` of the first stage
   * - output buffer
     - the eight devices of the DCO's output buffers

Results at the typical corner
-----------------------------

The figures come from ``python3 -m vinsco.ring_noise --band 8 --fine 105`` at tt on commit 3885250, on the
schematic with the normal wire load. Band 8 and fine code 105 are the codes near 6 GHz that
``vinsco.dco.find_band`` gave at tt, and the ring ran at 6.019 GHz.

.. list-table::
   :header-rows: 1

   * - Node
     - Capacitance, fF
     - Swing, V
     - q_max, fC
     - ISF rms
     - ISF dc, kicks
     - ISF dc, steady current
   * - n1
     - 173.7
     - 0.642
     - 111.5
     - 1.657
     - 0.377
     - 0.373
   * - n2
     - 112.3
     - 0.652
     - 73.2
     - 1.310
     - 0.292
     - 0.286
   * - n3
     - 120.2
     - 0.656
     - 78.8
     - 1.305
     - 0.185
     - 0.179

The two dc values agree within 0.006 on every node. The 2% kicks on n2 gave ISF values of -0.961, 1.874,
1.158 and -0.727 against -0.966, 1.825, 1.228 and -0.739 from the 1% kicks interpolated to the same phases.
The largest gap (6%) lies on the steepest part of the ISF, where the interpolation is weakest. The six
edge classes agree on each kick's shift within 5 fs, against a typical shift of 370 fs, and moving the
start of the stretches from 1.5 to 1.0 or 2.0 periods changes no shift by more than 0.012 mrad, against
shifts of up to 37 mrad. These two checks were read from the same run's waveforms.

.. list-table::
   :header-rows: 1

   * - Source
     - L at 1 MHz, dBc/Hz
     - L at 10 MHz, dBc/Hz
   * - ring thermal
     - -89.4
     - -109.4
   * - ring flicker
     - -92.5
     - -122.5
   * - band switches
     - -97.4
     - -117.4
   * - enable devices
     - -101.9
     - -122.3
   * - output buffer
     - -140.5
     - -160.5
   * - fine varactors
     - -156.0
     - -176.0
   * - total
     - -87.1
     - -108.4

The ring's own devices set its noise, and the 1/f^3 region ends near 480 kHz. The band switches add
about a sixth of the ring's thermal noise, and the fine bank's varactors, whose source and drain share
one net, add almost none.

As a check of the device noise, the stage 2 pull-down (``Nn2``, 120 fins) was held with its gate and
drain at vdd/2. It gave gm = 2.95 mS and a white density of 2.59e-23 A^2/Hz into n2, against
4kT gm = 4.86e-23 A^2/Hz, so gamma is 0.53, as expected of a device near moderate inversion.

The free run took 0.27 minutes, the bias deck 0.48 and the kick run 2.77, 3.5 minutes in all, with CPU
time equal to wall time on one thread.

Limits of the estimate
----------------------

The bias points freeze the cycle, so noise that the ring's own switching folds (the band switches
charging their capacitors, for example) is seen only through the small-signal paths at each phase. A
device's noise into two nodes is taken as uncorrelated, which matters only for its gate noise. The
figures are from the schematic, so they do not include the slower extracted ring, and the estimate has
been made at tt alone.
