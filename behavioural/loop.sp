Behavioural KNIPL loop from reset, RTL in d_cosim, tt, FCW 20.25

* ============================================================================
*  loop.sp                Whole loop on behavioural blocks from reset
* ============================================================================
* Run from the project root after compiling the logic into
* build/rtl/knipl_cosim.vvp. Writes build/behavioural/lock_behavioural.log.

.param vdd = 1.8
.temp 27

.include dco.sp
.include ckv_buf.sp
.include div_cml.sp
.include counter.sp
.include retimer.sp
.include tdc.sp
.include div_out.sp

* ----------------------------------------------------------------------------
*  Supply and reference
* ----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vfref fref_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rfref fref_source fref 50
cfref fref 0 20f         $ wire load estimate

* ----------------------------------------------------------------------------
*  Oscillator, dividers, counter, retimer and TDC
* ----------------------------------------------------------------------------

xdco outp outn pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0
+ vdd 0 dco phase0=0.37

xckv_buf outp outn ckv vdd 0 ckv_buf
xdiv_cml outp outn ckv2 vdd 0 div_cml
xdiv_out ckv clk1g vdd 0 div_out

xcounter ckv2 ckv2 cap_rise cap_fall
+ count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+ count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0
+ ckv32 vdd 0 counter

xretimer fref ckv cap_rise cap_fall ckr vdd 0 retimer

xtdc fref ckv arm
+ q87 q86 q85 q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74
+ q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52
+ q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30
+ q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 q0
+ vdd 0 tdc

cckv  ckv  0 20f         $ wire load estimate
cckv2 ckv2 0 10f         $ wire load estimate
cckr  ckr  0 50f         $ clock tree input

* ----------------------------------------------------------------------------
*  Loop logic in Icarus
* ----------------------------------------------------------------------------

alogic_in [ckr ckv32
+ q87 q86 q85 q84 q83 q82 q81 q80
+ q79 q78 q77 q76 q75 q74 q73 q72 q71 q70 q69 q68 q67 q66 q65 q64
+ q63 q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52 q51 q50 q49 q48
+ q47 q46 q45 q44 q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32
+ q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0 count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0]
+ [d_ckr d_ckv32
+ d_q87 d_q86 d_q85 d_q84
+ d_q83 d_q82 d_q81 d_q80 d_q79 d_q78 d_q77 d_q76 d_q75 d_q74 d_q73 d_q72
+ d_q71 d_q70 d_q69 d_q68 d_q67 d_q66 d_q65 d_q64 d_q63 d_q62 d_q61 d_q60
+ d_q59 d_q58 d_q57 d_q56 d_q55 d_q54 d_q53 d_q52 d_q51 d_q50 d_q49 d_q48
+ d_q47 d_q46 d_q45 d_q44 d_q43 d_q42 d_q41 d_q40 d_q39 d_q38 d_q37 d_q36
+ d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24
+ d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12
+ d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_count_rise5 d_count_rise4 d_count_rise3 d_count_rise2 d_count_rise1 d_count_rise0 d_count_fall5 d_count_fall4 d_count_fall3 d_count_fall2 d_count_fall1 d_count_fall0]
+ logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* Only one Icarus instance can run in an ngspice process, so every piece of
* Verilog in this deck lives in this one instance.
alogic [d_ckr d_ckv32
+ d_q87 d_q86 d_q85 d_q84
+ d_q83 d_q82 d_q81 d_q80 d_q79 d_q78 d_q77 d_q76 d_q75 d_q74 d_q73 d_q72
+ d_q71 d_q70 d_q69 d_q68 d_q67 d_q66 d_q65 d_q64 d_q63 d_q62 d_q61 d_q60
+ d_q59 d_q58 d_q57 d_q56 d_q55 d_q54 d_q53 d_q52 d_q51 d_q50 d_q49 d_q48
+ d_q47 d_q46 d_q45 d_q44 d_q43 d_q42 d_q41 d_q40 d_q39 d_q38 d_q37 d_q36
+ d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24
+ d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12
+ d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_count_rise5 d_count_rise4 d_count_rise3 d_count_rise2 d_count_rise1 d_count_rise0 d_count_fall5 d_count_fall4 d_count_fall3 d_count_fall2 d_count_fall1 d_count_fall0]
+ [d_pvt4 d_pvt3 d_pvt2 d_pvt1 d_pvt0 d_acq5 d_acq4 d_acq3 d_acq2 d_acq1 d_acq0
+ d_trk15 d_trk14 d_trk13 d_trk12 d_trk11 d_trk10 d_trk9 d_trk8
+ d_trk7 d_trk6 d_trk5 d_trk4 d_trk3 d_trk2 d_trk1 d_trk0
+ d_arm d_en d_gear1 d_gear0
+ d_phase_error15 d_phase_error14 d_phase_error13 d_phase_error12 d_phase_error11 d_phase_error10
+ d_phase_error9 d_phase_error8 d_phase_error7 d_phase_error6 d_phase_error5 d_phase_error4
+ d_phase_error3 d_phase_error2 d_phase_error1 d_phase_error0
+ d_locked]
+ loop_logic
.model loop_logic d_cosim simulation="ivlng"
+ sim_args=["build/rtl/knipl_cosim.vvp" "+fcw=20.25" "+log:build/behavioural/lock_behavioural.log"]

* code drivers, standard-cell outputs just after the CKR rising edge
alogic_out [d_pvt4 d_pvt3 d_pvt2 d_pvt1 d_pvt0 d_acq5 d_acq4 d_acq3 d_acq2 d_acq1 d_acq0
+ d_trk15 d_trk14 d_trk13 d_trk12 d_trk11 d_trk10 d_trk9 d_trk8
+ d_trk7 d_trk6 d_trk5 d_trk4 d_trk3 d_trk2 d_trk1 d_trk0 d_arm]
+ [pvt4 pvt3 pvt2 pvt1 pvt0 acq5 acq4 acq3 acq2 acq1 acq0
+ trk15 trk14 trk13 trk12 trk11 trk10 trk9 trk8 trk7 trk6 trk5 trk4 trk3 trk2 trk1 trk0 arm]
+ logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12

* ----------------------------------------------------------------------------
*  Run
* ----------------------------------------------------------------------------
* The maximum step of 2 ps sets the timing error of every input bridge.

.control
set num_threads=1
save ckr
tran 2p 10.05u 0 2p
.endc

.end
