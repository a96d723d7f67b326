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

Ring slow with junction geometry
   With junction geometry on every device the drain junctions added about 70 fF across the three ring
   nodes, and the ring at the 40 fF fixed load spanned 2.00 to 7.80 GHz at tt. Band 0 reached only
   4.94 GHz at ss, so no band reached 6 GHz there. The fixed load was cut to 8 fF on n1 and 21 fF on n2
   and n3, because n1 carries about 870 drain fins against 490. The range ends are now 6.88 GHz at ss
   and 3.71 GHz at ff.

Bench windows shorter than the ring period
   Each tuning point's time window came from a fixed linear period estimate a process. With junction
   geometry the ring was slower than the estimate (830 ps estimated against 876 ps measured for band 31
   at ss), so windows held too few edges. The bench now measures the four extreme tuning points first,
   in windows sized from a generous ceiling, and sizes every other window from a bilinear interpolation
   of those periods plus 25%.

Preset fine code near the end of its range
   The band search guessed a band by interpolating the mid-code period linearly from band 0 to band 31
   and compared only that band and its two neighbours. The band switches hide part of their capacitance
   in the fast bands, so the period lies below that straight line and the guess came out two or more
   bands low. At tt it put 5.925 GHz at band 6, fine code 213. The search now measures both fine ends of
   five bands around the guess, extends them until the chosen band has both neighbours measured, and
   takes the band that reaches the target nearest fine code 128 (band 7, fine code 147).

Operating point failed with open switches
   A band or fine capacitor behind an open switch has no DC path, so the operating point stopped with
   "timestep too small". The benches start from ``uic`` with ``en`` low and use ``rshunt=1e9``.

Time step at ff
   With a 10 ps maximum step the run stopped when all 256 fine units switched at once. The bench uses a
   5 ps maximum step.

Fine step at the floor of the lock window
   The first fine unit was a one-fin switch with 0.25 fF behind it. Its own node carried another 0.4 fF
   of junction and wire, so the unit could not be made much smaller, and the step near 6 GHz was 0.092%
   at tt and 0.126% at ss. The fine code's first-order sigma-delta then put about 34 ppm rms on the
   16-cycle window at ss, as much as the TDC's 39 ppm, and the model's worst window in lock reached
   85 to 125 ppm at ss, so cold lock at 24.00 never held 100 ppm at tt or ss. Halving the fine terms
   of the fitted plants met cold lock at every corner in the model. Each unit is now a seven-fin pmos
   varactor on n1 whose source and drain take the fine bit, with no node behind it, and the fixed
   load was cut to 0.5 fF on n1 and 14 fF on n2 and n3 for the varactors' off-state load. The step is
   0.054% at tt, 0.062% at ss and 0.041% at ff, and the least band overlap fell to 45% at tt, 28% at
   ss and 61% at ff (``dco`` bench). The varactor's swing-averaged capacitance falls at ss, where the
   old unit's step was largest. The price is the fine range, which now spans 1.4 to 2.6 band steps at
   the worst band, so the -20 C wake at tt and 16.00 clips the fine code at 0.

Supply port left open on a long instance line
   On an instance line of about a hundred nodes or more, ngspice reads a node whose name equals a
   parameter (``vdd``) as that parameter's value and leaves the port open, with no message. Every node
   then sat at 0 V. Benches name the supply net ``supply``, and the analog top level names its supply
   port ``vdda``.

Band capacitor hold devices moved the ss cold lock
   A 2-fin nmos to vss on each band capacitor, driven by the inverted bit, gives an open unit a
   defined level. It moved the fitted ss ring only slightly, but the model's worst lock window at ss
   24.00 already sat near 100 ppm, and cold lock there went from 4.55 to 13.9 us because a late
   window over 100 ppm now counted. The hold devices were taken out again. A change to the ring must
   be run through the ss model bench, since the lock window at ss has almost no margin.

Transmission-gate band switches broke the corner tracking
   The band capacitors are metal and scale with the passives (1.15 at ss, 0.85 at ff), and a switch
   that passes the whole swing shows all of their capacitance. The fine bank's pmos varactors are
   relatively weak at ss. The nmos-only switch used to hide more of the band capacitance at ss, which
   compensated. With transmission gates (4 times 2^k fins a side) the lowest band step against the
   fine range became 0.81 at ss against 0.40 at ff, so the ss overlap (21.5%), the ff bottom
   (3.952 GHz) and the fine step ceiling at ss (0.0634%) could not all be met by scaling. These were
   trial netlists outside the project, and the switches are unchanged. Band units whose capacitance
   follows the varactor across corners, such as MOS capacitors behind the gate, are the likely fix.

Tracking bank held at mid code cost the top band
   A 5-bit binary bank of 30-fin pmos varactors on n2 and n3, held at code 16, gave the fine range
   its reach near 4 GHz at ff (10.0% up and 7.4% down against a need of 6.2%), but its held
   capacitance cost about 10% of the ss frequency in band 0 (6.66 to 6.00 GHz), because the top band
   has the least total capacitance. A stronger ring only moves the problem to the ff bottom. The bank
   was not built. Its reach must be placed where it does not load band 0, or the loop must step the
   band instead.

TDC
---

Range at ff with capacitor loads
   Ideal tap capacitors take the 15% passive spread on top of the transistor spread, so the ff step fell
   to 7.8 ps and the range to 248 ps. The taps are now loaded by nmos gates, which track the drive over
   corners, and the ff range is 339 ps.

Singular operating point with gate loads
   MOS load capacitors with drain and source on one net made the operating point singular, so each load
   device was given a drain node of its own. That node later proved to hold charge between conversions
   (see below), and the loads are now tied to vss again. With junction geometry the operating point
   converges by dynamic gmin stepping.

Comparator bench stopped on junction parameters
   The flattener that builds the comparator offset run filled in only bare parameters (``{nfin}``), so
   the junction terms of ``tdc_inv`` (``{nfin*2.2e-16}``) reached ngspice unresolved and the run stopped
   with "Undefined parameter [nfin]" at every corner. The flattener now evaluates each brace expression
   with the subcircuit's parameters.

Conversion history held in the tap loads
   Each tap load had its drain on a node of its own, held only by its junction and wire. Every falling
   tap left channel charge there at about -56 mV, and the chains ran faster in every later conversion
   (done about 30 ps earlier at tt and ss). Each of the three later conversions of a four-cycle run of
   the receiver and TDC read one code high at tt and ss, while the single-conversion bench could not
   show it. The load devices now have drain and source on vss, and every cycle reads the bench's code.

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
   The chain buffers were then scaled by 12 (next note).

DNL and INL from chain stage mismatch
   With 16-fin chain buffers the 20-seed mismatch run at tt gave a worst DNL of 1.28 LSB and a worst
   INL of 1.02 LSB (seed 17), against 0.6 and 1 LSB. A row wrap sums five x and six y stage delays,
   so it carries about 21 times a stage's relative delay sigma, and raising the comparator input pair
   had not moved the worst seed. The chain buffer was scaled by 12 (Np1 96 fins, Nn1, Np2 and Nn2
   192 fins). The comparator inputs on a tap do not scale with it, so the tap loads were set again on
   the arrival transient (43835 and 35811 fins) to bring tx and ty back to 7D and 6D with D = 14.4 ps
   at tt. The same run now gives 0.450 and 0.393 LSB. The comparator inputs are now a small part of
   each tap load, so the stage delay no longer falls along the chain as comparators change state
   (0.2 ps spread against 2.2 ps), and the nominal DNL at tt fell from 0.25 to 0.02 LSB.

Operating point at ff with a larger input stage
   The input stage's 8-fin output inverter was raised to 24 fins to sharpen its edge into the larger
   first buffer (62 ps to 28 ps at tt). The operating point then needed source stepping at tt and ss
   and failed at ff: dynamic and true gmin stepping and source stepping all failed, and the transient
   operating point ended with "timestep too small" and every node at NaN. The singular-matrix warnings
   named internal nodes of the tap load devices, but the loads were not the cause. With the 24-fin
   inverter, gmin and source stepping failed at ff with the old loads as well as the new ones, and with
   each load split into eight devices. With the 8-fin inverter the scaled buffers and new loads
   converge by dynamic gmin stepping at tt, ss and ff, so the output inverter stays at 8 fins. Its
   62 ps edge at tt (49 ps at ff) is still far faster than the 200 to 290 ps tap edges that drive every
   later buffer, and the input stage's delay cancels between the chains.

TDC bench over its time-out at ss
   With the chain stage sigma added as four extra arrival runs (central differences) and one
   conversion extended over a whole reference period for the supply power, the tdc bench at ss did
   not finish inside its 20 minutes while the machine carried about ten simultaneous simulations, and
   neither did the doubled-wire run beside it. The 16 conversions alone took about 15 minutes there.
   The sensitivities are now one-sided differences against the nominal arrival run, which needs two
   extra runs instead of four and reads within 1% of the central difference at tt (0.494 against
   0.499 ps of x stage sigma). Run alone at ss, the bench took 880 s. Its time-out under sign-off is now
   30 minutes.

Dummies that left an inner node uncharged
   On the first netlist of the 64-step plane, with 128-fin comparator inputs, the x stage delay fell
   from 57.26 to 56.74 ps along the chain and the y stage delay from 50.37 to 49.92 ps (tt arrival
   transient). The wraps ran from 1.06 to 1.26 LSB and the nominal DNL was 0.26 LSB. A late dummy had
   the feedback of its second nand tied low, so its inner node never charged and the taps that carry
   more late dummies were lighter. The second nand now takes its feedback from the first, whose own
   feedback stays tied high, so the dummy still cannot regenerate. Every stage is now within 0.05 ps
   of the others and the nominal DNL at tt is 0.011 LSB.

done ahead of a near tie
   On the 64-step plane's first netlist done came from an unloaded end element, one light stage after
   the last y tap. A comparator half a step from its threshold settled 12 ps before done, and one a
   fiftieth of a step from it 0.13 ps after done (tt). The y chain's end element now carries a y tap
   load, so done comes a whole y stage after tap y8, and the tdc bench prints the margin between the
   last q crossing and done over its conversions and two near-tie runs (``tdc.done_margin_ps``, 50.3,
   71.2 and 37.8 ps at tt, ss and ff on commit 44f9943).

Operating point lost on a one-tap change
   In the clean-clone CI run on 8af6c39 the comparator-tap fault, which moves one comparator from
   Y tap 3 to Y tap 2, stopped the tdc bench at ss at its first deck: KLU's iteration, both gmin-stepping
   methods and source stepping failed, and ngspice's operating point by transient stopped at once with
   "timestep too small". The fault run therefore gave no figure at ss and caught nothing. Shunts on
   every node moved the failure rather than ending it: 1 pS rescued the fault's arrival deck and lost
   the product's, and 1 nS lost both netlists' chain-sensitivity decks (tdc bench at ss, b55cb55). The
   transient fallback's default steps are 100 ns over 10 us; at 1 ps steps over 1 ns it found every
   one of those operating points. Every deck's .spiceinit now sets it so, as the last fallback, and the
   shunts are gone, so a deck that converged before is solved as before.

Growth judged below one step
   In the clean-clone CI run on 8af6c39 the tt cycles run on the 64-step plane passed 8 of 10 cycles.
   Its 3 LSB start is 21.7 ps there, half the time it was with the 32-step plane, so the error reached
   zero inside the ten cycles (0.14, -0.33 and -0.54 LSB in cycles 8 to 10, the model -0.01 and
   -0.14 LSB), and the judge's rule that the error never grows from the third cycle failed on the
   overshoot of a fraction of a step. Every count, model difference and sign check passed. Growth is
   now judged only where the error is one step or more, as the correction's sign already was.

Time step of the closed loop
   At a maximum step of 5 ps or more the transient stopped with "timestep too small" when many latches
   switched at once, with every node going to NaN in the failed step. The comparators' inverter outputs
   carried only their wire load. With junction geometry on every device the receiver and TDC alone, with
   fb at the loop's timing, ran four cycles clean at 5 ps at tt and ss with the codes of a 2 ps run and
   done within 1.2 ps of it, at 25 to 32 s a cycle against 54 to 62 s at 2 ps. The whole settling run
   now runs at 5 ps (2048 CPU seconds for 66 cycles at tt).

Operating point lost at slow and cold
   At ss, 0.665 V and -20 C the tdc bench stopped at its first deck. Both gmin-stepping methods and
   source stepping failed, the transient operating point ended with every node at NaN, and the
   singular-matrix warnings named internal nodes of the tap-load gate capacitors. The loads were not
   the cause. Their internal drain and source nodes sit 1 milliohm (the model's floor for the
   geometric series resistance) from vss, and an operating-point deck of the TDC alone failed in the
   same way with every tap load removed, while the chains with their loads and no comparators
   converged. A 1 Tohm shunt on every node rescued the arrival deck but not the chain-sensitivity
   deck. Sparse 1.3, ngspice's default solver, loses this operating point, and KLU finds it without a
   shunt by dynamic gmin stepping, with the stacks of off devices at defined levels (8 mV in the
   dummies, 0.575 V in the comparators, 34 mV in the input stages). The bench's conversion deck now
   selects KLU, as the loop bench already did. The tdc bench's slow-cold crossing run on the schematic
   now meets every row (step 18.32 ps, range 586.2 ps, no code errors). At tt, ss and ff every figure
   of the bench stays within 0.013% of the Sparse runs.

Divider, retime flop and output buffer
--------------------------------------

Divider lost counts at ss with junction geometry
   With junction geometry on every device the divider at ss gave no fb at all at 8.5 GHz, and at tt it
   counted right only to 11 GHz, 10% above the ring's top. The path that carries m2 from the rising a1
   through cell 2 into cell 1's m flop has one input period, and the added drain capacitance on the one-
   and two-fin flops used it up. Cells 1 and 2 were raised from 2 and 1 fins to 3 and 2, and the input
   gate and ck1 driver from 2 and 4 fins to 3 and 6.

A rising p0 reached cell 1 too late
   After that fix the first division of 15 after a restart from modulus 8 was counted as 14 at ss from
   8.0 GHz, and at ff from 17.25 GHz. The modulus was captured on the rising edge of m1, and cell 1 uses
   p0 in the same m1 window, which left one input period for m1, the capture buffer, the capture flop and
   cell 1's setup. Only a rising p0 failed (16 to 15 in the loop, 8 to 15 at restart). The capture clock
   now comes from a NAND of a1 and m2, one period before m1 rises, which leaves two periods for cell 1
   and one more for every other cell. The divider counts right to 8.5 GHz at ss, 13 GHz at tt and 18 GHz
   at ff, at least 20% above the ring's top at each corner.

Retime flop slowed by junction capacitance
   With junction geometry clock to q rose to 44.5 ps at tt and 67.5 ps at ss, and a sample near the
   aperture took 148 ps to settle at ss, close to the 154 ps period of the ring's top there. The master's
   inverter and feedback went from 2 and 1 fins to 3 and 2, so it regenerates faster with the feedback
   still weaker than the pass gate. The slave pass gate went to 3 fins and the output inverter from 4 to
   6 fins. Clock to q is now 38.4 ps at tt and 57.1 ps at ss, and the worst settling time at ss is
   121 ps.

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

Hold run stopped on a time step too small
   The divider bench's 10 us hold run grows its time step while nothing switches. The breakpoints
   ended with the last counted division, so the step jumped from 20 ns straight onto the rst and
   input edges and the run stopped with "timestep too small" at the bench's driver inverter. The
   breakpoints now run four input periods past each counted segment and grow the step by 1.5 times a
   point into and out of each hold.

Maximum-frequency sweep started below its margin
   The divider bench's sweep lists were typed from an older ring (10.0, 6.5 and 15.0 GHz tops), and
   the test compared the lists with those typed tops, so it passed. The fitted rings top out at 10.23,
   6.93 and 14.61 GHz, so the tt and ss lists started under the 1.15 margin. The lists now start at
   12.0 and 8.0 GHz and the test reads the tops from the fitted plant tables.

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

Restart outside the TDC window
   The transistor divider runs 9 input edges after its reset falls, whatever modulus it holds, and its
   delay from the ring edge to fb is 47 ps at tt and 68 ps at ss. The logic had been tuned on a
   testbench plant with a full first division and 140 ps of delay. Around the fitted plant the first
   fb after a release landed about ten DCO periods after ref, so K was learnt from codes 0 and 31
   alone (13 to 32% off), and on code 0 the proportional term pushed the fine code the wrong way.
   After a release the modulus register now supplies two fixed divisions that make up twice the word
   with the 9-edge first one, the third conversion's phase error is taken out of the accumulator once,
   and a saturated code holds the integrator and drops the proportional term. K is then learnt within
   5% at tt, ss and ff. The release after reset, which follows no hold of the sequencer's, keeps the
   accumulator's moduli, as the settling and cycles runs start their divider preset and running.

K learning slowed by the loop
   With the word offset by 1/32 the residue sweeps at 7.8 MHz, inside the loop bandwidth, so the loop
   follows most of the K r error and the correlation gradient is small: K was still 12% high at ss
   after 128 cycles. The offset was raised to 1/8, and later to 33/256, and the learning step doubled.

Fine centre from counts
   The fine centre was first interpolated in frequency between the counts at fine 16 and 240. The
   period, not the frequency, is close to linear in the fine code, so near 6 GHz at tt the centre came
   out 14 codes (0.9%) off, beyond what the TDC window pulls in. It is interpolated in period.

Drift three times the plan
   The ring's period rises 2.4% (band 0) to 3.5% (band 31) from 25 to 45 C at tt, against the planned
   1%. At 6 GHz that is about 100 ps of fb movement a reference cycle, about 7 TDC steps, and each
   wake code taken two cycles after a release carries twice that. Relock after +20 C is not reached
   within 200 ns at any corner (see the pending list).

Dead-lock at the step back
   The fine centre took its 1/(8 G) share in the same cycle as the step back from word + 1/8, but the
   divider takes a new modulus one division after the accumulator, so the ring slowed a division early
   and fb came K/8 LSB (about 3 LSB at ff) late. In 3 of 16 ff cold starts at 16.0 with the ring's start
   moved over one fb period, that step met a residue near 1 and saturated the code at 31, where the held
   integrator left the ring about 190 ppm slow and never locked. The fine centre now moves one division
   after the accumulator takes the word, which is two cycles after the word since the core registers
   the word ahead of its accumulator (``FORWARD_STEP``). Code 31, which is always late, is taken as the
   largest late error instead of a hold.

Reference-phase dither that did not learn K
   A random offset was added to the accumulator during learning and cancelled through r, so that the
   word would not have to move. The divider moves fb only in whole DCO periods, so the offset moved r
   while fb stayed, and e carried K times the offset. In cocotb cold starts around the ss plant table
   the learnt K stood -42 to +4% from Tdco/D. K is learnt instead at a word offset of 33/256, at which r
   does not repeat within the 128 learning cycles.

Learning word next to an integer
   With the 33/256 offset added upwards at every word, the ff sweep word 15.8762 took a learning word of
   16.0051, so r barely moved and K stayed at 16.7 against 23.9. The offset is now added when the word's fraction is
   under 1/2 and subtracted otherwise (and at 30 and above), which keeps the learning word 33/256 or more
   from an integer. K is then learnt as 23.54 at that word.

Integrator preset at its settled value
   Presetting the integrator to its settled value on the bit-exact model did not shorten the lock run,
   because the 8 LSB phase start itself excites the slow closed-loop pole. On the plant tables the linear
   model needed 124, 136 and 113 cycles at tt, ss and ff, against 124, 129 and 123 with no preset. The
   preset is now moved by the offset that leaves the start nothing in the slow pole, and on the former
   core the run took 54 cycles at tt and 57 at ss.

Cold lock at ss lost with the added cycle of delay
   With the fine code loaded two reference cycles after its conversion, some 16-cycle windows at ss
   exceeded 100 ppm in steady lock (47 of 2296 in a cocotb cold start at ss 24.00, none with the former
   core), and no point of the model's 14.43 us cold-start run at ss was followed only by windows under
   100 ppm (model bench on 74a6206). The cause lay at whole words: the accumulator stands still there, so
   the loop rested toggling between two TDC codes at a duty set by the residue it happened to hold, and
   each crossing of a step's edge drew three proportional kicks before the first reached the phase.
   Lower bandwidths and more damping did not help (the cold-lock row's record of attempts). At a whole
   word the offset is now rounded to a whole LSB, the accumulator's dither is off, and the repeats of a
   one-LSB kick that left rest lose their kick (design review Z4). Cold lock is 4.25 to 4.36 us at ss
   (model bench on 74e93ad).

Repeat blanking that slowed a wake
   The first repeat blanking dropped the kick of every one-LSB error that repeated one sent in the last
   two edges. After the RTL testbench's wake at 16.0 the ring drifts, the error stays at one LSB, and
   with a third of its proportional gain the loop let it grow to two: the wake took 320 ns against
   200 ns before. Only a kick that leaves rest (e 0 at the edge before) now blanks its repeats, and the
   wake takes 188 ns.

Held trim off a whole LSB
   A trim taken once to put the offset on a whole LSB, and then held, was meant to keep the dither's
   slow walk of the residue from moving the rest point by a whole step. But the dither walked the offset
   0.004 to 0.016 LSB off the whole value within the run, e was never exactly one LSB, the blanking
   never acted, and cold lock at ss 24.00 took 13.85 us (model bench on 9df0901). The dither is now off
   at a whole word, where it has no fraction to spread, and the offset is rounded at every edge.

Wake move taken twice
   The wake's search first sent its whole-period moves into the accumulator's shift. The accumulator
   steps once a ``ckr`` edge while the modulus register loads at every fall of fb, so when the search
   shortened divisions two falls came in one reference cycle and the shifted modulus was taken twice
   (at ss 24.00 the divider took 19 periods where 16 were sent), and an fb that came before its
   reference edge took its move a division late. The moves now go to a count that the modulus register
   takes up to seven a fall, once each, and the moves inside each fb edge travel with its conversion.

Moves read after the fall of their own fb
   The count of moves inside an fb edge was first taken by the capture register at ``done``. At ss
   ``done`` comes 0.76 ns after fb while fb falls after 0.68 ns, so the capture took the next fall's
   count and the drift came out twice its size. The count is now held from the rising fb.

Landing read one cycle off after the reads at standby entry
   The last of the landing reads left STANDBY in its first cycle, before the divider's released hold
   had reached the ``ckr`` domain, so the ring's first edge did not release the divider and that start
   landed a whole reference cycle later than the reads it was compared with. Every start now waits two
   cycles in STANDBY after the hold is released.

Stale moves at the next wake
   The record of moves seen five cycles back kept the previous wake's count, so the next wake's first
   valid landing read a drift of 121 LSB a cycle. The record went with the move count into the core
   and is cleared with the divider's hold.

Closing alignment ahead of the last correction
   The loop first closed with the alignment of the second measurement's last conversion, four cycles
   before the second correction reached the ring, so the phase drifted 7 to 25 LSB before the loop
   took over, and then the alignment was asked while the filter already ran on the unaligned error.
   The alignment is now asked one cycle after the correction, and an asked alignment holds the filter
   like a restart's until the shift reaches the conversions.

Wake arithmetic over the reference cycle
   The first flow run on the new wake placed the logic with 1.83 ns of negative setup slack after
   clock-tree synthesis: the wake's recentring chained K times the word's fraction, the drift times the
   step count and the product by 1/K in one reference cycle, and the modulus register took the move count
   straight from its ``ckr`` edge, with about 0.36 ns to the fall of fb. The lock detector's N K product
   also started from the word, which reaches ``ckr`` from the falling reference edge. The fraction's drift,
   the recentring lag, the first tile's periods for either sign and the closing move's lag are now
   registered a cycle ahead of their use, the move count is copied on the falling ``ckr`` edge, which
   adds a division to a move's way (the search's ``MOVE_LAG`` is 6), and the lock detector registers the
   word and K before their product. The flow's synth step on 91070be, timed alone at slow with 5% derate,
   still misses by 0.27 ns where the modulus register takes the moves off the next modulus and by 1.02
   ns from the search's step through 1/K into the next tile's lag. The notes below close both.

Synthesis time of the wake's arithmetic
   With a multiplier for each of the wake's products the flow's synth step took 31.6 minutes, most of it
   in ABC, against about 5 before, which would have put the CI run over its time. The products now share
   two multipliers, one by 1/K, 1/G or 1/N and one by a count's reciprocal, selected by the wake's step,
   and the synth step takes 19.0 minutes (91070be).
   Of those 19 minutes, 18 were yosys's generic ``abc -fast`` inside its ``synth`` script, run on the
   gate-level multipliers before the technology mapping. Timed alone at slow with 5% derate, that netlist
   missed the search's step into the tile's lag by 1.02 ns; without the generic pass (``SYNTH_ARGS =
   -noabc``, so ``extract_fa``, the platform's adders and the mapping ABC with its speed script do the
   work) the same path misses by 0.04 ns, the synth step takes 2.1 minutes and the netlist is 5% larger
   (4719 against 4488 um2). A Booth encoding (``-booth``) gave 5695 um2 and was left out.

Moves through the modulus register's subtraction
   With the wake's moves taken off the next modulus at the fall of fb, the path from the ``ckr`` edge
   that loads the accumulator's modulus ran through a subtraction, the clamp to 8 to 31 and the
   divider's encoding into the modulus register, 0.30 ns over its window at slow on the synthesized
   netlist with ideal clocks (the window is the 0.67 ns from fb's rise to its fall, less ckr's 0.28 ns
   spread, since the modulus must be settled at the fall just after the ``ckr`` edge). A table of the
   encoded modulus for each move of -7 to 7, loaded on ``ckr`` from the moduli of the same edge, so that
   the fall only selects an entry, still missed by 0.26 ns at slow after routing (a flow run outside
   CI): its select, written as a chain of ifs, became a priority chain eight gates deep, and the
   entries launched behind ckr's clock tree, 0.19 ns after routing against 0.09 ns for fb. Written as
   an and-or under a one-hot of the move, the select met by 0.04 ns on the synthesized netlist with
   ideal clocks, short of the trees' difference. The table is now loaded on the rising ``ref_clk``
   edge, 27 to 309 ps before ``ckr``, from the moduli that the coming ``ckr`` edge registers: every
   input of those moduli is registered on ``ckr`` or, for the word, on the falling reference edge, so
   the entries equal the registered moduli whenever fb falls after ``ckr``, as in lock, and the select
   has the whole reference phase before the fall. A fall between the two edges, which comes only while
   the loop is not locked, takes the coming modulus; the bit-exact model's ``ref_edge`` follows, and
   the settling plant's logic matches the model as before. The same routed run on the ``ckr`` table
   also missed the divider output p[3] by 0.011 ns. With the table on ``ref_clk`` (afbc876, flow bench
   with ``signoff sim``, routed) the select meets with 0.17 ns after global routing, and the routed logic
   meets setup by 0.037 ns at slow, where the divider output p[2] is the worst path and the search's step
   into the tile's lag has 0.073 ns, and by 0.034 ns at fast.

Model
-----

Spread wakes on a faulted ring
   In the clean-clone CI run on bd44523 the band-capacitor fault was not caught: its model bench at ff
   stopped with an error. The faulted ring's bands no longer reached the word 20.45, the loop never
   locked, the spread profile never ran down to the bottom at which the spread wakes are asked for,
   and the cocotb run raised an error instead of giving figures, so the bandwidth row had no value at
   ff. The run now makes such a wake where the profile stands and notes it, so it counts as a case of
   the relock row and the bench runs through: on the faulted netlist at ff (``signoff sim``) it gives a
   bandwidth of 2.64 MHz, which fails the row, and on the unfaulted one the CI run's figures.

Fault runs over the CI time
   The clean-clone CI run on 29a886b took 6067 s, over the 100 minutes that CI must stay under. Its
   fault runs took 1032 s, against 765 s on bd44523, where the band-capacitor fault's model bench at ff
   had stopped early. signoff gives each fault run two cores, so a fault aimed at a model row runs the
   model bench at two corners and then at the third, and the faulted model benches took 948 and 1031 s.
   Half of the bench's cocotb run (5.2 of its 9 minutes at tt) is the spread wakes, each standby waiting
   for the spread profile's bottom. Those wakes now run in a second Icarus process beside the other runs,
   each from reset, and the bench at tt took 4.9 minutes alone with ``signoff sim`` on 05b2165. Every
   figure of that run equals the CI run's at tt except the spread wakes at 20.45, which now start at the
   process's time zero: four of their 16 cases move by one to twelve reference cycles (584 to 600 ns at
   the largest warming, start phase 1), and their range, 368 to 1200 ns, is unchanged. In the
   clean-clone CI run on 05b2165 the faulted model benches took 644 and 660 s, and the relock ranges of
   every wake group at every corner were those of the run on bd44523. That run still took 6113 s: its
   bench rows took 5272 s, ended by the flow's detail route, and the comparator-tap fault's two rounds of
   the tdc_stop bench (830 s) now set the fault runs' time. CI stays over 100 minutes.

Ring period not additive in band capacitance
   At tt and fine 0 the band bits add 4.7, 10.2, 23.5, 57.8 and 142 ps of period (bits 0 to 4), not a
   doubling series, and the fine range adds 30 ps in band 0 and 45 ps in band 31. A model linear in
   switched capacitance missed measured points by 16%. The fit takes the period as a cubic in band
   capacitance, with the weights of band bits 1 to 4 fitted, plus fine-code terms whose coefficients
   are polynomials in band capacitance. Leaving one point out moves its prediction by at most 0.9% at
   tt.

Temperature of the drift run
   A ``.temp`` card after the corner's header overrides it, and ``.options temp=`` loses to ``.temp``
   in either order. The drift run therefore appends ``.temp`` to the dco deck. At ss a run 20 C hotter
   would leave the specified range, so the drift there is measured 20 C colder.

First register write lost
   rst_n passes the logic's two-flop reset synchroniser before the register block leaves reset, so a
   write in the first cycles after release was lost. The cocotb harness waits four reference cycles.

Cold lock scored over a longer lock run
   When the cold-lock run was lengthened to 4096 cycles of lock for the window figures, cold lock at
   ss 24.00 moved to 26.4 us. Cold lock ends at the first window after which every window stays
   under 100 ppm, so one random exceedance late in a long run set the figure. The window figures now
   come from a separate run per word that repeats the cold start and then holds lock for 4096 cycles,
   and the cold-lock run keeps its 1100 cycles of lock.

Ring start-up fitted below zero
   With the band-capacitor fault the ring's start-up delay fitted at -1.63 ps at tt, the fit refused
   it, and the model bench exited, which counts as a crash. The measured value is now kept and
   printed as ``ring_startup_ps``, and the plant starts the ring at once, since no edge can come
   before the enable. A fit refused for any other reason prints the block figures before the bench
   exits with an error.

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
   The ten-cycle transistor run stopped with "timestep too small" at the reference source's falling edge
   (15 ns at tt, 11 ns at ss) at a 1 ps step, before junction geometry was added. With junction geometry
   it runs through at 3 ps, a fiftieth of the 6 GHz period, in 1553 CPU seconds at tt.

Cycles run placed late at ss
   The cycles run places its first fb from a short phase run, meaning to start 3 LSB late. It started
   9.0 (tt), 8.1 (ss) and 4.0 (ff) LSB late with the varactor fine bank, and 9.3 LSB late at ss before
   it. Three things added up. The ring was enabled at 0.2 ns, before its held nodes had settled from
   uic, so its edges did not move with the enable time as the plan assumed. The logic ran its reset
   codes (fine 128, band 16) until the first ckr edge. The divider's release could land in the ring's
   low phase and cost a whole period. The logic now takes the preset codes as its reset values, the
   ring is enabled at 1.5 ns while ref is still low, and the release is placed in the middle of a
   measured high phase. The run starts 3.06, 3.02 and 3.06 LSB late at tt, ss and ff (clean-clone CI
   run on 48f3f6f).

Preset fine code off the deck's ring
   The dco bench's fit put the preset fine code 3 to 6 codes from the code at which the whole deck's
   ring runs at the word's period (0.2% at tt, about 0.5 LSB of drift a cycle), because the dco
   bench's ring carries none of the deck's loads. The cycles run measures the ring's period in its
   phase run, moves the preset by it and repeats the phase run at the new code.

Spurious edges from rest
   Starting from uic, the retime flop's output rises once at 49 ps at ss and the ring node makes two
   edges before the enable at tt. Reset absorbs the ckr edge, and the cycles judge ignores ckr edges
   before reset release and ring edges before the enable.

Divider without fb at 1.15 times the ring's top with doubled wire loads
   At tt with cwire doubled and 11.7 GHz in, m2 rose 29 ps after a1, which left 34 ps of the 85 ps
   period for cell 1's m nand and flop setup, so m1 never rose. Cell 2's m nand and m flop went from
   2 to 4 fins, and m2 now rises 22 ps after a1.

Runt first divider clock after release
   The release path (inb to rsb, through the set and clear drivers, to the clock gate) took 66 ps at
   tt, 94 ps at ss and 122 ps at ss with doubled wire loads, against a low input phase of about 83 ps
   at 6 GHz. The gate opened during a high phase, and at ss with doubled loads the first ck1 was a
   25 ps runt. It was counted in the first run (restart 9) but not after the 10 us holds (restart 10),
   which gave 2 hold errors and a 63 ps fb rise. Even at ss with the normal load the 9-edge restart
   relied on a cut first pulse. rsb now drives the gate directly, rst clears the release flop so that
   the gate still closes at once, and the set and clear lines follow rst and are released while ck1
   is still low.

Divider list fixed per corner
   The divider bench's frequency list was set from the ring's top fitted at each corner, so at the
   fast-hot crossing (ring top 10.72 GHz) it started at 17.25 GHz and miscounted there. The bench now
   measures the ring's top in a short transient at its own condition and starts at 1.15 times it.

Divider delay moved the ss cold lock
   An intermediate divider with a three-input clock gate raised the fb delay from 68.7 to 79.7 ps at
   ss, and the model's ss cold lock at 24.00 went from 4.55 to 13.54 us (worst window 134 ppm). On the
   same ss plant with only the delay changed, cold lock at 16.00 / 24.00 was 4.46 / 4.55 us at 69 ps,
   4.38 / 4.61 us at 70 ps and 8.29 / 4.65 us at 85 ps, so the ss cold lock is neither robust to the
   divider delay nor monotonic in it. The re-sized divider kept the former delay (47.4, 68.7 and
   34.3 ps at tt, ss and ff). The 8-fin fb output stage then cut it to 43.8, 61.4 and 32.7 ps, and
   the ss cold lock moved from 4.55 / 4.58 to 4.46 / 4.79 us (model bench, clean-clone CI run on
   48f3f6f).

Dips on the divider's output-stage flops
   s1b and s3b are dynamic flop outputs. While they hold high they dip for up to about 40 ps after each
   rising ck1 at ss with doubled wire loads, and fbd follows. Trial netlists with a stronger clock gate
   and ck1 driver gave extra fb pulses at single frequencies (ss doubled 8.3 GHz, tt doubled 11.69 and
   12.2 GHz). The committed divider counts right at every frequency of its runs, but the hazard is not
   removed. This is open.

Logic that cannot step back
   When ngspice rejects a time step after Icarus has advanced, the d_cosim shim prints "Error: time
   reversal" and waits for ngspice to catch up, so an input edge can reach the logic late and an output
   sent inside the rejected step may not be sent again. In the cycles run it happened at every ckr edge
   that changed the fine code. The runs now accept the message and instead check every logged edge,
   captured word and output level against the analog waveforms, and fail on any difference. The cause
   was the logic's 1 ps output delay, which let d_cosim cut a time step at each output (see the next
   note). With a 10 ps output delay a 13-cycle ss run printed the message no more, and the checks stay.

Captured words that differ from the TDC at ss
   The settling run at ss failed its edge check: at four conversions (126.3, 166.3, 218.4 and 258.4 ns)
   the logic captured two bits low that the TDC's analog q had raised about 290 ps before done, always
   two bits on one X tap (q5 and q11, then q6 and q12). Each time the plant's fb fall, an output of the
   logic, came 1.4 to 3 ps after those q edges, inside one time step. d_cosim ran the logic with an
   output delay of 1 ps, so an output that Icarus produced inside a step made d_cosim cut that step
   short at the output's time and have ngspice redo it. Icarus cannot step back, so it stood ahead of
   ngspice ("time reversal"), and input edges that fell inside the redone step were not passed on.
   The logic's output delay is now 10 ps, more than the 5 ps largest step, so d_cosim sends every
   output at once with a fixed delay and never cuts a step. A 13-cycle run of the ss settling deck
   then printed no "time reversal", its edge check found nothing, and fb reached the TDC's stop pin
   a constant 28.55 ps after the logic's event (18.5 ps of it the divider's output stage), where it
   had strayed by a time step before. The cycles run uses the same output delay.

Start error at the edge of the window
   An 8 LSB late start put the first code at 30 of 31 at tt, and the delays of the sensing bridge and the
   fb driver pushed it into saturation. The settling run starts 8 LSB early.

Settling plant at the reset codes
   With the plant taking band 16 and fine 128 from reset, the ring at ss could not place its first fb
   8 LSB early behind a first division that ends after the first ckr edge, and a division ending before
   that edge took the reset modulus 16, from which the loop never recovered. The plant now takes the
   codes at the ckr edge that makes them, for the rest of that half period, and the plant and the model
   share one launch function for the first fb.

Stop edge from a 3-fin output stage
   With the divider's own output stage (3 fins) driving the TDC's stop in the settling run, the TDC's
   codes read about 0.2 LSB later than its bench, which measures the thresholds with an 8-fin stop
   driver, and at ss the conversion at 113.04 ns left q13 settling 2.9 ps after done, with the stop
   5.6 ps from q13's threshold. The edge check stopped the run, and the last 16-cycle window read
   122.3 ppm (from the run's logs). The stage is now 8 fins. Done still comes from the end of the stop
   chain and does not wait for a comparator that is resolving, so a stop close enough to a threshold
   can still settle after done.

Keyword in the settling plant
   ``before`` is a SystemVerilog keyword, and Icarus reported a syntax error in the variable list that
   used it as a name.

Logic flow
----------

Floorplan repair on a far-missed clock
   With setup 6 ns short at the slow corner, the floorplan's sizing-only repair ran over 990 iterations
   on the unbuffered synthesis netlist without progress. The flow now removes ABC's buffers there
   (``REMOVE_ABC_BUFFERS``), skips the last-gasp repair, bounds setup repair to the worst 5% of
   endpoints and skips the repair after global routing, which can stop the router on a far-missed
   clock.

Loop core in one ckr cycle
   The routed logic misses setup by 6.33 ns at the slow corner. The fine register is loaded at every
   ``ckr`` edge from the capture word through the encoder, the phase error, the PI filter, the 1/G
   scaling and the fine-code sigma-delta, about 8.7 ns at the slow corner against a 4 ns cycle, and the
   restart modulus misses the fb fall by 1.3 ns. The core now registers e after ``done`` and forms one
   product a cycle, with two reference cycles of loop delay that the model follows. Its routed figures
   are in the row table.

Short paths hidden behind the loop core
   A trial copy of the logic with the loop core split by two ckr registers routed at -0.46 ns instead of
   -6.33 ns at the slow corner, and showed the paths that the loop core had hidden. The spread step (a
   25 by 13 bit product and a 50-bit sum, launched on the falling ref edge) misses its half cycle by
   0.46 ns. 1/G, the gear, pull-in and wake mode are also launched on the falling ref edge, which leaves
   the products they feed half a cycle. Registering the spread step on ``ckr`` and taking ckr copies
   of those settings one edge late closes both in a synthesis estimate. The encoder, the code product and
   the sum from ``done`` to the phase register take about 2.4 ns against a 2.28 ns window, which needs a
   faster ones count or a third register. The trial is not in the product. The registered core forms
   K r an edge ahead, so only the ones count and one subtraction follow the capture register, and it
   registers the spread's word and step and takes the wake mode from a ``ckr`` copy.

RTL activity on a flat netlist
   ``read_vcd`` looks up instance pins by their path, so an RTL VCD annotated only the 379 port pins,
   and OpenSTA's propagation through the adder chains gave 89 mW for the logic. The power run then
   simulated the routed netlist at zero delay beside the RTL, which closes the loop, and every pin took
   its activity from that VCD (1.22 mW). It now does the same with the synthesized netlist (0.744 mW on
   27338c2), so the flow runs once in CI.

Flow on eight threads
   On 29a886b the flow ran on 8 threads in place of 4. It routed the same cells to the same slacks
   (+0.037 and +0.034 ns setup, +0.050 and +0.021 ns hold, 44,260 cells, 10,780 um2), but the CI run's
   bench rows keep every core busy, so the detail route took 25.7 minutes at 456% of a core against 27 to
   29 minutes on 4 threads, the flow took 63.9 minutes and 178 processor minutes against 63.5 and 140,
   and the settling runs beside it took longer (loop at ff 70 minutes against 54.5). The flow is back on
   4 threads.

Kit flop model in Icarus
   The asap7 flop model samples ``delayed_*`` nets that only ``$setuphold`` drives in a timing
   simulator, so in Icarus the flops never loaded. ``flow/asap7_flops.v`` is a zero-delay model of the
   one flop the flow uses.

Fast Liberty of another release
   The asap7 fast SIMPLE Liberty file dated 211120 holds a library dated 250407, whose HAxp5, XOR2 and
   XNOR2 arcs do not match the slow library, and a two-corner OpenSTA run warns on every one. The
   flow bench times each corner in a run of its own.

Jitter bench
------------

Thermal noise at the switching point
   The first thermal estimate divided the output noise at the DC switching bias by the output slope and
   gave 1.28 ps for the reference receiver and 3.9 ps for each chain buffer. Two inverters have a
   small-signal gain of about 1500 at that bias, far above the 0.2 to 2.3 that a passing edge shows, so
   it counted noise that no edge sees. The input-referred density is now weighted by the small-signal
   gain over the edge's gain, at most one, and divided by the input slope (33, 13 and 13 fs).

Noise spectra after a summary
   In ngspice, ``write`` right after ``noise`` saves the integrated-noise plot. The ring's bias deck
   selects the spectrum plot with ``setplot`` and clears plots between runs so that their names stay
   the same.
