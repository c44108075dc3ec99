* two-row stand-in for the TDC's port list
.subckt tdc fref ckv arm q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7
+  q6 q5 q4 q3 q2 q1 q0 vdd vss
r1 fref ckv 1k
.ends tdc
