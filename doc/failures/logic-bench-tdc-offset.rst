Logic bench: calibration fails on the present TDC's zero
=========================================================

The first run of the logic bench took the model bench's tt plant as measured,
with the TDC's level 0 sampling CKV 54.8 ps before FREF and the retimer's
rising pipeline deciding 74.8 ps after it, 0.26 period apart. Every cold start,
gap, FCW, relock and supply case passed, but the calibration with the
tracking gain at 1.25 times nominal reported a failure and left the nominal
gains (run gain_1p25, RTL in Icarus around the model, 211 s of one core for
the whole bench).

In the calibration's first setting, with 4 tracking cells, the phase advanced
by 0.0098 period a cycle. At cycle 251 the CKV edge passed a quarter period in
the TDC (its first rising level fell from 16 to 13 of 59 steps a period) and
the count captures changed from a pair one count apart to a pair of equal
counts. Five cycles later the logic dropped six words and restarted its
reference phase, and its phase word came back 0.2 period away from where the
slope would have put it. The calibration takes each slope from the sum of its
last 16 words less its first 16, so the jump entered the step, which then
failed the plausibility check.

The cause is the plant, not the logic. The count-capture rule expects the
TDC's zero on the retimer's decision, and the present TDC's zero is 129.5 ps
earlier. The repair feeds FREF to the TDC through a replica of the retimer's
input path, and the bench now models that by moving both TDC thresholds onto
the decision. With it the case passes with the gains within 0.5% of the
plant, and two cases with the zero 0.1 period early and late lock as well.
