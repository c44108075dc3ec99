TDC: every seventh step three times too wide
============================================

A folded grid with tF = 7 D and tC = 6 D is consistent only while tC is
exactly 6/7 of tF. The step was lowered towards 8.5 ps by slowing the CKV
line alone, which left tF - tC at 7.3 ps but made the fold step, from row 6
back to row 0 five columns earlier, -5 tF + 6 tC = 22 ps. The ramp bench read
a largest step of 26 ps at tt with all other steps near 7 ps.

The step is tF/(n+1) once the ratio is right, so the grid moved to tF = 8 D
and tC = 7 D, which gives 8.5 ps at tt from the same FREF stage, and tC was
set to 7/8 of tF. A ratio error e widens the fold step by 49 e and narrows
the others by 7 e, so the ratio must hold within about 1% over corners and
mismatch. From the line delays, the fold steps are 9.9, 11.5 and 9.3 ps
against 8.5, 10.9 and 6.8 ps for the other steps at tt, ss and ff.
