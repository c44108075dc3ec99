* ============================================================================
*  retimer.sp             Behavioural reference retimer stand-in
* ============================================================================

.subckt retimer fref ckv cap_rise cap_fall ckr vdd vss

ain [fref ckv] [reference clock] retimer_input
.model retimer_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

ainvert clock clock_n retimer_inverter
.model retimer_inverter d_inverter rise_delay=5e-12 fall_delay=5e-12 input_load=0

* Each pipeline sees FREF late by its decision point in the model bench at
* tt on transistors: 74.8 ps for the rising CKV edge and 29.7 ps for the
* falling one, where the inverter below adds 5 ps of its own.
alag_rise reference reference_rise retimer_lag_rise
.model retimer_lag_rise d_buffer rise_delay=74.8e-12 fall_delay=74.8e-12 input_load=0
alag_fall reference reference_fall retimer_lag_fall
.model retimer_lag_fall d_buffer rise_delay=34.7e-12 fall_delay=34.7e-12 input_load=0

* pipeline R, rising then falling CKV edge
arise1 reference_rise clock null null seen_rise  seen_rise_n  retimer_flop
arise2 seen_rise clock_n null null strobe_rise strobe_rise_n retimer_flop

* pipeline F, two falling CKV edges
afall1 reference_fall clock_n null null seen_fall  seen_fall_n  retimer_flop
afall2 seen_fall clock_n null null strobe_fall strobe_fall_n retimer_flop
.model retimer_flop d_dff clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0

* CKR, a separately buffered copy of the rising strobe
atree strobe_rise clock_tree retimer_tree
.model retimer_tree d_buffer rise_delay=150e-12 fall_delay=150e-12 input_load=0

aout [strobe_rise strobe_fall clock_tree] [cap_rise cap_fall ckr] retimer_driver
.model retimer_driver dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12

.ends retimer
