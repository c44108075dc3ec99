phase: counter, retimer and TDC with FREF swept across two CKV periods

* ============================================================================
*  phase.sp               Variable phase capture across two CKV periods
* ============================================================================

.include ../spice/ckv_buf.sp
.include ../spice/div_cml.sp
.include ../spice/retimer.sp
.include ../spice/counter.sp
.include ../spice/tdc.sp
.option klu interp

* FREF runs at eight CKV periods plus 5 ps, which is four CKV2 periods plus
* 5 ps, so each FREF edge lands 5 ps later against both clocks. 200 positions
* cover two CKV periods, and every CKV phase is captured once with each value
* of the CML bit. The blocks settle over the first three positions, which
* the post script drops.

* The TDC stops its CKV line once FREF has been high at the end of its FREF
* line for 0.5 ns (ff) to 1.2 ns (ss), and restarts it when FREF falls
* there. FREF is held high for 1.3 ns so that the stop fires after every
* conversion at every corner, as it does at 100 MHz, and the 2.7 ns low time
* lets the line restart before the next FREF edge. A 2 ns period left the
* line stopped through the start of the next conversion.

* The counts hold until the next strobe and every TDC level until the next
* FREF edge reaches it, so the post script reads them 200 ps before the next
* FREF edge rather than at the CKR falling edge.
.param period      = 500p
.param fref_period = {8 * period + 5p}
.param fref_high   = 1.3n
.param positions   = 204
.csparam stop_time = {1.2n + positions * fref_period}

* ----------------------------------------------------------------------------
*  Tank source
* ----------------------------------------------------------------------------

* Each side is a parallel RLC tuned to 2 GHz and driven by a sine current.
* 190 ohm is the tank's parallel resistance per side at resonance (3 nH, Q 10).
.param amp   = 0.45
.param rtank = 190
.param ltank = 1.5n
.param ctank = {period**2 / (ltank * (2 * 3.14159265)**2)}

vtank  ctr    0      {vdd}
isp    ctr    tankp  sin(0  {amp / rtank} {1 / period} 0 0 0)
isn    ctr    tankn  sin(0 {-amp / rtank} {1 / period} 0 0 0)
rtp    tankp  ctr    {rtank}
rtn    tankn  ctr    {rtank}
ltp    tankp  ctr    {ltank}
ltn    tankn  ctr    {ltank}
ctp    tankp  ctr    {ctank}
ctn    tankn  ctr    {ctank}

* ----------------------------------------------------------------------------
*  Clocks
* ----------------------------------------------------------------------------

vsup   vdd    0      {vdd}
xckv   tankp tankn ckv  vdd 0 ckv_buf
xdiv   tankp tankn ckv2 vdd 0 div_cml
cwckv  ckv    0      25f                                    $ div_out input and 20 fF of route
cwck2  ckv2   0      5f                                     $ route to the counter

* FREF with 100 ps edges through a standard-cell buffer
vfs    fsrc   0      pulse(0 {vdd} 1.2n 100p 100p {fref_high - 100p} {fref_period})
xbf    fsrc   0 0 vdd vdd fref sky130_fd_sc_hd__buf_4
cwfref fref   0      10f                                    $ route to the retimer and TDC

* ----------------------------------------------------------------------------
*  Retimer, counter and TDC
* ----------------------------------------------------------------------------

xret   fref ckv cap_rise cap_fall ckr vdd 0 retimer
cwcr   cap_rise 0    8f                                     $ route to the counter
cwcf   cap_fall 0    8f                                     $ route to the counter
cckr   ckr    0      50f                                    $ logic clock-tree input

xcnt   ckv2 ckv2 cap_rise cap_fall r5 r4 r3 r2 r1 r0 f5 f4 f3 f2 f1 f0 ckv32 vdd 0 counter

xtdc   fref ckv vdd q87 q86 q85 q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74
+ q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57 q56 q55
+ q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36
+ q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17
+ q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 tdc

* standard-cell inputs with their wire
cr5     r5     0  5f
cr4     r4     0  5f
cr3     r3     0  5f
cr2     r2     0  5f
cr1     r1     0  5f
cr0     r0     0  5f
cf5     f5     0  5f
cf4     f4     0  5f
cf3     f3     0  5f
cf2     f2     0  5f
cf1     f1     0  5f
cf0     f0     0  5f
cckv32  ckv32  0  5f
cq87    q87    0  5f
cq86    q86    0  5f
cq85    q85    0  5f
cq84    q84    0  5f
cq83    q83    0  5f
cq82    q82    0  5f
cq81    q81    0  5f
cq80    q80    0  5f
cq79    q79    0  5f
cq78    q78    0  5f
cq77    q77    0  5f
cq76    q76    0  5f
cq75    q75    0  5f
cq74    q74    0  5f
cq73    q73    0  5f
cq72    q72    0  5f
cq71    q71    0  5f
cq70    q70    0  5f
cq69    q69    0  5f
cq68    q68    0  5f
cq67    q67    0  5f
cq66    q66    0  5f
cq65    q65    0  5f
cq64    q64    0  5f
cq63    q63    0  5f
cq62    q62    0  5f
cq61    q61    0  5f
cq60    q60    0  5f
cq59    q59    0  5f
cq58    q58    0  5f
cq57    q57    0  5f
cq56    q56    0  5f
cq55    q55    0  5f
cq54    q54    0  5f
cq53    q53    0  5f
cq52    q52    0  5f
cq51    q51    0  5f
cq50    q50    0  5f
cq49    q49    0  5f
cq48    q48    0  5f
cq47    q47    0  5f
cq46    q46    0  5f
cq45    q45    0  5f
cq44    q44    0  5f
cq43    q43    0  5f
cq42    q42    0  5f
cq41    q41    0  5f
cq40    q40    0  5f
cq39    q39    0  5f
cq38    q38    0  5f
cq37    q37    0  5f
cq36    q36    0  5f
cq35    q35    0  5f
cq34    q34    0  5f
cq33    q33    0  5f
cq32    q32    0  5f
cq31    q31    0  5f
cq30    q30    0  5f
cq29    q29    0  5f
cq28    q28    0  5f
cq27    q27    0  5f
cq26    q26    0  5f
cq25    q25    0  5f
cq24    q24    0  5f
cq23    q23    0  5f
cq22    q22    0  5f
cq21    q21    0  5f
cq20    q20    0  5f
cq19    q19    0  5f
cq18    q18    0  5f
cq17    q17    0  5f
cq16    q16    0  5f
cq15    q15    0  5f
cq14    q14    0  5f
cq13    q13    0  5f
cq12    q12    0  5f
cq11    q11    0  5f
cq10    q10    0  5f
cq9     q9     0  5f
cq8     q8     0  5f
cq7     q7     0  5f
cq6     q6     0  5f
cq5     q5     0  5f
cq4     q4     0  5f
cq3     q3     0  5f
cq2     q2     0  5f
cq1     q1     0  5f
cq0     q0     0  5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fref) v(ckv) v(ckr) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(f5) v(f4)
+ v(f3) v(f2) v(f1) v(f0) v(q87) v(q86) v(q85) v(q84) v(q83) v(q82) v(q81)
+ v(q80) v(q79) v(q78) v(q77) v(q76) v(q75) v(q74) v(q73) v(q72) v(q71) v(q70)
+ v(q69) v(q68) v(q67) v(q66) v(q65) v(q64) v(q63) v(q62) v(q61) v(q60) v(q59)
+ v(q58) v(q57) v(q56) v(q55) v(q54) v(q53) v(q52) v(q51) v(q50) v(q49) v(q48)
+ v(q47) v(q46) v(q45) v(q44) v(q43) v(q42) v(q41) v(q40) v(q39) v(q38) v(q37)
+ v(q36) v(q35) v(q34) v(q33) v(q32) v(q31) v(q30) v(q29) v(q28) v(q27) v(q26)
+ v(q25) v(q24) v(q23) v(q22) v(q21) v(q20) v(q19) v(q18) v(q17) v(q16) v(q15)
+ v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3)
+ v(q2) v(q1) v(q0)
tran 50p $&stop_time

* The waveforms are written on the 50 ps grid of .option interp, which is
* fine enough to read static levels between FREF edges.
wrdata wave.txt v(fref) v(ckv) v(ckr) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0)
+ v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(q87) v(q86) v(q85) v(q84) v(q83)
+ v(q82) v(q81) v(q80) v(q79) v(q78) v(q77) v(q76) v(q75) v(q74) v(q73) v(q72)
+ v(q71) v(q70) v(q69) v(q68) v(q67) v(q66) v(q65) v(q64) v(q63) v(q62) v(q61)
+ v(q60) v(q59) v(q58) v(q57) v(q56) v(q55) v(q54) v(q53) v(q52) v(q51) v(q50)
+ v(q49) v(q48) v(q47) v(q46) v(q45) v(q44) v(q43) v(q42) v(q41) v(q40) v(q39)
+ v(q38) v(q37) v(q36) v(q35) v(q34) v(q33) v(q32) v(q31) v(q30) v(q29) v(q28)
+ v(q27) v(q26) v(q25) v(q24) v(q23) v(q22) v(q21) v(q20) v(q19) v(q18) v(q17)
+ v(q16) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6)
+ v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.endc
.end
