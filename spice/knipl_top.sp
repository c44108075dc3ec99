* ============================================================================
*  knipl_top.sp           KNIPL analog top level
* ============================================================================
* Supplies are split by block so that a bench can read each block's power.
* The logic sits outside this level, in the bench's cosimulation.

.subckt knipl_top fref pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0 trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 arm en
+ q87 q86 q85 q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74 q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0 count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0 ckr ckv32 clk_core
+ vdd_dco vdd_buf vdd_div vdd_tdc vdd_cnt vdd_out vss

* oscillator
xcoil  outp outn vdd_dco  coil
xdco   outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+      trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 vdd_dco vss  dco

* tank buffer and dividers
xbuf   outp outn ckv vdd_buf vss  ckv_buf
xcml   outp outn ckv2 vdd_div vss  div_cml
xdiv   ckv clk1g vdd_out vss  div_out

* variable phase
xret   fref ckv cap_rise cap_fall ckr vdd_cnt vss  retimer
xcnt   ckv2 ckv2 cap_rise cap_fall count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+      count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0 ckv32 vdd_cnt vss  counter
xtdc   fref ckv arm q87 q86 q85 q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74 q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd_tdc vss  tdc

* core clock
xout   clk1g en clk_core vdd_out vss  outstage

* wire load estimates, removed once drawn
cw_ckv  ckv   vss 20f
cw_ckv2 ckv2  vss 10f
cw_fref fref  vss 15f

.ends knipl_top
