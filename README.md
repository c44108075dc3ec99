# KNIPL

KNIPL is a fractional-N all-digital PLL for the clock generator of a SKY130
system on chip. A 100 MHz crystal reference locks an LC digitally controlled
oscillator (DCO) at 1.95 to 2.05 GHz, and a TSPC divide-by-two gives the
0.975 to 1.025 GHz core clock. A counter and a two-dimensional Vernier TDC
measure the oscillator's phase, and loop logic in SystemVerilog drives three
capacitor banks through a gear-shifted loop: proportional control of the PVT
bank, then of the acquisition bank, then a proportional-integral loop on a
tracking bank that a second-order delta-sigma modulator dithers. At each
handoff the reference phase restarts on the measured phase and the gain
normaliser carries the frequency state into the next bank.

The analog blocks are hand-written SPICE subcircuits on the kit's devices, and
the loop logic is co-simulated with them in ngspice through d_cosim and Icarus
Verilog.

```
 FREF ──┬────────────────────────────► retimer ──► CKR (100 MHz) ───────┐
        └──► tdc (start)                  ▲ CKV                          │
                 ▲ stop (CKV)             │                              ▼
 coil ══ dco ──► ckv_buf ──► CKV ─────────┴──► div_out (/2) ──► outstage ──► CLK_CORE
   PVT[4:0] ACQ[5:0] TRK[15:0]   │                                  ▲ en
         ▲                       └──► div_cml (/2) ──► counter ─────┐│
         │                                                          ▼│
         └────────────── loop logic (SystemVerilog) ◄── TDC code, counts
```

## Results

Every figure below comes from ngspice on schematics (no block is drawn yet)
or from the edge-by-edge model, in the run named beside it. The datasheet
(doc/datasheet.rst) has every row, and signoff/pending lists every row not
met and every part not yet built. "CI" is the clean-clone CI sign-off of
6800321, and for the two TDC step rows that of 6cbbb6b, whose bench tdc
reports the larger of the rising and falling steps.

| Row | Figure | Limit | Status | Run | Source |
|---|---|---|---|---|---|
| range_low, range_high | 1.924 GHz (ff -40 C), 2.069 GHz (ss 125 C) | at most 1.95, at least 2.05 GHz | met | bench dco, every corner at -40 and 125 C, CI | schematic |
| dco_junction, dco_pushing | 0.00054 uA, 11.9 MHz/V | at most 1 uA, 15 MHz/V | met | bench dco, as above, CI | schematic |
| tdc_step | fails at ss: each edge alone reads 16 ps on the 4 ps grid, against 15 ps; the 1 ps measurement of the row is not yet built | at most 15 ps | not met | bench tdc, tt, ss, ff, CI | schematic |
| tdc_zero | 32.4 ps (ss) | at most 50 ps | met | bench tdc_zero, CI | schematic |
| tdc_step_mismatch | 24 ps (tt samples 2 to 7), the larger edge | at most 15 ps | not met | bench tdc, 8 samples at tt, CI | schematic |
| enable_pulse | 0.435 ns (ff -40 C) | at least 0.4 ns | met | bench enable_sweep, CI | schematic |
| loop_lock | 7.2 ps (ss) and 13.7 ps (tt), each failing the word check; 21.6 ps (ff) | at most 20 ps | not met | bench settle, CI | schematic and fitted stand-ins |
| loop_count | 0 at tt and ss; ff fails its word check (6.98 ps against a 6.96 ps step) | 0 | not met at ff | bench loop, CI | schematic |
| model_agreement | 2.3 % (tt), 3.6 % (ss); ff printed 4.6 % before its bench failed | at most 20 % | not met at ff | bench loop, CI | model against schematic |
| power | 39.1 mW (tt), logic 20.64 mW of it | at most 50 mW | met | bench loop at tt, CI, logic synthesised inside it | schematic and synthesis estimate |
| lock_time | 6.11 us (ss) | at most 10 us | met | bench model, CI | model |
| track_bandwidth | 0.954 MHz (ss) to 0.967 MHz (tt) | 0.8 to 1.25 MHz | met | bench model, CI | model |
| random_jitter | 0.63 ps (ss) | at most 2 ps | met | bench model, CI | model estimate |
| reference_spur | -67.9 dBc (tt) | at most -40 dBc | met | bench model, CI | model |
| holdover | 112.5 ppm (tt) | at most 500 ppm | met | bench model, CI | model |
| logic_reset, logic_cases, logic_bench | 0 unknown outputs, 28 cases, no miss | 0, at least 6, 0 | met | bench logic, CI | RTL in Icarus and cocotb around the model |

## Tools

The project needs these tools on the PATH: ngspice 45 with its XSPICE code
models and d_cosim for Icarus, Icarus Verilog 13, Verilator 5 (the model's
cocotb runs), Python 3.11 with venv, GNU make, the SKY130 kit under
`$PDK_ROOT`, Yosys and OpenROAD's OpenSTA for `make timing`, and `signoff`, the sign-off command
that judges the project. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
in `signoff/pending` with its reason.

## Commands

On a fresh machine, from a clone:

    make model       # the model from reset at tt, with its lock plot (10 to 13 minutes of one core)
    make test        # unit tests of the measurement code and the logic benches

`make model` sets up .venv, measures every block at tt through the sign-off's
netlists, runs the edge-by-edge model with the RTL in cocotb, and writes
doc/plots/lock_model.png and doc/plots/phase_noise.png. `CORNER=ss make model`
runs it at another corner. `make signoff` runs the whole sign-off, and
`make blocks` each block's own bench at one corner. Runs too long for CI are
kept as make targets, with their results in the datasheet:

| Target | Run | Time |
|---|---|---|
| `make loop` | the 40-cycle transistor loop from 50 ps off, at `CORNER` | over an hour of one core |
| `make crossings` | the block benches at the crossings of the ranges | about 40 CPU minutes |
| `make timing` | synthesis and timing of the logic at ss, power at tt | about 5 minutes |
| `make phase` | the variable-phase sweep at tt, ss and ff | one to two hours of one core each |
| `make outstage` | the output stage with the logic through the gears, an outage and an FCW relock, at tt, ss and ff | 25 to 40 minutes of one core each |
| `make behavioural` | the loop from reset on behavioural stand-ins | 20 to 40 minutes |

## Layout

| Folder | Contents |
|---|---|
| spice/ | one analog block a file, and the top level that joins them |
| benches/ | ngspice decks and the scripts that signoff runs |
| behavioural/ | stand-ins that closed the loop first, never in a product deck |
| rtl/ | the loop logic |
| model/ | the edge-by-edge loop model, its fits and the noise estimate |
| flow/ | synthesis and timing of the logic |
| tb/ | Icarus benches of the logic, and the cases of the cocotb logic bench |
| doc/ | datasheet, review table, design failure notes, plots |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests of the measurement code, their cases and the planted faults |
