oscillator tracking step, bank-switch glitch and supply pushing

* ============================================================================
*  dco_steps.sp           Tracking step and supply pushing
* ============================================================================
* Four tracking cells switch on at trk_on and off at trk_off, then the supply
* of the oscillator and its tank loads steps by push_dv at push_at. The tank
* nodes are written at every time point, so the steps that the simulator took
* can be read back.

.include noise_setup.sp
.include noise_osc.sp

vdd    vdd     0    pwl(0 {vdd} {push_at} {vdd} {push_at+100p} {vdd+push_dv})
vbuf   vdd_buf vdd  0
vdiv   vdd_div vdd  0

* retimer, tdc and div_out clock inputs with 20 fF of wire
cckv   ckv     0    60f
* counter clock and lsb inputs with their wire
cckv2  ckv2    0    30f

* A small differential start puts the coil's initial current near its peak
* in steady oscillation, which shortens the start-up.
.ic v(outp)={vdd+0.04} v(outn)={vdd-0.04}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax $&stop 0 $&tmax
wrdata dco_steps.txt v(outp) v(outn)
.endc

.end
