# VINSCO

VINSCO is a spread-spectrum fractional-N clock generator IP for the ASAP7 predictive FinFET kit at 0.7 V. It
synthesises 4.0 to 6.0 GHz from a 250 MHz reference. It is an all-digital PLL: a two-dimensional Vernier TDC
compares the reference with the divided output of a three-stage ring DCO, and SystemVerilog logic filters the phase
error and steers the ring's capacitor banks. A first-order accumulator with one-LSB dither picks the divider modulus
every reference cycle, and its known phase error is cancelled from the TDC word.

```
ref_in --[50 ohm]--> refrx --ref--+--> tdc start and clear
                                  +--> retime d
dco out --+--> outbuf --> clk_out (100 fF spine)
          +--> retime clk --> ckr (clock of the loop logic)
          +--> divider in --> fb --> tdc stop
tdc --q[31:0], done--> logic --band[4:0], fine[255:0], en--> dco
                             --p[3:0], ext, rst-----------> divider
```

## Results

The [VINSCO datasheet](doc/datasheet.rst) gives every figure at tt, ss and ff with the bench
that printed it and its source: schematic (transistors with junction geometry and wire loads, no layout),
settling run (transistor refrx and TDC in closed loop with the RTL and a ring, divider and retime flop fitted at
the corner) or model (the RTL in Icarus around the plant fitted to the corner's block benches). No layout
exists yet. The loop logic, its registers and its clock-domain crossings are described in
[Loop logic](doc/registers.rst).

In short, every DCO, TDC, divider and blocks row is met at every corner, and the TDC's DNL and INL are met
over 20 mismatch seeds. Every block row met at the normal wire load stays met with the wire loads doubled, and
every block row is met at the crossings of the specification's ranges. The settling runs drive the TDC's stop
from the divider's own output stage and check every conversion against the phase read from the analog ref and
stop edges (within 0.55 LSB). They lock at tt and ff (83.7 and 50.0 ppm over the last 16 cycles, against
100 ppm) but miss at ss (121.0 ppm), because one fine code moves the 16-cycle window by about 79 ppm there and
the run's last window still carries the tail of its start. They agree with the model within 6% on a phase
step and a frequency step at every corner. The ten transistor cycles start in lock by construction, 3.0 LSB
late at a fractional word, and follow the model's prediction of the same start within 0.08 LSB at every
corner. The model gives 7.5 to 8.2 MHz of bandwidth with the K and G that the logic learnt, cold lock in 4.2
to 4.8 us at every corner, and a 0.50% down-spread at 31.50 kHz. In steady lock its 16-cycle window carries
25, 35 and 23 ppm rms at tt, ss and ff (the worse of 16.00 and 24.00), and its worst window over 4096 cycles at ss 24.00 is 101 ppm. Relock
misses 200 ns, and four of the logic bench's nine cases fail. The fine bank spans less than the 6.5% either
side of mid code that the wake needs, and the band switches are still single nmos devices. The estimated
random jitter at tt near 6 GHz is 1.64 ps from 10 kHz to 100 MHz, mostly TDC quantization (estimate from
impulse sensitivity and .noise, see [Ring phase noise](doc/ring_noise.rst)). Power at 6 GHz at tt is 6.74 mW,
1.22 mW of it the routed logic. The logic routes on asap7 with no violation in 6314 um2 and meets hold, but
misses setup by 6.33 ns at the slow corner, because its loop core computes the fine code in one ckr cycle.
Every row of the specification that is not met
or not built yet, and every open repair, is listed with its reason in the
[pending list](signoff/pending), which CI prints. The [wire-load report](doc/wire_loads.rst) gives each
row's margin at the normal and the doubled wire load, and the [crossings report](doc/crossings.rst) each
block's shortest bench at the crossings of the specification's ranges. The plots show the
[lock transient of the tt settling run](doc/plots/lock_transient_tt.png), drawn by `vinsco.plots` from
the lock run of the clean-clone CI run on beda599 (settling run), the
[phase noise by source at tt](doc/plots/phase_noise_tt.png), drawn by `make plots` on 53be19e (estimate), the
[DCO tuning curves at tt](doc/plots/dco_tuning_tt.png), drawn by `make plots` on commit 98e8102
(schematic), and the [margins at both wire loads](doc/plots/wire_load_margins.png) and the
[tuning curves at both wire loads](doc/plots/dco_tuning_wire_loads.png), drawn by `make wireloads`
(schematic).

## Getting started

The project needs these tools on the PATH, as the `chip` machine image provides them: `signoff` (the sign-off
command), ngspice 45 with the XSPICE d_cosim model and Icarus Verilog's libvvp, Icarus Verilog, Yosys with
read_slang, OpenROAD, and Python 3.11. The ASAP7 kit must lie under `$PDK_ROOT/asap7`, and
OpenROAD-flow-scripts with its asap7 platform under `$FLOW_HOME`. Python packages, cocotb among them,
are installed from `requirements.txt` by the Makefile and by `.ci/run`, which also installs `make` and `patch`
from Debian when they are missing and stops with a message naming any tool of the image that is not there.

The tests, from a fresh clone:

    make test

`make test` installs the Python packages, compiles the logic with Icarus Verilog, and runs pytest, whose
synthesis test takes the logic through Yosys (about 7 minutes). A missing tool fails the tests that need it.

One bench at one corner runs through the sign-off command, which also holds its figures to their limits:

    signoff sim signoff/vinsco.toml tdc --corner ss

or through its make target, which only prints the figures (`CORNER=ss make tdc`). Each target writes its run
folder under `build/BENCH/CORNER/`. The closed loop at the typical corner takes about an hour on two cores and
prints a progress line on standard error for each block bench and every 8 reference cycles of its settling runs:

    make setup loop

| Target | What it runs | In CI |
|---|---|---|
| `dco` | band ends, fine steps, ring drift for 20 C at bands 0, 16 and 31, fine span against its need | yes |
| `tdc` | tap arrival transient, thresholds, direct conversions, short stop pulses | yes |
| `tdc_mismatch` | 20 fixed mismatch seeds at tt | yes |
| `divider` | every modulus, the switching sequence, the top frequency from 1.15 times the ring's top measured in the same run, and two 10 us holds | yes |
| `blocks` | retime flop clock to q and settling at 6.907 GHz (the ring's top at ss), output buffer at 6.1 GHz into 100 fF | yes |
| `model` | block fits, linear analysis, cocotb runs of the logic around the fitted plant, lock window | yes |
| `logic` | reset test and self-checking cocotb cases | yes |
| `loop` | lock and step settling runs side by side, the phase check against the analog edges, and the model comparison | yes |
| `cycles` | ten transistor reference cycles started in lock at 23.25, judged against the model's prediction | yes |
| `jitter` | at tt: block fits, the logic's cold start at 23.7 around the fitted plant, the ring's impulse sensitivity and .noise, the refrx and TDC noise deck, and the loop-shaped phase noise by source (estimate) | yes |
| `power` | at tt: every analog block on transistors on its own supply in lock at 24.00 (6 GHz), and the logic's power from its routed netlist | yes |
| `flow` | the loop logic through the stock OpenROAD flow on asap7, each of the slow and fast corners timed alone with 5% derate | yes |
| `plant-tables` | the model bench at each corner, writing `tests/cases/plant_CORNER.json` | no |
| `count-sweep` | model cold starts at ff, 16.00, with the count start moved over one fb period | no |
| `wireloads` | every block bench and the model at both wire loads, the tt loop at both, and the wire-load report | no |
| `crossings` | each block's shortest bench at the crossings of the specification's ranges, and its report | no |
| `plots` | the tt tuning curves, lock transient and phase noise by source in `doc/plots`, from fresh dco, loop and jitter runs | no |

`wireloads` and `crossings` take `JOBS=N` for runs at a time, and their options (`--bench`, `--corner` or
`--crossing`, `--report-only`) go through `WIRELOADS=` and `CROSSINGS=`. `plant-tables` takes
`PLANT_CORNERS` and `PLANT_TABLES`.

## Sign-off

`signoff run signoff/vinsco.toml` runs every bench at the typical, slow and fast corners and holds each figure to
the specification's limits in `signoff/vinsco.limits.toml`, a copy of the locked file. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` runs the tests and then the whole sign-off run.

The last whole `.ci/run` on a clean clone, with an empty HOME and CI=true, ran on commit beda599 and took
4223 s (70 minutes) on this 8-core machine: the tests (506 passed and two listed misses, in 213 s), the
specification check (3643 s) and the faults check (340 s). It ended SIGNOFF OPEN: every check that failed
is on the pending list (relock, lock at ss, the logic bench and the flow's setup slack). The band-capacitor
fault, the TDC comparator fault and the logic fault aimed at cold lock are caught. The logic fault aimed at
the logic bench is not, because that bench fails without it. The commits after beda599 change only
documents, which take their figures from that run.

Wall minutes a corner of each bench in the clean-clone run on beda599, with the other benches beside it on
8 cores (tt / ss / ff). The loop bench runs its two settling runs side by side, and the flow uses 2 cores.

| Bench | Minutes |
|---|---|
| `dco` | 2.3 / 3.3 / 1.7 |
| `tdc` | 3.1 / 3.7 / 2.8, and 3.8 at ss with doubled wire loads |
| `tdc_mismatch` | 5.0 at tt |
| `divider` | 6.3 / 6.5 / 6.0 |
| `blocks` | 0.5 / 0.5 / 0.5 |
| `model` | 2.7 / 2.7 / 2.6 |
| `logic` | 1.1, no corner |
| `loop` | 21.1 / 19.7 / 23.5 |
| `cycles` | 16.3 / 14.7 / 18.3 |
| `jitter` | 8.1 at tt |
| `power` | 53.6 at tt (its logic flow sets it) |
| `flow` | 48.6, no corner |

The logic flow, which the flow bench and the power bench each run, sets the time, so CI misses its 30-minute aim while staying inside its 100-minute budget.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: refrx, tdc, retime, dco, divider, outbuf, and the analog top level vinsco_analog |
| benches/ | ngspice decks of the benches, and the behavioural plant and logic wrappers of the loop benches |
| rtl/ | SystemVerilog loop logic, one module a file |
| vinsco/ | Python bench drivers, measurements, the loop model, plots and the wire-load and crossings runners |
| tests/ | pytest tests, the RTL testbenches (tests/rtl), the cocotb plant and cases (tests/cocotb), the fitted plant tables (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the sign-off configuration, the limits copy and the pending list |
| flow/ | the loop logic's OpenROAD flow configuration, its SDC and the timing and power scripts of the flow bench |
| doc/ | datasheet with its generated row table, loop logic manual, ring phase-noise estimate, design review, design failures, the wire-load and crossings reports (generated), the records of attempts at unmet rows, and plots |
