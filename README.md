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

RESULTS_TABLE

## Tools

The project needs these tools on the PATH: ngspice 45 with its XSPICE code
models and d_cosim for Icarus, Icarus Verilog 13, Python 3.11 with venv, GNU
make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
that judges the project. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
in `signoff/pending` with its reason.

## Commands

On a fresh machine, from a clone:

    make loop        # the closed transistor loop at tt (sets up .venv first)
    make test        # unit tests of the measurement code and the logic benches

`make signoff` runs the whole sign-off, `make behavioural` the loop from reset
on behavioural stand-ins, and `CORNER=ss make loop` another corner.

## Layout

| Folder | Contents |
|---|---|
| spice/ | one analog block a file, and the top level that joins them |
| benches/ | ngspice decks and the scripts that signoff runs |
| behavioural/ | stand-ins that closed the loop first, never in a product deck |
| rtl/ | the loop logic |
| tb/ | Icarus benches of the logic |
| doc/ | datasheet, review table, design failure notes, plots |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | unit tests of the measurement code |
