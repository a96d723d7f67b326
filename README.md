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

Figures at the typical corner (tt, 0.70 V, 25 C) unless a corner is named. Each figure names the bench that
printed it and says whether it comes from the schematic (transistors with junction geometry and wire loads, no
layout), the settling run (transistor refrx and TDC with a ring, divider and retime flop fitted at the corner) or
the model. No layout exists yet.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| lowest frequency, GHz | at most 3.95 | 2.17 | 1.24 | 3.71 | `dco` bench | schematic |
| highest frequency, GHz | at least 6.10 | 10.40 | 6.88 | 15.14 | `dco` bench | schematic |
| least band overlap, % of a band | at least 25 | 70.3 | 69.9 | 71.0 | `dco` bench | schematic |
| fine step near 6 GHz, % | | 0.092 | 0.126 | 0.057 | `dco` bench | schematic |
| DCO power near 6 GHz, mW | | 1.10 | 0.64 | 1.84 | `dco` bench | schematic |
| TDC range, ps | at least 300 | 488.0 | 686.9 | 357.1 | `tdc` bench | schematic |
| TDC step, ps | at most 25 at ss | 15.25 | 21.47 | 11.16 | `tdc` bench | schematic |
| TDC DNL / INL without mismatch, LSB | 0.6 / 1.0 (stretch) | 0.25 / 0.15 | 0.22 / 0.24 | 0.36 / 0.19 | `tdc` bench | schematic |
| TDC wrong codes with a 0.67 ns stop | 0 | 0 | 0 | 0 | `tdc` bench | schematic |
| TDC DNL / INL, worst of 20 seeds, LSB | 0.6 / 1.0 | 1.28 / 1.02 (missed) | | | `tdc_mismatch` bench | schematic |
| divider miscounts, moduli 8 to 31 and 15/16 switching | 0 | 0 | 0 | 0 | `divider` bench | schematic |
| divider input frequency with no miscount, GHz | | 13 | 8.5 | 18 | `divider` bench | schematic |
| retime flop clock to q, ps | | 38.4 | 57.1 | 26.7 | `blocks` bench | schematic |
| logic outputs unknown after reset | 0 | 0 | | | `logic` bench | RTL |
| lock: frequency error, last 16 of 64 cycles, ppm | at most 100 | 37.6 | no figure | 2.9 | `loop` bench | settling run |
| lock: largest phase error, last 16 cycles, LSB | at most 2 | 0.57 | no figure | 0.49 | `loop` bench | settling run |
| capture margin, done to the next ckr edge, ns | | 3.17 | | 3.35 | `loop` bench | settling run |
| ten transistor cycles with right count and sign | 10 | 10 | 10 | 10 | `cycles` bench | schematic |

The settling run steps at 5 ps at most (54,555 time points and 2048 CPU seconds at tt), and the cycles run at
3 ps (18,471 points and 1553 CPU seconds). Both run the logic in Icarus through ngspice's d_cosim, whose Icarus
side cannot step back when ngspice rejects a time step and then prints "time reversal" (25 times in the tt
settling run, 5 times in the tt cycles run). Each run therefore checks every ref, done, fb and ckr edge that the
logic logged against the analog waveform, every captured word against the TDC's q levels at done, and, in the
cycles run, the divider setting and fine window that the analog side holds after each change. An input edge
must reach the logic within one time step and 3 ps, and an output edge must arrive with a lag that strays by no
more than one time step. A run with a single difference fails. At ss the settling run's check found four
captured words that differ from the TDC's q at done, so that run gives no figure (see the pending file).
The cycles run is meant to start 3 LSB late. It started 3.5 LSB late at tt and 3.2 at ff, but 9.3 LSB late at
ss, where it still counted right and corrected with the right sign in every cycle (see the design failures).

The lock transient of the tt settling run is in [doc/plots/lock_transient_tt.png](doc/plots/lock_transient_tt.png)
and the DCO tuning curves at tt in [doc/plots/dco_tuning_tt.png](doc/plots/dco_tuning_tt.png), both from the
schematic runs named above.

The figures above were printed by `signoff sim signoff/vinsco.toml BENCH --corner CORNER` and the benches run one
at a time (`CORNER=ss make dco` and so on) on this design. The clean-clone CI run below printed the same lock,
phase and cycles figures and the same worst-corner block figures.
Every row of the specification that is not met or not built yet is listed, with its reason, in
[signoff/pending](signoff/pending). CI prints that list.

## Getting started

The project needs these tools on the PATH, as the `chip` machine image provides them: `signoff` (the sign-off
command), ngspice 45 with the XSPICE d_cosim model and Icarus Verilog's libvvp, Icarus Verilog, Yosys with
read_slang, and Python 3.11. The ASAP7 kit must lie under `$PDK_ROOT/asap7`. Python packages are installed from
`requirements.txt` by the Makefile.

The closed loop at the typical corner, from a fresh clone (prints the settling run's figures, after about
40 minutes on one core):

    make setup loop

The tests:

    make test

`make test` installs the Python packages, builds the logic with Icarus Verilog and Yosys, and runs pytest.
`CORNER=ss make tdc` runs one bench at another corner. Bench targets: `dco`, `tdc`, `tdc_mismatch`,
`divider`, `blocks` (retime flop and output buffer), `loop` (settling run) and `cycles` (ten transistor cycles).
Each writes its run folder under `build/BENCH/CORNER/`. Measured on one core of this 8-core machine with other runs
beside it, through `signoff sim`: `tdc_mismatch` 16 minutes, `loop` 41 minutes at tt, 42 at ss and 46 at ff,
and `cycles` 34 minutes at tt, 34 at ss and 42 at ff.

## Sign-off

`signoff run signoff/vinsco.toml` runs every bench at the typical, slow and fast corners and holds each figure to
the specification's limits in `signoff/vinsco.limits.toml`, a copy of the locked file. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` runs the tests and then the whole sign-off run.

The last `.ci/run` on a clean clone, with an empty HOME, took 2966 s (49 minutes) on this 8-core machine. Its
tests passed (140) and its sign-off run, whose specification checks took 2803 s, ended SIGNOFF OPEN with
lock_tt, lock_phase_tt and cycles_tt met and every failed row on the pending list. The settling and cycles runs
at the three corners set that time, so CI misses its 30-minute aim while staying inside the 120-minute limit.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: refrx, tdc, retime, dco, divider, outbuf, and the analog top level vinsco_analog |
| benches/ | ngspice decks of the benches, and the behavioural plant and logic wrappers of the loop benches |
| rtl/ | SystemVerilog loop logic, one module a file |
| vinsco/ | Python bench drivers, measurements, the loop model and plots |
| tests/ | pytest tests and the RTL testbenches |
| signoff/ | the sign-off configuration, the limits copy and the pending list |
| doc/ | design review, design failures, the records of attempts at unmet rows, and plots |
