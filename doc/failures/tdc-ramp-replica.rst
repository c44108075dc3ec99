TDC bench: the FREF replica merged the ramp's pulses
====================================================

The TDC bench ran its ramp with FREF pulses 200 ps wide at half supply,
504 ps apart, so that the CKV line stop never fired. With the FREF replica of
the retimer's input in the TDC, its first tt run gave no threshold at all:
every level rose in the first conversion and never moved again (about 13 CPU
minutes, outside signoff because signoff's own runs were stopped by SIGTERM
while the machine was short of memory).

A 10 ns run of the same deck showed the cause. The replica's latch is
ratioed, and FREF's fall takes about twice as long through it as FREF's rise
(134 ps and some 240 ps at tt), so the pulse into the FREF line was 361 ps
high and 143 ps low. The line widens each pulse a few ps a stage, the low gap
closed before tap 17, the end-of-line detector saw FREF held high and
stopped the CKV line 2.9 ns into the run. A small deck of the replica alone
showed that at ss a 200 ps pulse from a loaded buf_4 leaves a runt of 60 ps
at the replica's output, because the latch's write takes nearly that long.

The ramp now puts its conversions two CKV periods plus 4 ps apart (1.004 ns),
with FREF pulses 250 ps wide at half supply, which leave the replica's output
340 ps (ff) to 364 ps (ss) wide by the small deck and stay short of the line
stop at ff (0.5 ns). The offset settles within 15 ns of CKV starting, so 20
conversions are dropped. The run covers 151 ns against 85 ns before, which
about doubles the bench's time.

The table below compares the first runs of the new ramp with the replica
(signoff sim, schematic, nominal only) against the CI sign-off of e6da275,
which had neither.

====== ======================= ======================= ==============
Corner step max / min (ps)     span (ps)               bubbles
====== ======================= ======================= ==============
tt     12 / 0 (was 12 / 6)     754 (was 754)           7 (was 0)
ss     14 / 6 (was 14 / 4)     954 (was 966)           0 (was 8)
====== ======================= ======================= ==============

The seven bubbles at tt are steps under the ramp's 4 ps at the fold from
row 7 back to row 0 (levels 6 and 7, 14 and 15, 22 and 23, 30 and 31), for
both CKV edges. The fold adds the delays of 13 stages (tdc-mismatch-fold.rst),
and the same fold gave the eight bubbles at ss before. The same new ramp at tt
with the main line's TDC, without the replica, gave 10 bubbles (smallest step
-4 ps, largest 12 ps, span 754 ps, 20.7 CPU minutes outside signoff), so the
bubbles come from the ramp's timing, which lets each tap rest 0.75 ns between
pulses instead of 0.3 ns, and not from the replica. The runs with the replica
took 18.0 (tt) and 16.4 (ss) CPU minutes. ff was not run.
