* ============================================================================
*  counter_fit.sp         Fitted phase counter stand-in
* ============================================================================
* Not a product block. The word counts CKV rising edges modulo 64, as the
* transistor counter's does: the upper five bits count rising clk edges and
* bit 0 is the complement of lsb. Each capture takes the word at the rising
* edge of its strobe. Delays are those that benches/settle.py measured.

.subckt counter_fit clk lsb cap_rise cap_fall
+ count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+ count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0
+ ckv32 vdd vss params: count_delay=60p capture_delay=80p edge=30p

* input gates, estimated: the counter's clock and lsb inverters, and six
* capture clocks a strobe
cclk  clk      vss 12f
cr    cap_rise vss 15f
cf    cap_fall vss 15f

ain [clk cap_rise cap_fall] [clock rise_strobe fall_strobe] counter_fit_input
.model counter_fit_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* ----------------------------------------------------------------------------
*  Count, five bits on the rising clk edge
* ----------------------------------------------------------------------------

ainvert clock least counter_fit_inverter
.model counter_fit_inverter d_inverter rise_delay={count_delay} fall_delay={count_delay} input_load=0

acarry2 [bit1 bit2] carry2 counter_fit_and
acarry3 [bit1 bit2 bit3] carry3 counter_fit_and
acarry4 [bit1 bit2 bit3 bit4] carry4 counter_fit_and
.model counter_fit_and d_and rise_delay=1e-12 fall_delay=1e-12 input_load=0

anext2 [bit2 bit1] next2 counter_fit_xor
anext3 [bit3 carry2] next3 counter_fit_xor
anext4 [bit4 carry3] next4 counter_fit_xor
anext5 [bit5 carry4] next5 counter_fit_xor
.model counter_fit_xor d_xor rise_delay=1e-12 fall_delay=1e-12 input_load=0

aflop1 bit1_n clock null null bit1 bit1_n counter_fit_flop
aflop2 next2  clock null null bit2 bit2_n counter_fit_flop
aflop3 next3  clock null null bit3 bit3_n counter_fit_flop
aflop4 next4  clock null null bit4 bit4_n counter_fit_flop
aflop5 next5  clock null null bit5 bit5_n counter_fit_flop
.model counter_fit_flop d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={count_delay} fall_delay={count_delay} ic=0

* ----------------------------------------------------------------------------
*  Captures
* ----------------------------------------------------------------------------

arise5 bit5  rise_strobe null null rise5 rise5_n counter_fit_capture
arise4 bit4  rise_strobe null null rise4 rise4_n counter_fit_capture
arise3 bit3  rise_strobe null null rise3 rise3_n counter_fit_capture
arise2 bit2  rise_strobe null null rise2 rise2_n counter_fit_capture
arise1 bit1  rise_strobe null null rise1 rise1_n counter_fit_capture
arise0 least rise_strobe null null rise0 rise0_n counter_fit_capture
afall5 bit5  fall_strobe null null fall5 fall5_n counter_fit_capture
afall4 bit4  fall_strobe null null fall4 fall4_n counter_fit_capture
afall3 bit3  fall_strobe null null fall3 fall3_n counter_fit_capture
afall2 bit2  fall_strobe null null fall2 fall2_n counter_fit_capture
afall1 bit1  fall_strobe null null fall1 fall1_n counter_fit_capture
afall0 least fall_strobe null null fall0 fall0_n counter_fit_capture
.model counter_fit_capture d_dff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12
+ rise_delay={capture_delay} fall_delay={capture_delay} ic=0

aout [rise5 rise4 rise3 rise2 rise1 rise0 fall5 fall4 fall3 fall2 fall1 fall0 bit4]
+ [count_rise5 count_rise4 count_rise3 count_rise2 count_rise1 count_rise0
+  count_fall5 count_fall4 count_fall3 count_fall2 count_fall1 count_fall0 ckv32] counter_fit_driver
.model counter_fit_driver dac_bridge out_low=0 out_high={vdd} t_rise={edge} t_fall={edge}

.ends counter_fit
