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
printed it and says whether it comes from the schematic (transistors, no layout), the settling run (transistor
refrx and TDC with a ring, divider and retime flop fitted at the corner) or the model. No layout exists yet.

| Figure | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| lowest frequency, GHz | at most 3.95 | 2.21 | 1.25 | 3.84 | `dco` bench | schematic |
| highest frequency, GHz | at least 6.10 | 10.30 | 6.50 | 15.72 | `dco` bench | schematic |
| least band overlap, % of a band | at least 25 | 69.2 | 69.0 | 70.0 | `dco` bench | schematic |
| DCO power near 6 GHz, mW | | 1.10 | 0.63 | 1.82 | `dco` bench | schematic |
| TDC range, ps | at least 300 | 465.6 | 651.9 | 342.3 | `tdc` bench | schematic |
| TDC step, ps | at most 25 at ss | 14.55 | 20.37 | 10.70 | `tdc` bench | schematic |
| TDC DNL / INL without mismatch, LSB | 0.6 / 1.0 (stretch) | 0.26 / 0.30 | 0.40 / 0.43 | 0.35 / 0.21 | `tdc` bench | schematic |
| TDC wrong codes with a 0.67 ns stop | 0 | 0 | 0 | 0 | `tdc` bench | schematic |
| TDC DNL / INL, worst of 20 seeds, LSB | 0.6 / 1.0 | 1.45 / 1.20 (missed) | | | `tdc_mismatch` bench | schematic |
| divider miscounts, moduli 8 to 31 and 15/16 switching | 0 | 0 | 0 | 0 | `divider` bench | schematic |
| divider input frequency with no miscount, GHz | | 12 | 7.5 | 16 | `divider` bench | schematic |
| retime flop clock to q, ps | | 37.3 | 57.0 | 25.4 | `blocks` bench | schematic |
| logic outputs unknown after reset | 0 | 0 | | | `logic` bench | RTL |
| lock: frequency and phase error, last 16 cycles | 100 ppm, 2 LSB | not met | | | `loop` bench | settling run |
| ten transistor cycles with right count and sign | 10 | not met | | | `cycles` bench | schematic |

The figures above are those of the sign-off run in CI on this commit (`signoff run signoff/vinsco.toml`),
and agree with the benches run one at a time (`CORNER=ss make dco` and so on). The settling run does not
finish yet: at a 5 ps step the transistor TDC stops the transient with "timestep too small", and a 4-cycle
run at 2 ps converts right but costs about 80 s a cycle. The ten-cycle transistor run stops with "timestep
too small" at a falling reference edge after its aligned divider restart. Both are listed in the pending
file.

Every row of the specification that is not met or not built yet is listed, with its reason, in
[signoff/pending](signoff/pending). CI prints that list.

## Getting started

The project needs these tools on the PATH, as the `chip` machine image provides them: `signoff` (the sign-off
command), ngspice 45 with the XSPICE d_cosim model and Icarus Verilog's libvvp, Icarus Verilog, Yosys with
read_slang, and Python 3.11. The ASAP7 kit must lie under `$PDK_ROOT/asap7`. Python packages are installed from
`requirements.txt` by the Makefile.

The closed loop at the typical corner, from a fresh clone (prints the settling run's figures):

    make setup loop

The tests:

    make test

`make test` installs the Python packages, builds the logic with Icarus Verilog and Yosys, and runs pytest.
`CORNER=ss make tdc` runs one bench at another corner. Bench targets: `dco`, `tdc`, `tdc_mismatch`,
`divider`, `blocks` (retime flop and output buffer), `loop` (settling run) and `cycles` (ten transistor cycles).
Each writes its run folder under `build/BENCH/CORNER/`.

## Sign-off

`signoff run signoff/vinsco.toml` runs every bench at the typical, slow and fast corners and holds each figure to
the specification's limits in `signoff/vinsco.limits.toml`, a copy of the locked file. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. `.ci/run` runs the tests and then the whole sign-off run.

The last `.ci/run` on a clean clone took 2901 s (48 minutes) on this 8-core machine, with the sign-off run
taking 2738 s of it. It ended SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: refrx, tdc, retime, dco, divider, outbuf, and the analog top level vinsco_analog |
| benches/ | ngspice decks of the benches, and the behavioural plant and logic wrappers of the loop benches |
| rtl/ | SystemVerilog loop logic, one module a file |
| vinsco/ | Python bench drivers, measurements, the loop model and plots |
| tests/ | pytest tests and the RTL testbenches |
| signoff/ | the sign-off configuration, the limits copy and the pending list |
| doc/ | datasheet, design review, design failures and plots |
