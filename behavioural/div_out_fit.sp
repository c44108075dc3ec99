* ============================================================================
*  div_out_fit.sp         Fitted output divider stand-in
* ============================================================================
* Not a product block. clk1g toggles on each rising CKV edge, late by the
* delays that benches/settle.py measured at the corner.

.subckt div_out_fit ckv clk1g vdd vss params: rise_delay=60p fall_delay=60p edge=40p

* input gates of the TSPC flop, estimated
cin ckv vss 8f

aclock [ckv] [clock] div_out_fit_input
.model div_out_fit_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

atoggle half clock null null toggled half div_out_fit_flop
.model div_out_fit_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={rise_delay} fall_delay={fall_delay} ic=0

aout [toggled] [clk1g] div_out_fit_driver
.model div_out_fit_driver dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

.ends div_out_fit
