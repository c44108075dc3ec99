TDC: fold steps too wide under mismatch
=======================================

With one mismatch sample (tt_mm, seed 1) the ramp bench reads a largest step
of 20 ps, against 12 ps without mismatch. The widest steps are the fold steps
from row 7 back to row 0, which span six FREF stages and seven CKV taps, so
the random delay errors of 13 stages add up in them, and a ratio error of
tF over tC widens them 49 times. The same fold shows eight reversed levels on
the rising CKV edge at ss, where the two CKV chains are still 3 ps apart at
tap 0.

This is not mended. Wider devices in both lines, a grid with fewer CKV rows
(a shorter fold), or a third coupled pre-stage for the tap 0 skew are the
candidates. The row tdc_step_mismatch fails until then.

The 1 ps ramp (the unmerged deck of branch tdccost, tt, mismatch sample 1) reads a
largest step of 25 ps on the rising edge and 23 ps on the falling edge, steps
from -6 to 25 ps and 10 reversed levels, with no level that flips more than
once. The widest rising step is a fold step (level 30 to 31), but steps of
21 to 24 ps also lie away from the fold (levels 0, 50, 58 and 65), so the
comparators' own offsets spread the steps as much as the fold does.

Attempt 1
---------

The 96-level grid (six CKV rows of 16 levels) shortened the fold. It read
13 ps at tt but showed 22 flicker bubbles and failed its bench at ss, so it
was dropped.

Attempt 2: wider line devices
-----------------------------

Every device of the FREF stage (tdc_fstage) and of the coupled CKV pair
(tdc_cpair) was doubled in width at the same length and finger count, which
should cut the random delay error of each stage by about 1/sqrt(2). The
wire load estimates grew by half (8 to 12 fF a FREF tap, 10 to 15 fF a CKV
node), since the tap wire along the comparator column keeps its length and
only the stage's own routing doubles. The drivers into both lines (xg5, xg6,
xg13, xg14, xg19 to xg22) were doubled with them, so that the two CKV chains
still start in step. The comparators, the FREF replica and both input NAND
gates are unchanged, so the load on ckv_buf stays at the NAND's 2 um NMOS
and 2 um PMOS gate. The extra load falls on the internal node cgb, which now
drives 14 um of gate in place of 7 um.

Against the unchanged comparator load the wider lines run faster, so a
plain capacitor, standing for a metal trim capacitor, was added on every tap
to hold the grid at tF = 8 D and tC = 7 D. Only the TDC bench was run, on
the 4 ps ramp. The closed-loop benches were not run, and the change stays
on branch tdc2, off the main line, since it failed and would in any case
need their sign-off again.

The capacitors were first set from the line delays of a short transient,
32 fF a FREF tap and 19 fF a CKV node. That transient held the comparators
still while the CKV edge passed, and it read the same tC for the original
and the wider line. In the ramp, where the comparators switch, the wider
line ran at tF = 68 ps and tC = 64 to 66 ps, a ratio about 8% under 8/7. Every
eighth step was 48 to 56 ps wide and the rest 0 to 4 ps, so every run of
this first setting failed, the nominal ones included. The likely reason is
that the fixed capacitors take a larger share of the CKV load than in the
original line, where more of it is the comparator inputs, whose
capacitance depends on their state. The next table gives these runs. Each
took 9 to 16 minutes of one core.

=============  ========  ========  ========  =====  ====  =======  =======
Run (19 fF)    Largest   Rising    Falling   Mean   Span  Levels   Bubbles
               step, ps  step, ps  step, ps  ps     ps    period
=============  ========  ========  ========  =====  ====  =======  =======
tt             54        52        56        8.64   752   63       59
tt, sample 1   52        52        60        8.71   758   63       67
tt, sample 2   56        60        64        8.62   750   63       69
tt, sample 3   56        56        72        8.67   754   63       73
tt, sample 4   58        56        64        8.71   758   63       74
tt, sample 5   58        56        60        8.67   754   63       67
tt, sample 6   54        60        56        8.62   750   63       72
tt, sample 7   60        68        60        8.55   744   63       66
tt, sample 8   58        60        64        8.64   752   63       62
ss             60        36        84        10.92  950   47       51
ff             52        52        52        6.87   598   79       115
=============  ========  ========  ========  =====  ====  =======  =======

With 12 fF a CKV node the ramp reads tF = 68 ps and tC = 60 ps at tt. The
next table gives the runs of this setting, each of 10 to 16 minutes of one
core. Samples 5 to 8 ran from the sign-off command's deck for sample 4 with
only the seed changed, and through the bench's own post-processing.

=============  ========  ========  ========  =====  ====  =======  =======
Run (12 fF)    Largest   Rising    Falling   Mean   Span  Levels   Bubbles
               step, ps  step, ps  step, ps  ps     ps    period
=============  ========  ========  ========  =====  ====  =======  =======
tt             12        12        12        8.60   748   59       0
tt, sample 1   20        24        24        8.64   752   59       16
tt, sample 2   18        20        24        8.57   746   59       29
tt, sample 3   18        24        28        8.60   748   59       22
tt, sample 4   18        24        24        8.64   752   58       20
tt, sample 5   16        28        24        8.60   748   59       29
tt, sample 6   18        20        20        8.53   742   59       23
tt, sample 7   18        24        20        8.55   744   59       30
tt, sample 8   18        24        20        8.60   748   59       26
ss             14        16        16        10.85  944   46       1
ff             16        16        16        6.76   588   74       2
=============  ========  ========  ========  =====  ====  =======  =======

The largest step is the mean of the rising and falling thresholds, which
the bench took as the row's figure at the time of these runs. The rising and
falling columns give each edge's own largest step, and the larger of the two
is what the bench now reports for the row.

Attempt 2 fails. The mismatch samples read 16 to 20 ps against 16 to 20 ps
for the original lines, so doubling the line devices bought nothing
measurable on the 4 ps ramp. The nominal step also fails at ff (16 ps
against 14 ps or less for the original lines), probably because the fixed
capacitors do not follow the corners as the comparator load does. On the
4 ps grid the ramp reads tF = 56 ps and tC = 48 ps at ff, a ratio of 7/6.

The wide steps of the mismatch samples lie at every level and not mainly
at the fold steps (levels 6 to 7, 14 to 15 and so on), which agrees
with the 1 ps ramp above. The comparators' own input offsets (an input
pair of 0.42 um by 0.15 um) appear to set the spread rather than the line
mismatch. A larger comparator input pair is the next candidate, at the cost of
load on the CKV line. The added capacitors and wire load come to about
1.1 pF over both lines (19 FREF stages and 11 CKV pairs), on top of the
doubled device capacitance, and the TDC's power rises with them. The
bench does not report power, and it was not measured.
