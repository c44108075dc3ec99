* ============================================================================
*  div_cml_fit.sp         Fitted first divider stand-in
* ============================================================================
* Not a product block. ckv2 toggles on each rising zero crossing of the
* tank, late by the delays that benches/settle.py measured at the corner.

.subckt div_cml_fit inp inn ckv2 vdd vss params: rise_delay=100p fall_delay=100p edge=30p

acompare [%vd(inp inn)] [crossing] div_cml_fit_compare
.model div_cml_fit_compare adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12

atoggle half crossing null null toggled half div_cml_fit_flop
.model div_cml_fit_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={rise_delay} fall_delay={fall_delay} ic=0

aout [toggled] [ckv2] div_cml_fit_driver
.model div_cml_fit_driver dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

.ends div_cml_fit
