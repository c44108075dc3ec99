model_dco: oscillator frequency, pushing and clock delays for the loop model

* ============================================================================
*  model_dco.sp           Oscillator and clock paths for the loop model
* ============================================================================

* One transient steps the codes through the settings in model_codes.sp, each
* held for hold after a first hold of lead, with the supply dvdd higher for
* push_hold from push_time. The codes come from the logic's standard-cell
* drivers, as in the loop, so the frequency steps carry the drivers' delay and
* the banks' settling. The next stages' clock inputs load CKV and CKV2 as
* lumped capacitors, because the counter and the retimer would nearly triple
* the run time. The noise estimate reads the tank's voltages, the tracking
* cells' phase steps and the pushing from the same run.

.include model_setup.sp
.include noise_osc.sp

.csparam stop_time = {lead + (settings - 1) * hold}

* ----------------------------------------------------------------------------
*  Supplies
* ----------------------------------------------------------------------------

vsup   vdd     0      pwl(0 {vdd} {push_time} {vdd} {push_time + 100p} {vdd + dvdd}
+                         {push_time + push_hold} {vdd + dvdd} {push_time + push_hold + 100p} {vdd})
vbuf   vdd_buf vdd    0
vdiv   vdd_div vdd    0
vbench vbench  0      {vdd}

* ----------------------------------------------------------------------------
*  Next stages
* ----------------------------------------------------------------------------

xdiv   ckv clk1g vdd 0 div_out
cwckv  ckv    0      45f                                    $ retimer and TDC clock inputs with 20 fF of route
cwck2  ckv2   0      40f                                    $ counter clock and lsb inputs with 10 fF of route
cwclk  clk1g  0      8f                                     $ outstage input and route

.ic v(outp)={vdd + 0.3} v(outn)={vdd - 0.3}

* ----------------------------------------------------------------------------
*  Run, 50 steps a cycle
* ----------------------------------------------------------------------------

* KLU gives the same waveform as the default solver here, in about a tenth less time.
.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ckv) v(ckv2) v(clk1g) v(vdd)
tran 10p $&stop_time 0 10p
wrdata dco.txt v(outp) v(outn) v(ckv) v(ckv2) v(clk1g) v(vdd)
.endc

.end
