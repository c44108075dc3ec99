* ============================================================================
*  div_cml.sp             Behavioural first divider stand-in
* ============================================================================

.subckt div_cml inp inn ckv2 vdd vss

* clocked by the tank's rising zero crossing, like the CML latch pair
acompare [%vd(inp inn)] [crossing] div_cml_compare
.model div_cml_compare adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12

atoggle half crossing null null toggled half div_cml_flop
.model div_cml_flop d_dff clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0

aout [toggled] [ckv2] div_cml_driver
.model div_cml_driver dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12

.ends div_cml
