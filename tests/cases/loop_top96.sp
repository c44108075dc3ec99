* ============================================================================
*  loop_top96.sp          Top-level ports with a 96-level TDC, for the tests
* ============================================================================

.subckt knipl_top fref pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 arm en
+ q95 q94 q93 q92 q91 q90 q89 q88 q87 q86 q85 q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74 q73 q72
+ q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24
+ q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+ count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0 ckr ckv32 clk_core
+ vdd_dco vdd_buf vdd_div vdd_tdc vdd_cnt vdd_out vss
.ends knipl_top
