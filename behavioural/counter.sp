* ============================================================================
*  counter.sp             Behavioural period counter and captures stand-in
* ============================================================================

.subckt counter clk lsb cap_rise cap_fall
+ count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+ count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0
+ ckv32 vdd vss

ain [clk lsb cap_rise cap_fall] [clock least rise_strobe fall_strobe] counter_input
.model counter_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* ----------------------------------------------------------------------------
*  Synchronous count, one step where the CML bit falls
* ----------------------------------------------------------------------------

ainvert clock clock_n counter_inverter
.model counter_inverter d_inverter rise_delay=5e-12 fall_delay=5e-12 input_load=0

acarry2 [count0 count1] carry2 counter_and
acarry3 [count0 count1 count2] carry3 counter_and
acarry4 [count0 count1 count2 count3] carry4 counter_and
.model counter_and d_and rise_delay=5e-12 fall_delay=5e-12 input_load=0

anext1 [count1 count0] next1 counter_xor
anext2 [count2 carry2] next2 counter_xor
anext3 [count3 carry3] next3 counter_xor
anext4 [count4 carry4] next4 counter_xor
.model counter_xor d_xor rise_delay=5e-12 fall_delay=5e-12 input_load=0

aflop0 count0_n clock_n null null count0 count0_n counter_flop
aflop1 next1 clock_n null null count1 count1_n counter_flop
aflop2 next2 clock_n null null count2 count2_n counter_flop
aflop3 next3 clock_n null null count3 count3_n counter_flop
aflop4 next4 clock_n null null count4 count4_n counter_flop
.model counter_flop d_dff clk_delay=20e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0

* ----------------------------------------------------------------------------
*  Capture registers
* ----------------------------------------------------------------------------

arise5 count4 rise_strobe null null rise5 rise5_n counter_capture
arise4 count3 rise_strobe null null rise4 rise4_n counter_capture
arise3 count2 rise_strobe null null rise3 rise3_n counter_capture
arise2 count1 rise_strobe null null rise2 rise2_n counter_capture
arise1 count0 rise_strobe null null rise1 rise1_n counter_capture
arise0 least  rise_strobe null null rise0 rise0_n counter_capture
afall5 count4 fall_strobe null null fall5 fall5_n counter_capture
afall4 count3 fall_strobe null null fall4 fall4_n counter_capture
afall3 count2 fall_strobe null null fall3 fall3_n counter_capture
afall2 count1 fall_strobe null null fall2 fall2_n counter_capture
afall1 count0 fall_strobe null null fall1 fall1_n counter_capture
afall0 least  fall_strobe null null fall0 fall0_n counter_capture
.model counter_capture d_dff clk_delay=30e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay=1e-12 fall_delay=1e-12 ic=0

aout [rise5 rise4 rise3 rise2 rise1 rise0 fall5 fall4 fall3 fall2 fall1 fall0 count3]
+ [count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+  count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0 ckv32] counter_driver
.model counter_driver dac_bridge out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12

.ends counter
