counter: strobes at the end of the capture window at ss
=======================================================

The phase bench at ss showed two reversals. PHV jumped a CKV period ahead at
one position and fell a period back at another, both where the count choice
passes from count_fall to count_rise, and the captured words were one count
off in a way that followed the CML bit. With the present ckv_buf and div_cml,
CKV2 moves 93 ps (tt), 105 ps (ss) and 78 ps (ff) ahead of the CKV rising
edge rather than with it, so the captured word changes about 100 ps before
the strobes expect. At ss cap_rise rises only 21 ps, and cap_fall 41 ps,
before the captured inputs move.

The capture window is 500 ps wide, so the fix is a timing change between the
blocks rather than a faster strobe. With CKV2 delayed through one more buffer
(about 100 ps), a short run of the same clocks puts CKV2 within 20 ps of the
CKV rising edge and both strobes at least 150 ps from either end of the
window at tt, ss and ff. The fix is open until the signal plan states where
CKV2 lies against CKV.
