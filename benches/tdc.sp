TDC phase ramp: FREF swept across one CKV period in 1 ps steps
* ============================================================================
*  tdc.sp                 TDC thresholds from a 1 ps phase ramp
* ============================================================================

.include ../spice/tdc.sp
.option klu

* ----------------------------------------------------------------------------
*  Stimulus through standard-cell drivers
* ----------------------------------------------------------------------------
* FREF runs at one CKV period plus the 1 ps ramp step, so each conversion
* samples CKV 1 ps later and 500 conversions cover one CKV period. Conversions
* overlap in the FREF line, and each tap rests 300 ps between pulses. At
* 100 MHz the codes show the same CKV edges one or two levels lower than the
* ramp does at the same phase, a change of the TDC's offset that leaves the
* steps alone. The 200 ps FREF pulses are too short for the CKV line stop, so
* the line runs throughout. CKV is held high until 3 ns, so that the first
* conversion sets every level and shows each level's latency. The TDC's
* offset settles within about 15 ns of CKV starting at ss, so the conversions
* before 19 ns are not used. CKV starts half a ramp step late, so that no
* corner of one pulse source comes within 0.5 ps of a corner of the other;
* coinciding corners stopped a run with a time step of 1e-23 s.

.param period      = 500p
.param fref_period = {period + 1p}

vdd   vdd   0     {vdd}
varm  arm   0     {vdd}
vfs   fsrc  0     pulse(0 {vdd} 0.5n 100p 100p 100p {fref_period})
vcs   csrc  0     pulse({vdd} 0 3.0005n 50p 50p 200p {period})
xbf   fsrc  0 0 vdd vdd fref  sky130_fd_sc_hd__buf_4
xbc   csrc  0 0 vdd vdd ckv   sky130_fd_sc_hd__buf_4

xtdc fref ckv arm q87 q86 q85 q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74 q73
+ q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57 q56 q55 q54
+ q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35
+ q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 tdc

* standard-cell input and wire on every level
cq0   q0   0  5f
cq1   q1   0  5f
cq2   q2   0  5f
cq3   q3   0  5f
cq4   q4   0  5f
cq5   q5   0  5f
cq6   q6   0  5f
cq7   q7   0  5f
cq8   q8   0  5f
cq9   q9   0  5f
cq10  q10  0  5f
cq11  q11  0  5f
cq12  q12  0  5f
cq13  q13  0  5f
cq14  q14  0  5f
cq15  q15  0  5f
cq16  q16  0  5f
cq17  q17  0  5f
cq18  q18  0  5f
cq19  q19  0  5f
cq20  q20  0  5f
cq21  q21  0  5f
cq22  q22  0  5f
cq23  q23  0  5f
cq24  q24  0  5f
cq25  q25  0  5f
cq26  q26  0  5f
cq27  q27  0  5f
cq28  q28  0  5f
cq29  q29  0  5f
cq30  q30  0  5f
cq31  q31  0  5f
cq32  q32  0  5f
cq33  q33  0  5f
cq34  q34  0  5f
cq35  q35  0  5f
cq36  q36  0  5f
cq37  q37  0  5f
cq38  q38  0  5f
cq39  q39  0  5f
cq40  q40  0  5f
cq41  q41  0  5f
cq42  q42  0  5f
cq43  q43  0  5f
cq44  q44  0  5f
cq45  q45  0  5f
cq46  q46  0  5f
cq47  q47  0  5f
cq48  q48  0  5f
cq49  q49  0  5f
cq50  q50  0  5f
cq51  q51  0  5f
cq52  q52  0  5f
cq53  q53  0  5f
cq54  q54  0  5f
cq55  q55  0  5f
cq56  q56  0  5f
cq57  q57  0  5f
cq58  q58  0  5f
cq59  q59  0  5f
cq60  q60  0  5f
cq61  q61  0  5f
cq62  q62  0  5f
cq63  q63  0  5f
cq64  q64  0  5f
cq65  q65  0  5f
cq66  q66  0  5f
cq67  q67  0  5f
cq68  q68  0  5f
cq69  q69  0  5f
cq70  q70  0  5f
cq71  q71  0  5f
cq72  q72  0  5f
cq73  q73  0  5f
cq74  q74  0  5f
cq75  q75  0  5f
cq76  q76  0  5f
cq77  q77  0  5f
cq78  q78  0  5f
cq79  q79  0  5f
cq80  q80  0  5f
cq81  q81  0  5f
cq82  q82  0  5f
cq83  q83  0  5f
cq84  q84  0  5f
cq85  q85  0  5f
cq86  q86  0  5f
cq87  q87  0  5f

.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
+ v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0 v(q16)=0
+ v(q17)=0 v(q18)=0 v(q19)=0 v(q20)=0 v(q21)=0 v(q22)=0 v(q23)=0 v(q24)=0
+ v(q25)=0 v(q26)=0 v(q27)=0 v(q28)=0 v(q29)=0 v(q30)=0 v(q31)=0 v(q32)=0
+ v(q33)=0 v(q34)=0 v(q35)=0 v(q36)=0 v(q37)=0 v(q38)=0 v(q39)=0 v(q40)=0
+ v(q41)=0 v(q42)=0 v(q43)=0 v(q44)=0 v(q45)=0 v(q46)=0 v(q47)=0 v(q48)=0
+ v(q49)=0 v(q50)=0 v(q51)=0 v(q52)=0 v(q53)=0 v(q54)=0 v(q55)=0 v(q56)=0
+ v(q57)=0 v(q58)=0 v(q59)=0 v(q60)=0 v(q61)=0 v(q62)=0 v(q63)=0 v(q64)=0
+ v(q65)=0 v(q66)=0 v(q67)=0 v(q68)=0 v(q69)=0 v(q70)=0 v(q71)=0 v(q72)=0
+ v(q73)=0 v(q74)=0 v(q75)=0 v(q76)=0 v(q77)=0 v(q78)=0 v(q79)=0 v(q80)=0
+ v(q81)=0 v(q82)=0 v(q83)=0 v(q84)=0 v(q85)=0 v(q86)=0 v(q87)=0

* ----------------------------------------------------------------------------
*  Run: 540 conversions and the latency of the last
* ----------------------------------------------------------------------------
* The simulator's defaults and the 10 ps step ceiling are kept: a 50 ps
* ceiling with RELTOL 1e-2 moved thresholds by up to 9 ps at tt. The file
* keeps the simulator's own time points, which hold every corner of the
* pulse sources.

.control
set num_threads=1
save v(fsrc) v(csrc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(q64) v(q65) v(q66) v(q67) v(q68) v(q69) v(q70) v(q71) v(q72) v(q73) v(q74) v(q75) v(q76) v(q77) v(q78) v(q79) v(q80) v(q81) v(q82) v(q83) v(q84) v(q85) v(q86) v(q87)
tran 10p 273.5n 0 10p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(fsrc) v(csrc) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63) v(q64) v(q65) v(q66) v(q67) v(q68) v(q69) v(q70) v(q71) v(q72) v(q73) v(q74) v(q75) v(q76) v(q77) v(q78) v(q79) v(q80) v(q81) v(q82) v(q83) v(q84) v(q85) v(q86) v(q87)
.endc
.end
