* ============================================================================
*  ckv_buf.sp             Behavioural tank-to-CMOS buffer stand-in
* ============================================================================

.subckt ckv_buf inp inn ckv vdd vss

* zero crossing of the tank, late by up to one analog time step
acompare [%vd(inp inn)] [crossing] ckv_buf_compare
.model ckv_buf_compare adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12

* buffer chain delay
adelay crossing delayed ckv_buf_delay
.model ckv_buf_delay d_buffer rise_delay=30e-12 fall_delay=30e-12 input_load=0

aout [delayed] [ckv] ckv_buf_driver
.model ckv_buf_driver dac_bridge out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12

.ends ckv_buf
