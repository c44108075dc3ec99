* ============================================================================
*  div_out_fit.sp         Fitted output divider stand-in
* ============================================================================
* Not a product block. It loads CKV as the TSPC divider does and toggles on
* each rising CKV edge, late by the delays that benches/settle.py measured
* at the corner. The settling run has no output stage, so the toggle stays
* a digital node and clk1g is held low, to keep its edges from setting the
* analog time steps.

.subckt div_out_fit ckv clk1g vdd vss params: rise_delay=60p fall_delay=60p edge=40p

* input gates of the TSPC flop, estimated
cin ckv vss 8f

aclock [ckv] [clock] div_out_fit_input
.model div_out_fit_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

atoggle half clock null null toggled half div_out_fit_flop
.model div_out_fit_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={rise_delay} fall_delay={fall_delay} ic=0

rout clk1g vss 1e6

.ends div_out_fit
