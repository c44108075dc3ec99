* ============================================================================
*  tdc.sp                 Behavioural TDC, delay line of FREF taps
* ============================================================================
* q(k) samples CKV on tap k of a FREF delay line, 8.5 ps a tap. The analog
* time step sets the precision, because the input bridges decide at the first
* time point past the threshold.

.subckt tdc fref ckv arm
+ q87 q86 q85
+ q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74
+ q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63
+ q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52
+ q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30
+ q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19
+ q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 q0
+ vdd vss

ain [fref ckv arm] [reference oscillator armed] tdc_input
.model tdc_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* FREF reaches the line through the retimer's input replica, so level 0 reads
* CKV 61.0 ps after FREF, the rising-edge TDC zero of the transistor TDC in
* the model bench at tt (the gate adds the last 1 ps). The falling-edge zero
* there is 54.2 ps, and this line has one zero for both.
areplica reference replica tdc_replica
.model tdc_replica d_buffer rise_delay=60e-12 fall_delay=60e-12 input_load=0

astart [replica armed] tap0 tdc_gate
.model tdc_gate d_and rise_delay=1e-12 fall_delay=1e-12 input_load=0

* ----------------------------------------------------------------------------
*  FREF delay line
* ----------------------------------------------------------------------------

atap1 tap0 tap1 tdc_step
atap2 tap1 tap2 tdc_step
atap3 tap2 tap3 tdc_step
atap4 tap3 tap4 tdc_step
atap5 tap4 tap5 tdc_step
atap6 tap5 tap6 tdc_step
atap7 tap6 tap7 tdc_step
atap8 tap7 tap8 tdc_step
atap9 tap8 tap9 tdc_step
atap10 tap9 tap10 tdc_step
atap11 tap10 tap11 tdc_step
atap12 tap11 tap12 tdc_step
atap13 tap12 tap13 tdc_step
atap14 tap13 tap14 tdc_step
atap15 tap14 tap15 tdc_step
atap16 tap15 tap16 tdc_step
atap17 tap16 tap17 tdc_step
atap18 tap17 tap18 tdc_step
atap19 tap18 tap19 tdc_step
atap20 tap19 tap20 tdc_step
atap21 tap20 tap21 tdc_step
atap22 tap21 tap22 tdc_step
atap23 tap22 tap23 tdc_step
atap24 tap23 tap24 tdc_step
atap25 tap24 tap25 tdc_step
atap26 tap25 tap26 tdc_step
atap27 tap26 tap27 tdc_step
atap28 tap27 tap28 tdc_step
atap29 tap28 tap29 tdc_step
atap30 tap29 tap30 tdc_step
atap31 tap30 tap31 tdc_step
atap32 tap31 tap32 tdc_step
atap33 tap32 tap33 tdc_step
atap34 tap33 tap34 tdc_step
atap35 tap34 tap35 tdc_step
atap36 tap35 tap36 tdc_step
atap37 tap36 tap37 tdc_step
atap38 tap37 tap38 tdc_step
atap39 tap38 tap39 tdc_step
atap40 tap39 tap40 tdc_step
atap41 tap40 tap41 tdc_step
atap42 tap41 tap42 tdc_step
atap43 tap42 tap43 tdc_step
atap44 tap43 tap44 tdc_step
atap45 tap44 tap45 tdc_step
atap46 tap45 tap46 tdc_step
atap47 tap46 tap47 tdc_step
atap48 tap47 tap48 tdc_step
atap49 tap48 tap49 tdc_step
atap50 tap49 tap50 tdc_step
atap51 tap50 tap51 tdc_step
atap52 tap51 tap52 tdc_step
atap53 tap52 tap53 tdc_step
atap54 tap53 tap54 tdc_step
atap55 tap54 tap55 tdc_step
atap56 tap55 tap56 tdc_step
atap57 tap56 tap57 tdc_step
atap58 tap57 tap58 tdc_step
atap59 tap58 tap59 tdc_step
atap60 tap59 tap60 tdc_step
atap61 tap60 tap61 tdc_step
atap62 tap61 tap62 tdc_step
atap63 tap62 tap63 tdc_step
atap64 tap63 tap64 tdc_step
atap65 tap64 tap65 tdc_step
atap66 tap65 tap66 tdc_step
atap67 tap66 tap67 tdc_step
atap68 tap67 tap68 tdc_step
atap69 tap68 tap69 tdc_step
atap70 tap69 tap70 tdc_step
atap71 tap70 tap71 tdc_step
atap72 tap71 tap72 tdc_step
atap73 tap72 tap73 tdc_step
atap74 tap73 tap74 tdc_step
atap75 tap74 tap75 tdc_step
atap76 tap75 tap76 tdc_step
atap77 tap76 tap77 tdc_step
atap78 tap77 tap78 tdc_step
atap79 tap78 tap79 tdc_step
atap80 tap79 tap80 tdc_step
atap81 tap80 tap81 tdc_step
atap82 tap81 tap82 tdc_step
atap83 tap82 tap83 tdc_step
atap84 tap83 tap84 tdc_step
atap85 tap84 tap85 tdc_step
atap86 tap85 tap86 tdc_step
atap87 tap86 tap87 tdc_step
.model tdc_step d_buffer rise_delay=8.5e-12 fall_delay=8.5e-12 input_load=0

* ----------------------------------------------------------------------------
*  Samplers
* ----------------------------------------------------------------------------

asample0 oscillator tap0 null null level0 level0_n tdc_sampler
asample1 oscillator tap1 null null level1 level1_n tdc_sampler
asample2 oscillator tap2 null null level2 level2_n tdc_sampler
asample3 oscillator tap3 null null level3 level3_n tdc_sampler
asample4 oscillator tap4 null null level4 level4_n tdc_sampler
asample5 oscillator tap5 null null level5 level5_n tdc_sampler
asample6 oscillator tap6 null null level6 level6_n tdc_sampler
asample7 oscillator tap7 null null level7 level7_n tdc_sampler
asample8 oscillator tap8 null null level8 level8_n tdc_sampler
asample9 oscillator tap9 null null level9 level9_n tdc_sampler
asample10 oscillator tap10 null null level10 level10_n tdc_sampler
asample11 oscillator tap11 null null level11 level11_n tdc_sampler
asample12 oscillator tap12 null null level12 level12_n tdc_sampler
asample13 oscillator tap13 null null level13 level13_n tdc_sampler
asample14 oscillator tap14 null null level14 level14_n tdc_sampler
asample15 oscillator tap15 null null level15 level15_n tdc_sampler
asample16 oscillator tap16 null null level16 level16_n tdc_sampler
asample17 oscillator tap17 null null level17 level17_n tdc_sampler
asample18 oscillator tap18 null null level18 level18_n tdc_sampler
asample19 oscillator tap19 null null level19 level19_n tdc_sampler
asample20 oscillator tap20 null null level20 level20_n tdc_sampler
asample21 oscillator tap21 null null level21 level21_n tdc_sampler
asample22 oscillator tap22 null null level22 level22_n tdc_sampler
asample23 oscillator tap23 null null level23 level23_n tdc_sampler
asample24 oscillator tap24 null null level24 level24_n tdc_sampler
asample25 oscillator tap25 null null level25 level25_n tdc_sampler
asample26 oscillator tap26 null null level26 level26_n tdc_sampler
asample27 oscillator tap27 null null level27 level27_n tdc_sampler
asample28 oscillator tap28 null null level28 level28_n tdc_sampler
asample29 oscillator tap29 null null level29 level29_n tdc_sampler
asample30 oscillator tap30 null null level30 level30_n tdc_sampler
asample31 oscillator tap31 null null level31 level31_n tdc_sampler
asample32 oscillator tap32 null null level32 level32_n tdc_sampler
asample33 oscillator tap33 null null level33 level33_n tdc_sampler
asample34 oscillator tap34 null null level34 level34_n tdc_sampler
asample35 oscillator tap35 null null level35 level35_n tdc_sampler
asample36 oscillator tap36 null null level36 level36_n tdc_sampler
asample37 oscillator tap37 null null level37 level37_n tdc_sampler
asample38 oscillator tap38 null null level38 level38_n tdc_sampler
asample39 oscillator tap39 null null level39 level39_n tdc_sampler
asample40 oscillator tap40 null null level40 level40_n tdc_sampler
asample41 oscillator tap41 null null level41 level41_n tdc_sampler
asample42 oscillator tap42 null null level42 level42_n tdc_sampler
asample43 oscillator tap43 null null level43 level43_n tdc_sampler
asample44 oscillator tap44 null null level44 level44_n tdc_sampler
asample45 oscillator tap45 null null level45 level45_n tdc_sampler
asample46 oscillator tap46 null null level46 level46_n tdc_sampler
asample47 oscillator tap47 null null level47 level47_n tdc_sampler
asample48 oscillator tap48 null null level48 level48_n tdc_sampler
asample49 oscillator tap49 null null level49 level49_n tdc_sampler
asample50 oscillator tap50 null null level50 level50_n tdc_sampler
asample51 oscillator tap51 null null level51 level51_n tdc_sampler
asample52 oscillator tap52 null null level52 level52_n tdc_sampler
asample53 oscillator tap53 null null level53 level53_n tdc_sampler
asample54 oscillator tap54 null null level54 level54_n tdc_sampler
asample55 oscillator tap55 null null level55 level55_n tdc_sampler
asample56 oscillator tap56 null null level56 level56_n tdc_sampler
asample57 oscillator tap57 null null level57 level57_n tdc_sampler
asample58 oscillator tap58 null null level58 level58_n tdc_sampler
asample59 oscillator tap59 null null level59 level59_n tdc_sampler
asample60 oscillator tap60 null null level60 level60_n tdc_sampler
asample61 oscillator tap61 null null level61 level61_n tdc_sampler
asample62 oscillator tap62 null null level62 level62_n tdc_sampler
asample63 oscillator tap63 null null level63 level63_n tdc_sampler
asample64 oscillator tap64 null null level64 level64_n tdc_sampler
asample65 oscillator tap65 null null level65 level65_n tdc_sampler
asample66 oscillator tap66 null null level66 level66_n tdc_sampler
asample67 oscillator tap67 null null level67 level67_n tdc_sampler
asample68 oscillator tap68 null null level68 level68_n tdc_sampler
asample69 oscillator tap69 null null level69 level69_n tdc_sampler
asample70 oscillator tap70 null null level70 level70_n tdc_sampler
asample71 oscillator tap71 null null level71 level71_n tdc_sampler
asample72 oscillator tap72 null null level72 level72_n tdc_sampler
asample73 oscillator tap73 null null level73 level73_n tdc_sampler
asample74 oscillator tap74 null null level74 level74_n tdc_sampler
asample75 oscillator tap75 null null level75 level75_n tdc_sampler
asample76 oscillator tap76 null null level76 level76_n tdc_sampler
asample77 oscillator tap77 null null level77 level77_n tdc_sampler
asample78 oscillator tap78 null null level78 level78_n tdc_sampler
asample79 oscillator tap79 null null level79 level79_n tdc_sampler
asample80 oscillator tap80 null null level80 level80_n tdc_sampler
asample81 oscillator tap81 null null level81 level81_n tdc_sampler
asample82 oscillator tap82 null null level82 level82_n tdc_sampler
asample83 oscillator tap83 null null level83 level83_n tdc_sampler
asample84 oscillator tap84 null null level84 level84_n tdc_sampler
asample85 oscillator tap85 null null level85 level85_n tdc_sampler
asample86 oscillator tap86 null null level86 level86_n tdc_sampler
asample87 oscillator tap87 null null level87 level87_n tdc_sampler
.model tdc_sampler d_dff clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0

aout [level87 level86 level85
+ level84 level83 level82 level81 level80 level79 level78 level77 level76 level75 level74
+ level73 level72 level71 level70 level69 level68 level67 level66 level65 level64 level63
+ level62 level61 level60 level59 level58 level57 level56 level55 level54 level53 level52
+ level51 level50 level49 level48 level47 level46 level45 level44 level43 level42 level41
+ level40 level39 level38 level37 level36 level35 level34 level33 level32 level31 level30
+ level29 level28 level27 level26 level25 level24 level23 level22 level21 level20 level19
+ level18 level17 level16 level15 level14 level13 level12 level11 level10 level9 level8
+ level7 level6 level5 level4 level3 level2 level1 level0
+ ]
+ [q87 q86 q85
+ q84 q83 q82 q81 q80 q79 q78 q77 q76 q75 q74
+ q73 q72 q71 q70 q69 q68 q67 q66 q65 q64 q63
+ q62 q61 q60 q59 q58 q57 q56 q55 q54 q53 q52
+ q51 q50 q49 q48 q47 q46 q45 q44 q43 q42 q41
+ q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30
+ q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19
+ q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8
+ q7 q6 q5 q4 q3 q2 q1 q0
+ ] tdc_driver
.model tdc_driver dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12

.ends tdc
