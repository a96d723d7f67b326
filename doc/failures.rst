Design failures
===============

Each entry is a failure met while the design was simulated, with its cause and the fix. Entries are
grouped by block.

DCO
---

Range too narrow in the first cut
   A 58 fF fixed load and 8.5 fF band units gave 2.5 to 8.2 GHz at tt, which would have missed the top
   at ss and the bottom at ff. The ring measured 0.56 to 0.63 times typical at ss and 1.53 to 1.74 times
   at ff, a wider spread than the plan's 0.67 and 1.33. The fixed load was cut to 40 fF and the band
   unit raised to 11.5 fF, which spans 2.2 to 10.3 GHz at tt.

Operating point failed with open switches
   A band or fine capacitor behind an open switch has no DC path, so the operating point stopped with
   "timestep too small". The benches start from ``uic`` with ``en`` low and use ``rshunt=1e9``.

Time step at ff
   With a 10 ps maximum step the run stopped when all 256 fine units switched at once. The bench uses a
   5 ps maximum step.

Supply port left open on a long instance line
   On an instance line of about a hundred nodes or more, ngspice reads a node whose name equals a
   parameter (``vdd``) as that parameter's value and leaves the port open, with no message. Every node
   then sat at 0 V. Benches name the supply net ``supply``, and the analog top level names its supply
   port ``vdda``.

TDC
---

Range at ff with capacitor loads
   Ideal tap capacitors take the 15% passive spread on top of the transistor spread, so the ff step fell
   to 7.8 ps and the range to 248 ps. The taps are now loaded by nmos gates, which track the drive over
   corners, and the ff range is 339 ps.

Singular operating point with gate loads
   MOS load capacitors with drain and source on one net made the operating point singular. Each load
   device now has its drain on its own node.

Stall on the 50 ohm input
   The receiver input held about 1 fF behind 50 ohm, and the transient stalled there at ss and ff. The
   benches place a 10 fF pad capacitance on the input.

Short stop pulse at ff
   The transient ended before the 0.67 ns stop pulse fell, so the width check found no falling edge. The
   run now extends past the pulse.

X chain stuck after the first conversion
   With an 8-fin buffer pull-down the falling edge took about 300 ps a stage, so the next rising edge
   overtook it and taps x8 to x10 stayed high. Later conversions read words that were not thermometer
   codes. The single-conversion bench could not show it, and the first closed-loop run did. The
   pull-down is now 16 fins.

Dummies regenerating during reset
   Dummy latches flipped together while the chains fell and stopped the transient. Each dummy now has its
   feedback inputs tied to the state that it always ends in.

Comparator upsizing did not reduce DNL
   Raising the comparator input pair from 8 to 32 fins did not move the worst mismatch seeds, whose error
   comes from the chain buffers, and it added about 3 ps of state-dependent stage delay along the chains.
   The mismatch rows remain open.

Time step of the closed loop
   At a maximum step of 5 ps or more the transient stops with "timestep too small" when many latches
   switch at once, with every node going to NaN in the failed step. A 2 ps step works but costs about
   80 s a reference cycle, too slow for 66 cycles. This is open.

Divider, retime flop and output buffer
--------------------------------------

Modulus changed inside a division
   The 2/3 cells read their p bits up to about 11 DCO periods after the division boundary, so a modulus
   written at the fall of fb mixed old and new values in one division. The divider now captures p and
   ext into a register one DCO period before fb rises.

Forced TSPC nodes against a running clock
   Forcing a TSPC output while its clock ran fought the output stage. The clocks are held low during
   every force.

Retime flop left at a mid level
   A TSPC retime flop left its output at a mid level for a whole DCO period when d moved about 3 ps
   after the clock, because the dynamic node was partly discharged and then held. It was replaced by a
   static master-slave flop that regenerates to a rail.

Output buffer swing
   A 2, 6, 16, 40 fin taper reached only 92% of the swing at 6.1 GHz into 100 fF. The taper is now 8,
   24, 72 and 216 fins.

Logic
-----

Integrator zero-extended
   A part-select of a signed product is unsigned in SystemVerilog, so the integrator was zero-extended
   into the tuning word. The sum is formed at full signed width, and the bit-exact comparison with the
   Python reference caught the fault.

Synthesis time
   Splitting the e times 1/K product into two products made Yosys's optimiser take about six minutes.
   K r is registered instead, which brings synthesis back to about a minute and a half.

Residue paired with the wrong cycle
   The divider takes p and ext at the division boundary after the fb fall that loads them, so the
   modulus chosen at a ckr edge sets the division one cycle later than first assumed. The residue is
   now taken three accumulator updates back. While the divider is held, and until its first fb fall
   after release, the modulus register passes the accumulator's modulus straight through, because no
   fb edge exists to load it.

Loop benches
------------

Default delays of the mixed-signal bridges
   XSPICE bridges and the d_cosim model delay every event by 1 ns unless told otherwise, which moved
   fb by a nanosecond. The bridges and d_cosim set their delays to 1 ps.

Ports and instances of d_cosim
   With Icarus, d_cosim garbles a port wider than 32 bits and fails with more than eight ports, libvvp
   runs only one instance in a process (a second one crashes ngspice), and more than about 240 bridge
   outputs crash ngspice too. The logic wrappers use ports of 32 bits or less in one instance, and only a
   64-bit window of the fine bank around the preset code is driven from the logic, the bits below and
   above it being fixed. The cycles run fails if the fine code leaves the window.

Operating point of the whole analog top level
   The capacitors behind open switches and the dynamic divider nodes have no DC solution, so gmin and
   source stepping failed and ngspice then crashed. The cycles run starts from rest (uic) with the ring
   disabled and the divider held.

Cycles run stops at a falling reference edge
   The ten-cycle transistor run stops with "timestep too small" at the reference source's falling edge
   (15 ns at tt, 11 ns at ss), after the phase run and the aligned divider release placed the first fb as
   planned. This is open.

Start error at the edge of the window
   An 8 LSB late start put the first code at 30 of 31 at tt, and the delays of the sensing bridge and the
   fb driver pushed it into saturation. The settling run starts 8 LSB early.
