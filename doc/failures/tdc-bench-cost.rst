TDC bench: thresholds to 1 ps cost three times the 4 ps ramp
=============================================================

The first ramp bench advanced FREF by 4 ps a conversion. It ran 168
conversions in 85 ns and took 15 to 18 CPU minutes a corner in CI, so its
eleven runs (tt, ss, ff and 8 mismatch samples) used 184 of the 400 CPU
minutes of a CI run. Each threshold was known only to within 4 ps, so the
ramp now advances 1 ps a conversion, and the deck was profiled at tt to find
what could be cut.

A 12 ns run of the deck at tt took 1714 time points and 7456 Newton
iterations (4.4 a point) at about 12.5 ms an iteration, and device evaluation
took 80 % of the time. The time points follow the 10 ps step ceiling, with
extra short steps after each of the eight corners of the two pulse sources in
a conversion, so every conversion costs about 5 CPU seconds wherever it lands
in the ramp. Reading the deck (316 000 lines with the kit's models) and its
operating point take under half a minute, and the 90 saved vectors cost
nothing that shows.

Three ways of cutting the cost were tried at tt.

- A coarse pass that finds each threshold's window, then 1 ps steps inside
  it. The 88 levels put 176 thresholds in one CKV period, and 113 of the 125
  windows of 4 ps held at least one, so the fine pass needs nearly all of
  the 375 conversions that a plain 1 ps ramp adds.
- Looser numerics. With RELTOL 1e-2 and a 50 ps step ceiling a conversion
  cost half as much, but on a ramp of 0.25 ps steps across 20 ps the
  thresholds moved by up to 8.8 ps and the latency by 73 ps against the
  bench's own settings (RELTOL 1e-3, 10 ps ceiling). Without breakpoints,
  a run at a 50 ps ceiling took every step at the ceiling, so the truncation
  error test never limits the step in this circuit and the ceiling alone
  sets the accuracy.
- Sources without breakpoints (smooth functions of time into the same
  standard-cell buffers) took 30 % fewer time points but only 17 % less
  transient time, for a change of the stimulus, and were not used.

The first 1 ps run at tt stopped at 155 ns after 27.5 CPU minutes with a
time step of 1e-23 s at the CKV source. With FREF 1 ps longer than CKV, a
corner of one pulse source lands on a corner of the other every 50
conversions, and ngspice could not place the two breakpoints that rounding
left apart. CKV now starts 0.5 ps later, so no two corners come within
0.5 ps.

The bench keeps the old numerics and runs 540 conversions in 273.5 ns. It
took 36.4 CPU minutes at tt and 44.3 with mismatch sample 1 on a shared
machine, two to three times the 4 ps ramp, and close to the bench's limit of
45 minutes. At tt its thresholds agree with those of a 0.25 ps ramp over
20 ps within their 1 ps brackets, save two that lie 0.1 and 0.4 ps outside.

A ramp step of 1 ps cannot meet the CI budget of 15 minutes a
run, and even the 4 ps ramp does not reach 8 minutes, until the cost of a
TDC conversion falls.

The 1 ps deck was not merged. The main line's bench keeps the 4 ps ramp, with
conversions 1.004 ns apart for the FREF replica, so its steps are known to
4 ps only and finding L2 of the design review stays open.

The main line's bench also reported the largest step of the mean of the
rising and falling thresholds as the row's figure. At ss in the CI sign-off
of 6800321 that mean read 14 ps, inside the 15 ps limit, while each edge
alone read 16 ps, and the documents listed tdc_step as met. The row asks
for each edge alone, so the bench now reports the larger of the two edges'
largest steps, and tdc_step fails at ss on the 4 ps grid.
