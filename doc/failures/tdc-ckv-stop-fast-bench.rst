TDC: CKV line stop fired during the fast ramp
=============================================

The CKV line was first stopped when the FREF line's last tap and a copy
delayed by a few stages were both high. In the ramp bench, FREF pulses follow
each other every 504 ps and widen by about 3 ps a stage along the line, so
they merged near the end of the line and the stop fired in the middle of
later conversions.

The stop now comes from a hold node that falls slowly through a long NMOS
while the last tap is high and is reset at once when it falls, so only a FREF
high time of about 0.8 ns stops the line. The bench drives FREF with 200 ps
pulses, which keep the line running. A first sizing of the hold node (an 8 um
long NMOS) stopped the line only 2.7 ns after the FREF edge had passed, which
left the CKV line running for three quarters of each reference period.
