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

Every figure below comes from ngspice on schematics (no block is drawn
yet), in the run named beside it. The datasheet (doc/datasheet.rst) has the
details, and signoff/pending lists every row not met and every part not yet
built.

| Row | Figure | Limit | Status | Run | Source |
|---|---|---|---|---|---|
| range_low | 1.930 GHz (ff temp=-40) | at most 1.95 GHz | met | bench dco, tt, ss, ff at -40 and 125 C, CI sign-off of d0cc8aa | schematic |
| range_high | 2.073 GHz (ss temp=125) | at least 2.05 GHz | met | bench dco, as above, CI sign-off of d0cc8aa | schematic |
| pvt_overlap | 334 % (ff temp=-40) | at least 1 % | met | bench dco, as above, CI sign-off of d0cc8aa | schematic |
| acq_overlap | 238 % (ss temp=125) | at least 1 % | met | bench dco, as above, CI sign-off of d0cc8aa | schematic |
| acq_step_window | 4.74 steps (ss temp=125) | at most 6 | met | bench dco, as above, CI sign-off of d0cc8aa | schematic |
| dco_stress | 1.954 V (ff temp=125) | at most 1.98 V | met | bench dco, as above, CI sign-off of d0cc8aa | schematic |
| tdc_step | 14.0 ps (ss) | at most 15 ps | met | bench tdc, tt, ss, ff, CI sign-off of d0cc8aa | schematic |
| tdc_span | 620 ps (ff) | at least 513 ps | met | bench tdc, tt, ss, ff, CI sign-off of d0cc8aa | schematic |
| tdc_step_mismatch | 20.0 ps (tt sample 1) | at most 15 ps | not met | bench tdc, 8 mismatch samples at tt, CI sign-off of d0cc8aa | schematic |
| phase_monotonic | 0 reversals (tt, ss) | 0 | not run in CI | phase sweep at tt and ss by hand, as make phase runs it, ff not finished | schematic |
| enable_pulse | 0.479 ns (ss) | at least 0.4 ns | met | bench enable_sweep, tt, ss, ff, CI sign-off of d0cc8aa | schematic |
| loop_lock_typical | 8.7 ps (tt) | at most 20 ps | met | bench loop at tt, CI sign-off of d0cc8aa | schematic |
| loop_lock | 8.7 ps (tt), 6.8 ps (ss), no value at ff | at most 20 ps | not met at ff | bench loop at tt, ss, ff, CI sign-off of d0cc8aa | schematic |
| power | 18.4 mW (tt) | at most 50 mW | met | bench loop at tt, CI sign-off of d0cc8aa | schematic |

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
| `make timing` | synthesis and timing of the logic at ss, power at tt | about 3 minutes |
| `make phase` | the variable-phase sweep at tt, ss and ff | one to two hours of one core each |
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
| tb/ | Icarus benches of the logic |
| doc/ | datasheet, review table, design failure notes, plots |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests of the measurement code, their cases and the planted faults |
