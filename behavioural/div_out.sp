* ============================================================================
*  div_out.sp             Behavioural output divider stand-in
* ============================================================================

.subckt div_out ckv clk1g vdd vss

aclock [ckv] [clock] div_out_input
.model div_out_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

atoggle half clock null null toggled half div_out_flop
.model div_out_flop d_dff clk_delay=40e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0

aout [toggled] [clk1g] div_out_driver
.model div_out_driver dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12

.ends div_out
